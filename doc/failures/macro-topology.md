# The rebuilt core misses its fastest codes and its mismatch rows

## What failed
The core now follows the revised plan (NAND2 doubler with phase splitters, a tracking chain scaled from the ring, a retimed select). At typical it passes ring range, monotonicity and power (1.92 mW), and codes 2 to 15 are whole. Codes 0 and 1 lose pulses at every corner in the macro, and over the eight mismatch samples the two kinds of doubled cycle split by several percent of duty at every code. function_typical, function, duty_trimmed, duty_mismatch and dbl_monotonic are missed (signoff/pending).

## Cause
- The ring's top code came out at 2.35 GHz at typical, because the slow corners need 1.35 GHz or more and the ring runs 1.6 times faster at typical than at ss_1p08V_m20C. The doubled half-period is then 106 ps, and the first NAND level and the mux output take 70 to 75 ps to swing. A node that stops short of a rail turns every threshold offset into pulse width.
- Each kind of cycle runs through its own edges of every gate from n3 to the doubler output. Threshold mismatch of the taps and the first tracking stage on n3 splits the kinds by up to 3.1% at code 8, and the splitters and first-level NANDs add up to 2.5%. The kit's mismatch model also gives every device a length error that does not shrink with width, so wider devices do not remove it.

## Attempts
- Doubled path at 2.12 GHz: three sizings (doc/failures/dbl-edge-power.md).
- Doubled path at 2.36 GHz and under mismatch: seven (doc/failures/dbl-mismatch-split.md).
- Tracking chain under mismatch: three (doc/failures/core-kind-split-mismatch.md).

None reached the edge, power and split budgets together, so we take the topology to be wrong for these rows.

## Candidates for the next design review
- Gate the doubler's tracking input with the retimed select, so that ring mode is a XOR 0. This removes the TG mux, its input inverters and the ring-path XOR: two doubled-rate nodes and about 0.15 to 0.2 mW.
- Take ring_clk and the first tracking stage's input from one tap on n3, so that its threshold shift is common to both paths (a quick copy cut the split's sigma from 1.63% to 1.08%).
- Trim the split of the kinds at power-up like the mean, with separate pull-up and pull-down trim legs and a detector that compares the two kinds.
- A doubler in which both kinds pass through the same devices.

## What was done
The first candidate was built, with a change the notes above had missed. Without mismatch, the
6.4% split at codes 2 to 15 came from the ring tap's threshold and not from the doubled path
(doc/failures/core-tap-threshold.md). The taps became one NAND2 cell, the tracking tap's second
input became the mode select, and the TG mux, its input inverters and the two XOR copies were
removed. The doubler now drives a three-stage taper. With these changes every code is whole at
every corner and the nominal rows are met on the schematic (README, Results). The split under
mismatch remains, and doc/design_review.rst (review of the select-gated doubler) lists what is
still open.

## Runs
top at tt_1p20V_27C with eight samples (build/signoff/dev_me.sim.top), sweep at three corners (build/signoff/drv_tt, drv_ss, uic_ss), benches/doubler.sp and benches/core.sp with eight samples at tt_1p20V_27C, all from the schematic.
