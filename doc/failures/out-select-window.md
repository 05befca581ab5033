# Output: select change lands outside the equal-input window

## What failed
With y = a XOR b and the ring path a XOR 1, both mux inputs are equal for half a ring period from the rising edge of b, which retime_clk follows two gates later. The select lines must settle inside that window, 236 ps at tt and 160 ps at ff, code 0. With the kit flop (sg13g2_dfrbp_1) clocked through the kit clock gate (sg13g2_lgcp_1) and the two select inverters in the mux, selt settles 384 ps after the rising edge of retime_clk at tt_1p20V_27C, code 0 (gate 91 ps, flop 217 ps, select inverters 76 ps). That is about 150 ps after the window closes, where the two inputs differ.

## Cause
Every kit sequential cell takes about 2.5 FO4. Unloaded, sg13g2_dfrbp_1 gives 191 ps from clock to output at tt and 126 ps at ff, sg13g2_lgcp_1 107 ps and 69 ps, and sg13g2_dlhq_1 205 ps and 136 ps from gate to output. The window is 3 FO4 at code 0, and the part of it where both inputs hold still is a quarter period (1.5 FO4) less an edge, because both inputs rise together at the next ring edge.

## Attempts
| Attempt | Change | Result, code 0 |
|---|---|---|
| 1 | Kit flop through the kit gate on retime_clk, select inverters in the mux | selt 384 ps after the clock edge at tt; narrowest clk_out pulse 110.8 ps at tt against 117.9 ps |
| 2 | Flop on the falling retime edge, and a clocked CMOS latch in the mux that moves the TG gates only while retime_clk is high | with the gate in the clock path the flop's output reached the latch 121 ps into the window and the gates moved at its end; without the gate they moved 85 to 170 ps in, across the shared ring edge, and the narrowest pulse fell to 97.8 ps at tt and 64.3 ps at ff |
| 3 | No kit flop: a clocked CMOS master, slave and select latch in the mux, all on retime_clk | the gates moved 57 to 113 ps into the window at tt, close to the shared ring edge; a weak keeper on the gate lines raised the ss_1p08V_m20C offset to 9.4 ps and split the kinds by 4.8 ps, and stiffer keepers slowed the change past the window or let a new value race through the slave where clk and clkb overlap |

## Fix
Not found. The first form stays, because it gives the best measured figures (see the pulsewidth bench). The next candidates are a select path of at most two gates from a clock edge that leads the window by a fixed time, and a make-before-break TG drive with separate gate lines that turn on fast and off slowly, so that a change during a shared edge is harmless.

## Run
benches/pulsewidth.sp at tt_1p20V_27C and ff_1p32V_m20C, code 0, schematics of the leaf cells in each form; kit cell delays from a scratch deck at the same corners.
