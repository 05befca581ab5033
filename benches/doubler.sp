lamina doubled path: taps, splitters, doubler and output buffer fed from two ring-rate clocks
.include $ROOT/spice/lamina_doubler.spice

* RING FREQUENCY
* Code 0 and code 8 of the corner's ring, picked by supply.
.param code = 0
.param ring_code = {code}
.param fring = {vdd < 1.14 ? (ring_code < 4 ? 1.40e9 : 0.77e9) : (vdd < 1.26 ? (ring_code < 4 ? 2.27e9 : 1.12e9) : (ring_code < 4 ? 3.58e9 : 1.65e9))}
.param period = {1/fring}
.param edge = {period/6}
.csparam vhalf = {vdd/2}
.csparam vlow = {0.1*vdd}
.csparam vhigh = {0.9*vdd}
.csparam tring = {period}
.csparam tsettle = {5*period}
.csparam tend = {11*period}

* SUPPLIES
* The doubled side has its own supply, so its power is read alone.
vdd vdd 0 {vdd}
vdbl vdbl 0 {vdd}

* RING AND TRACKING NODES
* Both taps see ring-stage edges, and the tracking node lags by exactly a quarter period.
vring ring_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vtrk trk_src 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {period/2-edge} {period})
rring ring_src n3 200
rtrk trk_src trk_clk 200
xtapr n3 vdd ring_nand vdd 0 lamina_tap
xtapt trk_clk vdd trk_nand vdd 0 lamina_tap
cwnr ring_nand 0 2f
cwnt trk_nand 0 2f

* MODE MUXES
* The tracking mux's select comes through an inverter like the select's output stage and an
* estimated line, the ring mux is held by its tie.
vsel sel_src 0 0
rsel sel_src sel_gate 1k
xsel sel sel_gate vdd 0 sg13g2_inv_1
cwsel sel 0 6f
xmuxr ring_nand vdd vdd ring_clk vdd 0 lamina_tgmux
xmuxt trk_nand vdd sel trk_tap vdd 0 lamina_tgmux
cwr ring_clk 0 0.5f
cwt trk_tap 0 0.5f

* DOUBLED PATH
xdoubler ring_clk trk_tap dbl_clk vdbl 0 lamina_doubler
xout dbl_clk clk_out vdbl 0 lamina_outbuf
cload clk_out 0 50f
cwire clk_out 0 3f

.save v(ring_nand) v(trk_nand) v(ring_clk) v(trk_tap) v(xdoubler.a) v(xdoubler.a_b) v(xdoubler.b) v(xdoubler.b_b) i(vdbl)
.save v(xdoubler.xdbl.x1) v(xdoubler.xdbl.x2) v(dbl_clk) v(xout.n1) v(xout.n2) v(clk_out)

.control
tran 0.5p $&tend
let vh = vhalf
let vl = vlow
let vu = vhigh
let tper = tring
let t0 = tsettle

* SPLITTER SKEW
* Complement crossing minus true crossing, on each edge of the tap.
meas tran tar when v(xdoubler.a)=$&vh rise=1 td=$&t0
let tlead = tar-tper/4
meas tran tabf when v(xdoubler.a_b)=$&vh fall=1 td=$&tlead
meas tran taf when v(xdoubler.a)=$&vh fall=1 td=$&tar
let tlead = taf-tper/4
meas tran tabr when v(xdoubler.a_b)=$&vh rise=1 td=$&tlead
meas tran tbr when v(xdoubler.b)=$&vh rise=1 td=$&t0
let tlead = tbr-tper/4
meas tran tbbf when v(xdoubler.b_b)=$&vh fall=1 td=$&tlead
meas tran tbf when v(xdoubler.b)=$&vh fall=1 td=$&tbr
let tlead = tbf-tper/4
meas tran tbbr when v(xdoubler.b_b)=$&vh rise=1 td=$&tlead
let skew_ring_rise_ps = 1e12*(tabf-tar)
let skew_ring_fall_ps = 1e12*(tabr-taf)
let skew_trk_rise_ps = 1e12*(tbbf-tbr)
let skew_trk_fall_ps = 1e12*(tbbr-tbf)
let skew_limit_ps = 1e12*0.01*tper/2
echo "skew_ring_rise_ps = $&skew_ring_rise_ps"
echo "skew_ring_fall_ps = $&skew_ring_fall_ps"
echo "skew_trk_rise_ps = $&skew_trk_rise_ps"
echo "skew_trk_fall_ps = $&skew_trk_fall_ps"
echo "skew_limit_ps = $&skew_limit_ps"

