# Core: first tracking stage out of balance with the ring

## What failed
The first tracking stage was first given the sizes of an sg13g2_inv_2 (1.48/2.24 um), so that the kit cell could stand in for its input on n1 and n2. With the ring stage at a pull-up ratio of 1.07 to 1.25, benches/stage.sp at tt_1p20V_27C, code 0 read a tracking ratio of 1.055 after a rising ring edge and 0.964 after a falling one.

## Cause
The stage bench gave the edges. The middle node fell in 63.8 ps and rose in 59.0 ps, because the first stage's pull-up ratio of 1.51 was higher than the ring's. Its slow falling edge then slowed the second stage's rising output (54.6 ps against 49.3 ps falling). Both land in the kind after a rising ring edge, so the two kinds parted by 9%.

## Fix
The first tracking stage now repeats the ring stage's main inverter, and the dummies on n1 and n2 are ring stages with their banks off, which have exactly its input. The dummies' outputs switch their own drains, off banks and wire, about 26 fF between the two, which is near 0.09 mW at tt, code 0 by C V^2 f. The ring side still draws 0.63 mW there. The remaining difference between the kinds is cancelled by the second stage's pull-up ratio (core-tap-edge-split.md).

## Run
benches/stage.sp at tt_1p20V_27C, codes 0 and 15, schematic of cells/lamina_vdi_track as typed out by cells/gen_core.py with the first stage at 1.48/2.24 um and the second at 1.3/1.9 um.
