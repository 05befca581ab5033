.subckt lamina_select trk_clk dbl sel vdd vss

* RETIMING FLOP
* The flop takes dbl on a gated rising edge of trk_clk. The clock runs only while dbl and sel
* differ, and trk_clk carries the clock gate alone.
xchange change dbl sel vdd vss sg13g2_xor2_1
xgate gclk trk_clk change vdd vss sg13g2_lgcp_1
xflop sel_next sel_next_b gclk dbl vdd vdd vss sg13g2_dfrbp_1

* SELECT LATCH
* sel reaches the tracking tap only while trk_clk is high, so it may change only while trk_clk
* is low. The latch is open while the gated clock is low and drives sel through two gates,
* because the kit's latch took 210 ps from its gate to sel at tt. At the top codes sel still
* lands up to about 50 ps after trk_clk rises, and the tap's own delay absorbs most of that.
xgclk_b gclk_b gclk vdd vss sg13g2_inv_1
xpass hold sel_next gclk vdd vss sg13g2_einvn_2
xkeep hold sel gclk_b vdd vss sg13g2_einvn_2
xsel sel hold vdd vss sg13g2_inv_2

* WIRE LOAD ESTIMATE
cws sel vss 1f
cwg gclk vss 1f
.ends
