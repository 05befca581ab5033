# Core: ring stage rise and fall apart at the slow and fast corners

## What failed
The ring stage's rise over fall delay is 0.948 at code 0, 0.956 at code 1 and 0.962 at code 2 at ss_1p08V_m20C, and 1.032 at code 0 at ff_1p32V_m20C, against a budget of 3%. The other codes lie between 0.969 and 1.006 at ss_1p08V_m20C and between 1.025 and 1.028 at ff_1p32V_m20C, and tt_1p20V_27C stays between 0.996 and 1.001 at every code.

## Cause
Not isolated on a bench yet. The split is largest at code 0, where a node's load is mostly gate and junction capacitance and the input edge is long against the stage delay, so the delay depends on where each stage switches. We think that at 1.08 V and -20 C the slow NMOS threshold sits further from mid-rail than the PMOS one, so the switching point moves up and the output rises early and falls late, and that the shift goes the other way at ff_1p32V_m20C. The bank's twins dilute it as the code rises. The main inverter's ratio moves every corner together and only weakly, so it cannot close an 8% spread between ss_1p08V_m20C and ff_1p32V_m20C at code 0.

We tried three pull-up widths with the pull-down at 1.63 um, before the code lines were decoupled.

| main pull-up | ss_1p08V_m20C, code 0 | ff_1p32V_m20C, code 0 | tt_1p20V_27C, code 0 |
|---|---|---|---|
| 2.05 um | 0.933 | not run | 0.974 |
| 1.75 um | 0.944 | 1.035 | 1.001 |
| 1.80 um | 0.947 | 1.030 | 1.000 |

## Fix
Not found yet. A longer channel in the main devices was checked on benches/stage.sp at codes 0 to 2 and widens the spread between the two corners instead of closing it.

| main devices | ss_1p08V_m20C, code 0 | ff_1p32V_m20C, code 0 | spread |
|---|---|---|---|
| 1.63/0.13 um and 1.8/0.13 um | 0.948 | 1.032 | 0.084 |
| 2.0/0.16 um and 2.22/0.16 um | 1.043 | 1.189 | 0.146 |
| 2.0/0.16 um and 1.8/0.13 um | 0.997 | 1.112 | 0.116 |

A fix must make the pull-down and the pull-up lose drive alike between the fast corner at 1.32 V and the slow corner at 1.08 V.

The ring's own high and low times at n3 differ by about 1.8% at code 0 at ss_1p08V_m20C, which is the share that splits the two kinds of doubled cycle there. The core bench, which includes it, reads the two kinds 0.7% apart at that corner and code. The remaining candidate is a stage whose switching point is held at mid-rail over the corners, checked first on benches/stage.sp at ss_1p08V_m20C and ff_1p32V_m20C.

## Run
benches/stage.sp at the corners listed, codes 0 to 15 (codes 0 to 2 for the longer channels), schematic of cells/lamina_vdi and lamina_vdi_track as typed out by cells/gen_core.py.
