# Core: tracking delay does not follow the ring over the codes

## What failed
With inv_1 taps buffered by inv_4, the ratio 2 t_d / T at trim 4 moved from about 60% at code 0 to 50.4% at code 8 and 46.9% at code 15 (tt). A flat ratio is the point of the tracking copy.

## Cause
The tracking stage is a ring stage with 1.33 times the drive and the same bank, so its delay is 0.75 t_s only if its node carries the same fixed load as a ring node. It does not. The trim legs are stacked pairs, so their drains and input gates add about 30% to the drive's own load, and the second stage also drives the XNOR b-input and the retiming flop's inverter. Fitted to the three codes, the fixed load of the tracking node was about 1.55 times that of a ring node, in units of the ring's delay.

## Fix
The ring taps were changed to sg13g2_inv_4 directly on the ring nodes, which raises the ring node's fixed load towards that of the tracking node and gives ring_clk a sharp edge. With the final sizes the worst output duty at trim 4 still runs from 62.0% at code 0 to 46.7% at code 15 at tt (benches/core.sp swept over the 16 codes, schematic). The next step is to trim the ring node's fixed load with a small always-on MOS capacitor pair, or to shrink the legs' share of the tracking node.

## Run
build/work/core/cdiag.sp (benches/core.sp with per-edge diagnostics) at tt_1p20V_27C, codes 0, 8 and 15, schematic.
