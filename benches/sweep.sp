lamina-clock sweep: codes 0 to 15 in ring mode, then in doubled mode, trim at reset, detector off
.include $ROOT/spice/lamina_core.spice
.include $ROOT/spice/lamina_detector.spice
.include $ROOT/spice/lamina_dco.spice

.param dwell=5n lead=6n edge=50p

* SUPPLIES
vmacro vdd 0 {vdd}
vdrive vdrv 0 {vdd}

* CODE SEQUENCE
* Binary counting at one code per dwell; dbl rises after the sixteenth ring-mode code.
vcode0 src0 0 pulse(0 {vdd} {lead+dwell} {edge} {edge} {dwell-edge} {2*dwell})
vcode1 src1 0 pulse(0 {vdd} {lead+2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
vcode2 src2 0 pulse(0 {vdd} {lead+4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
vcode3 src3 0 pulse(0 {vdd} {lead+8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})
vmode srcdbl 0 pwl(0 0 {lead+16*dwell} 0 {lead+16*dwell+edge} {vdd})

* STATIC INPUTS
* Trim at its reset value 3'b100 and the detector off.
vtrim2 srct2 0 {vdd}
vtrim1 srct1 0 0
vtrim0 srct0 0 0
vdeten srcen 0 0
vref srcref 0 pulse(0 {vdd} 10n {edge} {edge} {10n-edge} 20n)

* PIN DRIVERS
.subckt pin_driver source pin vdrv
rsource source gate 200
xdrive pin gate vdrv 0 sg13g2_buf_1
.ends
xd0 src0 code0 vdrv pin_driver
xd1 src1 code1 vdrv pin_driver
xd2 src2 code2 vdrv pin_driver
xd3 src3 code3 vdrv pin_driver
xddbl srcdbl dbl vdrv pin_driver
xdt0 srct0 trim0 vdrv pin_driver
xdt1 srct1 trim1 vdrv pin_driver
xdt2 srct2 trim2 vdrv pin_driver
xden srcen det_en vdrv pin_driver
xdref srcref clk_ref vdrv pin_driver

* MACRO
xdco code0 code1 code2 code3 dbl trim0 trim1 trim2 det_en clk_ref clk_out cmp vdd 0 lamina_dco
cload clk_out 0 50f

* A ring started from its operating point takes about 10 ns to leave it, so one node starts low.
* The node carries its name in the core's extracted view, which the sign-off simulates; a run on
* the schematic core names it xring.n1.
* The run starts from these values and not from an operating point, which ngspice
* could not find at ss_1p08V_m20C.
.ic v(xdco.xcore.xring_n1)=0

.control
save v(clk_out) v(code0) v(code1) v(code2) v(code3) v(dbl) i(vmacro)
* A 4 ps step once stopped with 'timestep too small' at 50 ns at typical. A 3 ps step moved no
* figure by more than 0.1% against 2 ps at typical and ff_1p32V_m20C, in two thirds of the time.
tran 3p 166n uic
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(clk_out) v(code0) v(code1) v(code2) v(code3) v(dbl) i(vmacro)
.endc
.end
