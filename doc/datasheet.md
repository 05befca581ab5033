# lamina-clock datasheet

lamina-clock is a hard macro for an all-digital PLL on IHP SG13G2, built from 1.2 V sg13_lv MOS. It is a 5-bit digitally controlled oscillator: a three-stage ring of inverters, each node loaded by a 4-bit binary-weighted bank of MOS capacitors, and a tracking combinational frequency doubler. In ring mode the output is the ring clock. In doubled mode the ring clock and a copy delayed by two scaled ring stages feed a static XOR, so the output runs at twice the ring frequency. A duty detector and the trim logic lamina_trim set the tracking delay at power-up, so that the doubled output's duty is near 50%. The output drives 50 fF through a tapered buffer.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| code[3:0] | input | ring code. Each 1 bit switches its capacitors on, so code 0 is the top frequency and the frequency falls as the code rises |
| dbl | input | 1 selects the doubled output. The modes overlap in frequency, so dbl acts as a band select |
| trim[2:0] | input | tracking drive. A higher code shortens the tracking delay and lowers the duty. 3'b100 from the trim logic's reset |
| det_en | input | detector enable. It gates the comparator clock and the pull-ups, and turns the trim's half leg off |
| clk_ref | input | 50 MHz reference, also the trim logic's clock |
| clk_out | output | the clock, into 50 fF |
| cmp | output | comparator decision, 1 when the duty of clk_out is above 50% |

lamina_trim takes the PLL's word (code_in[3:0], dbl_in), runs its search after rst_n is released, and drives code, dbl, trim and det_en. While the search runs it holds code 8 in doubled mode. The search takes 9 reference cycles. rst_n clears the search at once, and its release must come from logic on the rising edge of clk_ref.

## Operating conditions

| Quantity | Range |
|---|---|
| supply vdd | 1.08 V to 1.32 V |
| temperature | -20 C to 85 C |
| reference clk_ref | 50 MHz |
| load on clk_out | 50 fF |
| sign-off corners | tt at 1.2 V and 27 C; ss at 1.08 V and -20 C; ss at 1.08 V and 85 C; ff at 1.32 V and -20 C (resistors, capacitors and bipolars at wcs with ss and bcs with ff) |

## Rows of the specification

Every figure below comes from the whole sign-off run of `.ci/run` on a clean clone of commit d368a05 (`signoff run signoff/lamina.toml`, report and spec tables in build/signoff/lamina/), which ended with SIGNOFF OPEN for the macro and SIGNOFF PASS for the drawn core's and the chain's own configurations (DRC, LVS, extraction and their own rows). The sweep, duty and top benches simulate the drawn core's extracted view (capacitance only), with the code and trim drivers and the detector as schematics around it and, in the top bench, lamina_trim by d_cosim. The detect bench drives the detector alone. The model bench measures the extracted lamina_chain and core and runs the model (model figures). The trim logic's rows come from Icarus and from the OpenROAD flow, which times its own slow and fast corners in one run, so they stand under tt. signoff's own tables of the run label every figure "on the schematic", although the netlists of those runs hold the extracted core. The margin is the distance to the nearer limit at the worst corner, negative where the row is missed, and for duty it is in points of duty.

| Row | Limit | tt | ss, -20 C | ss, 85 C | ff | Margin | Status |
|---|---|---|---|---|---|---|---|
| dbl_top_slow | at least 2.4 GHz, ss only | | 2.418 GHz | 2.438 GHz | | 0.018 GHz | met |
| dbl_top_slow_stretch | at least 3.0 GHz, ss only | | 2.418 GHz | 2.438 GHz | | -0.58 GHz | stretch, not reached |
| ring_range | at least 2.1 | 2.611 | 2.286 | 2.390 | 2.838 | 0.186 | met |
| ring_monotonic | 0 reversals | 0 | 0 | 0 | 0 | 0 | met |
| dbl_monotonic | 0 reversals | 0 | 0 | 0 | 0 | 0 | met |
| power | at most 2 mW, tt only | 1.799 mW | | | | 0.201 mW | met |
| duty_trimmed | 47% to 53% | 53.79% | 53.40% | 54.14% | 54.12% | -1.14% | missed |
| duty_trimmed_stretch | 48% to 52% | 53.79% | 53.40% | 54.14% | 54.12% | -2.14% | stretch, not reached |
| duty_untrimmed | printed | 56.79% | 56.04% | 57.26% | 57.79% | | printed |
| duty_mismatch | 46% to 54%, 8 samples at tt | 52.07% to 56.92% | | | | -2.92% | missed |
| detector_sign | 0 wrong decisions | 0 | 0 | 0 | 0 | 0 | met |
| function_typical | 46% to 54%, tt only | 53.85% | | | | 0.15% | met |
| function | 46% to 54% | 53.85% | 53.42% | 54.17% | 54.35% | -0.35% | missed |
| startup | at most 20 ns | 1.40 ns | 6.51 ns | 3.78 ns | 0.70 ns | 13.5 ns | met |
| model_frequency | at most 5% | 0.81% | 1.85% | 1.45% | 0.52% | 3.15% | met |
| search_code | at most 1 code | 0 | 0 | 1 | 0 | 0 | met |
| search_time | at most 64 cycles | 9 | 9 | 9 | 9 | 55 | met |
| logic_bench | 0 failures, tt only | 0 | | | | 0 | met |
| logic_reset | 0 unknown outputs, tt only | 0 | | | | 0 | met |
| flow_setup | at least 0 ns, the flow's slow corner | 6.53 ns | | | | 6.53 ns | met |
| flow_hold | at least 0 ns, the flow's fast corner | 0.148 ns | | | | 0.148 ns | met |
| flow_routed | 0 violations | 0 | | | | 0 | met |

