# Crossings

`make crossings` runs the shortest bench of each block once at four crossings of the specification's ranges. The configuration is crossings/crossings.toml, which adds three corners to the locked four. Every figure below comes from the schematic, from the run `make -j4 crossings` at commit 1eb047b (folders build/crossings/CORNER).

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_1p08V_m20C | ss | 1.08 V | -20 C | wcs (slow and cold, also a sign-off corner) |
| ff_1p08V_85C | ff | 1.08 V | 85 C | bcs (fast and hot at the low supply) |
| ff_1p32V_m20C_wcs | ff | 1.32 V | -20 C | wcs (fast MOS against worst-case resistors and capacitors) |
| ss_1p08V_85C_bcs | ss | 1.08 V | 85 C | bcs (slow MOS against best-case resistors and capacitors) |

The benches run at their defaults. stage and core hold code 8 with trim 4. benches/doubler.sp picks its ring frequency by supply alone, so at ff_1p08V_85C it runs at the slow corners' code-0 frequency (1.45 GHz) and not at that crossing's own.

## Results

| Crossing | stage: off-to-on ratio, fixed share ring / tracking output | core: ring at code 8, duty per kind | doubler: worst edge against limit, worst swing, kinds at clk_out | detect: wrong, offset |
|---|---|---|---|---|
| ss_1p08V_m20C | 0.145, 0.683 / 0.747 | 0.781 GHz, 49.6% / 50.4% | mux_out 107 ps / 86 ps, buf2 high at 95.8%, 48.3% / 50.9% | 0, -0.15% |
| ff_1p08V_85C | 0.110, 0.697 / 0.744 | 1.113 GHz, 50.6% / 49.9% | mux_out 78 ps / 86 ps, full swing, 49.9% / 49.3% | 0, +0.10% |
| ff_1p32V_m20C_wcs | 0.104, 0.706 / 0.757 | 1.648 GHz, 50.5% / 50.1% | mux_out 52 ps / 35 ps, x1 low at 5.6% and mux_out high at 94.0%, 44.8% / 47.4% | 0, +0.22% |
| ss_1p08V_85C_bcs | 0.139, 0.677 / 0.732 | 0.760 GHz, 49.5% / 50.3% | mux_out 112 ps / 86 ps, buf2 high at 95.6%, 48.6% / 50.8% | 0, +0.11% |

## Findings

- The ring, the tracking chain and the detector work at every crossing. The detector decides right with its offset within 0.3% of duty, and the tracking chain's duty stays within 0.6% of 50% at code 8.
- The doubled path misses its edge budget at the top code at three crossings, and at ff_1p32V_m20C_wcs it also misses the swing and its kinds read 44.8% and 47.4%. This is the same failure as at the sign-off corners (doc/failures/macro-topology.md). It is not mended yet, so it stands in signoff/pending (corner_crossings). ff_1p32V_m20C_wcs is the worst case for the doubled path, because fast MOS makes the ring fast while slow wiring capacitance loads the doubled-rate nodes.
- The tracking output's fixed share lies 0.05 to 0.07 above the ring node's at every crossing, against a budget of 0.02 (doc/stage-loads.md).
