# Mode mux on the tracking tap

## What failed
The transmission-gate mode mux was first placed straight on each tap's output, a transmission gate of N 1.0 um and P 1.5 um between the NAND2 tap and the phase splitter. At tt_1p20V_27C, code 0, ring_clk then swung only from 0.01 V to 1.09 V, because the tap's 1.0 um pull-up had to charge the gate's drains and, through it, the splitter's input. The splitter's two outputs overlapped on the slow edge, and at trim code 2 every other clk_out pulse shrank to 12 ps (the duty bench read 90% at code 0).

An input inverter in front of the gate sharpened the edge, but it inverted the clock at the splitter. The two kinds of doubled cycle at clk_out then split by 8.6 points at code 0 and 2.0 at code 8 (trim code 4). The phase splitter and the doubler had been balanced for the tap's own polarity, with the splitter's true output falling on a rising ring edge. No ratio of the input inverter balanced both codes: a lower threshold took code 0 to 1.5 points and code 8 to 6.3.

## Cause
Two things. The tap is a threshold element sized for a light load, so it cannot drive a series gate at the ring rate of code 0. And the splitter's true and complement outputs have different edges, so which of them carries a rising ring edge decides how each kind of cycle passes the doubler.

## Fix
lamina_tgmux is an inverter, the transmission gate and a second inverter, so the splitter sees the tap's polarity again and a stiff edge.
- The input inverter (P 1.8 um, N 1.2 um) has the splitter input's gate area and ratio, so the tap carries the load it was sized against. The tap's wire estimate of 2 fF moved onto the tap's output, where the route to the mux will run.
- The output inverter's ratio (P 1.6 um, N 1.4 um) sets the balance of the two kinds. With it, the kinds at clk_out split by 0.1 points at code 0 and 1.5 points at code 8 at trim code 4, against 0.7 and 1.2 with the tap on the splitter.
- Each mux's select passes through its own two inverters, and the ring side's copy is held by a tie on its select, so both gates have the same stiffness.

| Output inverter P/N (um) | Split at code 0 | Split at code 8 |
|---|---|---|
| 1.8/1.2 | -3.0 | -3.6 |
| 2.4/1.6 | -1.1 | -3.0 |
| 1.6/1.4 | -0.1 | -1.5 |
| 1.5/1.5 | +2.2 | +0.2 |

## Runs
A probe deck of the core and taper at one code and one trim code (not kept), with the kinds read per ring edge at clk_out, at tt_1p20V_27C on the schematic, and the duty bench at tt_1p20V_27C for the first form.
