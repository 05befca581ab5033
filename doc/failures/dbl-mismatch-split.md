# Doubled path: kinds of cycle split under mismatch

## What failed
With the ring at its present top code (2.36 GHz at tt, 1.45 GHz at the slow corners, 3.6 GHz at ff) the two kinds of doubled cycle at clk_out must differ by at most 1% of duty at code 8 in every mismatch sample, and at code 0 every node must stay within 5% of both rails with no lost pulse. Neither holds. The figures below come from the schematic (benches/doubler.sp, tt_1p20V_27C, eight mismatch samples).

| Sample | code 0, kinds at clk_out (%) | code 0, kinds at dbl_clk (%) | code 0, whole | code 8, kinds at clk_out (%) |
|---|---|---|---|---|
| 1 | 50.6 / 53.2 | 51.1 / 51.9 | no, buf2 high 93.0% | 49.6 / 48.7 |
| 2 | 63.2 / 57.4 | 52.8 / 53.6 | no, merged pulses | 50.9 / 50.2 |
| 3 | 37.6 / 38.8 | 45.9 / 47.0 | no, merged pulses | 49.7 / 48.1 |
| 4 | 43.3 / 39.1 | 48.8 / 47.0 | no, buf1 high 94.0% | 49.6 / 47.1 |
| 5 | 44.0 / 52.5 | 49.4 / 51.3 | within 5%, edges 74 ps | 49.5 / 49.0 |
| 6 | 20.0 / 44.4 | 42.0 / 50.2 | no, merged pulses | 47.7 / 49.4 |
| 7 | 55.1 / 51.4 | 50.4 / 51.0 | no, buf2 high 94.2% | 50.2 / 49.7 |
| 8 | 34.0 / 48.9 | 43.8 / 51.2 | no, merged pulses | 49.0 / 50.3 |

Without mismatch the path already misses at the new code 0. At tt the kinds read 45.3% and 47.9% at clk_out, mux_out rises in 75 ps against the 53 ps limit and reaches only 94.7% of the rail, and the doubled side draws 1.38 mW. The mux output is the slowest node at every corner (52 ps against 35 ps at ff_1p32V_m20C, 107 to 112 ps against 86 ps at the slow corners).

## Cause
There are two causes, one for each code.

- At code 0 the nodes from the first NAND level to the buffer do not settle in a doubled half-period of 106 ps. The first level rises in about 70 ps and the mux output in about 75 ps. A node that ends each phase short of the rail turns every threshold offset into a pulse-width error, so the output path alone moves a kind by -47 to +22 ps across the samples, and in four samples two pulses merge. Samples 6 and 8 also split by 7 to 8% at dbl_clk. Their splitter outputs carry the largest split in time of the eight (17 and 21 ps against 10 to 13 ps), and the unsettled first level enlarges it.
- At code 8 every node settles, and the split (up to 2.5% at clk_out, 2.1% at dbl_clk) comes from the splitters and the XOR. Without mismatch the kinds already differ by 0.9% at clk_out (49.8% and 48.9%), because the complement inverter of the splitter was set for code 0. With mismatch turned off in the splitters alone, the range of the difference over the samples falls from 4.1% to 2.2%, in the XORs alone to 2.6%, and in the mux and buffer it does not change. Each kind runs through its own first-level NAND and its own edge of each splitter output, so any mismatch between them is a split. The kit's mismatch model also gives every device an independent length error of 2 nm (one sigma) that does not shrink with width.

## Attempts
Each change was simulated on all eight samples at tt_1p20V_27C. The spread is the range of the code-8 kind difference at dbl_clk over the samples, 3.7% (-1.7 to +2.1) before any change.

| Attempt | Change | Result |
|---|---|---|
| 1 | every device of lamina_split doubled in width | spread 3.5% at code 8, not reduced |
| 2 | cross-coupled pair removed from lamina_split | spread 5.6%, and a constant split of -10% |
| 3 | every device of lamina_xor doubled in width | spread 3.6%, with a constant split of +4.5% from the heavier splitter load |
| 4 | every device of the splitter, XOR, mux and buffer drawn as two instances of half width, to average the length error | spread 3.1% at code 8; at code 0 the extra junctions merged or lost pulses in every sample |
| 5 | first-level NAND P 1.8 um and last-level P 2.0 um, to settle x1 and dbl_clk at code 0 | nominal offset of -53 ps at tt; at code 0 no sample stayed within 5% of the rails and x1 lost pulses in five, 1.35 mW |
| 6 | mux input inverter P and TG P 2.6 um, to settle mux_out | clk_out reached about 80% of the rail at tt and ff, code 0 |
| 7 | every device of lamina_split at 0.2 um length with width scaled alike | spread 4.3% at code 8, with a constant split of -2.7% |

A bench copy with the tap inverters four times wider gave a spread of 4.9%, so the taps are not the main part either.

The split that mismatch leaves is close to a constant time. Sample 4 splits by 11.6 ps at 2.12 GHz, 12 ps at 1.8 GHz and 11 ps at code 8 (1.15 GHz), which is 4.9%, 4.3% and 2.5% of duty. Moving the ring back to 2.12 GHz brings every node within 5% of the rails at code 0 (mux_out still takes 74 to 78 ps against 59 ps), but the kinds still split by up to 6.7% (sample 6), so a slower top code alone does not meet the 1% either. A split of 1% at code 8 in every sample needs a sigma of about 2 ps over the whole path, against about 5.5 ps now.

## Fix
Not found within the present topology. Widening any block at code 0 adds more drain on the doubled-rate nodes than it saves in edge time, and the doubled side is already at 1.38 mW against about 1.3 mW. The mux costs two doubled-rate nodes and a ring-path XOR. Gating the tracking input of the doubler with the select removes them, but the select then has to reach lamina_doubler, whose ports and those of lamina_core and lamina_dco change with it. The code-8 split needs a doubler in which both kinds pass through the same devices, or a ring top code that leaves the path room to settle.

## Run
benches/doubler.sp at tt_1p20V_27C with eight mismatch samples at codes 0 and 8, and without mismatch at all four corners, schematics of the leaf cells. The attempts used sized copies of the leaf netlists, and the frequency comparison a copy of the bench with the ring frequency as a parameter.
