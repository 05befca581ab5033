# Search record

lamina_trim sets the three trim bits by successive approximation on the comparator's decisions at code 8, with the half leg off while it searches, and keeps the largest code whose duty is still above 50%. With two reference cycles for the filters and two for each trial it takes 9 cycles. The specification asks that the search land within one code of the exhaustive best (the trim code whose duty at code 8 with the half leg on lies nearest 50%) within 64 reference cycles. The model bench checks this once per corner on the nominal core. This record runs the same search on the real-number model over 1,000 drawn dies, which is too long for CI.

Each die is a model table (model/lamina_dco.sv reads it through `+lamina_table`) run in model/lamina_model_tb.sv, which releases the trim logic's reset at 50 MHz and counts reference cycles to `done`. The search's code is compared with the die's own exhaustive best.

## How a die is drawn

Every die is drawn with Python's `random.Random(20260101)`:

- a corner, one of the four with equal weight, whose duty per trim code (half leg off and on, code 8) and stage delay per code come from the model bench's own run at that corner;
- one mismatch shift, added to all 16 duty values of that table, from a normal spread with a standard deviation of 2.66 points of duty;
- the comparator's offset (`det_offset_pct`), from a normal spread with a standard deviation of 0.28 points of duty, which is the 3 mV input offset of the comparator's budget (lamina-clock architecture, Budgets).

The mismatch spread comes from the top bench's eight samples at typical. Each sample's offset is its duty at code 8 after its own comparator-driven search, less the typical core's duty at the same trim code with the half leg on:

| Sample | Trim code | Duty at code 8 | Typical at that code | Offset |
|---|---|---|---|---|
| 1 | 7 | 51.28% | 48.57% | +2.71 |
| 2 | 5 | 48.92% | 51.63% | -2.71 |
| 3 | 4 | 52.09% | 52.59% | -0.50 |
| 4 | 4 | 49.38% | 52.59% | -3.21 |
| 5 | 5 | 48.33% | 51.63% | -3.30 |
| 6 | 5 | 52.65% | 51.63% | +1.02 |
| 7 | 7 | 52.18% | 48.57% | +3.61 |
| 8 | 4 | 52.40% | 52.59% | -0.19 |

A sample's duty is the worst of its two kinds of cycle, and mismatch also splits the kinds, which no trim reaches. The spread is therefore wider than that of the mean duty that the detector sees.

## Runs that gave the spread

- Corner tables: `signoff sim signoff/lamina.toml model --corner CORNER` at each of the four corners, on the working tree at commit b44dbc0 with the model bench added. The duty comes from the drawn core's extracted view and the stage delay from the drawn chain's extracted view.
- Sample figures: the top bench at tt_1p20V_27C, samples 1 to 8, in the whole sign-off run of `.ci/run` on a clean clone of commit b44dbc0 (extracted core, transistor comparator, lamina_trim by d_cosim). They are typed into `measure/search_record.py`.
- The typical duty per trim code is the model bench's at tt_1p20V_27C. At trim code 6 it reads 50.76%, and the top bench's typical run reads 50.74% at code 8 after its own search to the same code.

The corner tables, duty at code 8 with the half leg off and on, from trim code 0 to 7:

| Corner | Half leg off | Half leg on |
|---|---|---|
| tt_1p20V_27C | 61.20 58.72 56.62 54.77 53.17 52.14 51.24 49.29 | 59.50 57.27 55.35 53.66 52.59 51.63 50.76 48.57 |
| ss_1p08V_m20C | 61.02 58.47 56.26 54.68 53.27 52.24 51.18 49.01 | 59.16 56.89 55.26 53.91 52.72 51.61 49.31 48.26 |
| ss_1p08V_85C | 61.58 59.14 57.01 55.22 53.63 52.20 51.07 50.20 | 59.93 57.72 55.81 54.12 52.67 51.47 50.58 49.12 |
| ff_1p32V_m20C | 62.02 59.43 57.20 55.27 53.59 52.07 50.70 49.50 | 60.21 57.87 55.85 54.09 52.53 51.12 50.25 48.72 |

On these nominal tables the model bench reads:

| Corner | freq_err_pct | Search result | Exhaustive best | search_cycles |
|---|---|---|---|---|
| tt_1p20V_27C | 0.81 | 6 | 6 | 9 |
| ss_1p08V_m20C | 1.85 | 6 | 6 | 9 |
| ss_1p08V_85C | 1.45 | 7 | 6 | 9 |
| ff_1p32V_m20C | 0.52 | 6 | 6 | 9 |

At ss_1p08V_85C trim code 7 still reads 50.20% with the half leg off, so the search keeps it, while with the half leg on code 6 (50.58%) lies nearer 50% than code 7 (49.12%). That is a miss of one code, within the specification's limit.

## Results

`make search-record` runs `measure/search_record.py` on the model tables of the last sign-off run. The record below was run once with the four tables of the runs above, with the same script, and took 11 s.

| Corner | Dies | On the best code | Within one code | Cycles, worst | Cycles, mean |
|---|---|---|---|---|---|
| tt_1p20V_27C | 258 | 222 | 100% | 9 | 9.00 |
| ss_1p08V_m20C | 242 | 191 | 100% | 9 | 9.00 |
| ss_1p08V_85C | 244 | 218 | 100% | 9 | 9.00 |
| ff_1p32V_m20C | 256 | 229 | 100% | 9 | 9.00 |
| All | 1,000 | 860 | 100% | 9 | 9.00 |

- No die missed by more than one code, and 140 dies missed by one. No search took other than 9 cycles, which is fixed by the logic's count.
- On 165 dies the exhaustive best itself leaves the duty more than 1.5 points from 50%, because the shift moves the table past the end of the trim's reach. These dies meet the search row but not the duty rows, and they come from the width of the mismatch spread above.

## What the record leaves out

- The model's detector sees one duty per trim code, with no split between the two kinds of cycle, no ripple and no decision time.
- The mismatch spread was measured at typical alone and is applied unchanged at the other corners.
- A die's shift is the same at every trim code, so mismatch in the trim step itself is not drawn.
