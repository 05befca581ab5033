# Core: power at code 0 split by block

## What failed
With sg13g2_inv_1 taps and an XNOR that buffers each input before it makes the true and complement copies, the core draws about 1.83 mW at tt_1p20V_27C, code 0 (ring at 2.12 GHz), against an aim of 0.8 mW.

## Cause
We ran the core flattened with one supply per block to see where the power goes. The first XNOR sizes (1.0 um and 1.6 um core devices, input buffers of 1.0/1.4 um) gave the split below.

| block | power at code 0 (uW) |
|---|---|
| ring with its two dummy stage inputs and three taps | 651 |
| two tracking stages | 340 |
| three dummy stage inputs on the tracking nodes | 154 |
| tracking taps and the flop-clock copy | 71 |
| three XNORs (doubler, ring path, load copy) | 611 |

The ring and the tracking copy still carry the legs' gate area on every stage input, so the five nodes take about 1.1 mW between them. The three XNORs switch at the ring's edges and their cores were sized for slow inputs. Halving the XNOR core and input buffers (0.5/0.8 um core, 0.6/0.84 um buffers) took the XNORs to 385 uW and the total to about 1.58 mW. With one stack per XOR term and the sizes kept for the doubler (1.0/1.6 um core), benches/core.sp reads 1.62 mW at code 0, 1.28 mW at code 8 and 1.14 mW at code 15.

## Fix
Not found yet. The XNOR share falls with its core width, but the stage share needs the leg gate area removed from the ring's stage inputs. The next step is a tracking stage whose extra drive sits in source-side devices (a header and a footer with binary trim widths, gates on the static trim lines), so that ring and tracking stage inputs carry the main inverter only.

## Run
build/work/core3/power.sp (benches/core.sp with lamina_core flattened and one supply per block) at tt_1p20V_27C, codes 0 and 8, trim 4, half leg on, schematic.

The same cut reaches only 1.31 GHz at ss_1p08V_m20C and 1.33 GHz at ss_1p08V_85C, code 0, against the 1.35 GHz floor, because the legs' gate area still loads every node (benches/core.sp, code 0, schematic).
