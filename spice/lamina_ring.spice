.subckt lamina_ring b0 b1 b2 b3 bb0 bb1 bb2 bb3 n3 ring_clk vdd vss

* RING
x1 n3 n1 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd vss lamina_vdi
x2 n1 n2 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd vss lamina_vdi
x3 n2 n3 b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd vss lamina_vdi

* TRACKING INPUT DUMMIES
* A ring stage with its bank off has the first tracking stage's input.
xdum1 n1 dum1 vss vss vss vss vdd vdd vdd vdd vdd vss lamina_vdi
xdum2 n2 dum2 vss vss vss vss vdd vdd vdd vdd vdd vss lamina_vdi

* TAPS
* The same NAND2 as the tracking tap, enabled, so both paths see one gate and one load.
xtap1 n1 vdd tap1 vdd vss lamina_tap
xtap2 n2 vdd tap2 vdd vss lamina_tap
xtap3 n3 vdd ring_nand vdd vss lamina_tap

* HELD MODE MUX
* A copy of the tracking side's mode mux, held on its tap, so both splitters see the same source.
xmux ring_nand vdd vdd ring_clk vdd vss lamina_tgmux

* WIRE LOAD ESTIMATE
cw1 n1 vss 3f
cw2 n2 vss 3f
cw3 n3 vss 3f
cwd1 dum1 vss 1f
cwd2 dum2 vss 1f
cwt1 tap1 vss 1f
cwt2 tap2 vss 1f
cwn ring_nand vss 2f
.ends
