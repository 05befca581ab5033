# Core: strong XNOR input buffers overload the taps

## What failed
We first placed an sg13g2_inv_4-sized input buffer (2.96/4.48 um, 4 fingers) inside lamina_xnor, in front of the inverter and pass gate that make the true and complement copies, and let the XNOR drive dbl_clk directly. Every XNOR instance then carried its own buffer. At tt_1p20V_27C, code 0, trim 4, half leg on, the two kinds of doubled cycle read 46.3% and 53.4%, dbl_clk swung only from 0.10 V to 1.01 V, and the core drew 1.90 mW.

## Cause
ring_clk and trk_tap each fed two of these buffers plus a flop-sized clock input, about 17 fF on an sg13g2_inv_1 tap. The taps then swung only from 0.10 V to 0.96 V (ring_clk) and 0.04 V to 1.01 V (trk_tap), the buffers saw slow partial ramps, and their outputs had 70 ps edges (10 to 90%) instead of the sharp, code-independent edges they were meant to give. Halving the buffer to sg13g2_inv_2 size made the result worse (41.1% and 48.2%).

## Fix
One kit sg13g2_inv_4 per tap, placed in lamina_core (ring_buf after ring_clk, trk_buf after trk_tap), drives both XNORs on that net, and lamina_xnor starts at the inverter and pass gate. The taps then see one buffer and one flop-sized input each, swing rail to rail, and the buffers give 40 ps edges (20 to 80%). Since ring_buf is the complement of ring_clk, the ring-path XNOR now ties b low.

## Run
benches/core.sp at tt_1p20V_27C, code 0, trim 4, half leg on, with the XNOR nodes written out (build/work/core4/vB0/wave.sp), schematic of lamina_xnor as typed out by cells/gen_core.py.
