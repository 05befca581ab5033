# Stage loads

## Design
The ring stage (lamina_vdi) is a main inverter of 1.63/1.8 um with a 4-bit bank on its output. Each bank unit is an NMOS twin of 0.2/1.2 um with its gate on b, and a PMOS twin of 0.2/1.0 um with its gate on bb, and bit i repeats the unit as 2^i fingers. Each code line also carries a local decoupling device of three times its bit, so that the line holds still while the node swings against it.

The tracking delay (lamina_vdi_track) holds both tracking stages. The first repeats the ring stage's main inverter, so the dummies on n1 and n2 (ring stages with their banks off) have exactly its input. The second has a 1.2/1.53 um main inverter and the trim legs, whose input devices sit on the middle node and whose enables sit on the static trim lines. Both tracking banks use the ring's units at 0.75 of their width, with the same length and finger count, so each bit is proportional to the ring's by construction. A 1.83 x 1.83 um MIM capacitor on the tracking output sets its fixed load.

Every ring node carries the next stage, one tracking input or its dummy, an sg13g2_inv_1 tap and a 3 fF wire estimate. The tracking output carries trk_tap, the same tap cell with the same doubler load as ring_clk.

## Method
benches/stage.sp runs an open copy of the ring whose third node drives lamina_track. We turn each stage delay into a load by adding 2 fF to that node alone at codes 0 and 15. The off-state share of the bank follows from r_off_on, the off-to-on charge ratio of a copy of bit 3, and the fixed part is the code-0 load less the off-state bank. Note that these loads include the stages' own drains and Miller charge, because they are read from delays.

## Loads at tt_1p20V_27C

| Node | Code 0 (fF) | Code 15 (fF) | Bank swing (fF) | Fixed part (fF) | Fixed share of code 0 |
|---|---|---|---|---|---|
| ring node (n2) | 43.0 | 140.9 | 97.9 | 29.7 | 0.690 |
| tracking middle node | 34.9 | 112.3 | 77.4 | 24.4 | 0.699 |
| tracking output | 38.9 | 112.6 | 73.8 | 28.8 | 0.742 |

r_off_on is 0.120 at this corner.

## Fixed share at every corner

| Corner | r_off_on | ring node (n2) | middle node | output |
|---|---|---|---|---|
| tt_1p20V_27C | 0.120 | 0.690 | 0.699 | 0.742 |
| ss_1p08V_m20C | 0.145 | 0.683 | 0.699 | 0.747 |
| ss_1p08V_85C | 0.139 | 0.677 | 0.692 | 0.741 |
| ff_1p32V_m20C | 0.104 | 0.706 | 0.711 | 0.748 |

The middle node matches the ring node within 0.016 at every corner. The output carries about 0.05 more than n2. We sized its fill on the core bench instead, because n3 is the node that ring_clk sees and it is 1% to 4% slower than n2 (the stage bench prints n3_over_n2), and because the two taps respond to their own node's edges. With this fill the untrimmed duty of benches/core.sp moves by at most 1.5% from code 0 to code 15 at any corner. The output's share therefore misses the 2% budget on this bench while the tracking holds over codes. A smaller fill would trade flatness at the slow corners for flatness at the fast one.

## Runs
All figures come from the schematic. They were made by benches/stage.sp at each corner listed, with the configuration signoff/lamina.toml plus a bench entry for benches/stage.sp, and with the bench's copy of bit 3 set to the cell's unit lengths (lunitn = 1.2u, lunitp = 1u).
