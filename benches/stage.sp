lamina stage: ring and tracking stage delays per code, rise and fall, and each node's load
.include $ROOT/spice/lamina_track.spice

.param code=0 code_first=0 code_last=15 code_step=1 rline=1k
.param cring=0 cmid=0 cout=0
.csparam cfirst={code_first}
.csparam clast={code_last}
.csparam cstep={code_step}
.param trim=4 half=1
.csparam vhalf={vdd/2}

* CONTROL WORD
* The code lines come through rline, so the bench can also hold them stiff.
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)}
.param r0={trim-2*floor(trim/2)} r1={floor(trim/2)-2*floor(trim/4)} r2={floor(trim/4)}
vdd vdd 0 {vdd}
vb0 s0 0 {vdd*c0}
vb1 s1 0 {vdd*c1}
vb2 s2 0 {vdd*c2}
vb3 s3 0 {vdd*c3}
vbb0 sb0 0 {vdd*(1-c0)}
vbb1 sb1 0 {vdd*(1-c1)}
vbb2 sb2 0 {vdd*(1-c2)}
vbb3 sb3 0 {vdd*(1-c3)}
rb0 s0 b0 {rline}
rb1 s1 b1 {rline}
rb2 s2 b2 {rline}
rb3 s3 b3 {rline}
rbb0 sb0 bb0 {rline}
rbb1 sb1 bb1 {rline}
rbb2 sb2 bb2 {rline}
rbb3 sb3 bb3 {rline}
vt0 t0 0 {vdd*r0}
vt1 t1 0 {vdd*r1}
vt2 t2 0 {vdd*r2}
vth th 0 {vdd*half}
vt0b t0b 0 {vdd*(1-r0)}
vt1b t1b 0 {vdd*(1-r1)}
vt2b t2b 0 {vdd*(1-r2)}
vthb thb 0 {vdd*(1-half)}

* CHAIN
* An open copy of the ring. n1 and n2 carry a ring node's loads and n3 drives the tracking chain.
vin src 0 pulse(0 {vdd} 0.2n 40p 40p 1.96n 4n)
rin src a 200
xd0 n0 a vdd 0 sg13g2_inv_4
x1 n0 n1 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd 0 lamina_vdi
x2 n1 n2 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd 0 lamina_vdi
x3 n2 n3 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd 0 lamina_vdi
x4 n3 n4 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd 0 lamina_vdi
xdum1 n1 dum1 0 0 0 0 vdd vdd vdd vdd vdd 0 lamina_vdi
xdum2 n2 dum2 0 0 0 0 vdd vdd vdd vdd vdd 0 lamina_vdi
xdum4 n4 dum4 0 0 0 0 vdd vdd vdd vdd vdd 0 lamina_vdi
xtap1 n1 vdd tap1 vdd 0 lamina_tap
xtap2 n2 vdd tap2 vdd 0 lamina_tap
xtap3 n3 vdd ring_clk vdd 0 lamina_tap
xtap4 n4 vdd tap4 vdd 0 lamina_tap
cw1 n1 0 3f
cw2 n2 0 3f
cw3 n3 0 3f
cw4 n4 0 3f
cwd1 dum1 0 1f
cwd2 dum2 0 1f
cwd4 dum4 0 1f
cwt1 tap1 0 1f
cwt2 tap2 0 1f
cwt4 tap4 0 1f
xtrack n3 b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb vdd trk_clk trk_tap vdd 0 lamina_track
* The select retiming is the other load on trk_clk in the macro.
xgload trk_clk 0 gload vdd 0 lamina_select

* DOUBLER INPUTS
xsr sr ring_clk vdd 0 sg13g2_inv_2
xst st trk_tap vdd 0 sg13g2_inv_2
cwr ring_clk 0 2f
cwt trk_tap 0 2f

