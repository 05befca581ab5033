# Sweep windows too short at the slow corners

## What failed

The first whole run of the sweep at ss_1p08V_m20C and ss_1p08V_85C gave no figure at all. The measurement stopped at the first doubled window that did not hold two whole cycles of each kind, so the ring-mode figures of the same run were lost with it.

## Cause

Two things met. At codes 0 to 2 the doubled output loses pulses (doc/failures/macro-fast-code-duty.md), so a window may hold only three cycles or none. At codes 12 to 15 the output is sound, but the 5 ns dwell less 1.5 ns of settling leaves only three or four doubled cycles at 0.58 GHz ring frequency.

## Fix

The measurement now takes 1.0 ns of settling, accepts one cycle of a kind in the sweep, and reports a doubled window without whole cycles as what it is: its frequency is the count of rising edges over the window and its duty the share of time the output is high. A window without cycles in ring mode still fails the measurement. With the same simulation data the sweep then read f_dbl_max of 2.09 GHz and 2.24 GHz, ring ratios of 2.27 and 2.37, and 1 and 2 doubled-mode reversals at the two slow corners. A longer dwell at the slow corners would be the better bench, and it costs about a fifth more simulation time.

## Run

sweep at ss_1p08V_m20C and ss_1p08V_85C in the first whole sign-off run, schematic, with measure/sweep.py run again on the same data.
