lamina ring and tracking chain: ring frequency, tracking delay and ring-side power
.include $ROOT/spice/lamina_ring.spice
.include $ROOT/spice/lamina_track.spice

.param code=8 trim=4 half=1
.param trim_first=trim trim_last=trim
.param tsettle=3n tstop=11n
.csparam vhalf={vdd/2}
.csparam tset={tsettle}
.csparam tend={tstop}
.csparam tfirst={trim_first}
.csparam tlast={trim_last}

* CONTROL WORD
* Static levels reach the core through kit drivers, as in the macro.
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)}
.param r0={trim-2*floor(trim/2)} r1={floor(trim/2)-2*floor(trim/4)} r2={floor(trim/4)}

vdd vdd 0 {vdd}
vc0 s0 0 {vdd*c0}
vc1 s1 0 {vdd*c1}
vc2 s2 0 {vdd*c2}
vc3 s3 0 {vdd*c3}
rc0 s0 code0 1k
rc1 s1 code1 1k
rc2 s2 code2 1k
rc3 s3 code3 1k
xcb0 b0 code0 vdd 0 sg13g2_buf_1
xcb1 b1 code1 vdd 0 sg13g2_buf_1
xcb2 b2 code2 vdd 0 sg13g2_buf_1
xcb3 b3 code3 vdd 0 sg13g2_buf_1
xci0 bb0 code0 vdd 0 sg13g2_inv_1
xci1 bb1 code1 vdd 0 sg13g2_inv_1
xci2 bb2 code2 vdd 0 sg13g2_inv_1
xci3 bb3 code3 vdd 0 sg13g2_inv_1

vr0 u0 0 {vdd*r0}
vr1 u1 0 {vdd*r1}
vr2 u2 0 {vdd*r2}
vrh uh 0 {vdd*(1-half)}
rr0 u0 trim0 1k
rr1 u1 trim1 1k
rr2 u2 trim2 1k
rrh uh det_en 1k
xtb0 t0 trim0 vdd 0 sg13g2_buf_1
xtb1 t1 trim1 vdd 0 sg13g2_buf_1
xtb2 t2 trim2 vdd 0 sg13g2_buf_1
xthi th det_en vdd 0 sg13g2_inv_1
xti0 t0b t0 vdd 0 sg13g2_inv_1
xti1 t1b t1 vdd 0 sg13g2_inv_1
xti2 t2b t2 vdd 0 sg13g2_inv_1
xtih thb th vdd 0 sg13g2_inv_1

* RING AND TRACKING CHAIN
* Both share one measured supply, which is the ring-side power.
vmeas vdd vcore 0
xring b0 b1 b2 b3 bb0 bb1 bb2 bb3 n3 ring_clk vcore 0 lamina_ring
xtrack n3 b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb vcore trk_clk trk_tap vcore 0 lamina_track

* SELECT CLOCK
* The select retiming is the other load on trk_clk.
xgload trk_clk 0 gload vcore 0 lamina_select

* DOUBLER INPUTS
* Each tap drives one phase-splitter input and its wire.
xsr sr ring_clk vdd 0 sg13g2_inv_2
xst st trk_tap vdd 0 sg13g2_inv_2
cwr ring_clk 0 2f
cwt trk_tap 0 2f
cwsr sr 0 1f
cwst st 0 1f

.ic v(xring.n1)=0
.save v(ring_clk) v(trk_tap) v(b3) v(bb3) i(vmeas)

.control
let vh=vhalf
let tr=tfirst
while tr <= tlast
  alterparam trim=$&tr
  reset
  tran 1p $&tend
  let t=tset
  meas tran tstart when v(ring_clk)=$&vh fall=1 td=$&t
  meas tran tstop when v(ring_clk)=$&vh fall=4 td=$&t
  let period=(tstop-tstart)/3

  * TRACKING DELAY PER KIND
  * A rising ring edge at n3 is a falling edge of ring_clk and, t_d later, of trk_tap.
  let n=0
  let sr=0
  let sf=0
  let t=tstart-1p
  while n < 3
    meas tran ta when v(ring_clk)=$&vh fall=1 td=$&t
    meas tran tb when v(trk_tap)=$&vh fall=1 td=$&ta
    meas tran tc when v(ring_clk)=$&vh rise=1 td=$&ta
    meas tran td when v(trk_tap)=$&vh rise=1 td=$&tc
    let sr=sr+tb-ta
    let sf=sf+td-tc
    let t=tc
    let n=n+1
  end
  meas tran iavg avg i(vmeas) from=$&tstart to=$&tstop

  * CODE LINES
  * The bank couples every node to its code line, so b3 and bb3 must hold while the ring runs.
  meas tran b3lo min v(b3) from=$&tstart to=$&tstop
  meas tran b3hi max v(b3) from=$&tstart to=$&tstop
  meas tran bb3lo min v(bb3) from=$&tstart to=$&tstop
  meas tran bb3hi max v(bb3) from=$&tstart to=$&tstop
  let bounce=b3hi-b3lo
  if bb3hi-bb3lo > bounce
    let bounce=bb3hi-bb3lo
  end

  let f_ring_ghz=1e-9/period
  let td_rise_ps=1e12*sr/3
  let td_fall_ps=1e12*sf/3
  let ratio_rise=4*sr/3/period
  let ratio_fall=4*sf/3/period
  let duty_rise_pct=50*ratio_rise
  let duty_fall_pct=50*ratio_fall
  let power_mw=1e3*iavg*vhalf*2
  if tfirst = tlast
    echo "f_ring_ghz = $&f_ring_ghz"
    echo "td_rise_ps = $&td_rise_ps"
    echo "td_fall_ps = $&td_fall_ps"
    echo "ratio_rise = $&ratio_rise"
    echo "ratio_fall = $&ratio_fall"
    echo "duty_rise_pct = $&duty_rise_pct"
    echo "duty_fall_pct = $&duty_fall_pct"
    echo "power_mw = $&power_mw"
    echo "code_line_bounce_v = $&bounce"
  else
    echo "trim$&tr f_ring_ghz = $&f_ring_ghz"
    echo "trim$&tr duty_rise_pct = $&duty_rise_pct"
    echo "trim$&tr duty_fall_pct = $&duty_fall_pct"
  end
  let tr=tr+1
end
.endc
.end
