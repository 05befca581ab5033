* Stage row cut at R1's input: n3 keeps its tap and the tracking input, the dummies take n1 and n2, and the taps have en tied high
.subckt lamina_chain in n1 n2 n3 b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb y1 y2 y3 y4 vdd vss
xdl n1 dl_out vss vss vss vss vdd vdd vdd vdd vdd vss lamina_vdi
xr1 in n1 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd vss lamina_vdi
xr2 n1 n2 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd vss lamina_vdi
xr3 n2 n3 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd vss lamina_vdi
xt n3 trk_mid trk_clk b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb vdd vss lamina_vdi_track
xdr n2 dr_out vss vss vss vss vdd vdd vdd vdd vdd vss lamina_vdi
xtap1 n1 vdd y1 vdd vss lamina_tap
xtap2 n2 vdd y2 vdd vss lamina_tap
xtap3 n3 vdd y3 vdd vss lamina_tap
xtap4 trk_clk vdd y4 vdd vss lamina_tap
.ends
