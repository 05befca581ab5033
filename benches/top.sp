lamina-clock top: macro and trim logic from a supply ramp, search, hand-over, 16 doubled codes
.include $ROOT/spice/lamina_core.spice
.include $ROOT/spice/lamina_detector.spice
.include $ROOT/spice/lamina_dco.spice

.param edge=50p ramp=2n release=15n handover=200n dwell=8n

* SUPPLIES
vmacro vdd 0 pwl(0 0 {ramp} {vdd})
vdrive vdrv 0 pwl(0 0 {ramp} {vdd})

* REFERENCE AND RESET
vref srcref 0 pulse(0 {vdd} 0 {edge} {edge} {10n-edge} 20n)
vrst srcrst 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rref srcref refgate 200
xref clk_ref refgate vdrv 0 sg13g2_buf_1
rrst srcrst rstgate 200
xrst rst_n rstgate vdrv 0 sg13g2_buf_1

* PLL WORD
* Ring mode at code 3 until the hand-over, then doubled mode counting through the 16 codes.
vword0 srcc0 word0 pwl(0 {vdd} {handover} {vdd} {handover+edge} 0)
vcin0 word0 0 pulse(0 {vdd} {handover+dwell} {edge} {edge} {dwell-edge} {2*dwell})
vword1 srcc1 word1 pwl(0 {vdd} {handover} {vdd} {handover+edge} 0)
vcin1 word1 0 pulse(0 {vdd} {handover+2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
vcin2 srcc2 0 pulse(0 {vdd} {handover+4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
vcin3 srcc3 0 pulse(0 {vdd} {handover+8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})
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

.control
save v(clk_out) v(vdd) v(clk_ref) v(rst_n) v(done) v(code0) v(code1) v(code2) v(code3) v(dbl) v(trim0) v(trim1) v(trim2)
tran 4p 328n
set wr_singlescale
set wr_vecnames
wrdata top.dat v(clk_out) v(vdd) v(clk_ref) v(rst_n) v(done) v(code0) v(code1) v(code2) v(code3) v(dbl) v(trim0) v(trim1) v(trim2)
.endc
.end
