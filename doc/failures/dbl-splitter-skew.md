# Doubler: phase splitter skew against its budget

## What failed
The true and complement outputs of lamina_split must cross within 1% of the top-code doubled period of each other (2.36 ps at tt, 3.7 ps at ss, 1.6 ps at ff). At tt_1p20V_27C, code 0, the complement crosses 7.0 ps (ring splitter) and 12.3 ps (tracking splitter) ahead of the true output on a rising tap, and 0.4 ps and 3.2 ps ahead on a falling one.

## Cause
The complement is one inverter driven straight from the tap, and the true output is two inverters. The single stage sees the tap's slow edge and the two-stage path does not, so the two outputs differ in slope as well as in time. The NAND level responds to slope, so the skew at the 50% crossing is not what the doubler sees. We set the complement inverter (0.74/1.11 um) so that the two kinds of doubled cycle match at code 0, which they do within 0.5 ps at dbl_clk and 1.1 ps at clk_out at every corner. The skews are then outside their budget, and as the tap edges slow at code 8 the kinds split by up to 7.9 ps (ss_1p08V_m20C).

A shared input inverter in front of both paths made the skew the same at codes 0 and 8 (16.3 ps and 16.4 ps on the rising edge), and an always-on TG in the true path gave both outputs equal slopes. With those, however, the constant offset at clk_out moved by 16 ps between codes 0 and 8, because the output path does not settle at code 0 (dbl-edge-power.md).

## Fix
Not found. A splitter whose two outputs come from equal final stages, each driven by an already sharpened edge, is needed together with an output path that settles.

## Run
benches/doubler.sp at tt_1p20V_27C and the three other corners, codes 0 and 8, schematics of lamina_split and lamina_xor.
