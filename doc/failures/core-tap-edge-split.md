# Core: the taps split the two kinds of cycle

## What failed
With the second tracking stage at a pull-up to pull-down ratio of 1.46 (1.3/1.9 um), the tracking delay measured from ring_clk to trk_tap differed by 10 ps between the two kinds of cycle at tt_1p20V_27C, code 0 (97.0 ps after a rising ring edge, 107.1 ps after a falling one). The implied duties were 45.7% and 50.5%. The split was the same share of t_d everywhere we looked.

| corner, code | kind after a rising edge | kind after a falling edge |
|---|---|---|
| tt_1p20V_27C, 0 | 45.7% | 50.5% |
| tt_1p20V_27C, 15 | 46.1% | 49.8% |
| ss_1p08V_m20C, 0 | 45.8% | 50.8% |
| ss_1p08V_m20C, 15 | 44.9% | 49.9% |
| ff_1p32V_m20C, 0 | 45.4% | 50.0% |

The stage bench, which measures from n3 to the tracking output without the taps, showed the two kinds within 1.6% of each other in the same configuration.

## Cause
ring_clk and trk_tap come from identical sg13g2_inv_1 taps with identical loads, but the taps see different edges. n3 is a ring node, while the tracking output settles in 0.75 of a stage delay into 0.75 of the load, so its edges are faster. The tap's switching point sits above mid-rail (its pull-up is 1.5 times its pull-down), so a slower rising input delays its falling output and a slower falling input advances its rising output. After a rising ring edge the ring_clk tap is late and t_d reads short, and after a falling edge the opposite holds. Both edges scale with the stage delay, so the split is a fixed share of t_d over codes and corners, and a trim cannot remove it.

## Fix
The second tracking stage is skewed the other way. Its pull-up to pull-down ratio is 1.04 (1.28/1.33 um) against 1.1 in the ring stage, which delays its rising output and advances its falling one by the same share. The kinds then agree within 0.35% at tt, ss_1p08V_m20C and ff_1p32V_m20C at code 0 and at tt at code 15, before the final trim-leg and centring changes. The skew scales with the stage delay, as the split does, so it holds across codes and corners. Once the code lines were decoupled (core-code-line-bounce.md), the same balance needed a ratio of 1.28 (1.2/1.53 um). With it the kinds stay within 0.9% of each other at codes 0, 7, 8 and 15 at every corner, trim 4 with the half leg on.

## Run
benches/core.sp at codes 0 and 15 at the corners listed, trim 4 with the half leg on, schematic of cells/lamina_vdi and lamina_vdi_track as typed out by cells/gen_core.py; stage bench benches/stage.sp at tt_1p20V_27C for the comparison without taps.
