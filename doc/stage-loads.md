# Stage loads

## Design
The ring stage (lamina_vdi) is a main inverter of 1.63/1.8 um with a 4-bit bank on its output. Each bank unit is an NMOS twin of 0.2/1.2 um with its gate on b, and a PMOS twin of 0.2/1.0 um with its gate on bb, and bit i repeats the unit as 2^i fingers. Each code line also carries a local decoupling device of three times its bit, so that the line holds still while the node swings against it.

The tracking delay (lamina_vdi_track) holds both tracking stages. The first repeats the ring stage's main inverter, so the dummies on n1 and n2 (ring stages with their banks off) have exactly its input. The second has a 1.2/1.7 um main inverter and the trim legs, whose input devices sit on the middle node and whose enables sit on the static trim lines. Both tracking banks use the ring's units at 0.75 of their width, with the same length and finger count, so each bit is proportional to the ring's by construction. The tracking output carries no fill.

Every ring node carries the next stage, one tracking input or its dummy, a lamina_tap (NAND2) input and a 3 fF wire estimate. The tracking output carries the same tap cell with the same doubler load as ring_clk, and the select's clock input (lamina_select), which repeats the clock devices of the kit clock gate sg13g2_lgcp_1.

## Method
benches/stage.sp runs an open copy of the ring whose third node drives lamina_track. We turn each stage delay into a load by adding 2 fF to that node alone at codes 0 and 15. The off-state share of the bank follows from r_off_on, the off-to-on charge ratio of a copy of bit 3, and the fixed part is the code-0 load less the off-state bank. Note that these loads include the stages' own drains and Miller charge, because they are read from delays.

## Loads at tt_1p20V_27C

| Node | Code 0 (fF) | Code 15 (fF) | Bank swing (fF) | Fixed part (fF) | Fixed share of code 0 |
|---|---|---|---|---|---|
| ring node (n2) | 44.2 | 142.7 | 98.5 | 30.8 | 0.697 |
| tracking middle node | 35.3 | 112.7 | 77.4 | 24.8 | 0.702 |
| tracking output | 39.5 | 114.8 | 75.3 | 29.3 | 0.741 |

r_off_on is 0.120 at this corner. The middle node matches the ring node's fixed share within 0.005. The output carries 0.044 more, against the 2% budget: the fill is gone, but the select's clock input adds about 6.4 fF on trk_clk that no ring node carries. The taps, the splitter and the second tracking stage were sized with the kit clock gate's input in that place, so the select's own cell keeps the same devices on trk_clk (doc/failures/out-select-latch.md). After trim the duty moves by at most 1.3% over the 16 codes at any corner (duty bench, the run recorded in the README). A clock input behind a tap of its own, matched on the ring nodes, would bring the share into budget, with the doubled path resized around it. The stage's rise over fall delay is 0.980 to 0.992 over the 16 codes.

## Runs
All figures come from the schematic. They were made by benches/stage.sp at tt_1p20V_27C with lamina_select on trk_clk, with the configuration signoff/lamina.toml plus a bench entry for benches/stage.sp, and with the bench's copy of bit 3 set to the cell's unit lengths (lunitn = 1.2u, lunitp = 1u).
