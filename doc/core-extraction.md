# First extraction of the drawn core

The core (layout/lamina_core.tcl) holds the stage row of the trial row, the four taps on top of it, a row of 6.04 um cells with the two mode muxes, the two phase splitters as mirror images and the doubler, and a second such row with the output taper and the select. It is 42.3 um by 49.6 um and passes the kit's DRC, LVS (210 devices and 84 nets against the SPICE levels less their wire estimates) and the kit-rule script (`make layout-check`, commit a7c48a7). `make layout-check` also writes the project's own extracted view (capacitance only, shorted devices on their own diffusion, parallel fingers merged: 618 devices in, 192 out, 378 fF of wiring in both).

## Wiring per net

Each figure is the sum of every capacitor on the net in Magic's extraction of the core.

| Net | Wiring | Budget | |
|---|---|---|---|
| n1, n2, n3 | 13.84, 14.43, 13.70 fF | 3 fF each, equal within 0.3 fF | missed (doc/ring-wire-route.md) |
| trk_mid, trk_clk | 15.50, 14.62 fF | 0.75 of a ring node's, within 0.3 fF (about 10.4 fF) | missed |
| ring_nand, trk_nand | 2.48, 2.52 fF | matched | met |
| ring_clk, trk_tap (splitter inputs) | 3.05, 3.18 fF | mirror images, within 0.2 fF | met |
| a, b (doubler true inputs) | 3.77, 4.67 fF | within 0.2 fF | missed by 0.7 fF |
| a_b, b_b (doubler complement inputs) | 4.30, 3.26 fF | within 0.2 fF | missed by 0.8 fF |
| x1, x2 | 2.02, 2.02 fF | 1.5 fF | missed |
| dbl_clk | 2.13 fF | 1.5 fF | missed |
| taper n1, n2 | 1.83, 3.05 fF | 1.5 fF | missed |
| sel | 2.44 fF | | |
| clk_out | 3.67 fF | | |

The doubler's true inputs both land on its first NAND and the complement inputs on the second, because lamina_doubler swaps b and b_b at the XOR to make an XNOR. One of each pair then always comes from the far splitter, whatever the placement, so the pairs cannot be mirror images until the polarity is set elsewhere.

## Frequency, duty, power and edges

A probe of the core and 50 fF (core at one code and trim code from kit drivers, not kept) ran each corner twice at code 0 and trim code 4, once on the schematic and once on the extracted view.

| Corner | Doubled top frequency, schematic / extracted | Kinds at clk_out, schematic / extracted |
|---|---|---|
| ss_1p08V_m20C | 2.79 / 2.30 GHz | 46.0%, 46.9% / 58.2%, 57.3% |
| ss_1p08V_85C | 2.82 / 2.32 GHz | 47.1%, 47.4% / 57.1%, 59.5% |
| tt_1p20V_27C | 4.53 / 3.81 GHz | 47.7%, 47.3% / 57.6%, 59.1% |
| ff_1p32V_m20C | 6.92 / 5.91 GHz | 46.8%, 47.6% / 57.1%, 60.0% |

- dbl_top_slow would read about 2.30 GHz on the extracted core, 4% under 2.4 GHz. The ring nodes' extra load slows the ring by 16% to 18% at every corner.
- The duty at trim code 4 rises by about 11 points, because the tracking nodes carry more wiring than 0.75 of the ring's. From trim code 4 the trim lowers the duty by about 3.5 points at most on the schematic (47.9% to 44.5% at trim code 7 at tt, duty bench), so it cannot bring the extracted core back to 50%.
- The core alone draws 1.70 mW at tt, code 0, against 1.91 mW on the schematic, because it runs 16% slower.
- Every node from the doubler to clk_out swings within 5% of both rails. At the extracted core's own top frequency every edge lies within half the doubled half-period, x2 rising in 77.9 ps against 108.6 ps at ss_1p08V_m20C and in 41.8 ps against 42.3 ps at ff_1p32V_m20C.

## The whole macro on the extracted view

The top bench ran on the extracted view in place of the schematic core, through a configuration that lists lamina_core with its layout and its extracted view (not kept), at two corners.

| Corner | Top bench, schematic / extracted | CPU time of one run, schematic / extracted |
|---|---|---|
| tt_1p20V_27C | duty_worst 49.4% at trim code 3 / 54.6% at trim code 7 | 423 s / 371 s |
| ff_1p32V_m20C | duty_worst 50.9% at trim code 3 / 55.2% at trim code 7 | 651 s / 574 s |

- The search ends on trim code 7, the most drive the trim has, and the duty still reads 54.6% and 55.2%, outside the 46% to 54% of function and function_typical.
- The start-up (2.4 ns and 1.4 ns) and the hand-over (ratio 1.00) hold.
- The extracted view runs 12% faster than the schematic, because it merges the fingers and carries no estimated wire loads, so the extraction costs the sign-off no time (design review F8).

The rows are still judged on the schematic, and signoff/pending lists the core (core_layout). Before they can be judged on the extraction, the stage cell's load on the ring nodes and the tracking cell's wiring must come down, and the doubler's inputs must be made mirror images.

The tracking stages are a copy of the ring's at 0.75 of its bank, with units 0.15 um wide against 0.2 um. Their contacts, straps and trim legs do not scale with the units, so their wiring cannot come to 0.75 of a ring node's by drawing alone. A tracking bank scaled by the count of identical units, as the plan's rule on bank bits allows, would scale its wiring too.
