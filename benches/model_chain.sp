lamina chain for the model: one pulse through R1, R2 and R3 at each code
.param code=0 width=0.6n
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)}
.csparam vdd_value={vdd}

* CONTROL WORD
* Code lines and trim code 4 with the half leg on, from kit drivers as in benches/chain_stage.sp.
vdd vdd 0 {vdd}
vc0 s0 0 {vdd*c0}
vc1 s1 0 {vdd*c1}
vc2 s2 0 {vdd*c2}
vc3 s3 0 {vdd*c3}
vhigh vhigh 0 {vdd}
vlow vlow 0 0
xcb0 b0 s0 vdd 0 sg13g2_buf_1
xcb1 b1 s1 vdd 0 sg13g2_buf_1
xcb2 b2 s2 vdd 0 sg13g2_buf_1
xcb3 b3 s3 vdd 0 sg13g2_buf_1
xci0 bb0 s0 vdd 0 sg13g2_inv_1
xci1 bb1 s1 vdd 0 sg13g2_inv_1
xci2 bb2 s2 vdd 0 sg13g2_inv_1
xci3 bb3 s3 vdd 0 sg13g2_inv_1
xtb0 t0 vlow vdd 0 sg13g2_buf_1
xtb1 t1 vlow vdd 0 sg13g2_buf_1
xtb2 t2 vhigh vdd 0 sg13g2_buf_1
xthi th vlow vdd 0 sg13g2_inv_1
xti0 t0b t0 vdd 0 sg13g2_inv_1
xti1 t1b t1 vdd 0 sg13g2_inv_1
xti2 t2b t2 vdd 0 sg13g2_inv_1
xtih thb th vdd 0 sg13g2_inv_1

* INPUT PULSE
* The pulse stays high for about six stage delays of the code before, so n2 has settled before
* the falling edge.
vsrc src 0 pulse(0 {vdd} 0.1n 40p 40p {width} 10n)
rsrc src a 200
xdrive in a vdd 0 sg13g2_inv_4

* CHAIN
xchain in n1 n2 n3 b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb y1 y2 y3 y4 vdd 0 lamina_chain

.control
save v(n1) v(n2)
set wr_singlescale
set wr_vecnames
let vh = vdd_value/2
let width = 0.6e-9
let c = 0
while c < 16
  alterparam code = $&c
  alterparam width = $&width
  reset
  let stop = 0.3e-9 + 2*width
  tran 10p $&stop
  wrdata chain_$&c v(n1) v(n2)
  meas tran settle trig v(n1) val=$&vh fall=1 targ v(n2) val=$&vh rise=1
  let width = 6*settle
  if width < 0.6e-9
    let width = 0.6e-9
  end
  let c = c+1
end
.endc
.end