* LOAD CALIBRATION
* A known capacitance on n2 or on a tracking node turns that stage's delay into a load.
ccal2 n2 0 {cring}
ccalm xtrack.trk_mid 0 {cmid}
ccalo trk_clk 0 {cout}

* BANK OFF-STATE RATIO
* Bit 3 of the ring bank is copied from kit devices at the unit size in cells/core_sizes.json,
* once with its gates on and once off. Both copies follow one ramp, so keep wunit, lunitn and
* lunitp equal to bank_n and bank_p there.
.param wunit=0.2u lunitn=1.2u lunitp=1u
vramp sr0 0 pwl(0 0 4.5n 0 4.7n {vdd} 6.5n {vdd} 6.7n 0)
rramp sr0 gr 100
von gr gon 0
voff gr goff 0
xcnon gon vdd gon 0 sg13_lv_nmos w={8*wunit} l={lunitn} ng=8
xcpon gon 0 gon vdd sg13_lv_pmos w={8*wunit} l={lunitp} ng=8
xcnoff goff 0 goff 0 sg13_lv_nmos w={8*wunit} l={lunitn} ng=8
xcpoff goff vdd goff vdd sg13_lv_pmos w={8*wunit} l={lunitp} ng=8

.save v(n1) v(n2) v(n3) v(xtrack.trk_mid) v(trk_clk) i(von) i(voff)

.control
let vh=vhalf
let cal=2e-15
let ts=vector(16)
let t1=vector(16)
let t2=vector(16)
let r_off_on=0
let lr0=0
let lm0=0
let lo0=0
let lr15=0
let lm15=0
let lo15=0
let load=0
let c=0
let node=0
let j=0

* DELAYS PER CODE
* x2 is the plain ring stage (n1 to n2) and x3 the one that drives the tracking input (n2 to n3).
let i=cfirst
while i <= clast
  alterparam code=$&i
  reset
  tran 1p 7n
  meas tran sr trig v(n1) val=$&vh fall=1 targ v(n2) val=$&vh rise=1
  meas tran sf trig v(n1) val=$&vh rise=1 targ v(n2) val=$&vh fall=1
  meas tran nr trig v(n2) val=$&vh fall=1 targ v(n3) val=$&vh rise=1
  meas tran nf trig v(n2) val=$&vh rise=1 targ v(n3) val=$&vh fall=1
  meas tran ar trig v(n3) val=$&vh fall=1 targ v(xtrack.trk_mid) val=$&vh rise=1
  meas tran af trig v(n3) val=$&vh rise=1 targ v(xtrack.trk_mid) val=$&vh fall=1
  meas tran br trig v(xtrack.trk_mid) val=$&vh fall=1 targ v(trk_clk) val=$&vh rise=1
  meas tran bf trig v(xtrack.trk_mid) val=$&vh rise=1 targ v(trk_clk) val=$&vh fall=1
  let ts_rise_ps=1e12*sr
  let ts_fall_ps=1e12*sf
  let rise_over_fall=sr/sf
  let n3_over_n2=(nr+nf)/(sr+sf)
  let t1_ratio=(ar+af)/(sr+sf)
  let t2_ratio=(br+bf)/(sr+sf)
  let track_rise=(af+br)/(0.75*(sr+sf))
  let track_fall=(ar+bf)/(0.75*(sr+sf))
  echo "c$&i ts_rise_ps = $&ts_rise_ps"
  echo "c$&i ts_fall_ps = $&ts_fall_ps"
  echo "c$&i rise_over_fall = $&rise_over_fall"
  echo "c$&i n3_over_n2 = $&n3_over_n2"
  echo "c$&i t1_ratio = $&t1_ratio"
  echo "c$&i t2_ratio = $&t2_ratio"
  echo "c$&i track_rise = $&track_rise"
  echo "c$&i track_fall = $&track_fall"
  let ts[i]=(sr+sf)/2
  let t1[i]=(ar+af)/2
  let t2[i]=(br+bf)/2
  if i = 0
    meas tran qon_r integ i(von) from=4.4n to=6n
    meas tran qoff_r integ i(voff) from=4.4n to=6n
    meas tran qon_f integ i(von) from=6.4n to=7n
    meas tran qoff_f integ i(voff) from=6.4n to=7n
    let r_off_on=(qoff_r-qoff_f)/(qon_r-qon_f)
  end
  let i=i+cstep
