# lamina-clock

lamina-clock is a hard macro for an all-digital PLL on IHP SG13G2: a 5-bit digitally controlled ring oscillator with a tracking combinational frequency doubler and a power-up duty trim. It is built from 1.2 V sg13_lv MOS and is specified from 1.08 V to 1.32 V and from -20 C to 85 C. The 5-bit word is a 4-bit ring code and a mode bit. In ring mode the output is a three-stage ring oscillator. In doubled mode a static XOR of the ring clock and a copy delayed by two scaled ring stages gives twice the ring frequency, and a power-up successive-approximation search trims the delay so that the doubled output's duty is 50%.

## Block diagram

```
 code[3:0] -> code drivers -> b[3:0], bb[3:0] ----+--------------------------------+
                                                  |                                |
          +-> VDI -> VDI -> VDI -+  n3 ---------> TRACK1 -> TRACK2 -> trk_clk      |
          +----------------------+  (same bank)   (bank at 0.75 width, trim[2:0] and half leg on TRACK2)
   ring_clk = mux(NAND(n3, 1), 1, sel = 1)        -> splitter -> a, a_b
   trk_tap  = mux(NAND(trk_clk, 1), 1, sel)       -> splitter -> b, b_b
              (lamina_tap, the same cell; lamina_tgmux, the same cell, held by a tie on the ring side)
   dbl_clk  = a XNOR b = NAND(NAND(a, b), NAND(a_b, b_b))     (lamina_xor)
   dbl -> latches open on trk_clk low, high, low -> sel                    (lamina_select)
   dbl_clk -> three-stage taper -> clk_out = a XOR b (50 fF)
   clk_out -> A -> B (switched rail) -> two rppd/cmim filters with pull-ups -> StrongARM -> cmp
   cmp -> lamina_trim (SAR on the falling edge of clk_ref) -> trim[2:0], det_en
```

The first tracking stage repeats the ring stage's inverter, so n3 carries exactly one ring stage input, and n1 and n2 each carry a ring stage with its bank off as a matching dummy. The tracking stages carry 0.75 of a ring node's bank, so the tracking delay is a fixed fraction of the ring period at every code, and the trim changes only the second tracking stage's drive. The doubled output is high for the tracking delay t_d after each ring edge, so its duty is 2 t_d / T, and 50% needs t_d = T/4. Doubled cycles alternate between cycles started by a rising and by a falling ring edge, so every duty figure here is the worst of the two kinds, each averaged over its own cycles.

Every ring node and the tracking output are tapped by the same NAND2 cell. Its threshold sets the ring clock's duty at the doubler, and with it the length of each kind of doubled cycle. The mode is chosen by a transmission-gate mux on the tracking tap (lamina_tgmux), which passes the tap in doubled mode and a steady high in ring mode (sel low), so the doubler then passes the ring clock alone and both modes go through the same gates. An identical mux, held on its tap by a tie, sits on the ring side, so both splitters see the same source. Each mux is an input inverter, the transmission gate and an output inverter (doc/failures/core-mode-mux.md). Both inputs of the tracking mux are high while trk_clk is low, so lamina_select, three clocked-CMOS latches on trk_clk, moves sel only then.

## Results

Every transistor row is judged on the drawn core's extracted view (capacitance only, `layout/extracted_view.py`), with the code and trim drivers and the detector on the schematic. The model's rows run the model on figures that its bench measures on the extracted chain and core at each corner, and the logic's rows come from Icarus and the OpenROAD flow. The figures come from the whole sign-off run of `.ci/run` on a clean clone of commit d368a05 with an empty HOME (`signoff run` on signoff/lamina.toml, signoff/lamina_core.toml and signoff/lamina_chain.toml, runs in `build/signoff/*/spec`). That run took 39 minutes on 8 cores and 196 CPU-minutes, against the specification's aim of 30 minutes and the budget of 200 CPU-minutes (doc/run-time.md; the wall time stands in signoff/pending as ci_wall_time). A second run on a clean clone of 0d8f186, whose changes from d368a05 are a comment in the noise bench (which no row runs) and documents, ended the same way with the same figures in 37 minutes and 202 CPU-minutes, 2 over the budget, so the CPU time stands in `signoff/pending` as well (ci_wall_time). The latest run, on a clean clone of 029648c, whose changes from 0d8f186 are documents only, ended the same way with the same figures in 43 minutes and 230 CPU-minutes: each bench's runs took 10% to 25% longer than at d368a05 with the same decks (doc/run-time.md). It ended with SIGNOFF OPEN for the macro and SIGNOFF PASS for the core and the chain. doc/datasheet.md holds the same rows with their margins, and the macro's curves.

