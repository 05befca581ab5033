# Core: doubler XNOR slows with the ring's edges

## What failed
At tt_1p20V_27C, trim 4 with the half leg on, the two kinds of doubled cycle read 52.5% and 49.6% at code 8 and 51.7% and 48.8% at code 15. At code 0 dbl_clk swings only from 0.16 V to 0.99 V, so the duty figures there (35.3% and 47.7%) are not valid.

## Cause
ring_clk and trk_tap come from identical sg13g2_inv_2 taps, and each drives two XNOR inputs and one flop-sized inverter. The XNOR makes the true copy of each input through an always-on pass gate and the complement through an inverter. The pass gate hands the input's slope straight to the XOR core while the inverter restores it, so the two paths only match at one input slope. At code 8 the ring nodes are slow enough that the tap outputs reach about 100 ps edges, and the pass-gate path then lags the inverter path by about 30 ps with the first pass-gate size. Transitions started through the pass gate fall in one kind of cycle and those started through the inverter in the other, so the kinds split. At code 0 the XNOR's own delay (about 80 ps from input to output) leaves too little of the 120 ps pulse for the output to swing fully.

## Fix
The pass gate and the input inverter were resized so that the two paths meet near code 8, which took the split from 10.8% to 2.9%. A full fix needs sharper XNOR inputs: a smaller XOR core behind the input stage, or a stronger tap on all five nodes.

## Run
build/work/core2/dbg.sp (benches/core.sp with the XNOR's internal nodes written out) at tt_1p20V_27C, codes 0 and 8, and benches/core.sp at codes 0, 8 and 15, schematic.
