# Doubled duty at the fastest codes in the macro

## What failed

In the macro the doubled output's duty is far off at the fastest codes, while codes 8 to 15 hold. At typical, with the power-up search's trim (4), the top bench read a worst cycle of 88.7% at code 0, 74.8% at code 1, 58.8% at code 2 and 55.0% at code 3, and 49.4% to 49.7% on codes 8 to 15. The sweep read the doubled frequency at code 0 as 2.32 GHz against 3.83 GHz at code 1, so pulses are lost there, which also gives one reversal. The duty bench gave 88.0% at code 0 with the best trim.

## Cause

benches/core.sp measures dbl_clk itself at vdd/2 and reads 49.3% and 49.2% for the two kinds at code 0. dbl_clk only swings from 0.15 V to 0.99 V at codes 0 to 5, because the XNOR's stacks drive the mux and the output buffer's first stage with 50 to 60 ps edges against a pulse of about 115 ps. The transmission gate attenuates the swing further, and the output buffer's first stage switches at its own threshold, not at the middle of the shrunken swing. The buffer therefore stretches one phase of every short pulse and drops some pulses altogether.

## Fix

Not found yet. The XNOR must restore full swing at the mux input at 4.2 GHz doubled, with a pulse-width error below about 2 ps, without the extra stage delay that lost the pulse in doc/failures/core-xnor-short-pulse.md. The candidates are a stronger complex-gate XNOR fed by stronger copies, and a lighter mux input.

## Run

top, sweep and duty benches at tt_1p20V_27C, schematic of the whole macro (lamina_dco).
