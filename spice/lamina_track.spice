.subckt lamina_track n3 b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th trk_tap vdd vss

* TRIM COMPLEMENTS
xit0 t0b t0 vdd vss sg13g2_inv_1
xit1 t1b t1 vdd vss sg13g2_inv_1
xit2 t2b t2 vdd vss sg13g2_inv_1
xith thb th vdd vss sg13g2_inv_1

* TRACKING DELAY
xtrk1 n3 trk_mid b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb vdd vss lamina_vdi_track
xtrk2 trk_mid trk_clk b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb vdd vss lamina_vdi_track

* DUMMY STAGE INPUTS
xdum3 trk_mid dum3 vss vss vss vss vdd vdd vdd vdd vdd vss lamina_vdi
xdum4 trk_clk dum4 vss vss vss vss vdd vdd vdd vdd vdd vss lamina_vdi
xdum5 trk_clk dum5 vss vss vss vss vdd vdd vdd vdd vdd vss lamina_vdi

* TAPS
xtapm tap_mid trk_mid vdd vss sg13g2_inv_1
xtapt trk_tap trk_clk vdd vss sg13g2_inv_1

* WIRE LOAD ESTIMATE
cwm trk_mid vss 3f
cwc trk_clk vss 3f
cwt trk_tap vss 2f
cwd3 dum3 vss 1f
cwd4 dum4 vss 1f
cwd5 dum5 vss 1f
cwtm tap_mid vss 1f
.ends
