lamina core: doubled top frequency of the core alone at code 0, trim code 4, into 50 fF
.include $ROOT/spice/lamina_core.spice

* CONTROL WORD
* Code 0, trim code 4 with the half leg on, doubled mode, from kit drivers as in the macro.
vdd vdd 0 {vdd}
.csparam vdd_value={vdd}
vcode vcode 0 0
vtrim vtrim 0 {vdd}
vlow vlow 0 0
xcb0 b0 vcode vdd 0 sg13g2_buf_1
xcb1 b1 vcode vdd 0 sg13g2_buf_1
xcb2 b2 vcode vdd 0 sg13g2_buf_1
xcb3 b3 vcode vdd 0 sg13g2_buf_1
xci0 bb0 vcode vdd 0 sg13g2_inv_1
xci1 bb1 vcode vdd 0 sg13g2_inv_1
xci2 bb2 vcode vdd 0 sg13g2_inv_1
xci3 bb3 vcode vdd 0 sg13g2_inv_1
xtb0 t0 vlow vdd 0 sg13g2_buf_1
xtb1 t1 vlow vdd 0 sg13g2_buf_1
xtb2 t2 vtrim vdd 0 sg13g2_buf_1
xthi th vlow vdd 0 sg13g2_inv_1
xti0 t0b t0 vdd 0 sg13g2_inv_1
xti1 t1b t1 vdd 0 sg13g2_inv_1
xti2 t2b t2 vdd 0 sg13g2_inv_1
xtih thb th vdd 0 sg13g2_inv_1

* CORE
* The core has its own supply, so its power is read alone.
vcore vdd vcc 0
xcore b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb vtrim clk_out vcc 0 lamina_core
cload clk_out 0 50f
cwire clk_out 0 3f

* A ring started from its operating point takes about 10 ns to leave it, so one node starts low.
* The node carries its name in the core's extracted view, which the sign-off simulates; a run on
* the schematic core names it xring.n1.
.ic v(xcore.xring_n1)=0

.control
save v(clk_out) i(vcore)
tran 2p 16n uic
let vh = vdd_value/2
meas tran tfirst when v(clk_out)=$&vh rise=1 td=6n
meas tran tlast when v(clk_out)=$&vh rise=17 td=6n
let f_dbl_ghz = 16/(tlast-tfirst)/1e9
meas tran icore avg i(vcore) from=$&tfirst to=$&tlast
let power_mw = 1e3*icore*vdd_value
echo "f_dbl_ghz = $&f_dbl_ghz"
echo "power_mw = $&power_mw"
.endc
.end
