detect: detector decisions after a duty step, offset and off-state power
.include $ROOT/spice/lamina_detector.spice

.param freq=1.8e9
.param per={1/freq}
.param tedge=25p
.param nlead={floor((40n-0.3n)*freq)}
.param tstep={nlead*per}
.param nhalf={ceil(50.5n*freq)}
.param thalf={nhalf*per}
.param wlead_hi={0.44*per} wstep_hi={0.51*per}
.param wlead_lo={0.56*per} wstep_lo={0.49*per}
.param wlead_hh={0.44*per} wstep_hh={0.51*per}
.param wlead_lh={0.56*per} wstep_lh={0.49*per}
.param ftop=4.24e9

vdd vdd 0 {vdd}

* CLOCK SOURCES
* Each clock is a rail with two trains of low pulses in series, the opening duty
* followed by the step duty. lamina_outbuf inverts, so a source low pulse is a
* clk_out high pulse. The hi and lo pair steps one reference cycle before the
* rising edge at 60 ns. The second pair steps just after the falling edge at
* 50 ns, where a trim change would land with one cycle per trial.
vhi_rail src_hi hi_a {vdd}
vhi_lead hi_a hi_b pulse(0 {-vdd} 0 {tedge} {tedge} {wlead_hi-tedge} {per} {nlead})
vhi_step hi_b 0 pulse(0 {-vdd} {tstep} {tedge} {tedge} {wstep_hi-tedge} {per})
vlo_rail src_lo lo_a {vdd}
vlo_lead lo_a lo_b pulse(0 {-vdd} 0 {tedge} {tedge} {wlead_lo-tedge} {per} {nlead})
vlo_step lo_b 0 pulse(0 {-vdd} {tstep} {tedge} {tedge} {wstep_lo-tedge} {per})
vhh_rail src_hh hh_a {vdd}
vhh_lead hh_a hh_b pulse(0 {-vdd} 0 {tedge} {tedge} {wlead_hh-tedge} {per} {nhalf})
vhh_step hh_b 0 pulse(0 {-vdd} {thalf} {tedge} {tedge} {wstep_hh-tedge} {per})
vlh_rail src_lh lh_a {vdd}
vlh_lead lh_a lh_b pulse(0 {-vdd} 0 {tedge} {tedge} {wlead_lh-tedge} {per} {nhalf})
vlh_step lh_b 0 pulse(0 {-vdd} {thalf} {tedge} {tedge} {wstep_lh-tedge} {per})

* OUTPUT STAGES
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
rhh src_hh hh_r 100
xhh1 hh_1 hh_r vdd 0 sg13g2_inv_2
xhh2 hh_2 hh_1 vdd 0 sg13g2_inv_2
xhhbuf hh_2 clk_hh vdd 0 lamina_outbuf
chh clk_hh 0 50f
rlh src_lh lh_r 100
xlh1 lh_1 lh_r vdd 0 sg13g2_inv_2
xlh2 lh_2 lh_1 vdd 0 sg13g2_inv_2
xlhbuf lh_2 clk_lh vdd 0 lamina_outbuf
clh clk_lh 0 50f

* REFERENCE AND ENABLE
vref ref_src 0 pulse({vdd} 0 20n 50p 50p 10n 20n)
rref ref_src ref_r 100
xrefhi ref_hi ref_r vdd 0 sg13g2_inv_1
xreflo ref_lo ref_r vdd 0 sg13g2_inv_1
xrefhh ref_hh ref_r vdd 0 sg13g2_inv_1
xreflh ref_lh ref_r vdd 0 sg13g2_inv_1
xtie det_en 0 vdd 0 sg13g2_inv_1

