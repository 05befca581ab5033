# Crossings

`make crossings` runs the shortest bench of each block once at four crossings of the specification's ranges. The configuration is crossings/crossings.toml, which adds three corners to the locked four. Every figure below comes from the schematic, from the run `make -j2 crossings` at commit c6eca08, with the mode muxes (folders build/crossings/CORNER).

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_1p08V_m20C | ss | 1.08 V | -20 C | wcs (slow and cold, also a sign-off corner) |
| ff_1p08V_85C | ff | 1.08 V | 85 C | bcs (fast and hot at the low supply) |
| ff_1p32V_m20C_wcs | ff | 1.32 V | -20 C | wcs (fast MOS against worst-case resistors and capacitors) |
| ss_1p08V_85C_bcs | ss | 1.08 V | 85 C | bcs (slow MOS against best-case resistors and capacitors) |

The benches run at their defaults. stage and core hold code 8 with trim 4. benches/doubler.sp picks its ring frequency by supply alone, so at ff_1p08V_85C it runs at the slow corners' code-0 frequency (1.40 GHz) and not at that crossing's own. Its ring and tracking nodes are ideal sources with straight edges of a sixth of a period, for which the tap threshold was not set, so its kinds of cycle are not the macro's. The macro's kinds come from the duty and top benches.

## Results

| Crossing | stage: off-to-on ratio, fixed share ring / middle / output | core: ring at code 8, duty per kind | doubler at code 0: slowest edge against limit, swing | detect: wrong, offset |
|---|---|---|---|---|
| ss_1p08V_m20C | 0.145, 0.690 / 0.702 / 0.742 | 0.765 GHz, 47.4% / 49.3% | x2 rise 82 ps / 89 ps, every node within 5% of both rails | 0, -0.11% |
| ff_1p08V_85C | 0.110, 0.702 / 0.707 / 0.749 | 1.091 GHz, 49.6% / 49.5% | x2 rise 59 ps / 89 ps, full swing | 0, -0.02% |
| ff_1p32V_m20C_wcs | 0.104, 0.712 / 0.715 / 0.754 | 1.615 GHz, 49.1% / 49.4% | x2 rise 45 ps / 35 ps, full swing | 0, +0.10% |
| ss_1p08V_85C_bcs | 0.139, 0.684 / 0.695 / 0.735 | 0.744 GHz, 48.1% / 49.7% | x2 rise 90.0 ps / 89.3 ps, full swing | 0, +0.01% |

## Findings

- The ring, the tracking chain and the detector work at every crossing. The detector decides right with its offset within 0.11% of duty. The output's fixed share sits 0.040 to 0.053 above the ring node's, as it does at tt_1p20V_27C (doc/stage-loads.md).
- Every node after the doubler reaches both rails at every crossing. At ff_1p32V_m20C_wcs five rising edges, of the first NAND level (x1, x2), the doubler output and the first two buffer nodes, take 39 ps to 45 ps against a limit of 35 ps, half the doubled half-period there. This is the same shortfall as at the sign-off corners (doc/design_review.rst, E3), so it stands in signoff/pending (corner_crossings). ff_1p32V_m20C_wcs is the worst case for the doubled path, because fast MOS makes the ring fast while slow wiring capacitance loads the doubled-rate nodes.
- At ss_1p08V_85C_bcs the slowest edge, x2 rising in 90.0 ps, is now 0.7 ps outside its limit. It was 0.7 ps inside it before the mode muxes, which now drive the splitters in place of the taps.
