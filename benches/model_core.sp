lamina core for the model: every code in each mode, then eight trim codes at code 8
* measure/model_bench.py fills in the points of each source and the run length.

* SUPPLIES
vcore vdd 0 {vdd}
vdrive vdrv 0 {vdd}

* INPUT SEQUENCE
vcode0 src0 0 pwl(@code0@)
vcode1 src1 0 pwl(@code1@)
vcode2 src2 0 pwl(@code2@)
vcode3 src3 0 pwl(@code3@)
vtrim0 srct0 0 pwl(@trim0@)
vtrim1 srct1 0 pwl(@trim1@)
vtrim2 srct2 0 pwl(@trim2@)
vdeten srcen 0 pwl(@det_en@)
vmode srcdbl 0 pwl(@dbl@)

* PIN DRIVERS
.subckt pin_driver source pin vdrv
rsource source gate 200
xdrive pin gate vdrv 0 sg13g2_buf_1
.ends
xdt0 srct0 trim0 vdrv pin_driver
xdt1 srct1 trim1 vdrv pin_driver
xdt2 srct2 trim2 vdrv pin_driver
xden srcen det_en vdrv pin_driver
xddbl srcdbl dbl vdrv pin_driver

* CODE DRIVERS
* Two inv_4 in parallel on each line stand in for the macro's buf_8 and inv_8.
.subckt code_driver source b bb vdd
rsource source gate 200
xinv gate_b gate vdd 0 sg13g2_inv_4
xb1 b gate_b vdd 0 sg13g2_inv_4
xb2 b gate_b vdd 0 sg13g2_inv_4
xbb1 bb gate vdd 0 sg13g2_inv_4
xbb2 bb gate vdd 0 sg13g2_inv_4
.ends
xcd0 src0 b0 bb0 vdrv code_driver
xcd1 src1 b1 bb1 vdrv code_driver
xcd2 src2 b2 bb2 vdrv code_driver
xcd3 src3 b3 bb3 vdrv code_driver

* TRIM DRIVERS
* As in the macro: the half leg is on while det_en is low.
xtrim0 t0 trim0 vdd 0 sg13g2_buf_1
xtrim1 t1 trim1 vdd 0 sg13g2_buf_1
xtrim2 t2 trim2 vdd 0 sg13g2_buf_1
xhalf th det_en vdd 0 sg13g2_inv_1
xit0 t0b t0 vdd 0 sg13g2_inv_1
xit1 t1b t1 vdd 0 sg13g2_inv_1
xit2 t2b t2 vdd 0 sg13g2_inv_1
xith thb th vdd 0 sg13g2_inv_1
xdblbuf dbl_buf dbl vdd 0 sg13g2_buf_1

* CORE
xcore b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb dbl_buf clk_out vdd 0 lamina_core
cload clk_out 0 50f

* A ring started from its operating point takes about 10 ns to leave it, and one started with n1
* low alone stalled for 3 ns at ss_1p08V_m20C, so n1 starts low and n2 high. The names are the
* nodes' in the core's extracted view.
.ic v(xcore.xring_n1)=0 v(xcore.xring_n2)=@vdd@

* reltol 3e-4 with a 5 ps step moved the frequency by under 0.1% and the duty by under 0.1 points
* against 1e-4 with 3 ps, at typical, in two thirds of the time.
.options reltol=3e-4

.control
save v(clk_out) v(b0) v(b1) v(b2) v(b3) v(t0) v(t1) v(t2) v(th) v(dbl_buf)
run
rusage totiter traniter tranpoints trantime
set wr_singlescale
set wr_vecnames
wrdata core.dat v(clk_out) v(b0) v(b1) v(b2) v(b3) v(t0) v(t1) v(t2) v(th) v(dbl_buf)
.endc
.end
