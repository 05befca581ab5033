# Core: doubled pulse lost in one kind of cycle at code 0

## What failed
With the buffered XNOR (input buffer, then an inverter for the true copy and an always-on pass gate for the complement, one stack per XOR term) the two kinds of doubled cycle read 47.8% and 49.4% at code 8, trim 4, half leg on, and 47.1% and 50.5% at code 15 at tt_1p20V_27C. At code 0 (2.11 GHz) one kind of pulse is lost, dbl_clk swings only from 0.17 V to 1.16 V, and the bench reads 22.8%.

## Cause
The path from a tap to the XOR node is three gates deep, and every edge in it is 50 to 65 ps at code 0, against a pulse of t_d = 119 ps. We read the edge times (50% crossings) from a code 0 run.

| path | after a falling a (kind A) | after a rising a (kind B) |
|---|---|---|
| tap to buffer output | 65 ps | 52 ps |
| buffer to true or complement copy | 44 ps (inverter) | 29 ps (pass gate) |
| copy to x rising | 64 ps | 59 ps |
| b edge to x falling, whole path | 125 ps (pass gate) | 158 ps (inverter) |

The inverter path is slower than the pass-gate path by about 37 ps in kind A and 14 ps in kind B, so the x pulse is 71 ps wide in kind A and 136 ps wide in kind B. The 71 ps pulse does not reach the output. At code 8 the same paths are within about 7 ps of each other, so the mismatch depends on the edges and not only on the sizes.

Sizing alone moved the result a long way in both directions. The runs below are all at tt, trim 4.

| XOR core N/P (um) | pass N/P | true inverter N/P | code 8 kinds | code 0 |
|---|---|---|---|---|
| 0.8/1.6 | 0.3/0.45 | 0.5/0.7 | 52.0% / 58.3% | 68.1% / 65.4%, swing 0 to 0.95 V |
| 1.2/1.2 | 0.6/0.8 | 0.4/0.6 | 37.9% / 27.8% | one pulse lost |
| 1.0/1.6 | 0.42/0.58 | 0.46/0.66 | 47.8% / 49.4% | one pulse lost |
| 2.0/3.2 with sg13g2_inv_2 taps | 0.84/1.16 | 0.92/1.32 | 47.8% / 52.0% | one pulse lost, 1.92 mW |

A three-inverter output taper made things worse, because each stage adds about 40 ps and shrinks the pulse further.

## Fix
Not found yet. The pulse at code 0 needs a path to x of one gate with edges near 30 ps, which the present tap and XNOR sizes do not give within the power budget. The next step is to take the true and complement copies from matched tap inverters on the tracking and ring nodes themselves, so that the XOR core is the first gate after the ring, and to balance the pull-up and pull-down from an XNOR-only bench swept over input slope.

The later design recovers the pulse. One sg13g2_inv_4 buffer on ring_clk and one on trk_tap feed the inverter and pass-gate copies, and the XNOR stacks drive dbl_clk directly, so the path from a tap to dbl_clk is three gates with code-independent edges into the copies. The kinds then read 49.3% and 49.2% at code 0 and 49.8% and 48.8% at code 8, at 1.78 mW (benches/core.sp, tt_1p20V_27C, trim 4, schematic). The remaining shortfall in swing is described in core-dbl-swing.md.

## Run
benches/core.sp at tt_1p20V_27C, codes 0, 8 and 15, trim 4, half leg on, and build/work/core3/wave.sp (the core flattened, XNOR nodes written out) at code 0, schematic of cells/lamina_xnor as typed out by cells/gen_core.py.
