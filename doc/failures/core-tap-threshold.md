# Ring tap threshold split the two kinds of doubled cycle

## What failed
With the core rebuilt to the NAND2 doubler, the mean duty after trim sat within 50.3% to 51.6% from code 3 to code 15 at typical, but the two kinds of doubled cycle read 53.5% and 47.1% at code 8 without mismatch. The split held at about 6.4% of duty from code 2 to code 15, so function_typical missed on codes that were whole.

## Cause
A doubled cycle lasts from one ring edge at the doubler to the next, so the two kinds take the ring clock's high and low times as their periods. The taps were the kit's sg13g2_inv_1, whose threshold lies above the midpoint of the ring node's slow edge. ring_clk then read 52.3% at code 8 although n3 read 49.5%, and the kinds' periods at dbl_clk came out at 400.8 ps and 470.3 ps against high times of 219.5 ps and 226.3 ps. The shift is a share of the ring node's edge time, which grows with the bank, so the split is a constant share of the period and the trim cannot reach it. The tracking delays of the two kinds matched within 1 ps (n3 to trk_tap), so the tracking chain was not the cause.

## Fix
- The taps on n1, n2, n3 and on the tracking output are one NAND2 cell, lamina_tap (P 1.0 um on each input, N stack of 1.4 um and 1.4 um). Its threshold puts ring_clk at 49.8% at code 8 and 49.0% at code 0 at typical. The tracking tap's second input is the retimed select, which is how ring mode is now chosen.
- The phase splitter's complement inverter went from 0.74/1.11 um to 0.6/0.9 um, which removed a split that was constant in time (about 4% at code 0 and 0.2% at code 8).
- The second tracking stage's pull-up went from 1.53 um to 1.7 um, which removed the part that was constant in share.
- The MIM fill on the tracking output was removed. With the NAND2 taps the mean at code 0 sat 2% to 3.5% above code 8 with it and within 1% without it at every corner.

At trim code 3 without mismatch, the worst kind at clk_out then lies within 47.9% and 50.3% at codes 0 and 8 of all four corners.

## Runs
A probe deck of the whole macro at one code and one trim code (not kept), with the kinds read per node from ngspice output, at tt_1p20V_27C, ss_1p08V_m20C, ss_1p08V_85C and ff_1p32V_m20C, schematic. The 6.4% split was read from the duty bench of the whole sign-off run at f177314.
