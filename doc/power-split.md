# Power split at typical, code 0 doubled

The macro draws 1.85 mW at tt_1p20V_27C, code 0 doubled, trim 4, detector off (sweep bench, power_mw, schematic, from the whole sign-off run recorded in the README). The specification allows 2 mW.

Each side was also measured on its own block bench with its own supply.

| Part | Budget | Figure | Run |
|---|---|---|---|
| ring, tracking stages, dummies and taps | 0.7 mW | 0.673 mW | benches/core.sp with code 0, trim 4, splitter stand-in loads and lamina_select on trk_clk |
| splitters, doubler, taper and 50 fF | 1.1 mW | 1.127 mW | benches/doubler.sp, ring at 2.27 GHz from ideal sources through the taps |
| code drivers, detector off, select | 0.05 mW | the rest, about 0.05 mW | the macro figure less the two above |

The block figures add up to 1.80 mW against the macro's 1.85 mW. Each block bench drives its block from stand-ins, so we take the macro figure as the one that counts and the block figures for the split only. The 50 fF load alone takes about 0.33 mW at the doubled top frequency of 4.54 GHz.

## Runs
The doubler figure comes from `signoff sim` of that bench at tt_1p20V_27C on the schematic, and the ring-side figure from a copy of benches/core.sp with its code parameter set to 0.
