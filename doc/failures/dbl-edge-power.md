# Doubled path: edges against power at the top code

## What failed
Every node from the doubler to clk_out must settle within 5% of each rail with 10-90% edges of at most half the doubled half-period (59 ps at tt, 92 ps at ss, 40 ps at ff, code 0), and the doubled side must draw 1.1 mW or less at tt, code 0 doubled. No sizing of the present chain met both.

| Attempt | Change | Result at tt_1p20V_27C, code 0 |
|---|---|---|
| 1 | Both NAND levels 1.2 um N (half stacks of 0.6 um) and 1.0 um P, the TG (1.0/2.0 um) driven straight from the second level, four-stage taper from 0.6/1.0 um to 4.8/8.0 um | dbl_clk swung from 0.01 V to 0.94 V and clk_out did not toggle, 0.56 mW |
| 2 | First level 1.6/1.2 um, second level 2.4/2.0 um, TG 0.6/1.2 um, four-stage taper from 0.5/0.8 um to 4.0/6.4 um | the first level rose in 114 ps and mux_out in 322 ps, so the mux output never settled, 1.15 mW |
| 3 | An inverter on each mux input, a three-stage taper, and a coordinate search over the 16 widths of the path with the edges at tt and ff and a power penalty as its aim | every node swings within 5% of the rails, edges 1.0 to 1.3 times the limit (mux_out 76 ps at tt, 52 ps at ff), 1.27 mW |

## Cause
From the first NAND's inputs (about 5 fF) to 53 fF there are six gain stages and the TG, so each stage runs at a fanout between 1.5 and 2.5. At that fanout a stage's own drain load sets its edge. Scaled from the kit's FO4 edge (117 ps at tt), a NAND2 at a fanout of one gives about 60 ps and an inverter at a fanout of two about 55 ps, which is the limit itself, with no margin for the TG's series resistance. Widening the path shortens the edges only as fast as it adds drain, and the power then rises past the budget. The split at tt is 0.58 mW for the splitters and the three XORs and 0.70 mW for the mux, the taper, the 50 fF and the retiming.

## Fix
Not found within the present topology. The mux costs two nodes at the doubled rate (the input inverter and the TG output) and a full XOR copy for the ring path. Gating the tracking input of the doubler itself with the select (b forced high in ring mode) would make the doubler the ring path and remove the TG, the input inverters and the copy, which is about two stage delays and 0.15 to 0.2 mW by the figures above. This changes the architecture and needs its review first.

## Run
benches/doubler.sp at tt_1p20V_27C and ff_1p32V_m20C, code 0, with sized copies of the leaf cells, and the final sizes from the schematic (config with lamina_split and lamina_xor as leaf cells).
