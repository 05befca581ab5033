# Pulse-width difference between the mux selections

## What failed

The first lamina_tgmux drove one gate of each TG from sel itself and the other from a small select inverter (0.4/0.6 um). The two selections differed by 3.5 ps of pulse-width error at tt_1p20V_27C with a 1 GHz train (-8.9 ps with sel low, -5.3 ps with sel high). With a second inverter of the same small size making selt, the difference was still 1.4 ps at ff_1p32V_m20C, 7 GHz (4.4 ps against 3.0 ps), where the budget is 3.8 ps.

## Cause

Each TG gate line takes a kick through the gate capacitance on every edge, and the passing TG's on-resistance follows it. The selections use the gate lines the other way round, so lines of unequal stiffness give unequal pulse widths.

## Fix

A second inverter equal to the select inverter makes selt from selb, and each TG takes one gate from each inverter. Both were raised to 0.8/1.6 um. The difference between selections is now 0.3 ps at the fast corner and 0.5 ps at the slow corners.

## Run

pulsewidth bench at tt_1p20V_27C (1 GHz) and ff_1p32V_m20C (7 GHz), schematics of the earlier lamina_tgmux, lamina_outbuf at its sizes of the time.
