# Core: dbl_clk short of the rails at the fast codes

## What failed
With the XNOR driving dbl_clk directly from its stacks (sg13g2_inv_4 buffers on ring_clk and trk_tap, inverter and pass gate copies, 2.4/3.35 um stacks), the two kinds of doubled cycle sit within 50 +/- 2% at codes 0, 3, 8 and 15 at tt_1p20V_27C, trim 4, half leg on. dbl_clk does not reach the rails at the fast codes, however.

| code | f_ring (GHz) | dbl_clk low (V) | dbl_clk high (V) |
|---|---|---|---|
| 0 | 2.12 | 0.15 | 0.99 |
| 3 | 1.61 | 0.12 | 1.02 |
| 8 | 1.16 | 0.03 | 1.13 |
| 15 | 0.83 | -0.02 | 1.20 |

## Cause
Each XNOR stack is two devices in series and drives the mux input, its transmission gate and the sg13g2_inv_4 behind it, about 15 fF with the wire. Its output edges are 50 to 60 ps (20 to 80%) against a pulse of about 115 ps at code 0, and the high level keeps creeping up for most of the half period. The pass-gate copy (at, bt) settles slowest, with 60 to 100 ps edges, because it drives the stack gates through the gate's own resistance. The duty moves by about 2.4% per 0.1 um of stack PMOS at code 0, which also shows that the output is not settled when the pulse ends.

We tried the following at code 0 and rejected them.

| change | kinds at code 0 | swing (V) | power (mW) |
|---|---|---|---|
| stacks 3.2/5.2 um, copies 1.0/1.5 and 0.9/1.25 um | 35.1% / 48.7% | 0.12 to 1.04 | 1.99 |
| copies 1.0/1.5 and 0.9/1.25 um | 42.3% / 54.3% | 0.13 to 1.00 | 1.85 |
| XOR stacks 1.6/2.6 um and an sg13g2_inv_4-sized output inverter | 36.4% / 21.2% | 0.10 to 1.21 | 1.97 |

The output inverter adds about 40 ps to the ring path, so ring_path rose after trk_tap, and one kind of pulse shrank.

## Fix
Not found yet. The next step is a lighter load on dbl_clk (the mux input device and the stage behind it) or a stack with a single device next to the output, such as a pass-transistor XNOR driven from the buffers, checked first on an XNOR-only bench.

## Run
benches/core.sp at tt_1p20V_27C, codes 0, 3, 8 and 15, trim 4, half leg on, schematic of lamina_xnor as typed out by cells/gen_core.py, with the variants netlisted by build/work/core4/var.sh.
