.subckt lamina_doubler ring_clk trk_tap ring_path dbl_clk retime_clk vdd vss

* INPUT BUFFERS
xbufr ring_buf ring_clk vdd vss sg13g2_inv_4
xbuft trk_buf trk_tap vdd vss sg13g2_inv_4
xretime retime_clk trk_buf vdd vss sg13g2_inv_1
xdumf dumf ring_buf vdd vss sg13g2_inv_1

* DOUBLER AND RING PATH
xdbl ring_buf trk_buf dbl_clk vdd vss lamina_xnor
xrp ring_buf vss ring_path vdd vss lamina_xnor
xdumx trk_buf vss dumx vdd vss lamina_xnor

* WIRE LOAD ESTIMATE
cwrb ring_buf vss 2f
cwtb trk_buf vss 2f
cwdx dumx vss 1f
cwdf dumf vss 1f
cwp ring_path vss 1f
cwb dbl_clk vss 1f
cwr retime_clk vss 1f
.ends