* MODE MUX EDGES
* Each mux's rising minus falling delay from its tap to its output; the two must agree.
meas tran tnr when v(ring_nand)=$&vh rise=1 td=$&t0
meas tran tmr when v(ring_clk)=$&vh rise=1 td=$&tnr
meas tran tnf when v(ring_nand)=$&vh fall=1 td=$&tnr
meas tran tmf when v(ring_clk)=$&vh fall=1 td=$&tnf
meas tran tkr when v(trk_nand)=$&vh rise=1 td=$&t0
meas tran tsr when v(trk_tap)=$&vh rise=1 td=$&tkr
meas tran tkf when v(trk_nand)=$&vh fall=1 td=$&tkr
meas tran tsf when v(trk_tap)=$&vh fall=1 td=$&tkf
let mux_ring_rise_ps = 1e12*(tmr-tnr)
let mux_ring_fall_ps = 1e12*(tmf-tnf)
let mux_trk_rise_ps = 1e12*(tsr-tkr)
let mux_trk_fall_ps = 1e12*(tsf-tkf)
let mux_ring_skew_ps = mux_ring_rise_ps-mux_ring_fall_ps
let mux_trk_skew_ps = mux_trk_rise_ps-mux_trk_fall_ps
let mux_skew_diff_ps = mux_trk_skew_ps-mux_ring_skew_ps
echo "mux_ring_rise_ps = $&mux_ring_rise_ps"
echo "mux_ring_fall_ps = $&mux_ring_fall_ps"
echo "mux_trk_rise_ps = $&mux_trk_rise_ps"
echo "mux_trk_fall_ps = $&mux_trk_fall_ps"
echo "mux_ring_skew_ps = $&mux_ring_skew_ps"
echo "mux_trk_skew_ps = $&mux_trk_skew_ps"
echo "mux_skew_diff_ps = $&mux_skew_diff_ps"

* DUTY OF EACH KIND
* A kind-a cycle starts on a rising edge of a, a kind-b cycle on a falling one. dbl_clk is
* a XNOR b, so a kind's high time is read from dbl_clk's low pulse and from clk_out's high one,
* over three cycles of each kind.
let n = 0
let ha_dbl = 0
let hb_dbl = 0
let ha_out = 0
let hb_out = 0
let t = t0
while n < 3
  meas tran ta when v(xdoubler.a)=$&vh rise=1 td=$&t
  meas tran tyf when v(dbl_clk)=$&vh fall=1 td=$&ta
  meas tran tyr when v(dbl_clk)=$&vh rise=1 td=$&tyf
  meas tran tor when v(clk_out)=$&vh rise=1 td=$&tyf
  meas tran tof when v(clk_out)=$&vh fall=1 td=$&tor
  let ha_dbl = ha_dbl+tyr-tyf
  let ha_out = ha_out+tof-tor
  let delay_a = tor-tyf
  meas tran tb when v(xdoubler.a)=$&vh fall=1 td=$&ta
  meas tran tyf when v(dbl_clk)=$&vh fall=1 td=$&tb
  meas tran tyr when v(dbl_clk)=$&vh rise=1 td=$&tyf
  meas tran tor when v(clk_out)=$&vh rise=1 td=$&tyf
  meas tran tof when v(clk_out)=$&vh fall=1 td=$&tor
  let hb_dbl = hb_dbl+tyr-tyf
  let hb_out = hb_out+tof-tor
  let delay_b = tor-tyf
  let t = tb
  let n = n+1
end
let duty_dbl_a_pct = 100*ha_dbl/n/(tper/2)
let duty_dbl_b_pct = 100*hb_dbl/n/(tper/2)
let duty_out_a_pct = 100*ha_out/n/(tper/2)
let duty_out_b_pct = 100*hb_out/n/(tper/2)
let offset_dbl_a_ps = 1e12*(ha_dbl/n-tper/4)
let offset_dbl_b_ps = 1e12*(hb_dbl/n-tper/4)
let offset_out_a_ps = 1e12*(ha_out/n-tper/4)
let offset_out_b_ps = 1e12*(hb_out/n-tper/4)
let offset_mean_ps = (offset_out_a_ps+offset_out_b_ps)/2
let pwd_a_ps = offset_out_a_ps-offset_dbl_a_ps
let pwd_b_ps = offset_out_b_ps-offset_dbl_b_ps
let delay_out_ps = 1e12*(delay_a+delay_b)/2
echo "duty_dbl_a_pct = $&duty_dbl_a_pct"
echo "duty_dbl_b_pct = $&duty_dbl_b_pct"
echo "duty_out_a_pct = $&duty_out_a_pct"
echo "duty_out_b_pct = $&duty_out_b_pct"
echo "offset_dbl_a_ps = $&offset_dbl_a_ps"
echo "offset_dbl_b_ps = $&offset_dbl_b_ps"
echo "offset_out_a_ps = $&offset_out_a_ps"
echo "offset_out_b_ps = $&offset_out_b_ps"
echo "offset_mean_ps = $&offset_mean_ps"
echo "pwd_a_ps = $&pwd_a_ps"
echo "pwd_b_ps = $&pwd_b_ps"
echo "delay_out_ps = $&delay_out_ps"

