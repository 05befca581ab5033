detect: detector decisions one reference cycle after a duty step
.include $ROOT/spice/lamina_detector.spice

.param freq=1.8e9
.param per={1/freq}
.param tedge=25p
.param tstep={floor((40n-0.3n)*freq)*per}
.param nlead={floor((40n-0.3n)*freq)}
.param wlead_hi={0.44*per} wstep_hi={0.51*per}
.param wlead_lo={0.56*per} wstep_lo={0.49*per}

vdd vdd 0 {vdd}

* CLOCK SOURCES
* Each clock is a rail with two trains of low pulses in series, the lead-in duty
* followed by the step duty. lamina_outbuf inverts, so a source low pulse is a
* clk_out high pulse.
vhi_rail src_hi hi_a {vdd}
vhi_lead hi_a hi_b pulse(0 {-vdd} 0 {tedge} {tedge} {wlead_hi-tedge} {per} {nlead})
vhi_step hi_b 0 pulse(0 {-vdd} {tstep} {tedge} {tedge} {wstep_hi-tedge} {per})
vlo_rail src_lo lo_a {vdd}
vlo_lead lo_a lo_b pulse(0 {-vdd} 0 {tedge} {tedge} {wlead_lo-tedge} {per} {nlead})
vlo_step lo_b 0 pulse(0 {-vdd} {tstep} {tedge} {tedge} {wstep_lo-tedge} {per})

* OUTPUT STAGE
rhi src_hi hi_r 100
xhi1 hi_1 hi_r vdd 0 sg13g2_inv_2
xhi2 hi_2 hi_1 vdd 0 sg13g2_inv_2
xhibuf hi_2 clk_hi vdd 0 lamina_outbuf
chi clk_hi 0 50f
rlo src_lo lo_r 100
xlo1 lo_1 lo_r vdd 0 sg13g2_inv_2
xlo2 lo_2 lo_1 vdd 0 sg13g2_inv_2
xlobuf lo_2 clk_lo vdd 0 lamina_outbuf
clo clk_lo 0 50f

* REFERENCE AND ENABLE
vref ref_src 0 pulse({vdd} 0 20n 50p 50p 10n 20n)
rref ref_src ref_r 100
xrefhi ref_hi ref_r vdd 0 sg13g2_inv_1
xreflo ref_lo ref_r vdd 0 sg13g2_inv_1
xtie det_en 0 vdd 0 sg13g2_inv_1

* DETECTORS
xdh clk_hi ref_hi det_en cmp_hi vdd 0 lamina_detector
xdl clk_lo ref_lo det_en cmp_lo vdd 0 lamina_detector
xlh cmp_hi_y cmp_hi vdd 0 sg13g2_inv_1
xll cmp_lo_y cmp_lo vdd 0 sg13g2_inv_1

* SETTLED FILTERS AT 44 AND 56 PERCENT
.ic v(xdh.filt_t)={0.72*vdd} v(xdh.filt_b)={0.78*vdd} v(xdh.xft.mid)={0.50*vdd} v(xdh.xfb.mid)={0.61*vdd}
.ic v(xdl.filt_t)={0.78*vdd} v(xdl.filt_b)={0.72*vdd} v(xdl.xft.mid)={0.61*vdd} v(xdl.xfb.mid)={0.50*vdd}
.ic v(cmp_hi)=0 v(xdh.cmp_b)={vdd} v(cmp_lo)=0 v(xdl.cmp_b)={vdd}

.save v(clk_hi) v(clk_lo) v(cmp_hi) v(cmp_lo) v(xdh.filt_t) v(xdh.filt_b) v(xdl.filt_t) v(xdl.filt_b)

.control
let vh = @vdd[dc]
let vm = vh/2
let period = 1/1.8e9
let tsource = floor((40e-9-0.3e-9)/period)*period

* DISTORTION OF THE OUTPUT STAGE
* A first run at the step duties from t = 0 measures the pulse width at
* clk_out in both cases. The stage passes a change of source width about 3%
* larger at the slow corners, so the two cases give a straight line that
* the second run's source widths are solved from.
alterparam wlead_hi = 0.51/1.8e9
alterparam wlead_lo = 0.49/1.8e9
reset
tran 2p 20n
let t0 = 26*period
meas tran cal_hi_rise when v(clk_hi)=$&vm rise=1 td=$&t0
meas tran cal_hi_fall when v(clk_hi)=$&vm fall=8 td=$&cal_hi_rise
meas tran cal_lo_rise when v(clk_lo)=$&vm rise=1 td=$&t0
meas tran cal_lo_fall when v(clk_lo)=$&vm fall=8 td=$&cal_lo_rise
let out_hi = cal_hi_fall - cal_hi_rise - 7*period
let out_lo = cal_lo_fall - cal_lo_rise - 7*period
let gain = (out_hi - out_lo)/(0.02*period)
let w_lead_hi = 0.51*period + (0.44*period - out_hi)/gain
let w_step_hi = 0.51*period + (0.51*period - out_hi)/gain
let w_lead_lo = 0.49*period + (0.56*period - out_lo)/gain
let w_step_lo = 0.49*period + (0.49*period - out_lo)/gain
let skew_hi_ps = 1e12*(out_hi - 0.51*period)
let skew_lo_ps = 1e12*(out_lo - 0.49*period)
print skew_hi_ps skew_lo_ps gain
alterparam wlead_hi = $&w_lead_hi
alterparam wstep_hi = $&w_step_hi
alterparam wlead_lo = $&w_lead_lo
alterparam wstep_lo = $&w_step_lo
reset

* STEP AND DECISION
tran 2p 62n
let t1 = tsource + 18*period
meas tran hi_rise when v(clk_hi)=$&vm rise=1 td=$&t1
meas tran hi_fall when v(clk_hi)=$&vm fall=16 td=$&hi_rise
meas tran lo_rise when v(clk_lo)=$&vm rise=1 td=$&t1
meas tran lo_fall when v(clk_lo)=$&vm fall=16 td=$&lo_rise
meas tran q_hi find v(cmp_hi) at=62n
meas tran q_lo find v(cmp_lo) at=62n
meas tran vt_hi find v(xdh.filt_t) at=59.95n
meas tran vb_hi find v(xdh.filt_b) at=59.95n
meas tran vt_lo find v(xdl.filt_t) at=59.95n
meas tran vb_lo find v(xdl.filt_b) at=59.95n
let duty_hi_pct = 100*(hi_fall - hi_rise - 15*period)/period
let duty_lo_pct = 100*(lo_fall - lo_rise - 15*period)/period
let vdiff_hi_mv = 1000*(vt_hi - vb_hi)
let vdiff_lo_mv = 1000*(vt_lo - vb_lo)

let dec_hi = 0
if q_hi > vm
  let dec_hi = 1
end
let dec_lo = 0
if q_lo > vm
  let dec_lo = 1
end
let wrong = 0
if dec_hi = 0
  let wrong = wrong + 1
end
if dec_lo = 1
  let wrong = wrong + 1
end

* A clk_out duty more than 0.1% off target voids the decisions.
if abs(duty_hi_pct - 51) > 0.1
  let wrong = 99
end
if abs(duty_lo_pct - 49) > 0.1
  let wrong = 99
end

print duty_hi_pct duty_lo_pct dec_hi dec_lo vdiff_hi_mv vdiff_lo_mv
print wrong
.endc
.end
