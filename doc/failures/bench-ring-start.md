# Ring held at its operating point in the sweep and duty benches

## What failed

The duty bench found no cycle in its first two trim windows (3 ns to 13 ns). clk_out began to toggle only at 13.4 ns.

## Cause

Both benches start from the DC operating point with the supply already up, where the three ring stages sit at their switching threshold. The ring leaves that point only as numerical noise grows, which took about 10 ns. The top bench starts from a supply ramp and does not show this (start-up 3.0 ns at typical).

## Fix

Both benches set ring node n1 low with .ic, so the ring runs from the first nanosecond.

## Run

duty bench at tt_1p20V_27C, schematic.
