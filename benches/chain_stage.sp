lamina chain: ring stage delay per code, the delay from n1 to n2 over both edges
.param code=0
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)}
.csparam vdd_value={vdd}

* CONTROL WORD
* Code lines and trim code 4 with the half leg on, from kit drivers as in the macro.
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

* INPUT EDGE
* R1 sees a kit driver's edge and n3 has lost R1's input, so the delay is read on R2 alone, which a
* ring stage drives and whose node n2 carries the ring's whole load.
vsrc src 0 pulse(0 {vdd} 0.5n 40p 40p 1.96n 4n)
rsrc src a 200
xdrive in a vdd 0 sg13g2_inv_4

* CHAIN
xchain in n1 n2 n3 b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb y1 y2 y3 y4 vdd 0 lamina_chain

.control
save v(n1) v(n2)
let vh = vdd_value/2
let c = 0
while c < 16
  alterparam code=$&c
  reset
  * A 4 ps step moved no stage delay by more than 0.02 ps against 1 ps, in 30% of the time.
  tran 4p 4n
  meas tran dr trig v(n1) val=$&vh rise=1 targ v(n2) val=$&vh fall=1
  meas tran df trig v(n1) val=$&vh fall=1 targ v(n2) val=$&vh rise=1
  let stage = 1e12*(dr+df)/2
  echo "stage_ps_code$&c = $&stage"
  if c = 0
    echo "stage_top_ps = $&stage"
  end
  if c = 15
    echo "stage_bottom_ps = $&stage"
  end
  let c = c+1
end
.endc
.end
