# Detector drivers switching while the detector is off

## What failed

Inverters A and B (sg13g2_inv_4) and B's dummy followed clk_out whether or not the detector was enabled. With clk_out at 4.35 GHz (the top doubled code at typical) the detector drew 446 uW with det_en low, a quarter of the 2 mW that the whole macro may take at that code.

## First fix, which failed

A kit sg13g2_nand2_2 ahead of inverter A, with det_en on its second input, stopped the switching (0 uW with det_en low). It also moved the detector's threshold. The NAND's slow, unequal edges into A shortened clk_out_t's high time by 23 ps at 1.8 GHz, and the detect bench read -37 mV and -59 mV for the 51% and 49% cases at typical, an offset of about 4.4% of duty (wrong = 1).

## Fix

A, B and the dummy moved into a leaf cell of their own, lamina_detdrv. A and B keep the inv_4 sizes and take their pull-up current from a rail switched by a PMOS header (gate en_b) with a decoupling capacitor. A is driven by clk_out directly, as before. The dummy stays on the plain supply, since its input is static while the rail is off, and a header current drawn by the dummy made one driver's high level droop more than the other's. With a 16 um header and 80 fF on the rail the offset was still +7 mV at typical and +11 mV at ss_1p08V_85C (wrong = 1 there). A 48 um header and about 300 fF brought it to +3.4 mV and +3.9 mV (wrong = 0 at both), and the detector then draws under 1 uW with det_en low.

## Run

A scratch power bench (clk_out at 4.35 GHz from kit inverters into lamina_detector, det_en low) and the detect bench at tt_1p20V_27C and ss_1p08V_85C, schematic.
