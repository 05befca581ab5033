# Doubler: dummy gates that split the two kinds of cycle

## What failed
With the ring path (tracking input held high) on the ring splitter and a mirror copy (ring input held high) on the tracking splitter, the two kinds of doubled cycle at dbl_clk read 49.7% and 41.5% at tt_1p20V_27C, code 0, with the same splitter sizes in both.

## Cause
A NAND input loads its driver more while the gate's output switches. On a falling ring edge the doubler's complement input and the ring path's complement input both switch their gates, while the true output drives two gates that stay put. On a rising tracking edge the mirror copy did the same to b_b. One edge in each kind of cycle was delayed, in opposite directions, so the kinds split.

## Fix
The copy on the tracking splitter now holds the ring input low (y = b). On both rising edges the true and the complement output each drive one switching gate. On both falling edges the heavy output is a_b on the ring side and b on the tracking side, so the kind-b cycle is delayed at both ends and keeps its width. The copy's output is b two gates later, so it also serves as the retime clock. With the present sizes the kinds read 50.2% and 50.3% at dbl_clk.

A copy on each side for each held level (five XORs in all) also brought the kinds together (37.5% and 36.8% at the sizes of the time), but toggles two more XORs at the ring rate.

## Run
benches/doubler.sp at tt_1p20V_27C, code 0, with sized copies of the leaf cells.
