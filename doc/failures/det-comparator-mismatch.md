# Comparator offset over mismatch

## What failed

Over the eight mismatch samples at tt_1p20V_27C, the detect bench decided wrong in three (samples 1, 3 and 8, wrong = 1 each). In those samples the filtered difference had the right sign with 6.3 mV, 8.4 mV and 10.3 mV to spare, so the comparator itself was off by more than that. The filtered offset over the eight samples stayed between -0.6 mV and +4.7 mV.

## Cause

A scratch bench ramps the difference at the comparator's inputs from -8 mV to +8 mV over 32 reference cycles, through two lamina_filter cells from fixed sources, and reads the difference at the first decision of 1. Over eight samples of its own:

| Input pair | Area per device | Offsets (mV) |
|---|---|---|
| 4 um / 2 um (the cell) | 8 um2 | +0.96, -6.26, -6.43, +1.21, -0.37, none within 8, -6.23, -7.01 |
| 8 um / 1 um | 8 um2 | +0.40, -6.90, -7.15, +1.03, +0.39, none within 8, -6.32, -5.83 |
| 8 um / 2 um | 16 um2 | +0.50, -4.71, -4.58, +0.90, -0.66, none within 8, -4.79, -4.77 |

The offsets follow the area of the input pair and shrink by about 1 / sqrt(2) when it doubles, so the threshold mismatch of the pair sets them. At 8 um2 the pair gives about 5 mV sigma, not the 2 mV that its size was chosen for, against a budget of 3 mV.

## Status

This is not fixed. Meeting 3 mV sigma needs about 22 um2 per input device, which nearly triples the load on the second filter capacitor (0.3 pF). That capacitor, the kickback and the settling in one reference cycle would all need to be checked again at every corner.

## Runs

The detect bench in signoff/lamina.toml at tt_1p20V_27C with eight fixed-seed mismatch samples, and the scratch ramp bench with the same samples, both from the schematic.
