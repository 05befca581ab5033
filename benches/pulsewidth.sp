pulsewidth
* Both selections run at once in two equal copies of the output path: copy 0 passes a
* (sel low), copy 1 passes b (sel high). The unselected input toggles at half the rate.
* Each mux input is driven by a kit inv_2, which stands in for the XOR and the ring-path
* XNOR. The default frequency is the top-code doubled one for the corner's supply.

.param freq = {vdd < 1.14 ? 2.7e9 : (vdd < 1.26 ? 4.5e9 : 7.0e9)}
.param period = {1/freq}
.param edge = {period/10}
.param tstop = {10*period + 0.3n}

* SUPPLIES
vdd vdd 0 {vdd}
vbuf0 vbuf0 0 {vdd}
vbuf1 vbuf1 0 {vdd}

* PULSE TRAINS
vfast fast_src 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vslow slow_src 0 pulse(0 {vdd} {period/4} {edge} {edge} {period-edge} {2*period})
vsel0 sel0_src 0 0
vsel1 sel1_src 0 {vdd}

* COPY 0
rfast0 fast_src fast_in0 500
rslow0 slow_src slow_in0 500
xfast_inv0 fast_b0 fast_in0 vdd 0 sg13g2_inv_2
xslow_inv0 slow_b0 slow_in0 vdd 0 sg13g2_inv_2
xfast_gate0 a0 fast_b0 vdd 0 sg13g2_inv_2
xslow_gate0 b0 slow_b0 vdd 0 sg13g2_inv_2
rsel0 sel0_src sel0 1k
xmux0 a0 b0 sel0 y0 vdd 0 lamina_tgmux
xbuf0 y0 clk0 vbuf0 0 lamina_outbuf
cload0 clk0 0 50f
cwire_clk0 clk0 0 8f
xdet_a0 clk_b0 clk0 vdd 0 sg13g2_inv_2
xdet_b0 clk_t0 clk_b0 vdd 0 sg13g2_inv_2

* COPY 1
rfast1 fast_src fast_in1 500
rslow1 slow_src slow_in1 500
xfast_inv1 fast_b1 fast_in1 vdd 0 sg13g2_inv_2
xslow_inv1 slow_b1 slow_in1 vdd 0 sg13g2_inv_2
xfast_gate1 b1 fast_b1 vdd 0 sg13g2_inv_2
xslow_gate1 a1 slow_b1 vdd 0 sg13g2_inv_2
rsel1 sel1_src sel1 1k
xmux1 a1 b1 sel1 y1 vdd 0 lamina_tgmux
xbuf1 y1 clk1 vbuf1 0 lamina_outbuf
cload1 clk1 0 50f
cwire_clk1 clk1 0 8f
xdet_a1 clk_b1 clk1 vdd 0 sg13g2_inv_2
xdet_b1 clk_t1 clk_b1 vdd 0 sg13g2_inv_2

* ESTIMATED WIRE LOADS
cwire_a0 a0 0 2f
cwire_b0 b0 0 2f
cwire_y0 y0 0 1f
cwire_a1 a1 0 2f
cwire_b1 b1 0 2f
cwire_y1 y1 0 1f

.save v(a0) v(b1) v(clk0) v(clk1) i(vbuf1)
.tran {period/200} {tstop}

