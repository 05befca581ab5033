# Select lands after the window at the top code

## What failed
sel acts on the tracking tap only while trk_clk is high, so it must change while trk_clk is low, a window of half a ring period (220 ps at tt, 139 ps at ff_1p32V_m20C, 360 ps at ss_1p08V_m20C, all at code 0). The first select used the kit's clock gate, flop and latch (sg13g2_lgcp_1, sg13g2_dfrbp_1, sg13g2_dllrq_1), and sel landed 56 ps into the next high phase at tt. That left a 27 ps low glitch on trk_tap, which the phase splitter did not pass.

## Cause
From a rising edge of trk_clk the gated clock rose after 122 ps, the flop's output moved 198 ps later and the kit latch took 212 ps more to move sel, which also drives the tap's enable and the change detector. The sum is longer than a whole ring period at code 0 (441 ps at tt).

## Attempts
| Attempt | Change | Result at code 0 |
|---|---|---|
| 1 | kit latch clocked by trk_clk itself | sel 57 ps late at tt; its clock pin on trk_clk moved the tracking delay |
| 2 | latch of two kit tri-state inverters clocked from trk_clk through two inverters, clock gate on the same clock | the flop's output arrived 397 ps after the edge, sel 105 ps late at tt |
| 3 | the same latch with its pass gate on trk_clk itself | sel inside the window (10 to 48 ps early), but the extra 3.3 um of gate on trk_clk lengthened the tracking delay and the low pulses at code 0 fell to 73 ps at tt |
| 4 | the same latch clocked by the gated clock, and the clock gate on trk_clk | kept: sel lands 22 to 40 ps late at tt, 19 to 29 ps at ff and 25 to 52 ps at ss_1p08V_m20C |

With attempt 4, a change of dbl in either direction leaves no pulse shorter than the steady doubled pulses at tt and ss_1p08V_m20C. At ff_1p32V_m20C a change from ring to doubled mode leaves a 62.2 ps low pulse against 70.1 ps in steady operation.

## Fix
Not found with kit cells. The select needs a storage element clocked by trk_clk itself, with a small clock load and a path of two or three gates to sel, such as a single-phase flop of our own. The window is listed in signoff/pending (select_window).

## Runs
benches/pulsewidth.sp, and a probe deck of the whole macro at code 0 with dbl falling and rising once each (not kept), at tt_1p20V_27C, ff_1p32V_m20C and ss_1p08V_m20C, schematic.
