.subckt lamina_output ring_path dbl_clk retime_clk dbl clk_out vdd vss

* SELECT RETIMING
* The flop's clock runs only while dbl and sel differ.
xdbl dbl_buf dbl vdd vss sg13g2_buf_1
xchange change dbl_buf sel vdd vss sg13g2_xor2_1
xgate gclk retime_clk change vdd vss sg13g2_lgcp_1
xretime sel sel_n gclk dbl_buf vdd vdd vss sg13g2_dfrbp_1

* OUTPUT
xmux ring_path dbl_clk sel mux_out vdd vss lamina_tgmux
xout mux_out clk_out vdd vss lamina_outbuf

* WIRE LOADS
cw_mux_out mux_out vss 1f
cw_sel sel vss 1f
cw_gclk gclk vss 1f
.ends