The columns after the limit are tt_1p20V_27C, ss_1p08V_m20C, ss_1p08V_85C and ff_1p32V_m20C. A worst duty is the figure farthest from 50%, with its sign. Missed rows stand in signoff/pending with their reasons. In short, the tracking nodes of the drawn core carry about as much wiring as the ring nodes rather than 0.75 of it, so a fixed time adds to the tracking delay and the duty after trim falls from about 54% at code 0 to 49% at code 15 (Extraction of the drawn core, What follows).

## Curves

The curves come from runs of `signoff sim signoff/lamina.toml BENCH --corner NAME` in a work tree whose circuits, layout, benches and measurement scripts equal those of commit b44dbc0, with the drawn core's extracted view as in the sign-off. Their figures equal those of the sign-off run of b44dbc0 at every corner, and those of d368a05 except for the top bench, whose hand-over to the PLL's word now comes 10 ns earlier; its start-up, in the picture below, is the same. `make datasheet` reruns them and writes the pictures with doc/datasheet/plot.py.

![Frequency against code](datasheet/frequency.png)

Frequency against code in both modes at the four corners, from the sweep runs at each corner (trim at its reset code 4, detector off). The dotted line is the 2.4 GHz of dbl_top_slow. The doubled mode spans 3.99 GHz to 1.53 GHz at tt, 2.42 GHz to 1.06 GHz at ss_1p08V_m20C, 2.44 GHz to 1.02 GHz at ss_1p08V_85C and 6.19 GHz to 2.18 GHz at ff_1p32V_m20C. The ring mode runs at half of each, so the two bands overlap at every corner.

![Frequency step per code](datasheet/kdco.png)

The frequency step from each code to the next (KDCO), from the same sweep runs. The step shrinks with code because each bank unit adds a smaller share of the node's load. At tt it runs from -197 MHz to -32 MHz per code in ring mode and from -393 MHz to -65 MHz in doubled mode. The kink at code 8 in doubled mode at ss_1p08V_m20C lies in the reading and not in the oscillator. The doubled frequency there reads 1.2% above twice the ring frequency, where every other code reads within 0.3% of it, most likely because the sweep's 5 ns dwell leaves few doubled cycles to average at the slow corners.

![Duty against code](datasheet/duty.png)

Duty of the worse kind of doubled cycle against code, at the reset trim code 4 (dashed, the sweep runs) and after trim (solid, the duty runs at each corner: the best of the eight trim codes at code 8, held on all 16 codes). The duty run chose trim code 6 at every corner. The dotted lines are the 47% and 53% of duty_trimmed. Where a curve jumps across 50%, the worse of the two kinds changes from the long to the short cycle.

![Power against code](datasheet/power.png)

Supply power of the macro (core, code and trim drivers, detector off) into 50 fF against code at tt_1p20V_27C, from the typical sweep run, as the mean over each code's window after 1 ns of settling. Code 0 in doubled mode is the power row (1.80 mW).

![Supply pushing](datasheet/pushing.png)

Frequency at codes 0, 8 and 15 against vdd at tt and 27 C, from `signoff sim signoff/lamina.toml sweep --corner tt_1p20V_27C --at vdd=1.08,1.14,1.2,1.26,1.32`. The ring has no supply regulation, so the frequency moves by 1.5% to 1.8% per 10 mV (7.1 GHz/V at code 0 doubled, 2.3 GHz/V at code 15 doubled), and the PLL's loop must take supply noise as frequency noise.

![Start-up](datasheet/startup.png)

