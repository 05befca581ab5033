# Core: stage rise over fall delay outside 3%

## What failed
benches/stage.sp shows the stage's rise over fall delay at 0.91 at code 0 rising to 1.00 at code 15 at tt, and 0.97 falling to 0.956 at ss_1p08V_m20C. The budget is within 3% at every code and corner.

## Cause
Two parts move in different ways. The on-state bank is close to balanced at tt, so the code-0 error sits in the fixed load, which at code 0 is dominated by the off-state bank (r = C_off / C_on of about 0.37 at tt and 0.25 at ss). The off-state NMOS and PMOS capacitors load the two edges unequally. At ss the PMOS switch's on-resistance leaves the PMOS capacitors lagging, so the bank itself speeds the rise as the code rises. In a scratch chain with inv_1 taps at ss_1p08V_m20C, widening the PMOS switch from 0.3 to 0.9 um per unit moved code 8 from 0.93 to 1.00. The cell keeps 0.75 um.

## Fix
Not found yet. Lower r first (a smaller switch or a cap device with less junction on its floating side), then balance the remaining off-state load by the PMOS to NMOS capacitor ratio, and set the driver ratio last.

## Run
benches/stage.sp at tt_1p20V_27C and ss_1p08V_m20C, codes 0 to 15, schematic of cells/lamina_vdi.
