# Mismatch after the select-gated revision

## What failed
duty_mismatch needs every code of every sample within 46% to 54% after the comparator-driven trim. The whole sign-off run at 13b4541 read 45.8% to 55.1%, and samples 4, 6 and 8 missed, all at code 0. Without mismatch the same bench reads 49.0% to 49.5%.

The select's own cell (the whole sign-off run at 1778e8a) changed the order of the mismatch draws, so its eight samples are other dies. They read 46.4% to 56.6%, with samples 1, 4 and 5 missing at code 0 and codes 1 to 15 within 46.8% to 53.8% in every sample. The attempts below were run before that change.

## Cause
Each sample moves the code-0 duty away from code 8 by a few percent. After the trim centres code 8, that offset stays, together with the split of the two kinds. Two things make it large at code 0. A constant time offset between the ring and tracking paths returns there after the ratio trim (design review D6). The output taper also multiplies a duty error at its input by 1.6 to 2 at the top code (E3). In the probe runs below, the kinds at code 8 split by -2.6% to +1.6% over the eight samples. After centring code 8, code 0 lands between 43.0% and 53.4% for its worse kind.

The first runs of the probe gave a narrower spread (46.0% to 53.5%), because the taps were then a SPICE subcircuit outside the leaf cells and carried no mismatch. The taps' mismatch therefore counts. Even so, larger taps did not narrow the spread.

## Attempts
Each attempt ran the same eight samples at codes 0 and 8 with trim code 3 (schematic, tt_1p20V_27C). The spread of the code-8 split is the range over the samples, and code 0 is read after code 8 is centred.

| Attempt | Change | Code-8 split over the samples | Code 0 after centring, worse kind |
|---|---|---|---|
| baseline | as built | -2.6% to +1.6% | 43.0% to 53.4% |
| 1 | taps at L 0.18 um, widths scaled by 1.38 (gate area 1.9 times) | +2.4% to +6.6% | 43.7% to 56.4% |
| 2 | taps at L 0.26 um, widths scaled by 2 (gate area 4 times) | +4.6% to +8.9% | 42.0% to 43.8% |
| 3 | phase splitters 1.5 times wider | -1.7% to +2.6% | 41.3% to 54.5% |

A longer tap moves its threshold, so attempts 1 and 2 also shift the nominal split. Their spread over the samples stays near 4.2% to 4.3%, the same as the baseline's 4.1%. Wider splitters do not narrow it either. The spread therefore comes from the devices that every path shares in kind, such as the ring stage on n3 against the first tracking stage, and from the length error that the kit's mismatch model gives every device whatever its width (doc/failures/dbl-mismatch-split.md).

## Fix
Not found. Attempt 2 did narrow the spread of the lower kind at code 0 to 42.0% to 43.8%, while the upper kind still ranged from 48.4% to 54.8%. Its nominal split of about 6.5% would have to be retuned out through the taps' P to N ratio before the attempt can be judged, so it is the first lead to follow. The candidates are to trim the split of the two kinds at power-up, or to lower the taper's gain at the top code so that the code-0 offset is not multiplied. Both change the plan and need a review first.

## Runs
A probe deck of the whole macro at one code and one trim code (not kept), with the kinds read from ngspice output, eight mismatch samples per attempt through `signoff sim --samples 8`, schematic. The sign-off figures come from the run recorded in the README.
