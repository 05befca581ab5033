# Duty bench read its first window during start-up

## What failed
With the mode mux in place, the duty bench at ss_1p08V_m20C chose trim code 2 and read 53.04% at ring code 0, just outside 47% to 53%. The steady cycles of that window read 52.40% and 51.60% for the two kinds.

## Cause
Both runs of the bench start from initial conditions, and the first window (trim code 0 in the search, ring code 0 in the hold run) began at 0 ns and was read from 2.5 ns on. At ss_1p08V_m20C the first clk_out edges come at 5.3 ns, and the cycles up to 6 ns read 48% and 57%. The first window's figure was therefore partly start-up, in both runs, and the search's figure for trim code 0 read 58.53% against 54.71% settled.

## Fix
The bench's wait before the first change of code went from 3 ns to 6 ns, and the first window is read from the end of that wait plus the settling time, 8.5 ns, like every other window 2.5 ns after its own start. At ss_1p08V_m20C the bench then chooses trim code 2 and reads 52.40% at code 0. At tt_1p20V_27C it reads 49.35% before and after.

## Runs
The duty bench through `signoff sim` at ss_1p08V_m20C and tt_1p20V_27C on the schematic, and the hold run's clk_out read cycle by cycle.
