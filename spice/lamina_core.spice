.include $ROOT/spice/lamina_ring.spice
.include $ROOT/spice/lamina_track.spice
.include $ROOT/spice/lamina_doubler.spice

.subckt lamina_core b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb dbl clk_out vdd vss
xring b0 b1 b2 b3 bb0 bb1 bb2 bb3 n3 ring_clk vdd vss lamina_ring
xtrack n3 b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb sel trk_clk trk_tap vdd vss lamina_track
xdoubler ring_clk trk_tap dbl_clk vdd vss lamina_doubler

* SELECT RETIMING
xselect trk_clk dbl sel vdd vss lamina_select

* OUTPUT TAPER
xout dbl_clk clk_out vdd vss lamina_outbuf

* WIRE LOAD ESTIMATE
cwr ring_clk vss 0.5f
cwt trk_tap vss 0.5f
cws sel vss 1f
.ends