* DETECTORS
xdh clk_hi ref_hi det_en cmp_hi vdd 0 lamina_detector
xdl clk_lo ref_lo det_en cmp_lo vdd 0 lamina_detector
xdhh clk_hh ref_hh det_en cmp_hh vdd 0 lamina_detector
xdlh clk_lh ref_lh det_en cmp_lh vdd 0 lamina_detector
xqhi cmp_hi_y cmp_hi vdd 0 sg13g2_inv_1
xqlo cmp_lo_y cmp_lo vdd 0 sg13g2_inv_1
xqhh cmp_hh_y cmp_hh vdd 0 sg13g2_inv_1
xqlh cmp_lh_y cmp_lh vdd 0 sg13g2_inv_1

* DETECTOR OFF AT THE TOP DOUBLED CODE
* Its supply and its clk_out input have their own sources. The charge that the
* output stage puts on its input is drawn from vdd, so it counts as its power.
voff_src src_off 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/ftop-tedge} {1/ftop})
roff src_off off_r 100
xoff1 off_1 off_r vdd 0 sg13g2_inv_2
xoff2 off_2 off_1 vdd 0 sg13g2_inv_2
xoffbuf off_2 clk_off vdd 0 lamina_outbuf
coff clk_off 0 50f
vin_off clk_off det_in 0
vdet vdd_det 0 {vdd}
xrefoff ref_off ref_r vdd 0 sg13g2_inv_1
xtieoff det_off vdd vdd 0 sg13g2_inv_1
xdo det_in ref_off det_off cmp_off vdd_det 0 lamina_detector
xqoff cmp_off_y cmp_off vdd_det 0 sg13g2_inv_1

* SETTLED FILTERS AT 44 AND 56 PERCENT
.ic v(xdh.filt_t)={0.72*vdd} v(xdh.filt_b)={0.78*vdd} v(xdh.xft.mid)={0.50*vdd} v(xdh.xfb.mid)={0.61*vdd}
.ic v(xdl.filt_t)={0.78*vdd} v(xdl.filt_b)={0.72*vdd} v(xdl.xft.mid)={0.61*vdd} v(xdl.xfb.mid)={0.50*vdd}
.ic v(xdhh.filt_t)={0.72*vdd} v(xdhh.filt_b)={0.78*vdd} v(xdhh.xft.mid)={0.50*vdd} v(xdhh.xfb.mid)={0.61*vdd}
.ic v(xdlh.filt_t)={0.78*vdd} v(xdlh.filt_b)={0.72*vdd} v(xdlh.xft.mid)={0.61*vdd} v(xdlh.xfb.mid)={0.50*vdd}
.ic v(cmp_hi)=0 v(xdh.cmp_b)={vdd} v(cmp_lo)=0 v(xdl.cmp_b)={vdd}
.ic v(cmp_hh)=0 v(xdhh.cmp_b)={vdd} v(cmp_lh)=0 v(xdlh.cmp_b)={vdd}

.save v(clk_hi) v(clk_lo) v(cmp_hi) v(cmp_lo) v(xdh.filt_t) v(xdh.filt_b) v(xdl.filt_t) v(xdl.filt_b)
.save v(clk_hh) v(clk_lh) v(cmp_hh) v(cmp_lh) v(xdhh.filt_t) v(xdhh.filt_b) v(xdlh.filt_t) v(xdlh.filt_b)
.save v(clk_off) i(vin_off) i(vdet)

.control
let vh = @vdd[dc]
let vm = vh/2
let period = 1/1.8e9
let tsource = floor((40e-9-0.3e-9)/period)*period
let thalf = ceil(50.5e-9/period)*period
let t1 = tsource + 18*period
let t2 = thalf + 0.5*period

