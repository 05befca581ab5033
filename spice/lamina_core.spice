.include $ROOT/spice/lamina_ring.spice

.subckt lamina_core b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th ring_path dbl_clk trk_tap vdd vss

xring b0 b1 b2 b3 bb0 bb1 bb2 bb3 n3 ring_clk vdd vss lamina_ring

* TRIM COMPLEMENTS
xit0 t0b t0 vdd vss sg13g2_inv_1
xit1 t1b t1 vdd vss sg13g2_inv_1
xit2 t2b t2 vdd vss sg13g2_inv_1
xith thb th vdd vss sg13g2_inv_1

* TRACKING DELAY
xtrk1 n3 trk_mid b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb vdd vss lamina_vdi_track
xtrk2 trk_mid trk_clk b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb vdd vss lamina_vdi_track

* DUMMY STAGE INPUTS
* Every node drives two stage inputs, as n3 does.
xdum3 trk_mid dum3 vss vss vss vss vdd vdd vdd vdd vdd vss lamina_vdi
xdum4 trk_clk dum4 vss vss vss vss vdd vdd vdd vdd vdd vss lamina_vdi
xdum5 trk_clk dum5 vss vss vss vss vdd vdd vdd vdd vdd vss lamina_vdi

* TAPS
xtapm tap_mid trk_mid vdd vss sg13g2_inv_1
xtapt trk_tap trk_clk vdd vss sg13g2_inv_1

* XNOR INPUT BUFFERS
* The taps swing slowly and with the ring's slope, so each drives one kit sg13g2_inv_4, and the
* XNORs see edges set by the buffer's own load, which is the same at every code.
xbufr ring_buf ring_clk vdd vss sg13g2_inv_4
xbuft trk_buf trk_tap vdd vss sg13g2_inv_4

* DOUBLER AND RING PATH
* ring_clk and trk_tap carry the same loads: one buffer and one flop clock input. The sg13g2_inv_1
* on ring_clk copies the flop's clock inverter. Each buffer drives two XNOR inputs. ring_path ties
* b low, so it follows ring_clk through the doubler's delay and is high before dbl_clk rises.
xdbl ring_buf trk_buf dbl_clk vdd vss lamina_xnor
xrp ring_buf vss ring_path vdd vss lamina_xnor
xdumx trk_buf vss dumx vdd vss lamina_xnor
xdumf dumf ring_clk vdd vss sg13g2_inv_1

* WIRE LOAD ESTIMATE
cwm trk_mid vss 3f
cwc trk_clk vss 3f
cwr ring_clk vss 2f
cwt trk_tap vss 2f
cwrb ring_buf vss 2f
cwtb trk_buf vss 2f
cwd3 dum3 vss 1f
cwd4 dum4 vss 1f
cwd5 dum5 vss 1f
cwtm tap_mid vss 1f
cwdx dumx vss 1f
cwdf dumf vss 1f
cwp ring_path vss 1f
cwb dbl_clk vss 1f
.ends
