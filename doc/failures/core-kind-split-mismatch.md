# Core: mismatch splits the two kinds of doubled cycle

## What failed
Over the eight fixed seeds at tt_1p20V_27C, code 8, trim 4 with the half leg on, benches/core.sp reads the two kinds of cycle up to 3.1% of duty apart within one seed. The duty budget after trim needs this split within about 1% at the worst seed, because quantisation, the detector's offset and the doubled path's own split share the rest.

| seed | after a rising ring edge (%) | after a falling ring edge (%) | split (%) | mean (%) |
|---|---|---|---|---|
| 1 | 49.37 | 50.10 | -0.74 | 49.74 |
| 2 | 49.38 | 48.71 | +0.67 | 49.05 |
| 3 | 51.67 | 48.55 | +3.12 | 50.11 |
| 4 | 48.18 | 50.08 | -1.91 | 49.13 |
| 5 | 49.68 | 50.51 | -0.82 | 50.09 |
| 6 | 50.33 | 52.39 | -2.06 | 51.36 |
| 7 | 50.97 | 50.00 | +0.97 | 50.49 |
| 8 | 50.13 | 49.12 | +1.01 | 49.62 |

The split has a standard deviation of 1.63% over the seeds. At the same corner and code the nominal split is -0.12%.

## Cause
Each kind of cycle is timed by the opposite edge of every gate from n3 to the doubler inputs. A rising ring edge runs through the pull-down of the first tracking stage, the pull-up of the second and the pull-down of both taps, and a falling edge through the other four devices. A shift of one gate's switching point delays one kind and advances the other by the same time, which is the shift over the slew of that gate's input. The worst case is n3, because it carries a full ring-node load and is read by two gates whose switching points are compared: the ring_clk tap and the first tracking stage.

We found each group's share by switching the mismatch of all other groups off (mm_ok = 0 on the kit devices) in a copy of benches/core.sp with the same eight seeds. The ring stages keep their mismatch in every row, so each figure includes the ring's own 0.24%.

| mismatch on | split, standard deviation over 8 seeds (%) | share without the ring (%) |
|---|---|---|
| all devices | 1.63 | |
| ring stages only | 0.24 | |
| first tracking stage, main devices | 1.17 | 1.15 |
| second tracking stage, main devices | 0.57 | 0.52 |
| the two taps (ring_clk, trk_tap) | 1.15 | 1.13 |
| trim legs and both tracking banks with their decoupling | 0.44 | 0.37 |

The shares add in quadrature to 1.74%, against 1.63% measured. The trim legs and the bank units are small contributors. The two gates on n3 and the trk_tap tap carry most of it.

On paper the kit's mismatch gives the same picture. The threshold sigma is 3.9 mV um for the NMOS and 2.2 mV um for the PMOS, and every instance also draws a channel length shift of 2 nm and a width shift of 4 nm that do not shrink with area. The tap's sg13g2_inv_1 pull-down (0.74/0.13 um) has a threshold sigma of 12.6 mV, and the ring stage's pull-down (1.63/0.13 um) 8.5 mV. With an n3 slew near 4 mV/ps at code 8 (estimated from the stage delay) these give switching-point shifts near 1.5 ps a gate, and with T near 870 ps every picosecond of difference between the kinds is 0.23% of split.

## Attempts
| attempt | change | split over 8 seeds at tt, code 8 | other effects |
|---|---|---|---|
| 1 | all four taps sg13g2_inv_2 (twice the tap area) | worst 4.46%, standard deviation 1.66% | ring 5% slower at code 8 (1.09 GHz), mean split over the seeds +1.4% because the tap edges changed |
| 2 | second tracking stage at 1.66/2.12 um with 0.18 um channels (1.9 times the area at the same drive), output fill cut to 1.14 x 1.14 um | worst 7.27%, standard deviation 1.52% | mean split over the seeds +4.5%, the stage's pull-up to pull-down balance moves with its channel length |
| 3 | ring stage and first tracking stage main devices at 2.0/2.22 um with 0.16 um channels (1.5 times the area at the same drive) | worst 8.01%, standard deviation 1.31% | mean split over the seeds -6.2% and mean duty 47.5%, because the balance and the tracking ratio were not redone; ring at code 0 down to 1.40 GHz at ss_1p08V_m20C and 2.10 GHz at tt |

The first two did not move the random part beyond what eight seeds can resolve. The third cut it by about a fifth, somewhat more than the larger area alone predicts, at the cost of half the ring's frequency margin at the slow corner and 11% of its top frequency at tt. Every attempt upset the balance between the kinds, which would have to be redone, and all three were reverted.

The first tracking stage alone exceeds the whole budget. To bring its share from 1.15% to about 0.4% its devices would need about eight times their gate area, and the ring_clk tap would need the same. That puts several ring-stage inputs on n3 and its matching dummies on n1 and n2. The code-0 ring frequency at ss_1p08V_m20C is 1.45 GHz against a floor of 1.35 GHz, and the ring-side power at tt, code 0, is 0.63 mW against 0.7 mW, so neither allows more than about 10% of extra node load.

## Fix
Not found by sizing. A 1% split at the worst of eight seeds needs a change of topology. Candidates are:
- fewer gates that read a slow node, for example a single large tap on n3 whose output feeds both the doubler and the tracking chain, so that its switching point is common to both paths and cancels in t_d (the tracking stages then see a sharp input edge, so the tracking over codes must be checked again);
- a rise and fall balance in the second tracking stage (separate pull-up and pull-down trim legs) with a detector that compares the two kinds, so that the split is trimmed at power-up like the mean.

A probe of the first candidate, with an sg13g2_inv_4 on n3 driving both the doubler input and the tracking chain, a bank-off ring stage in place of the tracking input on n3, and an sg13g2_inv_4 as trk_tap, cut the split's standard deviation over the same eight seeds from 1.63% to 1.08% at tt_1p20V_27C, code 8, trim 4. Its split averaged +4.1% over the seeds, because the balance of the second tracking stage was not redone for the sharper input. So the shared tap helps but is not enough alone, and the second tracking stage and trk_tap still read slow nodes.

The sizes are left as they were before these attempts.

## Run
benches/core.sp with `--samples 8` at tt_1p20V_27C, code 8, trim 4, half leg on, with the configuration signoff/lamina.toml plus a bench entry for benches/core.sp and two copies of it, one with per-group mm_ok and one with the shared tap. Schematic of cells/lamina_vdi and lamina_vdi_track as typed out by cells/gen_core.py.
