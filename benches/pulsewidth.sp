lamina select change: narrowest clk_out pulse while dbl toggles at six ring phases
.include $ROOT/spice/lamina_doubler.spice

* RING FREQUENCY
.param code = 0
.param ring_code = {code}
.param fring = {vdd < 1.14 ? (ring_code < 4 ? 1.40e9 : (ring_code < 12 ? 0.77e9 : 0.53e9)) : (vdd < 1.26 ? (ring_code < 4 ? 2.27e9 : (ring_code < 12 ? 1.12e9 : 0.78e9)) : (ring_code < 4 ? 3.58e9 : (ring_code < 12 ? 1.65e9 : 1.15e9)))}
.param period = {1/fring}
.param edge = {period/6}
.param dedge = 30p
.csparam vhalf = {vdd/2}
.csparam tring = {period}
.csparam tsettle = {4*period}
.csparam tend = {28*period}

* SUPPLIES
vdd vdd 0 {vdd}
vdbl vdbl 0 {vdd}

* RING AND TRACKING NODES
vring ring_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vtrk trk_src 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {period/2-edge} {period})
rring ring_src n3 200
rtrk trk_src trk_clk 200
xtapr n3 vdd ring_nand vdd 0 lamina_tap
xtapt trk_clk vdd trk_nand vdd 0 lamina_tap
cwnr ring_nand 0 2f
cwnt trk_nand 0 2f
xmuxr ring_nand vdd vdd ring_clk vdd 0 lamina_tgmux
xmuxt trk_nand vdd sel trk_tap vdd 0 lamina_tgmux
cwr ring_clk 0 0.5f
cwt trk_tap 0 0.5f
cws sel 0 1f

* BAND SELECT
* dbl changes every four ring periods, each time a sixth of a period later in the ring's phase.
vdblsel dbl_src 0 pwl(0 0
+ {4*period} 0 {4*period+dedge} {vdd}
+ {(8+1/6)*period} {vdd} {(8+1/6)*period+dedge} 0
+ {(12+2/6)*period} 0 {(12+2/6)*period+dedge} {vdd}
+ {(16+3/6)*period} {vdd} {(16+3/6)*period+dedge} 0
+ {(20+4/6)*period} 0 {(20+4/6)*period+dedge} {vdd}
+ {(24+5/6)*period} {vdd} {(24+5/6)*period+dedge} 0)
rdbl dbl_src dbl 1k

* DOUBLED PATH
xselect trk_clk dbl sel vdd 0 lamina_select
xdoubler ring_clk trk_tap dbl_clk vdbl 0 lamina_doubler
xout dbl_clk clk_out vdbl 0 lamina_outbuf
cload clk_out 0 50f
cwire clk_out 0 3f

* THRESHOLD COPIES
* Copies of the stage after each stored node, with their clock devices held on, fed by one slow
* ramp, give each its switching point.
vramp ramp 0 pwl(0 0 {28*period} {vdd})
xpm1 pm1 ramp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpm2 out_m 0 pm1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnm2 out_m vdd nm1 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xnm1 nm1 ramp 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xps1 ps1 ramp vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xps2 out_s 0 ps1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xns2 out_s vdd ns1 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xns1 ns1 ramp 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xpo out_l ramp vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xno out_l ramp 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xpq out_q ramp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnq out_q ramp 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1

.ic v(sel)=0
.save v(clk_out) v(trk_clk) v(sel) v(xselect.clk) v(xselect.clk_b) v(xselect.m) v(xselect.s) v(xselect.sel_b) v(ramp) v(out_m) v(out_s) v(out_l) v(out_q)

.control
tran 0.5p $&tend
let vh = vhalf
let tper = tring
let t = tsettle
let tstop = tend-tper/2
let high_min = tper
let low_min = tper
let high_at = 0
let low_at = 0
let k = 0
let changes = 0
meas tran tprev when v(clk_out)=$&vh cross=1 td=$&t
while k < 120
  let tnext_at = tprev+1e-12
  meas tran tnext when v(clk_out)=$&vh cross=1 td=$&tnext_at
  if tnext <= tprev
    break
  end
  if tnext > tstop
    break
  end
  let tmid = (tprev+tnext)/2
  meas tran level find v(clk_out) at=$&tmid
  let width = tnext-tprev
  if level > vh
    if width < high_min
      let high_min = width
      let high_at = tprev
    end
  else
    if width < low_min
      let low_min = width
      let low_at = tprev
    end
  end
  let tprev = tnext
  let k = k+1
end
* SELECT TIMING
* sel must change while trk_clk is low: early is the time from the falling edge of trk_clk
* before the change, late the time from the change to the next rising edge.
let i = 0
let tsel = tsettle
let late_min = tper
let early_min = tper
while i < 6
  meas tran tchange when v(sel)=$&vh cross=1 td=$&tsel
  if tchange <= tsel
    break
  end
  let tback = tchange-tper
  meas tran tfall when v(trk_clk)=$&vh fall=1 td=$&tback
  meas tran trise when v(trk_clk)=$&vh rise=1 td=$&tfall
  let late = trise-tchange
  let early = tchange-tfall
  if late < late_min
    let late_min = late
  end
  if early < early_min
    let early_min = early
  end
  let changes = changes+1
  let tsel = tchange+1e-12
  let i = i+1
