# Detector offset from the pulse widths that A and B pass

## What failed

With inverters A, B and the dummy at P 4.48 um and N 2.96 um (the ratio of sg13g2_inv_4), the detect bench read +14.3 mV and -7.5 mV for the 51% and 49% cases at tt_1p20V_27C. That is an offset of 3.3 mV, or 0.31% of duty on the slope of 10.8 mV per % that the two steps give. At ss_1p08V_85C it read 4.0 mV, or 0.62% on a slope of 6.5 mV per %, against a budget of 0.3%.

## Cause

We checked each candidate in turn:

- The comparator and the step do not cause it. A static run at 50% with the comparator clock stopped read 3.4 mV at tt and 3.75 mV at ss_1p08V_85C, the same as the bench.
- The two filters are the same cell with equal wire loads, and the dummy gives B the load that B gives A, so the loads match by construction.
- The edges do cause it. At tt the low pulse of clk_out_b was 1.3 ps wider than the high pulse of clk_out, and the high pulse of clk_out_t was 2.3 ps wider. The filtered difference follows the mean of the two widenings, (1.3 + 2.3) / 2 = 1.8 ps, which is 0.33% of the 556 ps period.

Each inverter's delay depends on the slope of its input, and A sees the edge of clk_out (55 ps from 10% to 90% at tt) while B sees the edge of clk_out_b (44 ps), so the two errors do not cancel. The droop of the switched rail at each edge slows the same edges and adds to the error. With A and B on the plain supply the offset moved by -2.2 mV at tt and -3.6 mV at ss_1p08V_85C, but did not vanish.

## Fix

The P to N ratio of A, B and the dummy sets the sum of the two widenings. A first retune to P 4.96 um brought the offset within 0.65 mV at all four corners. Then the final stage of lamina_outbuf went from 12/6 um to 7.2/4.8 um, the clk_out edge slowed from about 55 ps to 77 ps at tt, and the same sizes read -7.3 mV at tt and -13.2 mV at ss_1p08V_85C (wrong = 1 there). So the offset follows the clk_out edge as well as the ratio. We therefore retuned against the new stage, and the static offset at 50% then read as follows.

| P (um), clk_out load | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m20C | ff_1p32V_m20C |
|---|---|---|---|---|
| 4.50, 50 fF | -3.99 mV | -7.73 mV | -9.61 mV | -2.13 mV |
| 4.20, 50 fF | -1.91 mV | -4.55 mV | -6.48 mV | -0.59 mV |
| 3.84, 50 fF | +0.85 mV | -0.43 mV | -2.42 mV | +1.43 mV |
| 3.72, 50 fF | +1.83 mV | +1.09 mV | -0.91 mV | +2.15 mV |
| 3.60, 50 fF | +2.86 mV | +2.69 mV | +0.70 mV | +2.86 mV |
| 3.72, 35 fF | +3.46 mV | +4.51 mV | +3.47 mV | +2.70 mV |
| 3.72, 70 fF | -0.02 mV | -3.82 mV | -7.08 mV | +1.53 mV |

Sizing A and B apart did not help. Their effects on the four corners are nearly proportional, and in the pairs we tried a mean near zero left about 4 mV between the corners. P 3.72 um (P to N of 1.26) is kept, because it balances the low slope of the slow corners against the high offsets of tt and ff. The detect bench then reads:

| Corner | offset_mv | offset_pct | slope (mV per %) | margin_mv | wrong |
|---|---|---|---|---|---|
| tt_1p20V_27C | +1.70 | +0.16% | 10.9 | 9.4 | 0 |
| ss_1p08V_85C | +1.18 | +0.20% | 6.0 | 5.5 | 0 |
| ss_1p08V_m20C | -0.98 | -0.15% | 6.4 | 5.4 | 0 |
| ff_1p32V_m20C | +1.96 | +0.15% | 13.1 | 10.4 | 0 |

The slopes at the slow corners are low because the filters have not settled 20 ns after a 7% step, and offset_pct is taken on that slope.

The ratio holds only for the clk_out edge that it was tuned on. A change of 15 fF to 20 fF in the clk_out load, or a change to the last stage of lamina_outbuf, moves the offset by 3 mV to 6 mV at the slow corners, so the detect bench must be run again whenever the output stage changes.

## After the three-stage output buffer
The output buffer became three stages ending in 10.4/6.4 um, and the clk_out edge at tt fell from about 77 ps to 48 ps. With P at 3.72 um the detect bench then read +5.0 mV (0.47%) at tt, +5.8 mV (0.88%) at ss_1p08V_m20C, +6.6 mV (1.07%) at ss_1p08V_85C and +3.8 mV (0.29%) at ff_1p32V_m20C. From the slopes in the table above, P went to 4.32 um, and the offset now reads +0.79 mV (0.07%), -0.75 mV (-0.11%), +0.07 mV (0.01%) and +0.78 mV (0.06%) at the same corners.

## Runs

The table by P comes from a scratch static bench at 1.8 GHz, with one lamina_outbuf and one detector for each variant. The source is solved for 50% at clk_out and the comparator clock is stopped, and the filter difference is averaged over 18 periods. The table by corner comes from the detect bench in signoff/lamina.toml, with the offset averaged over the last clk_out period before the decision at 60 ns. Both are from the schematic.
