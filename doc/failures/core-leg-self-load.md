# Core: tracking legs and dummy inputs load every node

## What failed
With one stage topology for all five stages, the ring reaches 2.04 GHz at code 0 at tt_1p20V_27C but the core draws 1.77 mW there, against an aim of 0.5 mW. The top ring frequency at ss_1p08V_m20C is 1.27 GHz, below the 1.35 GHz floor and the 1.42 GHz aimed at for extraction margin.

## Cause
Every node now drives two stage inputs, and each stage input carries the gates of the main inverter and of all drive legs. The legs must reach about 0.48 of the main drive at trim 7, and a leg's input device cannot be narrower than 0.15 um, so the legs add 55% to 90% of the main inverter's gate area. A node then sees about four times its own driver's gate capacitance before the bank, the tap and the wire. The delay no longer falls as the stage is widened, so the speed can only be bought with width, and power follows width. The five dummy stages (two on the ring, three on the tracking nodes) and the three XNORs add their own switching on top.

## Fix
Not found yet. The candidates are trim legs weighted by enable length with one minimum input device each (half the legs' gate area), a lower PMOS ratio in the legs, and an XNOR with a smaller input load so that the taps can shrink back to sg13g2_inv_1.

## Run
benches/core.sp at tt_1p20V_27C, codes 0, 8 and 15, trim 4, half leg on, and at ss_1p08V_m20C, code 0, schematic of cells/lamina_vdi, lamina_vdi_track and lamina_xnor as typed out by cells/gen_core.py.
