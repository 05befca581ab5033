# Run time of the sign-off

The whole sign-off runs 24 bench runs for the rows and then 5 for the planted faults. The top bench dominates: it runs at the four corners, at eight mismatch samples and once more under the comparator fault, and the faults start only when every row has finished.

## Where the time goes

Each figure is the wall time of one run inside the whole sign-off on 8 cores, from the folders of `.ci/run` on clean clones of 695c1f1, 1778e8a, 560a4d6 (schematic, with the mode muxes) and 38097d8 (the drawn core's extracted view).

| Bench | Runs | 695c1f1 | 1778e8a | 560a4d6 | 38097d8 |
|---|---|---|---|---|---|
| top, typical and each sample | 9 | 840 s to 954 s | 375 s to 397 s | 421 s to 494 s | 338 s to 382 s |
| top, ss_1p08V_m20C and ss_1p08V_85C | 2 | 563 s, 581 s | 326 s, 330 s | 356 s, 354 s | 295 s, 289 s |
| top, ff_1p32V_m20C | 1 | 1235 s | 607 s | 661 s | 530 s |
| duty | 4 | 549 s to 566 s | 304 s to 345 s | 350 s to 389 s | 256 s to 294 s |
| sweep | 4 | 445 s to 461 s | 259 s to 287 s | 279 s to 312 s | 199 s to 236 s |
| detect | 4 | 246 s to 265 s | 203 s to 218 s | 219 s to 234 s | 196 s to 207 s |

The whole run took 58 minutes at 695c1f1, 30 minutes at 1778e8a (22 for the rows and 8 for the faults) and 33 minutes at 560a4d6 (26 for the rows and 7 for the faults, 172 CPU-minutes). At 560a4d6 layout checks and probes ran beside the sign-off for part of the time, so its runs read a few percent long. The mode muxes and the duty bench's longer lead-in (doc/failures/bench-duty-start.md) add about 10%.

At 38097d8 every row runs on the core's extracted view, merged by layout/extracted_view.py, which is about 12% quicker to simulate than the schematic with its wire estimates, and the whole `.ci/run` took 28 minutes on 8 cores and 147 CPU-minutes: the build with the layout and its extraction in seconds, 20 minutes for the rows, 6 for the planted faults of the macro, and 2 for the drawn core's and chain's own configurations with the layout fault.

signoff starts the runs in the order of the rows in the limits file. The top runs at the four corners serve the last rows (function and startup), so they start after the samples and the detector runs, and the run at ff_1p32V_m20C starts 12 minutes in and ends the rows 10 minutes later. The faults' top run at typical then takes most of the last 8 minutes. With this order, reaching 25 minutes needs every top run about a quarter shorter again. This stays in signoff/pending (ci_wall_time).

## Choices

| Bench | Setting | CPU time of one run at tt_1p20V_27C | Effect on its figures |
|---|---|---|---|
| top | reltol 3e-4 in the deck, against the configuration's 1e-4 | 480 s against 698 s | duty_worst +0.014 points of duty, start_ns and min_pulse_ps under 0.02% |
| duty | 3 ps step, against 2 ps | not timed alone | duty_trim_worst within 0.01 points of duty at ss_1p08V_m20C, on the same earlier form |
| sweep | 3 ps step, against 2 ps | 229 s against 346 s | every figure within 0.1% at tt and ff_1p32V_m20C |
| detect | unchanged (2 ps) | about 245 s | a 4 ps step took the same time |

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
