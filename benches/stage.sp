lamina stage: delay per code, rise and fall, and bank off-state ratio
.param code=0
.csparam vhalf={vdd/2}

* CONTROL WORD
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)}
vdd vdd 0 {vdd}
vb0 s0 0 {vdd*c0}
vb1 s1 0 {vdd*c1}
vb2 s2 0 {vdd*c2}
vb3 s3 0 {vdd*c3}
vbb0 sb0 0 {vdd*(1-c0)}
vbb1 sb1 0 {vdd*(1-c1)}
vbb2 sb2 0 {vdd*(1-c2)}
vbb3 sb3 0 {vdd*(1-c3)}
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k
rbb0 sb0 bb0 1k
rbb1 sb1 bb1 1k
rbb2 sb2 bb2 1k
rbb3 sb3 bb3 1k

* CHAIN
* The measured stage x2 sits between two identical stages, and every node carries
* a ring node's load: the next stage, one dummy stage input, the tap and the wire.
vin src 0 pulse(0 {vdd} 0.2n 40p 40p 1.46n 3n)
rin src a 200
xd0 n0 a vdd 0 sg13g2_inv_4
x1 n0 n1 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd 0 lamina_vdi
x2 n1 n2 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd 0 lamina_vdi
x3 n2 n3 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd 0 lamina_vdi
x4 n3 n4 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd 0 lamina_vdi
xdum1 n1 dum1 0 0 0 0 vdd vdd vdd vdd vdd 0 lamina_vdi
xdum2 n2 dum2 0 0 0 0 vdd vdd vdd vdd vdd 0 lamina_vdi
xdum3 n3 dum3 0 0 0 0 vdd vdd vdd vdd vdd 0 lamina_vdi
xt1 t1 n1 vdd 0 sg13g2_inv_1
xt2 t2 n2 vdd 0 sg13g2_inv_1
xt3 t3 n3 vdd 0 sg13g2_inv_1
cw1 n1 0 3f
cw2 n2 0 3f
cw3 n3 0 3f

* BANK OFF-STATE RATIO
* Bit 3 of the bank is copied here from kit devices at the sizes of bank_n and bank_p in
* cells/core_sizes.json, once with its gates on and once off; both copies follow one ramp.
.param wcn=0.15u lcn=2u wcp=0.15u lcp=2u
vramp sr 0 pwl(0 0 3.5n 0 3.7n {vdd} 5.5n {vdd} 5.7n 0)
rramp sr gr 100
von gr gon 0
voff gr goff 0
xcnon gon vdd gon 0 sg13_lv_nmos w={8*wcn} l={lcn} ng=8
xcpon gon 0 gon vdd sg13_lv_pmos w={8*wcp} l={lcp} ng=8
xcnoff goff 0 goff 0 sg13_lv_nmos w={8*wcn} l={lcn} ng=8
xcpoff goff vdd goff vdd sg13_lv_pmos w={8*wcp} l={lcp} ng=8

.save v(n1) v(n2) i(von) i(voff)

.control
compose clist values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
let vh=vhalf
let i=0
while i < 16
  let c=clist[i]
  alterparam code=$&c
  reset
  tran 1p 6n
  meas tran tf trig v(n1) val=$&vh rise=1 targ v(n2) val=$&vh fall=1
  meas tran tr trig v(n1) val=$&vh fall=1 targ v(n2) val=$&vh rise=1
  let ts_fall_ps=1e12*tf
  let ts_rise_ps=1e12*tr
  let rise_over_fall=tr/tf
  echo "c$&c ts_rise_ps = $&ts_rise_ps"
  echo "c$&c ts_fall_ps = $&ts_fall_ps"
  echo "c$&c rise_over_fall = $&rise_over_fall"
  let tmean=(tr+tf)/2
  if c = 0
    set tcode0=$&tmean
  end
  if c = 15
    set tcode15=$&tmean
  end
  let i=i+1
end
let stage_ratio=$tcode15/$tcode0
echo "stage_ratio = $&stage_ratio"
meas tran qon_r integ i(von) from=3.4n to=5n
meas tran qoff_r integ i(voff) from=3.4n to=5n
meas tran qon_f integ i(von) from=5.4n to=6n
meas tran qoff_f integ i(voff) from=5.4n to=6n
let r_off_on=(qoff_r-qoff_f)/(qon_r-qon_f)
let c_unit_on_ff=1e15*(qon_r-qon_f)/(16*vhalf)
echo "c_unit_on_ff = $&c_unit_on_ff"
echo "r_off_on = $&r_off_on"
.endc
.end
