lamina select change: narrowest clk_out pulse while dbl toggles at six ring phases
.include $ROOT/spice/lamina_doubler.spice

* RING FREQUENCY
.param code = 0
.param ring_code = {code}
.param fring = {vdd < 1.14 ? (ring_code < 4 ? 1.40e9 : 0.77e9) : (vdd < 1.26 ? (ring_code < 4 ? 2.27e9 : 1.12e9) : (ring_code < 4 ? 3.58e9 : 1.65e9))}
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
xtapr n3 vdd ring_clk vdd 0 lamina_tap
xtapt trk_clk sel trk_tap vdd 0 lamina_tap
cwr ring_clk 0 4f
cwt trk_tap 0 4f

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

.ic v(sel)=0
.save v(clk_out) v(trk_clk) v(sel)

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
.endc
.end
