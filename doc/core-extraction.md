# Extraction of the drawn core

The core (layout/lamina_core.tcl) holds the stage row, the four taps on top of it, a row of 6.04 um cells with the two mode muxes, the two phase splitters as mirror images and the doubler, and a second such row with the output taper and the select. It is 44.8 um by 49.6 um and passes the kit's DRC, LVS (210 devices and 84 nets against the SPICE levels less their wire estimates) and the kit-rule script (`make layout-check`). `make layout-check` also writes the project's own extracted view (capacitance only, shorted devices on their own diffusion, parallel fingers merged: 618 devices in, 192 out, 368 fF of wiring in both). The first cut is commit a7c48a7, and the version now in the project is commit 8c7746d (doc/ring-wire-route.md lists the steps between them).

## Wiring per net

Each figure is the sum of every capacitor on the net in Magic's extraction of the core.

| Net | First cut | Now | Budget | |
|---|---|---|---|---|
| n1, n2, n3 | 13.84, 14.43, 13.70 fF | 12.83, 12.97, 13.07 fF | 3 fF each, equal within 0.3 fF | equal met, size missed |
| trk_mid, trk_clk | 15.50, 14.62 fF | 12.97, 12.53 fF | 0.75 of a ring node's (about 9.7 fF) | missed |
| ring_nand, trk_nand | 2.48, 2.52 fF | 2.48, 2.50 fF | matched | met |
| ring_clk, trk_tap (splitter inputs) | 3.05, 3.18 fF | 3.05, 3.18 fF | mirror images, within 0.2 fF | met |
| a, b (doubler true inputs) | 3.77, 4.67 fF | 3.77, 4.67 fF | within 0.2 fF | missed by 0.7 fF |
| a_b, b_b (doubler complement inputs) | 4.30, 3.26 fF | 4.30, 3.26 fF | within 0.2 fF | missed by 0.8 fF |
| x1, x2 | 2.02, 2.02 fF | 2.02, 2.02 fF | 1.5 fF | missed |
| dbl_clk | 2.13 fF | 2.13 fF | 1.5 fF | missed |
| taper n1, n2 | 1.83, 3.05 fF | 1.83, 3.05 fF | 1.5 fF | missed |
| sel | 2.44 fF | 2.43 fF | | |
| clk_out | 3.67 fF | 3.67 fF | | |

The doubler's true inputs both land on its first NAND and the complement inputs on the second, because lamina_doubler swaps b and b_b at the XOR to make an XNOR. One of each pair then always comes from the far splitter, whatever the placement, so the pairs cannot be mirror images until the output's polarity is set elsewhere.

## Frequency, duty, power and edges

A probe of the core and 50 fF (the core at one code and trim code from kit drivers, not kept) ran each corner at code 0 and trim code 4, on the schematic and on the extracted view.

| Corner | Doubled top frequency: schematic / first cut / now | Kinds at clk_out: schematic / first cut / now |
|---|---|---|
| ss_1p08V_m20C | 2.79 / 2.30 / 2.42 GHz | 46.0%, 46.9% / 58.2%, 57.3% / 55.8%, 56.0% |
| ss_1p08V_85C | 2.82 / 2.32 / 2.44 GHz | 47.1%, 47.4% / 57.1%, 59.5% / 57.2%, 55.7% |
| tt_1p20V_27C | 4.53 / 3.81 / 3.99 GHz | 47.7%, 47.3% / 57.6%, 59.1% / 56.7%, 56.2% |
| ff_1p32V_m20C | 6.92 / 5.91 / 6.19 GHz | 46.8%, 47.6% / 57.1%, 60.0% / 57.6%, 55.6% |

- dbl_top_slow would read about 2.42 GHz on the extracted core, 1% over 2.4 GHz. The ring nodes' extra load slows the ring by 12% to 13% at every corner.
- The duty at code 0 and trim code 4 rises by 8 to 10 points, because the tracking nodes carry about as much wiring as the ring nodes and not 0.75 of it. The trim still reaches 50% at code 8 (trim code 6), but the part of the tracking wiring that does not scale with the bank is a fixed time, so the duty then runs from about 54% at code 0 to 49% at code 15 (design review D6, sign-off run below).
- The core alone draws 1.75 mW at tt, code 0, against 1.91 mW on the schematic, because it runs 12% slower. At the schematic's frequency it would draw more than the schematic.
- Every node from the doubler to clk_out swings within 5% of both rails. At the extracted core's own top frequency the edges lie within half the doubled half-period at the slow corners and at tt (x2 rising in 78.1 ps against 103.5 ps at ss_1p08V_m20C), but x2 rises in 42.7 ps against 40.4 ps at ff_1p32V_m20C.

## The whole macro on the extracted view

Every row is now judged on the extracted view: signoff/lamina.toml lists lamina_core with its layout and the view, and signoff puts the view in place of the core's SPICE levels in every bench. The whole sign-off run at 38097d8 (README) reads duty_trimmed 53.4% to 54.1% at the four corners after trim code 6, with the codes at tt from 48.9% (code 15) to 53.8% (code 0), against 49.3% to 50.6% on the schematic. Before that, the top bench ran on the view through a configuration of the same form (not kept).

| Corner | duty_worst: schematic / first cut / now | CPU time of one run: schematic / first cut |
|---|---|---|
| tt_1p20V_27C | 49.4% at trim code 3 / 54.6% at trim code 7 / 53.8% at trim code 6 | 423 s / 371 s |
| ff_1p32V_m20C | 50.9% at trim code 3 / 55.2% at trim code 7 / 54.3% at trim code 6 | 651 s / 574 s |

- On the first cut the search ends on trim code 7, the most drive the trim has, and the duty still lies outside the 46% to 54% of function and function_typical. Now it ends on trim code 6 and reads 53.8% at tt, inside, and 54.3% at ff_1p32V_m20C, outside.
- The start-up (1.4 ns and 0.7 ns now) and the hand-over (ratio 1.00 at both corners) hold. The dbl pin of the trim logic's model moves before its reset is released, and measure/top.py now counts only the changes after the release.
- The extracted view runs 12% faster than the schematic, because it merges the fingers and carries no estimated wire loads, so the extraction costs the sign-off no time (design review F8).

## What follows

signoff/pending lists the rows that the extracted core misses (duty_trimmed, function and duty_mismatch) and the budgets it misses (core_wiring). To meet them:

- the tracking nodes' wiring must come to 0.75 of a ring node's. The tracking stages are a copy of the ring's at 0.75 of its bank, with units 0.15 um wide against 0.2 um, and their contacts, straps and trim legs do not scale with the units, so drawing alone cannot do it. A tracking bank scaled by the count of identical units, as the plan's rule on bank bits allows, would scale its wiring too;
- the ring nodes need margin over 2.4 GHz, which a bank column with fewer contacted regions would give;
- the doubler's inputs must be made mirror images, which needs the output's polarity set somewhere other than the XOR's inputs.
