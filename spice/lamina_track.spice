.subckt lamina_track n3 b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb sel trk_clk trk_tap vdd vss

* TRACKING DELAY
xtrk n3 trk_mid trk_clk b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb vdd vss lamina_vdi_track

* TAP AND MODE MUX
* With sel low the mux holds trk_tap high, so the doubler passes the ring clock alone.
xtapt trk_clk vdd trk_nand vdd vss lamina_tap
xmux trk_nand vdd sel trk_tap vdd vss lamina_tgmux

* WIRE LOAD ESTIMATE
cwm trk_mid vss 2f
cwc trk_clk vss 2f
cwn trk_nand vss 2f
.ends
