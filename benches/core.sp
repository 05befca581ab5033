lamina core: ring frequency and doubled duty at one code and trim
.include $ROOT/spice/lamina_core.spice

.param code=8 trim=4 half=1
.param tstop=11n tsettle=3n
.csparam vhalf={vdd/2}
.csparam tset={tsettle}
.csparam tend={tstop}

* CONTROL WORD
* Static levels reach the core through the macro's own kit drivers.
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

* CORE
vmeas vdd vcore 0
xcore b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th ring_path dbl_clk retime_clk vcore 0 lamina_core

* MACRO LOADS
* mux in doubled mode, its output stage input, the retiming flop
* The flop toggles, so that its clock-to-output delay can be read against the window.
vsel sel 0 {vdd}
xmux ring_path dbl_clk sel mux_out vdd 0 lamina_tgmux
cwp ring_path 0 2f
cwb dbl_clk 0 2f
cwm mux_out 0 1f
xmo out_b mux_out vdd 0 sg13g2_inv_4
xflop q qn retime_clk qn vdd vdd 0 sg13g2_dfrbp_1

.ic v(xcore.xring.n1)=0
.save v(ring_path) v(dbl_clk) v(retime_clk) v(q) i(vmeas)

.control
tran 1p $&tend
let vh=vhalf
let t=tset
let n=0
let dr=0
let df=0
meas tran tfirst when v(ring_path)=$&vh rise=1 td=$&t
meas tran tfourth when v(ring_path)=$&vh rise=4 td=$&t
let period=(tfourth-tfirst)/3
let t=tfirst
while n < 3
  meas tran trr when v(ring_path)=$&vh rise=1 td=$&t
  let tlead=trr-period/8
  meas tran ta when v(dbl_clk)=$&vh fall=1 td=$&tlead
  meas tran tb when v(dbl_clk)=$&vh rise=1 td=$&ta
  meas tran tc when v(dbl_clk)=$&vh fall=1 td=$&tb
  meas tran td when v(dbl_clk)=$&vh rise=1 td=$&tc
  meas tran te when v(dbl_clk)=$&vh fall=1 td=$&td
  let dr=dr+(tb-ta)/(tc-ta)
  let df=df+(td-tc)/(te-tc)
  let t=td
  let n=n+1
end

* FLOP WINDOW
* The flop's output must change while ring_path and dbl_clk are both high (tap_to_q_ps above
* tap_to_dbl_ps), and the two must fall together at the next ring edge (fall_skew_ps near zero).
meas tran tk when v(retime_clk)=$&vh rise=1 td=$&tfirst
meas tran ring_path_at_tap find v(ring_path) at=$&tk
meas tran tdr when v(dbl_clk)=$&vh rise=1 td=$&tk
meas tran tpf when v(ring_path)=$&vh fall=1 td=$&tk
meas tran tdf when v(dbl_clk)=$&vh fall=1 td=$&tdr
meas tran tq when v(q)=$&vh cross=1 td=$&tk
let tap_to_dbl_ps=1e12*(tdr-tk)
let fall_skew_ps=1e12*(tdf-tpf)
let tap_to_q_ps=1e12*(tq-tk)
meas tran iavg avg i(vmeas) from=$&tfirst to=$&tfourth
meas tran dbl_min min v(dbl_clk) from=$&tfirst to=$&tfourth
meas tran dbl_max max v(dbl_clk) from=$&tfirst to=$&tfourth
let f_ring_ghz=3e-9/(tfourth-tfirst)
let duty_rise_pct=100*dr/n
let duty_fall_pct=100*df/n
let duty_worst_pct=duty_rise_pct
if abs(duty_fall_pct-50) > abs(duty_rise_pct-50)
  let duty_worst_pct=duty_fall_pct
end
let power_core_uw=1e6*iavg*vhalf*2
echo "f_ring_ghz = $&f_ring_ghz"
echo "duty_rise_pct = $&duty_rise_pct"
echo "duty_fall_pct = $&duty_fall_pct"
echo "duty_worst_pct = $&duty_worst_pct"
echo "power_core_uw = $&power_core_uw"
echo "dbl_swing_v = $&dbl_min $&dbl_max"
echo "tap_to_dbl_ps = $&tap_to_dbl_ps"
echo "fall_skew_ps = $&fall_skew_ps"
echo "tap_to_q_ps = $&tap_to_q_ps"
.endc
.end
