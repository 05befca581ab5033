.subckt lamina_doubler ring_clk trk_tap dbl_clk vdd vss

* PHASE SPLITTERS
xsplit_ring ring_clk a a_b vdd vss lamina_split
xsplit_trk trk_tap b b_b vdd vss lamina_split

* DOUBLER
* b and b_b enter swapped, so dbl_clk is a XNOR b, and the three inverting stages of the
* output buffer give clk_out = a XOR b with a duty of 2 t_d / T.
xdbl a a_b b_b b dbl_clk vdd vss lamina_xor

* WIRE LOAD ESTIMATE
cwa a vss 1f
cwab a_b vss 1f
cwb b vss 1f
cwbb b_b vss 1f
cwd dbl_clk vss 1f
.ends