| Row | Limit | Typical | Other corners | Status |
|---|---|---|---|---|
| dbl_top_slow | at least 2.4 GHz at the slow corners | | 2.42 GHz (ss, -20 C), 2.44 GHz (ss, 85 C) | met |
| ring_range | at least 2.1 | 2.61 | 2.29, 2.39, 2.84 (ff) | met |
| ring_monotonic | 0 reversals | 0 | 0, 0, 0 | met |
| dbl_monotonic | 0 reversals | 0 | 0, 0, 0 | met |
| power | at most 2 mW, typical | 1.80 mW | | met |
| duty_trimmed | 47% to 53% | 53.8% | 53.4%, 54.1%, 54.1% | missed |
| duty_untrimmed | printed | 56.8% | 56.0%, 57.3%, 57.8% | printed |
| duty_mismatch | 46% to 54%, 8 samples | 52.1% to 56.9% | | missed |
| detector_sign | 0 wrong decisions | 0 | 0, 0, 0 | met |
| function_typical | 46% to 54% | 53.8% | | met |
| function | 46% to 54% | 53.8% | 53.4%, 54.2%, 54.4% | missed |
| startup | at most 20 ns | 1.4 ns | 6.5 ns, 3.8 ns, 0.7 ns | met |
| core_top (own limit, the core alone) | at least 2.4 GHz | 3.99 GHz | 2.42, 2.44, 6.19 GHz | met |
| chain_stage (own limit, the chain alone) | at most 139 ps at code 0 | 82.9 ps | 135.4, 134.7, 53.8 ps | met |
| model_frequency (model) | at most 5% | 0.81% | 1.85%, 1.45%, 0.52% | met |
| search_code (model) | at most 1 code | 0 | 0, 1, 0 | met |
| search_time (model) | at most 64 cycles | 9 | 9, 9, 9 | met |
| logic_bench (Icarus) | 0 failures | 0 | | met |
| logic_reset (Icarus) | 0 unknown outputs | 0 | | met |
| flow_setup (OpenROAD, slow corner, 5% derate) | at least 0 ns | 6.53 ns | | met |
| flow_hold (OpenROAD, fast corner, 5% derate) | at least 0 ns | 0.148 ns | | met |
| flow_routed | 0 violations | 0 | | met |

The other corners are ss_1p08V_m20C, ss_1p08V_85C and ff_1p32V_m20C, in that order. A worst duty is the value farthest from 50%, with its sign.

Every code is whole in both modes at every corner. The doubled top code runs at 3.99 GHz at typical and 6.19 GHz at ff_1p32V_m20C, 12% to 13% slower than the schematic, because each ring node carries about 13 fF of extracted wiring against the schematic's 3 fF (doc/ring-wire-route.md). The duty misses because the tracking nodes carry about as much wiring as the ring nodes and not 0.75 of it. The part that does not scale with the bank is a fixed time on the tracking path, so after trim code 6, the best at code 8 (50.7% at typical), the duty falls from 53.8% at code 0 to 48.9% at code 15 at typical (doc/core-extraction.md). On the schematic the same rows read 49.0% to 52.4% after trim (run at 560a4d6, doc/run-time.md).

Over the eight mismatch samples, three hold every code within 46% to 54%. Samples 1, 3, 6, 7 and 8 read 55.7%, 54.8%, 56.8%, 56.9% and 56.9%, at codes 0 to 3 only. Without mismatch the detector's own offset is within 0.11% of duty at every corner (detect: offset_pct). Over mismatch its comparator's input pair gives about 5 mV sigma, and on the schematic three of the eight samples at typical decided a 1% duty error wrongly (doc/failures/det-comparator-mismatch.md). Across each change of dbl after the trim logic's reset the narrowest clk_out pulse is at least 0.95 of the doubled mode's narrowest steady pulse at the code then in force, at every corner and in every sample (top: handover_ratio). `signoff/pending` lists every open row and part with its reason, and `make check` prints it.

## Model and trim logic

`model/lamina_dco.sv` is a real-number timed model of the macro with the macro's pins. It reads its parameters from a table: the ring stage delay t_s per code, the doubled duty at code 8 for each trim code with the half leg off and on, and the detector's offset. Each ring edge comes 3 t_s after the last, so the ring period is 6 t_s. Each ring edge starts a doubled pulse of t_d = 2 beta t_s, with beta = 1.5 times the duty at code 8, so the doubled duty is 2 t_d / T. The detector averages clk_out's duty over the whole cycles since the last falling edge of clk_ref and decides on the next rising edge. The bench model (`measure/model_bench.py`) measures the stage delay per code on the extracted lamina_chain (n1 to n2, both edges), and the duty per trim code and the ring's frequency per code in both modes on one short run of the extracted core, at each corner. It then runs the model with lamina_trim in Icarus and compares the model's frequency per code with the core's.

lamina_trim's search runs on the falling edge of clk_ref and takes 9 reference cycles from the release of rst_n. rst_n clears the search at once, but its release must come from logic on the rising edge of clk_ref, as the flow's constraints take it (`flow/lamina_trim.sdc`), because the search's state has no synchroniser of its own. The logic's testbench (`benches/trim_logic_tb.sv`) runs lamina_trim around the model on 13 cases (`tests/cases/trim_cases.py`): the eight best codes, the case whose nearest code is one above the floor, a duty a hair above and below 50%, and a detector offset of either sign, each with resets during and after the search. The reset test (`benches/trim_reset_tb.sv`) counts unknown output bits from time 0. `flow/trim_flow.sh` takes lamina_trim through the kit's stock OpenROAD flow up to routing and times it with OpenSTA, one corner at a time, with a 5% derate.