* HIGH TIME
* The buffer inverts, so the low pulse that starts at the k-th fall of the mux input
* leaves as the high pulse that starts at the k-th rise of clk_out.
.meas tran in0_5 trig v(a0) val={vdd/2} fall=5 targ v(a0) val={vdd/2} rise=6
.meas tran in0_6 trig v(a0) val={vdd/2} fall=6 targ v(a0) val={vdd/2} rise=7
.meas tran in0_7 trig v(a0) val={vdd/2} fall=7 targ v(a0) val={vdd/2} rise=8
.meas tran in0_8 trig v(a0) val={vdd/2} fall=8 targ v(a0) val={vdd/2} rise=9
.meas tran out0_5 trig v(clk0) val={vdd/2} rise=5 targ v(clk0) val={vdd/2} fall=6
.meas tran out0_6 trig v(clk0) val={vdd/2} rise=6 targ v(clk0) val={vdd/2} fall=7
.meas tran out0_7 trig v(clk0) val={vdd/2} rise=7 targ v(clk0) val={vdd/2} fall=8
.meas tran out0_8 trig v(clk0) val={vdd/2} rise=8 targ v(clk0) val={vdd/2} fall=9
.meas tran in1_5 trig v(b1) val={vdd/2} fall=5 targ v(b1) val={vdd/2} rise=6
.meas tran in1_6 trig v(b1) val={vdd/2} fall=6 targ v(b1) val={vdd/2} rise=7
.meas tran in1_7 trig v(b1) val={vdd/2} fall=7 targ v(b1) val={vdd/2} rise=8
.meas tran in1_8 trig v(b1) val={vdd/2} fall=8 targ v(b1) val={vdd/2} rise=9
.meas tran out1_5 trig v(clk1) val={vdd/2} rise=5 targ v(clk1) val={vdd/2} fall=6
.meas tran out1_6 trig v(clk1) val={vdd/2} rise=6 targ v(clk1) val={vdd/2} fall=7
.meas tran out1_7 trig v(clk1) val={vdd/2} rise=7 targ v(clk1) val={vdd/2} fall=8
.meas tran out1_8 trig v(clk1) val={vdd/2} rise=8 targ v(clk1) val={vdd/2} fall=9
.meas tran pw_error_sel0_ps param='1e12*(out0_5+out0_6+out0_7+out0_8-in0_5-in0_6-in0_7-in0_8)/4'
.meas tran pw_error_sel1_ps param='1e12*(out1_5+out1_6+out1_7+out1_8-in1_5-in1_6-in1_7-in1_8)/4'
.meas tran pw_error_ps param='abs(pw_error_sel0_ps) > abs(pw_error_sel1_ps) ? pw_error_sel0_ps : pw_error_sel1_ps'
.meas tran in_duty_pct param='100*(1 - (in1_5+in1_6+in1_7+in1_8)/4*freq)'

* EDGES AND SWING
* Each edge is taken twice, from half a period apart. An edge in progress at the first start
* gives a negative reading, so the other one is used.
.meas tran rise_early trig v(clk1) val={0.2*vdd} rise=1 td={6*period} targ v(clk1) val={0.8*vdd} rise=1 td={6*period}
.meas tran rise_late trig v(clk1) val={0.2*vdd} rise=1 td={6.5*period} targ v(clk1) val={0.8*vdd} rise=1 td={6.5*period}
.meas tran fall_early trig v(clk1) val={0.8*vdd} fall=1 td={6*period} targ v(clk1) val={0.2*vdd} fall=1 td={6*period}
.meas tran fall_late trig v(clk1) val={0.8*vdd} fall=1 td={6.5*period} targ v(clk1) val={0.2*vdd} fall=1 td={6.5*period}
.meas tran rise20_80 param='rise_early > 0 && rise_early < period/2 ? rise_early : rise_late'
.meas tran fall80_20 param='fall_early > 0 && fall_early < period/2 ? fall_early : fall_late'
.meas tran clk_out_rise_ps param='1e12*rise20_80'
.meas tran clk_out_fall_ps param='1e12*fall80_20'
.meas tran clk_out_edge_pct param='100*max(rise20_80, fall80_20)*freq'
.meas tran clk_high max v(clk1) from={5*period} to={9*period}
.meas tran clk_low min v(clk1) from={5*period} to={9*period}
.meas tran clk_out_swing_pct param='100*(clk_high - clk_low)/vdd'

* BUFFER CURRENT
.meas tran i_buf avg i(vbuf1) from={5*period} to={9*period}
.meas tran i_buf_ua param='-1e6*i_buf'
.meas tran freq_ghz param='freq*1e-9'

.end
