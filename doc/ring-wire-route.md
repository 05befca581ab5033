# Ring node wiring in the planned row

The stage row is planned as one row of same-facing stages: a dummy stage, R1, R2, R3, the two tracking stages (one cell, lamina_vdi_track) and a dummy stage at the far end. The dummies carry n1 and n2, so each ring node drives one dummy or tracking input besides the next ring stage. The stage pitch along the row is 5.2 um, and each bank is stacked across the row in one column 32.2 um tall, with every bit's units around the stage's centre line (finger order 3 2 1 0 1 2 3). n1, n2 and n3 run on matched Metal3 tracks in a channel along the top of the row, each 25 um long, with a Metal4 riser of 3 um to 4.7 um to its tap (layout/lamina_row.tcl).

## Extracted wiring

The trial row was extracted with capacitance only (`make layout-check`, then `signoff extract layout/cells.toml lamina_row`, read by summing every capacitor on a net).

| Net | Wiring |
|---|---|
| n1 | 13.70 fF |
| n2 | 14.33 fF |
| n3 | 13.74 fF |
| trk_clk (T2 output) | 12.63 fF |
| trk_mid (inside the tracking cell) | 15.45 fF |

- The route itself adds 2.8 fF to 3.4 fF to each ring node, which is the schematic's estimate of 3 fF. The schematic keeps that estimate.
- Inside the cells each ring node carries 7.3 fF on the driving stage's output, 1.5 fF on each of the two stage inputs and 0.7 fF on the tap. Of the output's 7.3 fF, 4.4 fF couples to the code lines (b0 to b3 and bb0 to bb3, which are held still while the ring runs, so they load the node like a rail), 2.4 fF goes to the substrate and the well, and 0.6 fF to the stage's input. The 15 units per type stand in one column with 16 contacted diffusion regions, so the node's metal runs beside the gate bus over the whole 25 um column.
- n2 carries 0.6 fF more than n1 and n3 (budget 0.3 fF), because it passes over the tracking cell and the far dummy.
- The tracking nodes carry 0.92 (trk_clk) and 1.13 (trk_mid) of a ring node's wiring, against 0.75.

Magic's extraction also books the output's Metal1 (9.2 um^2 and 88 um in the first cut, 3.6 um^2 and 46 um with the stage's strap on Metal2) as the source junction of one bank device, because every bank device has its source and drain on the node. The kit's model takes that area as junction. layout/extracted_view.py writes a view in which each such device carries only its own diffusion, computed by the kit's model from w and ng as for the schematic, and parallel fingers are merged. An ngspice AC probe of one stage output at code 0 and tt (not kept) reads:

| Form of lamina_vdi | Output node |
|---|---|
| schematic | 10.1 fF |
| Magic's extraction | 22.6 fF |
| the project's view | 15.7 fF |

Per ring node, the drawn cells therefore add about 5.6 fF on the driving stage's output and 3.6 fF of wiring on the two stage inputs and the tap, about 9 fF beyond the schematic's devices, on top of the route's 3 fF. signoff/pending lists the extraction's count (extract_shared_terminal).

## What dbl_top_slow keeps

With the route's 3 fF on each ring node, the sweep reads dbl_top_slow 2.79 GHz at ss_1p08V_m20C and 2.82 GHz at ss_1p08V_85C, 16% and 17% above 2.4 GHz (schematic, with the mode mux). The plan allows 12% of that for the drawn core.

A probe of the core at code 0 (the core and taper with static codes, not kept) puts the doubled top frequency at:

| Wiring on each ring node (tracking nodes) | ss_1p08V_m20C | ss_1p08V_85C |
|---|---|---|
| 3 fF (2 fF) | 2.79 GHz | 2.82 GHz |
| 8 fF (6 fF) | 2.38 GHz | 2.40 GHz |
| 14 fF (11 fF) | 2.02 GHz | 2.04 GHz |

The floor of 2.4 GHz allows about 8 fF on each ring node beyond the schematic's devices, and the plan's 12% margin about 4 fF. The route's 3 fF fits that. The stage cells' own 9 fF does not. With both, about 12 fF, the drawn ring would run near 2.1 GHz doubled at the slow corners, between the probe's last two rows. The bank's layout must change before the core is assembled, and the coupling of the node's metal to the code lines is its largest part. Units of other shapes with the same gate area (w 0.4 um and l 0.6 um, or w 0.15 um and l 1.6 um) did not help: the wider unit doubles the bank's off-state load, and the narrower one would need tracking units below the minimum width.
