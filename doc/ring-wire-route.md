# Ring node wiring in the drawn row

The stage row is one row of same-facing stages: a dummy stage, R1, R2, R3, the two tracking stages (one cell, lamina_vdi_track) and a dummy stage at the far end. The dummies carry n1 and n2, so each ring node drives one dummy or tracking input besides the next ring stage. The stage pitch along the row is 5.2 um, and each bank is stacked across the row in one column 32.2 um tall, with every bit's units around the stage's centre line (finger order 3 2 1 0 1 2 3). n1 and n3 run on Metal3 tracks in a channel along the top of the row, n2 on Metal4 between them, each about 25 um long, with a riser to its tap. Each node's stub rises from its stage to its own track only. The tracking cell is 17.0 um wide, with its trim legs in two mirrored columns at its top (layout/lamina_core.tcl).

## Extracted wiring

Each figure is the sum of every capacitor on the net in Magic's extraction of the core, capacitance only (`make layout-check`).

| Net | First cut (trial row, commit d276b04) | Now (core) | Budget |
|---|---|---|---|
| n1 | 13.70 fF | 12.83 fF | 3 fF |
| n2 | 14.33 fF | 12.97 fF | equal to n1 and n3 within 0.3 fF |
| n3 | 13.74 fF | 13.07 fF | |
| trk_mid | 15.45 fF | 12.97 fF | 0.75 of a ring node's (about 9.7 fF) |
| trk_clk | 12.63 fF | 12.53 fF | 0.75 of a ring node's |

The route adds about 3 fF to each ring node, the schematic's estimate, and the schematic keeps it. The rest sits inside the cells. Each bank column's output carries about 6.9 fF whatever its metal: about 1.9 fF on the bare contacts, 2.9 fF on the pads, vias and stubs of the 16 contacted diffusion regions per type, and 2.7 fF on the 25 um strap. Moving the strap to Metal2, a slim pad or a via straight on each contact changed it by -0.14 fF to +0.7 fF (extractions of one stage taken apart, not kept). The stage inputs and the tap add about 3.6 fF.

The tracking stages have the same 15-finger columns as the ring's, with units 0.15 um wide against 0.2 um, so each tracking node carries the ring's 6.9 fF as well. trk_clk also carries the tap and the riser to the select, about 10 fF in all before the column, and trk_mid carries T1's column, T2's input and 4.4 fF of trim legs. The tracking nodes therefore stop near 1.0 of a ring node, and 0.75 cannot be reached by drawing this bank and these legs.

## Attempts on the drawn core

Each line is one version of the layout, with the doubled top frequency and the two kinds of cycle at clk_out read by a probe of the core's extracted view at ss_1p08V_m20C, code 0, trim code 4 (the core and 50 fF from kit drivers, not kept). The schematic reads 2.79 GHz and 46.0% / 46.9% there.

| Version | n1, n2, n3 | trk_mid, trk_clk | Doubled top frequency | Kinds |
|---|---|---|---|---|
| First cut | 13.84, 14.43, 13.70 fF | 15.50, 14.62 fF | 2.30 GHz | 58.2% / 57.3% |
| Trim legs in two mirrored columns, trk_mid's track below the channel, ring tracks spread | 13.85, 13.90, 13.59 fF | 13.90, 13.12 fF | 2.32 GHz | 55.0% / 54.7% |
| Each stage's stub stops at the lowest track, the row carries it to its own | 13.03, 13.35, 13.29 fF | 12.98, 12.55 fF | 2.37 GHz | 54.8% / 54.6% |
| n2 on Metal4 between the n1 and n3 tracks (kept) | 12.83, 12.97, 13.07 fF | 12.97, 12.53 fF | 2.42 GHz | 55.8% / 56.0% |

The kept version reads 2.44 GHz at ss_1p08V_85C. A probe of the schematic core with explicit wiring on its nodes (not kept) reads 2.79 GHz with 3 fF on each ring node and 2 fF on the tracking nodes, 2.38 GHz with 8 fF and 6 fF, and 2.02 GHz with 14 fF and 11 fF, at ss_1p08V_m20C.

## Extraction of shorted devices

Magic's extraction books a node's Metal1 area and perimeter as the source junction of one device whose source and drain are both on that node, as every bank unit's are, and the kit's model takes it as junction. layout/extracted_view.py writes a view in which each such device carries only its own diffusion, computed by the kit's model from w and ng as for the schematic, and parallel fingers are merged. An ngspice AC probe of one stage output at code 0 and tt (not kept) reads 10.1 fF on the schematic, 22.6 fF on Magic's extraction and 15.7 fF on the project's view. signoff/pending lists the extraction's count (extract_shared_terminal). Every figure above that comes from a simulation used the project's view.

## What follows

By the probe's table the floor of 2.4 GHz allows about 8 fF of wiring on each ring node and the plan's 12% margin about 4 fF. The extracted figures are not quite comparable with those explicit capacitors, because the view's junctions are computed with the layout's own settings and part of the wiring couples to nets that move. The kept layout runs at 2.42 GHz, 1% over the floor, with no margin left for the code and trim lines or the macro's own wiring. The tracking nodes cannot come to 0.75 of a ring node's wiring with narrower units in the same column. A tracking bank scaled by the count of identical units, which the plan's rule on bank bits allows, would scale its wiring too, and a bank whose column carries fewer contacted regions would lower the floor on every node. Both are schematic changes.
