# StrongARM decisions held by the SR latch state

## What failed

With op and on driving the NAND SR latch directly, the comparator never changed its decision. In a staircase of input difference from -10 mV to +10 mV in 0.5 mV steps, q stayed at 0 over the whole range at ss_1p08V_m20C. In the detector check bench it decided 1 for -3.8 mV at both slow corners. The latch NMOS were 2u/1u at that point, and op and on both fell to about 0.45 V before they separated.

## Cause

The input capacitance of each NAND gate depends on the latch state. The gate whose other input is high has its series NMOS source at vss and presents its full channel capacitance, while the other gate's series node sits near vdd and presents much less. The heavier node falls more slowly, so the side that held the last decision is favoured. The slow common-mode fall of op and on with long latch devices also let the NAND output move and couple back through its gate-drain capacitance. Together these gave a hysteresis larger than 10 mV.

## Fix

Two small inverters now stand between each of op and on and the SR latch, so op and on see a load that does not depend on the state. The latch devices were shortened to 2u/0.25u (NMOS and PMOS) so that the outputs separate before the common mode has fallen far. The staircase then gave an offset within one 0.5 mV step and a hysteresis of 1 mV or less at tt_1p20V_27C, ss_1p08V_m20C and ff_1p32V_m20C.

A larger latch for matching (NMOS 4u/0.5u, PMOS 2u/0.5u) failed again at ss_1p08V_85C. op and on collapsed together, the comparator decided 1 at -7.5 mV, and the detect bench gave wrong = 1 (the 49% case decided 1). NMOS and PMOS of 2u/0.5u moved the nominal offset there to -1.75 mV. The 2u/0.25u latch was kept.

## Run

Scratch offset bench (staircase through two lamina_filter cells into lamina_strongarm, clocked at 50 MHz) at ss_1p08V_m20C and tt_1p20V_27C, schematic of lamina_strongarm without the buffer inverters.
