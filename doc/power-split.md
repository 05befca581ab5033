# Power split at typical, code 0 doubled

The macro draws 1.90 mW at tt_1p20V_27C, code 0 doubled, trim 4, detector off (sweep bench, power_mw, schematic, from the whole sign-off run recorded in the README). The specification allows 2 mW.

Each side was also measured on its own block bench with its own supply.

| Part | Budget | Figure | Run |
|---|---|---|---|
| ring, tracking stages, dummies and taps | 0.7 mW | 0.630 mW | benches/core.sp, tt_1p20V_27C, code 0, trim 4, tap stand-in loads |
| splitters, XORs, mux, taper, 50 fF and retiming | 1.1 mW | 1.38 mW | benches/doubler.sp, tt_1p20V_27C, ring at 2.36 GHz from ideal sources |
| code drivers, detector off | 0.05 mW | about 0.07 mW, almost all of it the charge of inverter A's gate and its wire | benches/detect.sp, power_off_uw at 4.24 GHz |

The block figures add up to about 2.08 mW, more than the macro's 1.90 mW, because each block bench drives its block from its own stand-ins (ideal sources behind 200 ohm into the doubled side, inverter loads in place of the splitters on the ring side). We take the macro figure as the one that counts and the block figures for the split only.

The doubled side is over its budget because the ring's top code came out at 2.36 GHz rather than the 2.12 GHz it was sized for, and because the TG mux keeps two doubled-rate nodes and a ring-path XOR switching (doc/failures/dbl-edge-power.md, doc/failures/dbl-mismatch-split.md).
