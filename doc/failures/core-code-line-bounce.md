# Core: code lines bounce with the ring nodes

## What failed
The ring stage's rise over fall delay stepped at the carry from code 7 to code 8, from 0.985 to 0.968 at tt_1p20V_27C, from 0.981 to 0.965 at ss_1p08V_m20C and from 1.008 to 0.991 at ff_1p32V_m20C, and stayed near 0.97 at the codes above. In the core, the two kinds of doubled cycle stepped in opposite directions at the same carry, by -0.46% and +0.43% of duty on average over the eight mismatch samples at tt (0.1% sigma).

## Cause
A bank twin couples its node to its code line through the whole gate capacitance. The lines come from kit sg13g2_buf_1 and sg13g2_inv_1 drivers, which cannot hold them while five nodes swing against them. At code 8, b3 moved between 1.02 V and 1.38 V and bb3 between -0.12 V and 0.09 V in benches/core.sp. Bit 3 alone carries eight units on one line, so its line moves more than the three smaller lines together, and the NMOS and PMOS lines move differently on the two edges. With the lines held by 1 ohm instead of 1 kohm, the stage bench read 1.004 at both codes 7 and 8.

## Fix
Each stage now decouples its own code lines. Every bank bit has an NMOS capacitor from b to vss and a PMOS capacitor from bb to vdd of the same law and three times the bit's width, and the tracking stages scale them with their banks. b3 then stays between 1.16 V and 1.24 V and bb3 between -0.03 V and 0.02 V, and the stage bench reads 0.996 and 0.997 at codes 7 and 8 with the 1 kohm lines. The capacitors hold static lines, so they draw no power.

## Run
benches/stage.sp at tt_1p20V_27C, codes 7 and 8, with the bench's line resistance at 1 ohm and at 1 kohm; benches/core.sp at tt_1p20V_27C, code 8, with the code lines saved; the eight mismatch samples of benches/core.sp at tt_1p20V_27C, codes 7 and 8, trim 4 with the half leg on. All schematic.