* DISTORTION OF THE OUTPUT STAGES
* Two short runs with every source at 51% and then at 49% measure the pulse
* width at each clk_out. Each stage passes a change of source width about 3%
* larger at the slow corners and carries its own mismatch, so each gets its
* own straight line, from which the long run's source widths are solved.
alterparam wlead_hi = 0.51/1.8e9
alterparam wlead_lo = 0.51/1.8e9
alterparam wlead_hh = 0.51/1.8e9
alterparam wlead_lh = 0.51/1.8e9
reset
tran 2p 20n
let t0 = 26*period
meas tran r_hi when v(clk_hi)=$&vm rise=1 td=$&t0
meas tran f_hi when v(clk_hi)=$&vm fall=8 td=$&r_hi
let outa_hi = f_hi - r_hi - 7*period
set outa_hi = "$&outa_hi"
meas tran r_lo when v(clk_lo)=$&vm rise=1 td=$&t0
meas tran f_lo when v(clk_lo)=$&vm fall=8 td=$&r_lo
let outa_lo = f_lo - r_lo - 7*period
set outa_lo = "$&outa_lo"
meas tran r_hh when v(clk_hh)=$&vm rise=1 td=$&t0
meas tran f_hh when v(clk_hh)=$&vm fall=8 td=$&r_hh
let outa_hh = f_hh - r_hh - 7*period
set outa_hh = "$&outa_hh"
meas tran r_lh when v(clk_lh)=$&vm rise=1 td=$&t0
meas tran f_lh when v(clk_lh)=$&vm fall=8 td=$&r_lh
let outa_lh = f_lh - r_lh - 7*period
set outa_lh = "$&outa_lh"
alterparam wlead_hi = 0.49/1.8e9
alterparam wlead_lo = 0.49/1.8e9
alterparam wlead_hh = 0.49/1.8e9
alterparam wlead_lh = 0.49/1.8e9
reset
tran 2p 20n
let t0 = 26*period
meas tran r_hi when v(clk_hi)=$&vm rise=1 td=$&t0
meas tran f_hi when v(clk_hi)=$&vm fall=8 td=$&r_hi
let outb_hi = f_hi - r_hi - 7*period
meas tran r_lo when v(clk_lo)=$&vm rise=1 td=$&t0
meas tran f_lo when v(clk_lo)=$&vm fall=8 td=$&r_lo
let outb_lo = f_lo - r_lo - 7*period
meas tran r_hh when v(clk_hh)=$&vm rise=1 td=$&t0
meas tran f_hh when v(clk_hh)=$&vm fall=8 td=$&r_hh
let outb_hh = f_hh - r_hh - 7*period
meas tran r_lh when v(clk_lh)=$&vm rise=1 td=$&t0
meas tran f_lh when v(clk_lh)=$&vm fall=8 td=$&r_lh
let outb_lh = f_lh - r_lh - 7*period

let outa_hi = $outa_hi
let gain_hi = (outa_hi - outb_hi)/(0.02*period)
let w_lead_hi = 0.51*period + (0.44*period - outa_hi)/gain_hi
let w_step_hi = 0.51*period + (0.51*period - outa_hi)/gain_hi
alterparam wlead_hi = $&w_lead_hi
alterparam wstep_hi = $&w_step_hi
set gain_hi = "$&gain_hi"
set w_step_hi = "$&w_step_hi"
let outa_lo = $outa_lo
let gain_lo = (outa_lo - outb_lo)/(0.02*period)
let w_lead_lo = 0.51*period + (0.56*period - outa_lo)/gain_lo
let w_step_lo = 0.51*period + (0.49*period - outa_lo)/gain_lo
alterparam wlead_lo = $&w_lead_lo
alterparam wstep_lo = $&w_step_lo
set gain_lo = "$&gain_lo"
set w_step_lo = "$&w_step_lo"
let outa_hh = $outa_hh
let gain_hh = (outa_hh - outb_hh)/(0.02*period)
let w_lead_hh = 0.51*period + (0.44*period - outa_hh)/gain_hh
let w_step_hh = 0.51*period + (0.51*period - outa_hh)/gain_hh
alterparam wlead_hh = $&w_lead_hh
alterparam wstep_hh = $&w_step_hh
set gain_hh = "$&gain_hh"
set w_step_hh = "$&w_step_hh"
let outa_lh = $outa_lh
let gain_lh = (outa_lh - outb_lh)/(0.02*period)
let w_lead_lh = 0.51*period + (0.56*period - outa_lh)/gain_lh
let w_step_lh = 0.51*period + (0.49*period - outa_lh)/gain_lh
alterparam wlead_lh = $&w_lead_lh
alterparam wstep_lh = $&w_step_lh
set gain_lh = "$&gain_lh"
set w_step_lh = "$&w_step_lh"
let skew_hi_ps = 1e12*(outa_hi - 0.51*period)
let skew_lo_ps = 1e12*(outb_lo - 0.49*period)
print skew_hi_ps skew_lo_ps gain_hi gain_lo
reset

