# Detector input load with the detector off

## What failed

With det_en low, the detector's own supply draws 0.05 uW at tt_1p20V_27C (leakage of the header, the pull-up switches and the gated comparator). Inverter A still hangs on clk_out, though. The output stage charges A's gate and the 5 fF wire to it on every cycle, about 11 fF in all. At the top doubled code (4.24 GHz at tt) that costs 70 uW, which is more than the 0.05 mW shared by the code drivers, the detector and the retiming flop.

| Corner | power_off_uw | power_off_rail_uw |
|---|---|---|
| tt_1p20V_27C | 69.7 | 0.05 |
| ss_1p08V_85C | 24.0 | 0.01 |
| ss_1p08V_m20C | 20.4 | 0.00 |
| ff_1p32V_m20C | 96.0 | 0.08 |

The slow corners read low because the output stage does not swing fully at 4.24 GHz there. Only the typical figure counts toward the power row.

## Cause

A's size is set by its on-resistance against R1 (about a twentieth of 4 k, see det-driver-levels.md), so its gate is about 6.4 fF. The wire estimate adds 5 fF. Neither depends on det_en.

## Status

This is not fixed. A minimum inverter on the switched rail ahead of A would cut the input to about 2 fF plus the wire. We tried one with a second inverter to keep the polarity. It put 20 ps to 60 ps of pulse-width error into the path at tt and up to 120 ps at ss_1p08V_85C, so the offset could not be trimmed out with the sizes tried. The share stays open against the power row.

## Runs

The detect bench in signoff/lamina.toml, schematic, with a third detector held off and fed by its own output stage at 4.24 GHz. power_off_uw counts the supply of the detector and the charge put on its input. power_off_rail_uw counts the supply alone.
