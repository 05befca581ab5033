# One reference cycle per trial is too short for the filter

## What failed

With one cycle per trial, lamina_trim changes the trim on a falling edge of clk_ref and reads the decision that the comparator makes on the next rising edge. The filters then have half a cycle to settle, about 9.4 ns once the logic and the ring have answered. The detect bench checks this with a second pair of detectors whose duty steps from 44% to 51% and from 56% to 49% at 50.56 ns, just after the falling edge at 50 ns. Both decisions at 60 ns came out wrong at tt_1p20V_27C, ss_1p08V_85C and ss_1p08V_m20C (wrong_half = 2). At ss_1p08V_85C the filtered difference still read -22 mV in the 51% case.

## Cause

The two poles (R1 C1 = 3.2 ns, R2 C2 = 4.5 ns before the comparator's input is added) are set by the ripple. A 7% step must be left at under 2% after 9.4 ns, which needs poles near 2 ns. Poles that fast pass several times the 3 mV differential ripple allowed at code 8 doubled at the slow corner (about 1.24 GHz). The comparator's precharge at the same falling edge also lifts both inputs by about 90 mV, and the filters take a nanosecond or two to recover from it.

We tried three filters. Ripple is peak to peak of the differential at 1 GHz and 1.08 V. The residual is the error left from a 7% step after 10 ns, in % of duty.

| Attempt | Filter | Residual | Ripple | Result |
|---|---|---|---|---|
| 1 | 4 k, 0.8 pF, 15 k, 0.3 pF (the cell) | 1.3% | 3.8 mV | wrong_half = 2 at three corners |
| 2 | 4 k, 0.4 pF, 8 k, 0.25 pF | 0.3% | 16 mV | right at tt and ss_1p08V_85C, but with 7.3 mV and 2.1 mV of margin, and ripple five times the budget |
| 3 | three and four RC sections, 2 k to 8 k and 0.15 pF to 0.45 pF | 0.4% to 1.7% | 1.1 mV to 4.4 mV | no section count met both limits |

The residual and ripple columns come from ideal R and C in plain ngspice, driven through 200 ohm by complementary square waves, with the pull-up of the cell and the comparator's input added to the last capacitor. The results of the first two attempts come from the detect bench at 1.8 GHz, schematic, with the kit's devices.

## Fix

TRIAL_CYCLES stays at 2. Each decision then comes 30 ns after its trim change, so a search takes 2 + 3 x 2 + 1 = 9 reference cycles, well inside the 64 that the specification allows. One cycle per trial would need a decision a whole cycle after the change, which the edge plan of the logic and the comparator does not give, or a filter of a different kind.