* STEP AND DECISION
* The stage passes a step width that differs from its steady width by up to
* 0.1% at the slow corners, so a first long run corrects the step widths
* once when a clk_out duty is more than 0.03% off.
tran 2p 62n
meas tran hi_rise when v(clk_hi)=$&vm rise=1 td=$&t1
meas tran hi_fall when v(clk_hi)=$&vm fall=16 td=$&hi_rise
let first_hi = 100*(hi_fall - hi_rise - 15*period)/period
meas tran lo_rise when v(clk_lo)=$&vm rise=1 td=$&t1
meas tran lo_fall when v(clk_lo)=$&vm fall=16 td=$&lo_rise
let first_lo = 100*(lo_fall - lo_rise - 15*period)/period
meas tran hh_rise when v(clk_hh)=$&vm rise=1 td=$&t2
meas tran hh_fall when v(clk_hh)=$&vm fall=14 td=$&hh_rise
let first_hh = 100*(hh_fall - hh_rise - 13*period)/period
meas tran lh_rise when v(clk_lh)=$&vm rise=1 td=$&t2
meas tran lh_fall when v(clk_lh)=$&vm fall=14 td=$&lh_rise
let first_lh = 100*(lh_fall - lh_rise - 13*period)/period
let fix = 0
if abs(first_hi - 51) > 0.03
  let fix = 1
end
if abs(first_lo - 49) > 0.03
  let fix = 1
end
if abs(first_hh - 51) > 0.03
  let fix = 1
end
if abs(first_lh - 49) > 0.03
  let fix = 1
end
if fix
  let w_fix_hi = $w_step_hi + (51 - first_hi)/100*period/$gain_hi
  alterparam wstep_hi = $&w_fix_hi
  let w_fix_lo = $w_step_lo + (49 - first_lo)/100*period/$gain_lo
  alterparam wstep_lo = $&w_fix_lo
  let w_fix_hh = $w_step_hh + (51 - first_hh)/100*period/$gain_hh
  alterparam wstep_hh = $&w_fix_hh
  let w_fix_lh = $w_step_lh + (49 - first_lh)/100*period/$gain_lh
  alterparam wstep_lh = $&w_fix_lh
  reset
  tran 2p 62n
end

