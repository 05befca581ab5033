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
| 4 | the same latch clocked by the gated clock, and the clock gate on trk_clk | sel 22 to 40 ps late at tt, 19 to 29 ps at ff and 25 to 52 ps at ss_1p08V_m20C; at ff a change to doubled mode left a 62.2 ps pulse against 70.1 ps |
| 5 | own cell of three clocked-CMOS latches straight on trk_clk | sel inside the window, but trk_clk's load fell by about 1.5 fF and changed with the mode, and after trim the duty ran from 48.6% at code 0 to 50.9% at code 15 at tt |
| 6 | the same latches clocked through a copy of the kit clock gate's input devices | kept |

## Fix
lamina_select is now a leaf cell of our own. Three clocked-CMOS latches (a master open while trk_clk is low, a slave open while it is high, and an output latch open while it is low) take dbl at a rising edge of trk_clk, give it the high phase to resolve, and pass it to sel just after the next falling edge. This also synchronises dbl, which the kit-cell select took unsynchronised. The clock enters through an inverter and two dummy gates that repeat the clock devices of sg13g2_lgcp_1, because the taps, the splitter and the second tracking stage were sized with that load on trk_clk. The stage bench reads the tracking output's fixed share as 0.741 again, and at tt the duty after trim holds 49.1% to 49.5% over the codes, as before.

There is no clock gate. The latches switch at the ring rate in both modes, which the macro's power figure includes.

On benches/pulsewidth.sp, sel lands 81 ps after the falling edge of trk_clk at ff_1p32V_m20C with 37 ps to spare before the next rising edge, 123 ps after it at tt with 64 ps to spare, and 201 ps after it at ss_1p08V_m20C with 102 ps to spare. At ff the narrowest clk_out pulse across six changes of dbl is 57.4 ps, the same as the steady low pulse that the bench's ideal sources give there. With attempt 4 it was 34.5 ps.

## Runs
benches/pulsewidth.sp at tt_1p20V_27C, ff_1p32V_m20C and ss_1p08V_m20C, benches/stage.sp and the duty bench at tt_1p20V_27C, all on the schematic, for attempts 5 and 6. Attempts 1 to 4 used the same bench and a probe deck of the whole macro at code 0 with dbl falling and rising once each (not kept).
