# Doubler: second NAND level cannot drive the mux and the buffer

## What failed
With the second NAND level driving the TG of lamina_tgmux directly, and a four-stage taper behind it, dbl_clk swung only from 0.01 V to 0.94 V at tt_1p20V_27C, code 0 (ring 2.12 GHz), and clk_out did not toggle. Raising the second level to 2.24 um of P per input let dbl_clk reach 1.14 V, but its first level then rose in 114 ps, since it had to drive the larger gates.

## Cause
The on TG puts the mux output, both TG drains and the first buffer stage on dbl_clk, about 10 fF behind a series resistance, against a NAND whose rise comes from a single 1.2 um PMOS. Each half of the doubled period is 118 ps, and the edges were near 80 ps, so the node never settled.

## Fix
Each mux input now has its own inverter inside lamina_tgmux (1.4/2.1 um, equal on both inputs), so the NAND drives one gate and the inverter drives the TG. The taper behind the mux has three stages, which keeps the count of inversions from the doubler to clk_out even. dbl_clk then swings from -0.05 V to 1.22 V with 64/49 ps edges.

## Run
benches/doubler.sp at tt_1p20V_27C, code 0, with sized copies of the leaf cells.