## Layout

![The drawn core](doc/lamina_core.png)

The core (ring, tracking chain, taps, mode muxes, splitters, doubler, select and output taper) is drawn in Magic Tcl (`layout/lamina_core.tcl`, 44.8 um by 49.6 um) and passes the kit's DRC, LVS and the project's kit-rule script in CI. So does lamina_chain, the ring's row cut at R1's input, from which signoff/lamina_chain.toml reads the stage delay per code for the model. signoff/lamina_core.toml holds the core's own row and the layout fault (tests/faults/reversed_code_lines.patch), which LVS catches.

## Tools

The project needs the tools below. They are on the machine image, and `.ci/run` installs Debian's ngspice, xschem and Icarus where one is missing, and pytest and KLayout's Python module from PyPI.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: it runs the benches at every corner and holds each figure to the specification's limits. Only its last line, SIGNOFF PASS, is a sign-off. |
| IHP SG13G2 PDK 0.3.0 in `$PDK_ROOT` | device models, standard cells, xschem symbols |
| ngspice 45 | every bench |
| xschem | netlists the leaf cells in `cells/` |
| Icarus Verilog 13 | compiles `rtl/lamina_trim.sv` for ngspice's d_cosim |
| Python 3 with pytest | the measurement scripts in `measure/` and their tests |
| Magic 8.3 with the kit's tech files | draws the leaf cells (`make layout`); signoff runs it for LVS and extraction |
| KLayout's Python module (`klayout` on PyPI) | reads GDS in `layout/kit_rules.py` |
| Icarus Verilog 13 | also runs the model (`model/lamina_dco.sv`) with lamina_trim, the logic's testbench and its reset test |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with Yosys and OpenROAD | takes lamina_trim through the kit's stock flow (`flow/trim_flow.sh`) |
| matplotlib (`matplotlib` on PyPI) | outside CI: the datasheet's curves (`make datasheet`) |

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells into `build/netlist/` and compiles the trim logic |
| `make sim` | the main job: the top and sweep benches at the typical corner through `signoff sim` |
| `make check` | the test command of CI: build (the leaf cells' netlists, the trim logic, the drawn cells and the core's and chain's extracted views), `signoff run` whole on signoff/lamina.toml, signoff/lamina_core.toml and signoff/lamina_chain.toml, the kit-rule script on the core, the project's own tests, then the pending list |
| `make crossings` | outside CI: the block benches stage, core, doubler and detect at the crossings of the specification's ranges (`crossings/crossings.toml`), into `build/crossings/` |
| `make layout` | draws the leaf cells, the core and the chain in Magic into `build/layout/` |
| `make layout-check` | outside CI: the kit's DRC, LVS and extraction of each leaf cell on its own (`layout/cells.toml`), and the kit-rule script on every drawn cell; the core and the chain are checked in CI by their own configurations |
| `make plots` | writes `doc/lamina_core.png` from the drawn core with `doc/render_layout.py` |
| `make trim-logic` | the trim logic's self-checking testbench around the model and its Icarus reset test, as the bench trim_logic runs them |
| `make trim-flow` | lamina_trim through the kit's stock OpenROAD flow, with setup slack at the slow corner, hold slack at the fast corner and the routed violations, as the bench trim_flow runs it |
| `make search-record` | outside CI: the search on the model over virtual dies (doc/search-record.md) |
| `make datasheet` | outside CI: the runs behind doc/datasheet.md and its curves |

`bash .ci/run` runs `make check` on a clean clone.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells; the ring and tracking stages are typed out by `cells/gen_core.py` from `cells/core_sizes.json`, and the select by `cells/gen_select.py` |
| `spice/` | hand-written SPICE levels: lamina_ring, lamina_track, lamina_doubler, lamina_core, lamina_detector, lamina_dco |
| `rtl/` | lamina_trim, the power-up search |
| `model/` | lamina_dco, the real-number timed model of the macro, and the harness that runs it with lamina_trim |
| `flow/` | the OpenROAD flow of lamina_trim: its settings, constraints and timing script |
| `benches/` | ngspice benches: sweep, duty, detect, top, core_top (the drawn core alone), chain_stage (the drawn chain's stage delay per code), and the block benches stage, core, doubler and pulsewidth |
| `crossings/` | the configuration of `make crossings` |
| `layout/` | Magic Tcl for the leaf cells, the core (`lamina_core.tcl`) and the chain (`lamina_chain.tcl`), the configurations that extract the core and the chain and that `make layout-check` runs, `kit_rules.py`, our own measure of the kit's LU.b and wide-metal spacing rules, and `extracted_view.py`, which writes the project's own extracted view |
| `measure/` | per-cycle frequency and duty from ngspice output (product code, tested in `tests/`) |
| `signoff/` | the configurations (the macro's rows, the drawn core, the drawn chain), the copy of the locked limits and the pending list |
| `tests/` | tests of the measurement code and the generator, and the planted faults |
| `doc/` | the design review table and one note for each design failure met |
