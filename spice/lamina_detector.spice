.subckt lamina_detector clk_out clk_ref det_en cmp vdd vss

* DRIVERS AND FILTERS
* A, B and B's dummy sit on a switched rail, so they stop while det_en is low. Switching at
* the top doubled frequency would otherwise take about 0.45 mW.
xen en_b det_en vdd vss sg13g2_inv_1
xdrv clk_out clk_out_t clk_out_b en_b vdd vss lamina_detdrv
xft clk_out_t filt_t en_b vdd vss lamina_filter
xfb clk_out_b filt_b en_b vdd vss lamina_filter

* COMPARATOR
* det_en changes only while clk_ref is low, so a plain AND gives no glitch.
xgate clk_cmp clk_ref det_en vdd vss sg13g2_and2_2
xcmp filt_t filt_b clk_cmp cmp cmp_b vdd vss lamina_strongarm

* WIRE LOADS
cw_out clk_out vss 5f
cw_b clk_out_b vss 8f
cw_t clk_out_t vss 8f
cw_ft filt_t vss 6f
cw_fb filt_b vss 6f
cw_en en_b vss 10f
cw_ref clk_ref vss 5f
cw_clk clk_cmp vss 4f
cw_cmp cmp vss 10f
cw_cmpb cmp_b vss 1f
.ends
