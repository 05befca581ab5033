# Detector offset from weak filter drivers

## What failed

With sg13g2_inv_2 for inverters A and B and a filter of R1 = 2 k, C1 = 1.8 pF, R2 = 8 k, C2 = 0.6 pF and a 10 k pull-up, the detector read a 50.07% clk_out as 51.3%. That is an offset of 1.24% of duty at typical, four times the 0.3% budget. The clk_out_b and clk_out_t levels stayed between about 0.15 V and 1.0 V instead of the rails.

## Cause

An sg13g2_inv_2 has an on-resistance of about 0.6 k (N) and 1 k (P) in this load, which is a third to a half of R1. Inverter A is driven rail to rail from clk_out, but inverter B is driven from clk_out_b, whose degraded levels lower B's gate drive and raise its on-resistance. The two filters then see different high and low levels and different edge shapes, and the area of the two waveforms differed by 2.4% of vdd while their crossing widths differed by only 0.3%. The error grows roughly with the square of the ratio of on-resistance to R1.

## Fix

A and B (and the dummy load on clk_out_t) are now sg13g2_inv_4, and the filter was rescaled to R1 = 4 k, C1 = 0.8 pF, R2 = 15 k, C2 = 0.3 pF with a 19 k pull-up branch (rppd and PMOS switch). The on-resistance is now about a twentieth of R1, and R1 + R2 = 19 k also eases the A and B matching budget to about 150 ohm. The check bench then gave a nominal offset between 0.00% and 0.12% of duty at 1.8 GHz over the four corners.

## Run

Scratch check bench (50% at clk_out, 1.35 GHz, kit inverter stand-in for the output stage) at tt_1p20V_27C, schematic of lamina_filter with the first values and spice/lamina_detector.spice with sg13g2_inv_2 drivers.
