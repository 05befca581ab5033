.subckt lamina_doubler ring_clk trk_tap ring_path dbl_clk retime_clk vdd vss

* PHASE SPLITTERS
xsplit_ring ring_clk a a_b vdd vss lamina_split
xsplit_trk trk_tap b b_b vdd vss lamina_split

* DOUBLER
xdbl a a_b b b_b dbl_clk vdd vss lamina_xor

* RING PATH
* The tracking input is held high, so ring_path is a XOR 1. It is low together with dbl_clk
* from the rising edge of b to the next ring edge, and both then rise through the same gates.
xring a a_b vdd vss ring_path vdd vss lamina_xor

* RETIME CLOCK
* A copy on b with a held low gives b itself two gates later, which clocks the select flop.
* Against the ring path, it also makes a rising ring edge and a rising tracking edge each
* see one switching gate on the true and one on the complement output.
xretime vss vdd b b_b retime_clk vdd vss lamina_xor

* WIRE LOAD ESTIMATE
cwa a vss 1f
cwab a_b vss 1f
cwb b vss 1f
cwbb b_b vss 1f
cwd dbl_clk vss 1f
cwp ring_path vss 1f
cwr retime_clk vss 1f
.ends
