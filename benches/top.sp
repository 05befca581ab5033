lamina-clock top: macro and trim logic from a supply ramp, search, hand-over, 16 doubled codes
.include $ROOT/spice/lamina_core.spice
.include $ROOT/spice/lamina_detector.spice
.include $ROOT/spice/lamina_dco.spice

* The search ends on the falling reference edge at 182.5 ns, so the PLL's word takes over at 190 ns
* after 7.5 ns of ring mode at code 3.
.param edge=50p ramp=2n release=15n handover=190n

* Each group of four codes dwells long enough for three ring periods of its slowest code at
* ss_1p08V_m20C after the measurement's 2.5 ns settling time.
.param d0=5.5n d1=6.5n d2=7.5n d3=8n
.param g1={handover+4*d0} g2={g1+4*d1} g3={g2+4*d2}

* SUPPLIES
vmacro vdd 0 pwl(0 0 {ramp} {vdd})
vdrive vdrv 0 pwl(0 0 {ramp} {vdd})

* REFERENCE AND RESET
* The reference's first falling edge comes just after the supply ramp, while rst_n is low, so the
* trim logic drives defined outputs from then on.
vref srcref 0 pulse({vdd} 0 {ramp+0.5n} {edge} {edge} {10n-edge} 20n)
vrst srcrst 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rref srcref refgate 200
xref clk_ref refgate vdrv 0 sg13g2_buf_1
rrst srcrst rstgate 200
xrst rst_n rstgate vdrv 0 sg13g2_buf_1

* PLL WORD
* Ring mode at code 3 until the hand-over, then doubled mode counting through the 16 codes.
vcode0 srcc0 0 pwl(0 {vdd} {handover} {vdd} {handover+edge} 0
+ {handover+d0} 0 {handover+d0+edge} {vdd} {handover+2*d0} {vdd} {handover+2*d0+edge} 0
+ {handover+3*d0} 0 {handover+3*d0+edge} {vdd} {g1} {vdd} {g1+edge} 0
+ {g1+d1} 0 {g1+d1+edge} {vdd} {g1+2*d1} {vdd} {g1+2*d1+edge} 0
+ {g1+3*d1} 0 {g1+3*d1+edge} {vdd} {g2} {vdd} {g2+edge} 0
+ {g2+d2} 0 {g2+d2+edge} {vdd} {g2+2*d2} {vdd} {g2+2*d2+edge} 0
+ {g2+3*d2} 0 {g2+3*d2+edge} {vdd} {g3} {vdd} {g3+edge} 0
+ {g3+d3} 0 {g3+d3+edge} {vdd} {g3+2*d3} {vdd} {g3+2*d3+edge} 0
+ {g3+3*d3} 0 {g3+3*d3+edge} {vdd})
vcode1 srcc1 0 pwl(0 {vdd} {handover} {vdd} {handover+edge} 0
+ {handover+2*d0} 0 {handover+2*d0+edge} {vdd} {g1} {vdd} {g1+edge} 0
+ {g1+2*d1} 0 {g1+2*d1+edge} {vdd} {g2} {vdd} {g2+edge} 0
+ {g2+2*d2} 0 {g2+2*d2+edge} {vdd} {g3} {vdd} {g3+edge} 0
+ {g3+2*d3} 0 {g3+2*d3+edge} {vdd})
vcode2 srcc2 0 pwl(0 0 {g1} 0 {g1+edge} {vdd} {g2} {vdd} {g2+edge} 0 {g3} 0 {g3+edge} {vdd})
vcode3 srcc3 0 pwl(0 0 {g2} 0 {g2+edge} {vdd})
vdin srcdbl 0 pwl(0 0 {handover} 0 {handover+edge} {vdd})

* LOGIC INPUTS
aadc [clk_ref rst_n cmp srcc3 srcc2 srcc1 srcc0 srcdbl] [d_ref d_rst d_cmp d_c3 d_c2 d_c1 d_c0 d_dbl] tobits
.model tobits adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* TRIM LOGIC
* Vectors map most significant bit first.
atrim [d_ref d_rst d_cmp d_c3 d_c2 d_c1 d_c0 d_dbl] [q_c3 q_c2 q_c1 q_c0 q_dbl q_t2 q_t1 q_t0 q_en q_done] trimlogic
.model trimlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/lamina_trim"] delay=100p

* LOGIC OUTPUTS
adac [q_c3 q_c2 q_c1 q_c0 q_dbl q_t2 q_t1 q_t0 q_en q_done] [l_c3 l_c2 l_c1 l_c0 l_dbl l_t2 l_t1 l_t0 l_en done] tovolts
.model tovolts dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
xo0 code0 l_c0 vdrv 0 sg13g2_buf_1
xo1 code1 l_c1 vdrv 0 sg13g2_buf_1
xo2 code2 l_c2 vdrv 0 sg13g2_buf_1
xo3 code3 l_c3 vdrv 0 sg13g2_buf_1
xodbl dbl l_dbl vdrv 0 sg13g2_buf_1
xot0 trim0 l_t0 vdrv 0 sg13g2_buf_1
xot1 trim1 l_t1 vdrv 0 sg13g2_buf_1
xot2 trim2 l_t2 vdrv 0 sg13g2_buf_1
xoen det_en l_en vdrv 0 sg13g2_buf_1

* MACRO
xdco code0 code1 code2 code3 dbl trim0 trim1 trim2 det_en clk_ref clk_out cmp vdd 0 lamina_dco
cload clk_out 0 50f

* A relative tolerance of 3e-4 takes a third less CPU time than the configuration's 1e-4. At
* typical it moved duty_worst by 0.014 points of duty and start_ns and min_pulse_ps by under 0.02%.
.options reltol=3e-4

.control
save v(clk_out) v(vdd) v(clk_ref) v(rst_n) v(done) v(code0) v(code1) v(code2) v(code3) v(dbl) v(trim0) v(trim1) v(trim2)
tran 4p 300n
set wr_singlescale
set wr_vecnames
wrdata top.dat v(clk_out) v(vdd) v(clk_ref) v(rst_n) v(done) v(code0) v(code1) v(code2) v(code3) v(dbl) v(trim0) v(trim1) v(trim2)
.endc
.end
