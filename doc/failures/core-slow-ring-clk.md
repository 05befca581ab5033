# Core: doubled output stuck low with a weak ring_clk tap

## What failed
The first core run gave a doubled output that was low for about 91% of each ring period instead of switching twice per period. The XNOR only produced a short high pulse after each falling ring edge.

## Cause
ring_clk came from an sg13g2_inv_1 tap on n3. That inverter drove the tracking stage's input (main driver and all trim legs), both XNOR inputs and the wire, about 20 fF. Its edges were near 130 ps at tt, so the XNOR's a-input and the tracking copy both saw slow ramps, and the XNOR (then sized 0.4/0.6 um inputs and 0.8 um stacks) could not pull its output high during the short interval in which both inputs agreed.

## Fix
The three ring taps are now sg13g2_inv_4. ring_clk has a sharp edge, which also removes a fixed input-slope term from the first tracking stage. The XNOR was enlarged to 1.2/1.8 um input inverters, 2.0 um NMOS stacks and 1.75 um PMOS half-stacks. The extra tap load slows the ring, which the ring driver (2.3/3.2 um) makes up.

## Run
benches/core.sp at tt_1p20V_27C, code 8, trim 4, half leg on, with the inv_1 taps and the first XNOR sizes (duty_rise_pct = 90.86, duty_fall_pct = 90.87, schematic).
