# Core: ring tuning ratio below 2.3, and below 2.1 at ss 85 C

## What failed
The ring's code 0 over code 15 frequency is 2.23 at tt_1p20V_27C, 2.17 at ss_1p08V_m20C, 2.08 at ss_1p08V_85C and 2.38 at ff_1p32V_m20C. The budget is 2.3 at every corner and the specification's limit is 2.1.

## Cause
An off bank unit still loads the node heavily. The stage bench measures C_off / C_on = 0.37 at tt, 0.25 at ss_1p08V_m20C, 0.41 at ss_1p08V_85C and 0.32 at ff. With the switch open, the capacitor's channel floats and the gate still sees the body through the depletion layer, so r depends on the device type and hardly on its shape. A cap device of 0.3 x 1.0, 0.6 x 0.5, 1.0 x 0.3 and 2.0 x 0.15 um gave r = 0.371, 0.380, 0.385 and 0.385 at tt. With r = 0.37 the ratio (C_f + B) / (C_f + r B) reaches 2.3 only when the bank B is about 8.7 times the fixed load C_f. The sg13g2_inv_4 taps, which the tracking copy needs, raised C_f and took the ratio from about 2.5 to 2.2.

## Fix
Not found yet. A larger bank against the same fixed load raises the ratio but costs power in proportion, and the core already draws 1.26 mW at tt, code 0. The next attempts are a smaller tap with a separate ring_clk driver, and, if the plan allows it, a bank whose off state opens the capacitor's gate side instead of its channel side.

## Run
build/work/core/sw_ends.sp (benches/core.sp at codes 0, 8 and 15) at all four corners, benches/stage.sp at all four corners, build/work/core/rtest.sp at tt, schematic.