clk_out and vdd over the first 8 ns of the top run at tt_1p20V_27C, in which lamina_trim runs by d_cosim and holds the macro at code 8 in doubled mode until its search is done. vdd ramps from 0 to 1.2 V in 2 ns. The trim logic drives its reset trim code from the reference's first falling edge at 2.6 ns, and the output settles after it. The dotted line marks where start_ns is read: the first rising edge after which eight spans of two cycles lie within 10% of their median, counted from 90% of vdd. The top runs of the sign-off read 0.70 ns to 6.51 ns over the four corners.

![Phase noise estimate](datasheet/phase_noise.png)

The noise current of a ring stage at its switching point (left) and the phase-noise estimate from it (right) at codes 0 and 15, tt_1p20V_27C, described below. The picture was made from a run of benches/noise.sp by ngspice behind the same tt header and leaf netlists (lamina_vdi, lamina_tap) that `signoff sim` uses. `signoff sim signoff/lamina.toml noise --corner tt_1p20V_27C` on the same tree (the bench noise, which no row reads) prints the same figures to five digits, and `make datasheet` takes it from there. The stage is the schematic leaf with the extracted wiring added as a capacitor, not the extracted core.

## Layout

![The drawn core](lamina_core.png)

The core (ring, tracking chain, taps, mode muxes, splitters, doubler, select and output taper) as drawn by layout/lamina_core.tcl, 44.8 um by 49.6 um, written by doc/render_layout.py from the GDS of `make layout`. It passes the kit's DRC and LVS in signoff/lamina_core.toml, and every row above is simulated on its extracted view.

## Phase noise

ngspice has no periodic noise analysis, and its devices make no noise in a transient run, so the phase noise is an estimate. benches/noise.sp holds one ring stage (lamina_vdi, schematic) with its input and output at its switching point and loads its output as a ring node: the next ring stage, the tracking input's dummy, the tap and 13 fF of wiring, the extracted figure of a ring node (Extraction of the drawn core, Wiring per net). A .noise analysis gives the short-circuit noise current of the node, and an AC analysis at the same bias gives its capacitance C at 1.5 GHz. The white floor of the current, its mean from 0.5 GHz to 2 GHz, is turned into phase noise with the impulse sensitivity function (ISF) of a ring of N equal stages (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC, 1998; A. Hajimiri, S. Limotyrakis and T. H. Lee, "Jitter and Phase Noise in Ring Oscillators", IEEE JSSC, 1999):

L(df) = 10 log10( N Gamma_rms^2 i_n^2 / (2 q_max^2 (2 pi df)^2) ), with q_max = C vdd and Gamma_rms = sqrt(2 pi^2 / (3 eta^3)) / N^1.5 = 0.76 for N = 3 and eta = 0.75.

The doubled output's rising edges are the ring's edges, so its phase noise lies 6 dB above the ring's at the same offset.

| Code | Ring / doubled frequency | Switching point | Node capacitance | Noise current | Flicker corner | L at 1 MHz, ring | L at 1 MHz, doubled |
|---|---|---|---|---|---|---|---|
| 0 | 1.99 / 3.99 GHz | 0.589 V | 45.4 fF | 3.15 pA/rtHz | 18.9 MHz | -101.3 dBc/Hz | -95.3 dBc/Hz |
| 15 | 0.76 / 1.53 GHz | 0.589 V | 115.1 fF | 3.48 pA/rtHz | 13.5 MHz | -108.6 dBc/Hz | -102.5 dBc/Hz |

The capacitance grows by 2.5 times from code 0 to code 15, close to the ring's range of 2.61 at tt, which supports the AC reading. The current at code 15 rises above 1 GHz because the channels of the bank units that are on add their own thermal noise through their gate capacitance.

The estimate rests on these assumptions:

- The noise current is taken as stationary at its switching-point value. The ISF is largest during the edges, where this noise is, but the estimate also counts it between the edges.
- C is the small-signal capacitance with the neighbouring nodes held, so the Miller doubling of the next stage's gate-drain overlap is not counted. This makes q_max low and the estimate pessimistic.
- Gamma_rms is the closed form for equal rise and fall edges, not a simulated ISF.
- Flicker noise is left out. Its corner in the stage's current lies near 13 MHz to 19 MHz, but it reaches the phase only through the ISF's mean, which is small when rise and fall match, so it rises above the 1/df^2 line only at offsets below those shown.
- Noise of the tracking chain, the doubler, the output taper, the code drivers and the supply is left out. The tracking chain moves only the falling edges of the doubled output.

At code 0 the ring-mode estimate corresponds to a figure of merit of 166 dB with the macro's ring-mode power at tt (1.26 mW, which also feeds the doubler and the taper). CMOS rings are usually reported between 160 dB and 165 dB, so the estimate is more likely optimistic than pessimistic, by a few dB.
