.subckt lamina_dco code0 code1 code2 code3 dbl trim0 trim1 trim2 det_en clk_ref clk_out cmp vdd vss

* CODE DRIVERS
* Each line carries its bank gates and decoupling, an estimated 0.35 pF on bit 3. With buf_1
* drivers a code read 1.5 ns after its change was still partly the previous one.
xbuf0 b0 code0 vdd vss sg13g2_buf_8
xbuf1 b1 code1 vdd vss sg13g2_buf_8
xbuf2 b2 code2 vdd vss sg13g2_buf_8
xbuf3 b3 code3 vdd vss sg13g2_buf_8
xinv0 bb0 code0 vdd vss sg13g2_inv_8
xinv1 bb1 code1 vdd vss sg13g2_inv_8
xinv2 bb2 code2 vdd vss sg13g2_inv_8
xinv3 bb3 code3 vdd vss sg13g2_inv_8

* TRIM DRIVERS
xtrim0 t0 trim0 vdd vss sg13g2_buf_1
xtrim1 t1 trim1 vdd vss sg13g2_buf_1
xtrim2 t2 trim2 vdd vss sg13g2_buf_1
* The half leg is on in normal operation and off while the detector runs the search.
xhalf th det_en vdd vss sg13g2_inv_1
xit0 t0b t0 vdd vss sg13g2_inv_1
xit1 t1b t1 vdd vss sg13g2_inv_1
xit2 t2b t2 vdd vss sg13g2_inv_1
xith thb th vdd vss sg13g2_inv_1

* CORE AND OUTPUT
xdblbuf dbl_buf dbl vdd vss sg13g2_buf_1
xcore b0 b1 b2 b3 bb0 bb1 bb2 bb3 t0 t1 t2 th t0b t1b t2b thb dbl_buf clk_out vdd vss lamina_core

* DETECTOR
xdet clk_out clk_ref det_en cmp vdd vss lamina_detector

* WIRE LOADS
cw_clk_out clk_out vss 3f
.ends
