lamina-clock duty: doubled mode, one dwell per trim code or per ring code
.include $ROOT/spice/lamina_core.spice
.include $ROOT/spice/lamina_detector.spice
.include $ROOT/spice/lamina_dco.spice

* Each input bit counts (low to high) or holds: measure/duty_search.py sets the levels.
.param dwell=8n lead=6n edge=50p
.param c0lo=0 c0hi=0 c1lo=0 c1hi=0 c2lo=0 c2hi=0 c3lo=0 c3hi=0
.param t0lo=0 t0hi=0 t1lo=0 t1hi=0 t2lo=0 t2hi=0

* SUPPLIES
vmacro vdd 0 {vdd}
vdrive vdrv 0 {vdd}

* INPUT SEQUENCE
vcode0 src0 0 pulse({c0lo} {c0hi} {lead+dwell} {edge} {edge} {dwell-edge} {2*dwell})
vcode1 src1 0 pulse({c1lo} {c1hi} {lead+2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
vcode2 src2 0 pulse({c2lo} {c2hi} {lead+4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
vcode3 src3 0 pulse({c3lo} {c3hi} {lead+8*dwell} {edge} {edge} {8*dwell-edge} {16*dwell})
vtrim0 srct0 0 pulse({t0lo} {t0hi} {lead+dwell} {edge} {edge} {dwell-edge} {2*dwell})
vtrim1 srct1 0 pulse({t1lo} {t1hi} {lead+2*dwell} {edge} {edge} {2*dwell-edge} {4*dwell})
vtrim2 srct2 0 pulse({t2lo} {t2hi} {lead+4*dwell} {edge} {edge} {4*dwell-edge} {8*dwell})
vmode srcdbl 0 {vdd}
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
* measure/duty_search.py starts the run from these values and not from an operating
* point, which ngspice could not find at ss_1p08V_m20C.
.ic v(xdco.xcore.xring_n1)=0

.control
save v(clk_out) v(code0) v(code1) v(code2) v(code3) v(trim0) v(trim1) v(trim2)
run
set wr_singlescale
set wr_vecnames
wrdata duty.dat v(clk_out) v(code0) v(code1) v(code2) v(code3) v(trim0) v(trim1) v(trim2)
.endc
.end
