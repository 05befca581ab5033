# Core: stage rise over fall with the gate-switched bank

## What failed
benches/stage.sp with the gate-switched bank reads a rise over fall delay of 0.907 at code 0 and 0.887 at code 7 at tt_1p20V_27C (rise 76.8 ps and fall 84.7 ps at code 0). The budget is within 3% at every code and corner.

## Cause
The main pull-up at 1.5 times the pull-down is too strong for this node. Every node now carries leg drains and a dummy stage input, whose load is mostly NMOS-heavy in its effect on the falling edge, and the twin bank's on state does not restore the balance as the code rises.

## Fix
Not found yet. The next step is a lower pull-up ratio in the main inverter (near 1.25) with the legs kept at the same ratio, then a PMOS to NMOS area ratio in the bank set from benches/stage.sp at ss_1p08V_m20C.

## Run
benches/stage.sp at tt_1p20V_27C, codes 0 to 7 (the run was stopped there), schematic of cells/lamina_vdi from cells/gen_core.py.