end

* The swing, loads and fixed parts need both ends of the code range.
if cfirst = 0
  if clast = 15

    * CODE SWING
    * Equal swings mean that the non-scaling load is the same share of every node's code-0 load.
    let ring_swing=ts[15]/ts[0]
    let t1_swing=t1[15]/t1[0]
    let t2_swing=t2[15]/t2[0]
    echo "ring_swing = $&ring_swing"
    echo "t1_swing = $&t1_swing"
    echo "t2_swing = $&t2_swing"
    echo "r_off_on = $&r_off_on"

    * LOADS
    * Each delay is turned into a load by the delay that cal adds, at codes 0 and 15.
    while j < 6
      let c=15*floor(j/3)
      let node=j-3*floor(j/3)
      alterparam code=$&c
      alterparam cring=0
      alterparam cmid=0
      alterparam cout=0
      if node = 0
        alterparam cring=$&cal
      end
      if node = 1
        alterparam cmid=$&cal
      end
      if node = 2
        alterparam cout=$&cal
      end
      reset
      tran 1p 7n
      if node = 0
        meas tran sr trig v(n1) val=$&vh fall=1 targ v(n2) val=$&vh rise=1
        meas tran sf trig v(n1) val=$&vh rise=1 targ v(n2) val=$&vh fall=1
        let load=1e15*cal*ts[c]/((sr+sf)/2-ts[c])
        echo "c$&c load_ring_ff = $&load"
      end
      if node = 1
        meas tran ar trig v(n3) val=$&vh fall=1 targ v(xtrack.trk_mid) val=$&vh rise=1
        meas tran af trig v(n3) val=$&vh rise=1 targ v(xtrack.trk_mid) val=$&vh fall=1
        let load=1e15*cal*t1[c]/((ar+af)/2-t1[c])
        echo "c$&c load_mid_ff = $&load"
      end
      if node = 2
        meas tran br trig v(xtrack.trk_mid) val=$&vh fall=1 targ v(trk_clk) val=$&vh rise=1
        meas tran bf trig v(xtrack.trk_mid) val=$&vh rise=1 targ v(trk_clk) val=$&vh fall=1
        let load=1e15*cal*t2[c]/((br+bf)/2-t2[c])
        echo "c$&c load_out_ff = $&load"
      end
      if j = 0
        let lr0=load
      end
      if j = 1
        let lm0=load
      end
      if j = 2
        let lo0=load
      end
      if j = 3
        let lr15=load
      end
      if j = 4
        let lm15=load
      end
      if j = 5
        let lo15=load
      end
      let j=j+1
    end

    * FIXED PART
    * The off-state bank is r/(1-r) of the bank's swing, and the rest of the code-0 load does not scale.
    let k=r_off_on/(1-r_off_on)
    let fixed_ring_ff=lr0-k*(lr15-lr0)
    let fixed_mid_ff=lm0-k*(lm15-lm0)
    let fixed_out_ff=lo0-k*(lo15-lo0)
    let share_ring=fixed_ring_ff/lr0
    let share_mid=fixed_mid_ff/lm0
    let share_out=fixed_out_ff/lo0
    echo "fixed_ring_ff = $&fixed_ring_ff"
    echo "fixed_mid_ff = $&fixed_mid_ff"
    echo "fixed_out_ff = $&fixed_out_ff"
    echo "share_ring = $&share_ring"
    echo "share_mid = $&share_mid"
    echo "share_out = $&share_out"
  end
end
.endc
.end