* SWING AND EDGES
* Each edge is the worse of two in a row, one of each kind where the node runs at the doubled rate.
let tw = t0+2*tper
let edge_limit_ps = 1e12*tper/8
echo "edge_limit_ps = $&edge_limit_ps"

meas tran lo_x1 min v(xdoubler.xdbl.x1) from=$&t0 to=$&tw
meas tran hi_x1 max v(xdoubler.xdbl.x1) from=$&t0 to=$&tw
meas tran r1 when v(xdoubler.xdbl.x1)=$&vl rise=1 td=$&t0
meas tran r2 when v(xdoubler.xdbl.x1)=$&vu rise=1 td=$&r1
meas tran r3 when v(xdoubler.xdbl.x1)=$&vl rise=1 td=$&r2
meas tran r4 when v(xdoubler.xdbl.x1)=$&vu rise=1 td=$&r3
meas tran f1 when v(xdoubler.xdbl.x1)=$&vu fall=1 td=$&t0
meas tran f2 when v(xdoubler.xdbl.x1)=$&vl fall=1 td=$&f1
meas tran f3 when v(xdoubler.xdbl.x1)=$&vu fall=1 td=$&f2
meas tran f4 when v(xdoubler.xdbl.x1)=$&vl fall=1 td=$&f3
let rise_x1_ps = 1e12*max(r2-r1, r4-r3)
let fall_x1_ps = 1e12*max(f2-f1, f4-f3)
echo "low_x1_v = $&lo_x1"
echo "high_x1_v = $&hi_x1"
echo "rise_x1_ps = $&rise_x1_ps"
echo "fall_x1_ps = $&fall_x1_ps"

meas tran lo_x2 min v(xdoubler.xdbl.x2) from=$&t0 to=$&tw
meas tran hi_x2 max v(xdoubler.xdbl.x2) from=$&t0 to=$&tw
meas tran r1 when v(xdoubler.xdbl.x2)=$&vl rise=1 td=$&t0
meas tran r2 when v(xdoubler.xdbl.x2)=$&vu rise=1 td=$&r1
meas tran r3 when v(xdoubler.xdbl.x2)=$&vl rise=1 td=$&r2
meas tran r4 when v(xdoubler.xdbl.x2)=$&vu rise=1 td=$&r3
meas tran f1 when v(xdoubler.xdbl.x2)=$&vu fall=1 td=$&t0
meas tran f2 when v(xdoubler.xdbl.x2)=$&vl fall=1 td=$&f1
meas tran f3 when v(xdoubler.xdbl.x2)=$&vu fall=1 td=$&f2
meas tran f4 when v(xdoubler.xdbl.x2)=$&vl fall=1 td=$&f3
let rise_x2_ps = 1e12*max(r2-r1, r4-r3)
let fall_x2_ps = 1e12*max(f2-f1, f4-f3)
echo "low_x2_v = $&lo_x2"
echo "high_x2_v = $&hi_x2"
echo "rise_x2_ps = $&rise_x2_ps"
echo "fall_x2_ps = $&fall_x2_ps"

meas tran lo_dbl_clk min v(dbl_clk) from=$&t0 to=$&tw
meas tran hi_dbl_clk max v(dbl_clk) from=$&t0 to=$&tw
meas tran r1 when v(dbl_clk)=$&vl rise=1 td=$&t0
meas tran r2 when v(dbl_clk)=$&vu rise=1 td=$&r1
meas tran r3 when v(dbl_clk)=$&vl rise=1 td=$&r2
meas tran r4 when v(dbl_clk)=$&vu rise=1 td=$&r3
meas tran f1 when v(dbl_clk)=$&vu fall=1 td=$&t0
meas tran f2 when v(dbl_clk)=$&vl fall=1 td=$&f1
meas tran f3 when v(dbl_clk)=$&vu fall=1 td=$&f2
meas tran f4 when v(dbl_clk)=$&vl fall=1 td=$&f3
let rise_dbl_clk_ps = 1e12*max(r2-r1, r4-r3)
let fall_dbl_clk_ps = 1e12*max(f2-f1, f4-f3)
echo "low_dbl_clk_v = $&lo_dbl_clk"
echo "high_dbl_clk_v = $&hi_dbl_clk"
echo "rise_dbl_clk_ps = $&rise_dbl_clk_ps"
echo "fall_dbl_clk_ps = $&fall_dbl_clk_ps"

