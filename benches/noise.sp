lamina-clock noise: a ring stage held at its switching point and loaded as a ring node, for the phase-noise estimate

.param code=0 rline=1k
* Wiring of a ring node in the drawn core's extraction (Extraction of the drawn core, Wiring per net).
.param cwire=13f
* The node capacitance is read near the ring frequency at typical.
.csparam fprobe=1.5e9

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
* The line resistors are noiseless, because the macro's code drivers are not part of this estimate.
* 100 ohm in place of 1 kohm left code 0 unchanged and moved code 15 by 0.2 dB (--at rline=100).
rb0 s0 b0 {rline} noisy=0
rb1 s1 b1 {rline} noisy=0
rb2 s2 b2 {rline} noisy=0
rb3 s3 b3 {rline} noisy=0
rbb0 sb0 bb0 {rline} noisy=0
rbb1 sb1 bb1 {rline} noisy=0
rbb2 sb2 bb2 {rline} noisy=0
rbb3 sb3 bb3 {rline} noisy=0

* SWITCHING POINT
* A copy of the stage with its input tied to its output sits at the switching point. Its bank
* draws no current, so it is left off and kept away from the code lines.
xbias mid mid 0 0 0 0 vdd vdd vdd vdd vdd 0 lamina_vdi

* STAGE UNDER TEST
* The input and the node are held at the switching point, so the current in vhold is the stage's
* short-circuit noise current. The input resistor is noiseless because the previous stage's noise
* is counted as that stage's own.
* vin carries the AC input that .noise asks for.
vin src 0 dc 0.6 ac 1
rin src in 200 noisy=0
xdut in node b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd 0 lamina_vdi
vhold node 0 dc 0.6 ac 0
hsense sense 0 vhold 1

* LOAD OF A RING NODE
* The next ring stage, the tracking input's dummy, the tap and the wiring. The next stage's output
* is held as well, so its own noise stays out of vhold.
xnext node next b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd 0 lamina_vdi
vnext next 0 dc 0.6
xdummy node dummy 0 0 0 0 vdd vdd vdd vdd vdd 0 lamina_vdi
xtap node vdd tap vdd 0 lamina_tap
cwire node 0 {cwire}

* KLU gives wrong noise figures.
.options sparse

.control
foreach word 0 15
  alterparam code = $word
  reset
  op
  let switching = v(mid)
  echo "switching_v_code$word = $&switching"
  alter vin dc = $&switching
  alter vhold dc = $&switching
  alter vnext dc = $&switching

  alter vin ac = 0
  alter vhold ac = 1
  ac lin 1 $&fprobe $&fprobe
  let node_cap = -1e15 * imag(i(vhold)) / (2 * pi * real(frequency))
  echo "node_cap_ff_code$word = $&node_cap"
  alter vhold ac = 0
  alter vin ac = 1
  destroy all

  noise v(sense) vin dec 20 1k 10g
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata noise_code{$word}.dat onoise_spectrum
  destroy all
end
.endc
.end
