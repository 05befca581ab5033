# Output path with a minimum XNOR on the mux inputs

## What failed

With each mux input driven by a 2x minimum XNOR (two sg13g2_xnor2_1 in parallel, B tied low as in the ring-path XNOR), clk_out did not toggle at 4.5 GHz. The mux input itself swung only from 0.09 V to 0.95 V at typical and from 0.14 V to 1.04 V at the fast corner at 7 GHz, so the buffer's first stage never crossed its threshold cleanly and every pulse-width measure found nothing. A single sg13g2_xnor2_1 did no better.

## Cause

An XNOR with one input tied pulls up and down through two series devices, so a 2x gate has about the drive of an sg13g2_inv_1. Its own output junctions, 2 fF of wire and the TG junction put about 10 fF on the mux input, and at 4.5 GHz a half period is only 111 ps. The lv devices give about 400 uA/um (N) and 210 uA/um (P) at 1.2 V, which leaves the edge near 70 ps before the TG adds its own RC.

## Fix

The mux inputs need at least the drive of an sg13g2_inv_2 (about a 4x XNOR, or a 2x XNOR followed by a matched buffer pair on both inputs). The pulsewidth bench now drives each mux input through an sg13g2_inv_2, which gives 28/22 ps edges at the mux input at typical. The TG and the first buffer stage were kept as small as the 7 GHz edge allows, and two fingers put the mux output on the shared drain.

## Run

pulsewidth bench at tt_1p20V_27C and ff_1p32V_m20C, schematic of lamina_tgmux and lamina_outbuf as committed, with the inv_2 stand-ins replaced by the XNOR pair.