meas tran lo_n1 min v(xout.n1) from=$&t0 to=$&tw
meas tran hi_n1 max v(xout.n1) from=$&t0 to=$&tw
meas tran r1 when v(xout.n1)=$&vl rise=1 td=$&t0
meas tran r2 when v(xout.n1)=$&vu rise=1 td=$&r1
meas tran r3 when v(xout.n1)=$&vl rise=1 td=$&r2
meas tran r4 when v(xout.n1)=$&vu rise=1 td=$&r3
meas tran f1 when v(xout.n1)=$&vu fall=1 td=$&t0
meas tran f2 when v(xout.n1)=$&vl fall=1 td=$&f1
meas tran f3 when v(xout.n1)=$&vu fall=1 td=$&f2
meas tran f4 when v(xout.n1)=$&vl fall=1 td=$&f3
let rise_n1_ps = 1e12*max(r2-r1, r4-r3)
let fall_n1_ps = 1e12*max(f2-f1, f4-f3)
echo "low_n1_v = $&lo_n1"
echo "high_n1_v = $&hi_n1"
echo "rise_n1_ps = $&rise_n1_ps"
echo "fall_n1_ps = $&fall_n1_ps"

meas tran lo_n2 min v(xout.n2) from=$&t0 to=$&tw
meas tran hi_n2 max v(xout.n2) from=$&t0 to=$&tw
meas tran r1 when v(xout.n2)=$&vl rise=1 td=$&t0
meas tran r2 when v(xout.n2)=$&vu rise=1 td=$&r1
meas tran r3 when v(xout.n2)=$&vl rise=1 td=$&r2
meas tran r4 when v(xout.n2)=$&vu rise=1 td=$&r3
meas tran f1 when v(xout.n2)=$&vu fall=1 td=$&t0
meas tran f2 when v(xout.n2)=$&vl fall=1 td=$&f1
meas tran f3 when v(xout.n2)=$&vu fall=1 td=$&f2
meas tran f4 when v(xout.n2)=$&vl fall=1 td=$&f3
let rise_n2_ps = 1e12*max(r2-r1, r4-r3)
let fall_n2_ps = 1e12*max(f2-f1, f4-f3)
echo "low_n2_v = $&lo_n2"
echo "high_n2_v = $&hi_n2"
echo "rise_n2_ps = $&rise_n2_ps"
echo "fall_n2_ps = $&fall_n2_ps"

meas tran lo_clk_out min v(clk_out) from=$&t0 to=$&tw
meas tran hi_clk_out max v(clk_out) from=$&t0 to=$&tw
meas tran r1 when v(clk_out)=$&vl rise=1 td=$&t0
meas tran r2 when v(clk_out)=$&vu rise=1 td=$&r1
meas tran r3 when v(clk_out)=$&vl rise=1 td=$&r2
meas tran r4 when v(clk_out)=$&vu rise=1 td=$&r3
meas tran f1 when v(clk_out)=$&vu fall=1 td=$&t0
meas tran f2 when v(clk_out)=$&vl fall=1 td=$&f1
meas tran f3 when v(clk_out)=$&vu fall=1 td=$&f2
meas tran f4 when v(clk_out)=$&vl fall=1 td=$&f3
let rise_clk_out_ps = 1e12*max(r2-r1, r4-r3)
let fall_clk_out_ps = 1e12*max(f2-f1, f4-f3)
echo "low_clk_out_v = $&lo_clk_out"
echo "high_clk_out_v = $&hi_clk_out"
echo "rise_clk_out_ps = $&rise_clk_out_ps"
echo "fall_clk_out_ps = $&fall_clk_out_ps"

* POWER
let tp = t0+4*tper
meas tran idbl avg i(vdbl) from=$&t0 to=$&tp
let power_dbl_mw = -1e3*idbl*2*vh
echo "power_dbl_mw = $&power_dbl_mw"
.endc
.end