end
let window_late_ps = 1e12*late_min
let window_early_ps = 1e12*early_min
echo "window_early_ps = $&window_early_ps"
echo "window_late_ps = $&window_late_ps"
let min_high_ps = 1e12*high_min
let min_low_ps = 1e12*low_min
let min_pulse_ps = min_high_ps
if min_low_ps < min_high_ps
  let min_pulse_ps = min_low_ps
end
let half_fast_period_ps = 1e12*tper/4
let pulse_ratio = min_pulse_ps/half_fast_period_ps
echo "min_high_ps = $&min_high_ps"
echo "min_low_ps = $&min_low_ps"
echo "min_pulse_ps = $&min_pulse_ps"
let min_high_at_ns = 1e9*high_at
let min_low_at_ns = 1e9*low_at
echo "min_high_at_ns = $&min_high_at_ns"
echo "min_low_at_ns = $&min_low_at_ns"
echo "half_fast_period_ps = $&half_fast_period_ps"
echo "pulse_ratio = $&pulse_ratio"
echo "sel_changes = $&changes"
echo "edges_read = $&k"

* STORED NODES
* Each latch node floats while its latch is shut: the master and the output latch from a rise of the
* select's own clock clk to the next rise of clk_b, which leads clk by one inverter, and the slave
* from a fall of clk to the next fall of clk_b. A node's excursion is how far it moves from the rail
* it holds towards the next stage's switching point, and its ratio is that excursion over the
* distance from the rail to the switching point. The switching point comes from a copy of the next
* stage on a slow ramp. A phase that starts with the node more than a tenth of the supply from a
* rail is one in which dbl was caught changing, and is counted apart. sel is driven at all times
* and is read between its own changes.
meas tran tq_m when v(out_m)=$&vh fall=1
meas tran tq_s when v(out_s)=$&vh fall=1
meas tran tq_l when v(out_l)=$&vh fall=1
meas tran tq_q when v(out_q)=$&vh fall=1
meas tran thr_m find v(ramp) at=$&tq_m
meas tran thr_s find v(ramp) at=$&tq_s
meas tran thr_l find v(ramp) at=$&tq_l
meas tran thr_q find v(ramp) at=$&tq_q
let vtop = 2*vh
let worst_ratio = 0
let k = 0
foreach node xselect.m xselect.s xselect.sel_b
  let k = k+1
  let thr = thr_m
  if k = 2
    let thr = thr_s
  end
  if k = 3
    let thr = thr_l
  end
  let node_dev = 0
  let node_ratio = 0
  let caught = 0
  let tw = tsettle
  let j = 0
  while j < 40
    if k = 2
      meas tran tshut when v(xselect.clk)=$&vh fall=1 td=$&tw
      meas tran topen when v(xselect.clk_b)=$&vh fall=1 td=$&tshut
    else
      meas tran tshut when v(xselect.clk)=$&vh rise=1 td=$&tw
      meas tran topen when v(xselect.clk_b)=$&vh rise=1 td=$&tshut
    end
    if tshut <= tw
      break
    end
    if topen <= tshut
      break
    end
    meas tran vmin min v($node) from=$&tshut to=$&topen
    meas tran vmax max v($node) from=$&tshut to=$&topen
    meas tran vhold find v($node) at=$&tshut
    if vhold > thr
      let dev = vtop-vmin
      let ratio = dev/(vtop-thr)
    else
      let dev = vmax
      let ratio = dev/thr
    end
    if vhold > 0.1*vtop & vhold < 0.9*vtop
      let caught = caught+1
    else
      if dev > node_dev
        let node_dev = dev
      end
      if ratio > node_ratio
        let node_ratio = ratio
      end
    end
    let tw = topen
    let j = j+1
  end
  echo "$node excursion_v = $&node_dev"
  echo "$node excursion_ratio = $&node_ratio"
  echo "$node threshold_v = $&thr"
  echo "$node stored_phases = $&j"
  echo "$node caught_changing = $&caught"
  if node_ratio > worst_ratio
    let worst_ratio = node_ratio
  end
end

let guard = tper/8
let high_dev = 0
let low_dev = 0
let tseg = tsettle
let j = 0
while j < 8
  meas tran tcross when v(sel)=$&vh cross=1 td=$&tseg
  let tto = tend
  if tcross > tseg
    let tto = tcross-guard
  end
  let tfrom = tseg+guard
  if tto > tfrom
    meas tran vmin min v(sel) from=$&tfrom to=$&tto
    meas tran vmax max v(sel) from=$&tfrom to=$&tto
    meas tran vhold find v(sel) at=$&tfrom
    if vhold > vh
      if vtop-vmin > high_dev
        let high_dev = vtop-vmin
      end
    else
      if vmax > low_dev
        let low_dev = vmax
      end
    end
  end
  if tcross <= tseg
    break
  end
  let tseg = tcross+1e-12
  let j = j+1
end
echo "sel high_excursion_v = $&high_dev"
echo "sel low_excursion_v = $&low_dev"
echo "sel threshold_v = $&thr_q"
if high_dev/(vtop-thr_q) > worst_ratio
  let worst_ratio = high_dev/(vtop-thr_q)
end
if low_dev/thr_q > worst_ratio
  let worst_ratio = low_dev/thr_q
end
echo "stored_excursion_ratio = $&worst_ratio"
.endc
.end
