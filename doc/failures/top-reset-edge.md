# Trim logic never reset in the top bench

## What failed

The first top runs (eight mismatch samples at typical) never finished the search: done stayed low, the trim register never showed its reset value 3'b100 and det_en never rose.

## Cause

rst_n was low from time zero and released at 15 ns, while the first falling edge of clk_ref came at 20 ns. lamina_trim's registers take their reset on a falling edge of rst_n or on a clock edge while rst_n is low. Through d_cosim, rst_n is 0 from the start, so Icarus sees no falling edge, and the first clock edge came after the release. The registers stayed unknown. The d_cosim outputs also came 1 ns after each clock edge, the model's default delay.

## Fix

clk_ref now starts with a falling edge at 10 ns, while rst_n is still low, as a running reference does at power-up. d_cosim's delay is 100 ps, near the clock-to-output delay of a kit flop. The search then took 9 reference cycles and kept trim code 4 at typical.

That first falling edge still left the trim logic's outputs undefined for the first 10 ns. The bench's pin buffers then drove the code, mode and trim pins at levels between the rails, and one mismatch sample showed 19 ps clk_out pulses and two read a start-up of 10 ns, all before the edge. The first falling edge now comes at 2.5 ns, just after the supply ramp, and the search starts on the edge at 22.5 ns.

## Run

top bench at tt_1p20V_27C, eight mismatch samples and a short debug copy of the bench, schematic. The later fix was run on the eight samples at typical and at ss_1p08V_m20C and ff_1p32V_m20C, schematic. Start-up then read 1.6 to 2.5 ns over the samples, and their narrowest pulse 84.8 ps or more.
