# Run time of the sign-off

The whole sign-off of the macro runs 30 bench runs for the rows (sweep, duty, detect and model at the four corners, top at the four corners and the eight mismatch samples, the trim logic's bench and its flow once each) and then 9 for the planted faults (detect and model at the four corners, the logic bench once). The top bench dominates, and the faults start only when every row has finished. The drawn core's and chain's own configurations follow with their DRC, LVS, extraction and one row each.

## Where the time goes

Each figure is the wall time of one run inside the whole sign-off on 8 cores, from the folders of `.ci/run` on clean clones of 695c1f1, 1778e8a, 560a4d6 (schematic, with the mode muxes) and 38097d8 (the drawn core's extracted view).

| Bench | Runs | 695c1f1 | 1778e8a | 560a4d6 | 38097d8 | a0f7e56 |
|---|---|---|---|---|---|---|
| top, typical and each sample | 9 | 840 s to 954 s | 375 s to 397 s | 421 s to 494 s | 338 s to 382 s | 460 s to 483 s |
| top, ss_1p08V_m20C and ss_1p08V_85C | 2 | 563 s, 581 s | 326 s, 330 s | 356 s, 354 s | 295 s, 289 s | 391 s, 400 s |
| top, ff_1p32V_m20C | 1 | 1235 s | 607 s | 661 s | 530 s | 782 s |
| duty | 4 | 549 s to 566 s | 304 s to 345 s | 350 s to 389 s | 256 s to 294 s | 329 s to 396 s |
| sweep | 4 | 445 s to 461 s | 259 s to 287 s | 279 s to 312 s | 199 s to 236 s | 265 s to 321 s |
| detect | 4 | 246 s to 265 s | 203 s to 218 s | 219 s to 234 s | 196 s to 207 s | 263 s to 272 s |
| model | 4 | | | | | 103 s to 134 s |
| trim_flow, trim_logic | 1 each | | | | | 43 s, 3 s |

The whole run took 58 minutes at 695c1f1, 30 minutes at 1778e8a (22 for the rows and 8 for the faults) and 33 minutes at 560a4d6 (26 for the rows and 7 for the faults, 172 CPU-minutes). At 560a4d6 layout checks and probes ran beside the sign-off for part of the time, so its runs read a few percent long. The mode muxes and the duty bench's longer lead-in (doc/failures/bench-duty-start.md) add about 10%.

At 38097d8 every row runs on the core's extracted view, merged by layout/extracted_view.py, which is about 12% quicker to simulate than the schematic with its wire estimates, and the whole `.ci/run` took 28 minutes on 8 cores and 147 CPU-minutes: the build with the layout and its extraction in seconds, 20 minutes for the rows, 6 for the planted faults of the macro, and 2 for the drawn core's and chain's own configurations with the layout fault.

The run at a0f7e56, the first with the model, the trim logic and the flow, took 40 minutes and 210 CPU-minutes: 28 minutes for the rows and 10 for the faults. It ran on another machine than the run at 38097d8, and the same decks with the same circuits took 25% to 50% longer there (top at typical 460 s to 483 s against 338 s to 382 s), so the 147 CPU-minutes of the earlier parts became about 190. The model bench added 8 CPU-minutes, its planted fault 8 more, and the flow one.

Three changes then brought the run back within its CPU budget, each checked against that run's figures:
- chain_stage (signoff/lamina_chain.toml) at a 4 ps step instead of 1 ps: 34 s instead of 116 s a corner, every stage delay within 0.02 ps at tt_1p20V_27C and ss_1p08V_85C.
- The top bench hands over to the PLL's word at 190 ns instead of 200 ns, once the search has ended at 182.5 ns, so each run is 300 ns long. function moved by 0.02 points of duty at ss_1p08V_m20C and ff_1p32V_m20C, and the hand-over falls at another ring phase.
- The comparator's swapped inputs are judged on the detector's bench at four corners and no longer also on the top bench at typical, which had taken 8 CPU-minutes and most of the faults' time. A fault reruns its row at every corner of that row, so each fault is aimed at the shortest bench that catches it.

A duty bench with 6 ns of dwell instead of 8 ns was tried in the run at d3dc434 and not kept. At ss_1p08V_85C the window after the 2.5 ns settling then held less than two ring periods at codes 8 to 15, and duty_trim_worst read 44.0% instead of 54.1%. That run took 35 minutes and 183 CPU-minutes.

The run at d368a05, with the duty bench back at 8 ns, took 39 minutes on 8 cores and 196 CPU-minutes: a minute for the build, 27.5 minutes for the rows, 10 for the faults and 1.5 for the core's and chain's own configurations. Each bench's runs took as long as at a0f7e56 (top at typical and its samples 447 s to 501 s, top at ff_1p32V_m20C 793 s, duty 313 s to 357 s, sweep 254 s to 286 s, detect 281 s to 296 s, model 114 s to 132 s). A second run on a clean clone of 0d8f186, with the same decks, took 37 minutes and 202 CPU-minutes, so the run lies within about 3% of the 200 CPU-minutes and can pass it. The latest run, on a clean clone of 029648c, whose changes from 0d8f186 are documents only, took 43 minutes and 230 CPU-minutes (the wall time and the user plus system time of the whole `.ci/run`, read by /usr/bin/time). Each bench's runs took 10% to 25% longer than at d368a05 with the same decks and the same figures: top at typical and its samples 537 s to 605 s, top at ff_1p32V_m20C 850 s, duty 391 s to 448 s, sweep 317 s to 374 s, detect 324 s to 356 s, model 137 s to 152 s. So the budget is missed by 15% on this run, not only by the noise between runs. The faults run one after another, each with its own build: the detector's four runs, then the model's four after the core is drawn and extracted again, then the logic bench.

signoff starts the runs in the order of the rows in the limits file. The top runs at the four corners serve the last rows (function and startup), so they start after the samples and the detector runs, and the run at ff_1p32V_m20C starts 12 minutes in and ends the rows 10 minutes later. With this order the rows end with the top run at ff_1p32V_m20C, which starts once the samples and the detector runs have freed their cores.

## Choices

| Bench | Setting | CPU time of one run at tt_1p20V_27C | Effect on its figures |
|---|---|---|---|
| top | reltol 3e-4 in the deck, against the configuration's 1e-4 | 480 s against 698 s | duty_worst +0.014 points of duty, start_ns and min_pulse_ps under 0.02% |
| duty | 3 ps step, against 2 ps | not timed alone | duty_trim_worst within 0.01 points of duty at ss_1p08V_m20C, on the same earlier form |
| sweep | 3 ps step, against 2 ps | 229 s against 346 s | every figure within 0.1% at tt and ff_1p32V_m20C |
| detect | unchanged (2 ps) | about 245 s | a 4 ps step took the same time |
| chain_stage | 4 ps step, against 1 ps | 34 s against 116 s | every stage delay within 0.02 ps at tt and ss_1p08V_85C |

The top figures come from three runs of the same deck differing only in their options, on an earlier form of lamina_select. The duty bench at 4 ps stopped with a step too small at both slow corners, and the sweep at 5 ps moved ring_range by 2% at ff_1p32V_m20C.

Other options were tried on the top bench and not kept:
- A larger step cap with reltol 3e-4 (6 ps to 12 ps) rejected a third of its time points and ran 20% to 45% longer.
- Trapezoidal integration with a 10 ps cap ran 12% faster than the kept setting, but moved start_ns by 0.15%.
- reltol 1e-3 wrote repeated time points, which the measurement rejects.
- KLU in place of the sparse solver gained 3%.

At reltol 1e-4 the top bench takes about 70% more time points than the same circuit without the trim logic. The d_cosim model and its bridges cause it: a single adc and dac bridge added to a copy without the logic did the same. At reltol 3e-4 the step reaches its 4 ps cap in both cases.

The select's own cell of 20 devices replaced seven kit cell instances with 80, which cut the macro from 377 to 317 devices. The top bench's doubled codes dwell 5.5 ns to 8 ns by group of four instead of 8 ns each, which shortens its run from 328 ns to 310 ns.

## Runs
The choices were measured on the schematic at tt_1p20V_27C through `signoff sim`, one run a core, with ngspice's `rusage` for the time points, and the duty step also at ss_1p08V_m20C.
