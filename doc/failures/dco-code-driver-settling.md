# Code lines settling slower than a dwell

## What failed
The sweep at tt_1p20V_27C read the ring at 1.232 GHz at code 8 against 1.225 GHz at code 7, one reversal in each mode, although benches/core.sp, driven from ideal code lines, read 1.146 GHz at code 8. ss_1p08V_85C showed the same step.

## Cause
Each code line carries the bank gates of five stages and the local decoupling devices, about 0.35 pF on bit 3 by an estimate from the gate areas (not measured). The sg13g2_buf_1 and sg13g2_inv_1 code drivers of lamina_dco charge that in an estimated time constant of about 1.7 ns, so 1.5 ns after a change of code, where the sweep and duty benches start to measure, bit 3 had not yet switched its bank fully on at the carry from 7 to 8.

## Fix
The code drivers are sg13g2_buf_8 and sg13g2_inv_8. The sweep at tt_1p20V_27C now reads 1.226 GHz at code 7 and 1.148 GHz at code 8, with no reversal in either mode, and the macro draws 1.92 mW at code 0 doubled.

## Run
sweep bench at tt_1p20V_27C, schematic, before the change (build/signoff/pre) and after it (build/signoff/drv_tt), both through `signoff sim` with signoff/lamina.toml's cells.