meas tran hi_rise when v(clk_hi)=$&vm rise=1 td=$&t1
meas tran hi_fall when v(clk_hi)=$&vm fall=16 td=$&hi_rise
meas tran lo_rise when v(clk_lo)=$&vm rise=1 td=$&t1
meas tran lo_fall when v(clk_lo)=$&vm fall=16 td=$&lo_rise
meas tran hh_rise when v(clk_hh)=$&vm rise=1 td=$&t2
meas tran hh_fall when v(clk_hh)=$&vm fall=14 td=$&hh_rise
meas tran lh_rise when v(clk_lh)=$&vm rise=1 td=$&t2
meas tran lh_fall when v(clk_lh)=$&vm fall=14 td=$&lh_rise
meas tran q_hi find v(cmp_hi) at=62n
meas tran q_lo find v(cmp_lo) at=62n
meas tran q_hh find v(cmp_hh) at=62n
meas tran q_lh find v(cmp_lh) at=62n
meas tran vt_hi find v(xdh.filt_t) at=59.95n
meas tran vb_hi find v(xdh.filt_b) at=59.95n
meas tran vt_lo find v(xdl.filt_t) at=59.95n
meas tran vb_lo find v(xdl.filt_b) at=59.95n
meas tran vt_hh find v(xdhh.filt_t) at=59.95n
meas tran vb_hh find v(xdhh.filt_b) at=59.95n
meas tran vt_lh find v(xdlh.filt_t) at=59.95n
meas tran vb_lh find v(xdlh.filt_b) at=59.95n
let duty_hi_pct = 100*(hi_fall - hi_rise - 15*period)/period
let duty_lo_pct = 100*(lo_fall - lo_rise - 15*period)/period
let duty_hh_pct = 100*(hh_fall - hh_rise - 13*period)/period
let duty_lh_pct = 100*(lh_fall - lh_rise - 13*period)/period
let vdiff_hi_mv = 1000*(vt_hi - vb_hi)
let vdiff_lo_mv = 1000*(vt_lo - vb_lo)
let vdiff_hh_mv = 1000*(vt_hh - vb_hh)
let vdiff_lh_mv = 1000*(vt_lh - vb_lh)

* OFFSET
* Averages over the last clk_out period before the decision drop the ripple.
* The 51% and 49% cases settle from opposite sides, so the line through them
* cancels what is left of the step and reads the offset at 50%.
let ta = 59.95e-9 - period
meas tran at_hi avg v(xdh.filt_t) from=$&ta to=59.95n
meas tran ab_hi avg v(xdh.filt_b) from=$&ta to=59.95n
meas tran at_lo avg v(xdl.filt_t) from=$&ta to=59.95n
meas tran ab_lo avg v(xdl.filt_b) from=$&ta to=59.95n
let avg_hi_mv = 1000*(at_hi - ab_hi)
let avg_lo_mv = 1000*(at_lo - ab_lo)
let slope_mv = (avg_hi_mv - avg_lo_mv)/(duty_hi_pct - duty_lo_pct)
let offset_mv = avg_hi_mv - slope_mv*(duty_hi_pct - 50)
let offset_pct = offset_mv/slope_mv

* MARGINS
* Differential in the direction of the right decision, at the decision.
let margin_mv = vdiff_hi_mv
if -vdiff_lo_mv < margin_mv
  let margin_mv = -vdiff_lo_mv
end
let margin_half_mv = vdiff_hh_mv
if -vdiff_lh_mv < margin_half_mv
  let margin_half_mv = -vdiff_lh_mv
end

* DECISIONS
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
let wrong_half = 0
if q_hh < vm
  let wrong_half = wrong_half + 1
end
if q_lh > vm
  let wrong_half = wrong_half + 1
end

* A clk_out duty more than 0.1% off target voids the decisions.
if abs(duty_hi_pct - 51) > 0.1
  let wrong = 99
end
if abs(duty_lo_pct - 49) > 0.1
  let wrong = 99
end
if abs(duty_hh_pct - 51) > 0.1
  let wrong_half = 99
end
if abs(duty_lh_pct - 49) > 0.1
  let wrong_half = 99
end

* OFF-STATE POWER
meas tran i_off_avg avg i(vdet) from=40n to=60n
let i_in = (i(vin_off) + abs(i(vin_off)))/2
meas tran i_in_avg avg i_in from=40n to=60n
let power_off_uw = 1e6*vh*(i_in_avg - i_off_avg)
let power_off_rail_uw = -1e6*vh*i_off_avg

print duty_hi_pct duty_lo_pct dec_hi dec_lo vdiff_hi_mv vdiff_lo_mv
print slope_mv offset_mv offset_pct margin_mv
print duty_hh_pct duty_lh_pct vdiff_hh_mv vdiff_lh_mv margin_half_mv wrong_half
print power_off_uw power_off_rail_uw
print wrong
.endc
.end
