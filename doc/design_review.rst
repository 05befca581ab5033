Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan
in hand. Each finding below names a case that fails, worked by hand from the SG13G2 process
specification. The fixes are part of the design, and the last column names the bench or run that
holds each case now. Figures in the failing cases are the reviewers' estimates, and the benches
replace them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Code 15 was the top frequency and the sweep ran upward, so every step up in code raised the
       frequency and counted as a reversal (15 at every corner).
     - high
     - Code bits switch capacitance on through non-inverting drivers, so code 0 is the top
       frequency. A reversal is a step up in code whose frequency does not fall. Power is taken at
       code 0 doubled.
     - sweep: ring_monotonic, dbl_monotonic, power
   * - R2
     - The two kinds of doubled cycle (started by a rising or a falling ring edge) take opposite
       duty errors from a stage's rise/fall difference. At a ratio of 1.13 they read 46.1% and
       54.1% while the mean reads 50.0%. A bank of one MOS type loads the two edges differently.
     - high
     - Every duty figure is the worst of the two kinds, each averaged over its own cycles. Each bank
       unit pairs an NMOS capacitor with a PMOS twin, so both edges see the same load. The plan
       switched each capacitor through a series switch to a rail. We switch each by its gate
       instead (see R6).
     - duty: duty_trimmed; sweep: duty_untrimmed; top: function, duty_mismatch; benches/stage.sp
       prints rise and fall delay per code
   * - R3
     - With one filter driven by the output buffer and the other by a weak complement inverter, the
       pull-up current gives 0.9% to 2% of duty offset at ss_1p08V_m20C, so 51% reads low. The
       pull-ups also drew 0.36 mW with the detector off.
     - high
     - Both filters are driven by identical inverters A and B with equal loads, and the pull-ups are
       switched off with det_en.
     - detect: detector_sign at every corner; top; sweep: power
   * - R4
     - A search that keeps a bit while cmp is 1 ends on the largest code above 50%, up to a whole
       step high, and with comparator offset the stack reaches 4.3% at code 0.
     - medium
     - A half-weight leg that is off while det_en is high and on otherwise, so the kept code lands
       within half a step. Steps are budgeted at 2.0% on the real 1/(G0 + g t) law.
     - top: duty_mismatch over 8 seeds; model: search_code at every corner; trim_logic: the case
       trim_floor, whose nearest code is one above the floor (benches/trim_logic_tb.sv)
   * - R5
     - A flat 10 ps pulse-width budget costs about 2.75% of duty at ff_1p32V_m20C, where the top
       doubled frequency is near 7 GHz.
     - high
     - Distortion from the XNOR to clk_out within 1% of the top-code doubled period at each corner
       (about 4 ps fast, 10 ps slow), with a symmetric XNOR and a mux and buffer whose stages cancel
       their N and P asymmetry.
     - duty at ff_1p32V_m20C; benches/pulsewidth.sp at code 0 frequencies
   * - R6
     - "15 units add 1.3 C_f" gives a ratio of 2.3 only if an off unit adds nothing. With
       C_off/C_on = 0.13 the ratio is 1.97 at typical and 1.89 at ff with cap bcs.
     - high
     - The ratio is budgeted as (C_f + 15 C_u)/(C_f + 15 r C_u) at the fast corner's capacitance,
       and the off-state load is counted in the top frequency. The series-switched unit of the plan
       measured r = 0.25 to 0.41, because the gate still sees the body through the depletion layer
       when the channel floats. The bank capacitors now have source and drain on the node and the
       code line on the gate, which measured r near 0.10.
     - sweep: ring_range at every corner; benches/stage.sp prints r
   * - R7
     - The first CPU estimate left out part of the runs and came to about 336 CPU-minutes, 42
       minutes on 8 cores.
     - medium
     - The untrimmed duty comes from the sweep's doubled half, codes dwell 5 ns, bank bits are
       multi-finger devices and faults use the shortest bench that shows them.
     - wall time of the whole CI run, recorded in the README
   * - R8
     - The model's stage delay would come from the schematic while the model is compared with the
       extracted ring, which extraction slows by up to 12%.
     - high
     - The layout script also draws lamina_chain, the ring's own row cut at R1's input, and the model
       takes its stage delay from that chain's extraction.
     - model: model_frequency at every corner, with the stage delay per code read on the extracted
       lamina_chain and the ring's frequency per code on the extracted core (measure/model_bench.py)
   * - R9
     - A change of dbl at any ring phase cuts a runt pulse on clk_out (30 ps at ss_1p08V_m20C, code
       8, for a change 30 ps after a ring edge).
     - medium
     - The mux select is retimed by a flop on the tracking output's edge, at a moment where both mux
       inputs are high and share their next edge.
     - top: min_pulse_ps over both changes of dbl
   * - R10
     - A 60 ns detect bench cannot settle both filters from 44% and from 56% before the steps.
     - low
     - The filters start settled and the bench is about 85 ns long.
     - detect

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - One tracking inverter cannot delay its output by a quarter period. After a sharp input edge
       the first half of its swing never takes longer than the second, so its 50% crossing stays
       below T/4 unless the swing collapses (an RC model gives 34% at full swing, 44% at a 24%
       swing), which leaves no room above 50% for the trim.
     - high
     - The tracking delay is two cascaded stages of the ring's own topology, each driven to 0.75 of
       a stage delay by extra legs, so t_d is 1.5 stage delays with both stages at full swing. All
       five nodes carry the same load (two stage inputs, one tap, the same wire), so the ratio holds
       at every code. The doubler gate becomes an XNOR to keep the output polarity, and the
       retiming flop is clocked by the tracking tap.
     - sweep: duty_untrimmed; duty: duty_trimmed; benches/core.sp trim range per corner
   * - S2
     - The duty budgets add up to 3.5% (1.0% quantisation, 1.0% from a 3% rise/fall difference,
       1.5% over codes) against the 3% of the binding row, with nothing left for extraction.
     - medium
     - The worst cycle is budgeted as one sum with a reserve for extraction: 1.0% quantisation,
       0.4% from rise/fall (a 1.2% delay difference), 0.8% over codes, 0.8% reserve.
     - duty: duty_trimmed; top: duty_mismatch
   * - S3
     - If the detect bench sets 51% and 49% at its source, up to 0.6% of distortion in the output
       stage can hide a detector threshold at 51.3%, so a true 51% at clk_out would be decided low.
     - high
     - The 51% and 49% are defined at clk_out. The bench measures clk_out's duty, trims its source
       at each corner to reach the target there, and fails when clk_out is off by more than 0.1%.
     - detect: detector_sign at every corner

Review after the first cut
--------------------------

The first whole macro ran at typical and lost pulses at codes 0 to 2. This review measured the
kit's FO4 delay at each corner, probed two doubler forms built from kit cells and worked the
revised plan through by hand. Its findings changed the core into the form described in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The top code's doubled half-period is about 1.5 FO4 at every corner (118 ps at typical
       against an FO4 of 78 ps). The complex XNOR swung only from 0.15 V to 0.99 V at codes 0 to 5
       and lost pulses at codes 0 to 2.
     - high
     - lamina_xor is a static XOR of two levels of NAND2, each NAND symmetric in its inputs, fed
       by the phase splitters of lamina_split on ring_clk and on the tracking tap. lamina_xnor is
       retired.
     - benches/doubler.sp at codes 0 and 8 of each corner (swing and edge of every node after
       the doubler); sweep: dbl_monotonic, f_dbl_max; duty; top
   * - D2
     - With the ring path following a, the mux inputs differ after the tracking edge, so a change
       of dbl could cut pulses of 10 to 30 ps at ff code 0.
     - medium
     - The ring path is the same XOR with the tracking input held high, so both mux inputs are low
       from the tracking edge to the next ring edge, and the select flop is clocked in that
       window.
     - top: min_pulse_ps at every corner and sample; benches/pulsewidth.sp
   * - D3
     - A 3-bit trim cannot reach +/-6% with steps of 2% on the real law of the trim devices.
     - high
     - Trim legs sit on the second tracking stage only, with a reach set from the measured
       untrimmed spread plus 1% and a step of 1.5% or less where the duty crosses 50%.
     - benches/core.sp trim law at code 8 per corner; duty: trim_best and the eight trim duties;
       top: duty_mismatch
   * - D4
     - Series trim footers would have put 2.8 to 3.7 stage inputs on n3 and its dummies.
     - high
     - The tracking chain is a scaled copy of the ring. Its first stage repeats the ring stage's
       inverter, so n3 carries exactly one ring stage input and n1 and n2 carry a ring stage with
       its bank off as a dummy. No trim gate sits on a ring node.
     - benches/stage.sp node loads (doc/stage-loads.md); sweep: f_dbl_max, power_mw
   * - D5
     - The first cut's power, recomputed at typical code 0 doubled, came to about 2.4 mW.
     - high
     - Ring side and doubled side are sized to their own budgets, and the ring nodes carry no leg
       gate area.
     - sweep: power_mw; benches/core.sp and benches/doubler.sp print each side's power
   * - D6
     - A constant offset of 10 ps trimmed out at code 8 returns as +1.9% at code 0.
     - high
     - The pulse-width distortion from the doubler to clk_out is cancelled by the P to N ratios of
       the mux inverters and the taper, and the complement path of each splitter is sized so that
       both kinds of cycle match.
     - benches/doubler.sp offset per kind at codes 0 and 8 of each corner; duty: duty_trimmed
   * - D7
     - The duty stepped 1.6% from code 7 to code 8 at typical, up to 4.3% over the samples.
     - high
     - The tracking bank repeats the ring's unit at 0.75 of its width with the same length and
       finger count per bit, and every code line carries local decoupling so that the lines do
       not bounce at the carry.
     - top: duty_step_7_8 per sample; benches/core.sp over eight samples
   * - D8
     - The detector's own offset was 3.4 to 3.9 mV, 0.3% to 0.57% of duty.
     - medium
     - The offset came from the pulse widths that inverters A and B pass (doc/failures/det-edge-offset.md).
       Their P to N ratio was raised so that the widening cancels.
     - detect: offset_mv and offset_pct at every corner

The fixes above were built and their status was measured on the whole sign-off run at f177314.
Codes 0 and 1 still lost pulses (D1), the narrowest pulse across a change of dbl was 36 ps (D2),
and the two kinds of cycle split by 6.4% even without mismatch. The doubled path was then
revised and reviewed again, below. The lines that follow give the status after that revision
and after the select's own cell, from the whole sign-off run at 1778e8a.

- D1: every code is whole in both modes at every corner (sweep). Every node from the doubler to
  clk_out swings to within 5% of each rail at code 0 of typical (benches/doubler.sp) and at the
  four crossings (doc/crossings.md), but five edges exceed half the doubled half-period at
  typical by up to 8 ps (x2 rises in 62.5 ps against 55 ps), see E3.
- D2: replaced by the select on the tracking tap (E1). At a change to doubled mode the first
  pulse at ff_1p32V_m20C is 66.5 ps against 70.4 ps in steady operation (top: min_pulse_ps).
- D3: on the duty bench at code 8 the worst kind steps by 1.0% to 3.7% over the trim range, and
  by 1.6% to 2.1% where it crosses 50%, above the 1.5% aim. The duty after trim still lies
  within 2% of 50% at every corner.
- D4: met by construction; doc/stage-loads.md gives the node loads.
- D5: see E6.
- D6: after trim the duty moves by at most 1.2% between code 0 and code 8 at any corner (duty
  bench per code), after the fill on the tracking output was removed
  (doc/failures/core-tap-threshold.md). benches/doubler.sp reads a mean offset of -2.8 ps at
  typical code 0 from its ideal sources.
- D7: the duty step between codes 7 and 8 reads -0.27% to +0.09% over the eight samples (top:
  duty_step_7_8).
- D8: the detector's offset reads +0.07%, -0.11%, +0.01% and +0.06% of duty at the four corners
  (detect: offset_pct), after inverters A and B were retuned to the new clk_out edge
  (doc/failures/det-edge-offset.md). The comparator's own offset is about 5 mV sigma against
  3 mV (doc/failures/det-comparator-mismatch.md).

Review of the select-gated doubler
----------------------------------

The revision keeps the NAND2 doubler and the phase splitters and changes three things. The ring
taps and the tracking tap are one NAND2 cell (lamina_tap) whose threshold sets the ring clock's
duty at the doubler. Ring mode is chosen by holding the tracking tap's output high with the
retimed select, so both modes pass the same gates and there is no transmission-gate mux. The
doubler gives a XNOR b into a three-stage taper. Reviewers with only the specification, the plan
and the revision worked cases through it by hand, from the kit's Liberty tables and calibration
figures. Their figures are estimates, and the last column names what measures each case now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - sel acts on the tracking tap only while trk_clk is high, so it must change while trk_clk
       is low. From the rising edge of trk_clk, the clock gate, flop and kit latch take about as
       long as a whole ring period at the top codes (reviewers' estimate 176 to 241 ps from the
       falling edge against a low phase of 139 ps at ff code 0).
     - high
     - The kit cells were replaced by a leaf cell of our own (lamina_select): three clocked-CMOS
       latches on trk_clk, the last open while trk_clk is low. At code 0 sel lands 81 ps after
       the falling edge at ff with 37 ps to spare, 123 ps after it at tt with 64 ps to spare and
       201 ps after it at ss_1p08V_m20C with 102 ps to spare (doc/failures/out-select-latch.md).
     - top: min_pulse_ps; benches/pulsewidth.sp
   * - E2
     - dbl is asynchronous to the ring and reaches the clock gate's enable and the flop's input
       directly, so a change inside their aperture can leave the flop metastable and sel late.
     - medium
     - The master and slave latches of lamina_select form a flop on the rising edge of trk_clk,
       so a metastable master has the high phase to resolve before the output latch opens.
     - benches/pulsewidth.sp changes dbl at six ring phases; a metastable master is not
       simulated
   * - E3
     - The doubled-rate path does not settle fully at code 0. Moving the trim shows that the taper
       multiplies a duty error at its input by 1.6 to 2 there, and the edges exceed half the
       doubled half-period (55 ps at tt).
     - medium
     - A four-stage taper was tried and gave the same gain at 0.1 to 0.15 mW more, so the taper
       has three stages. The error that reaches the taper at code 0 is kept small instead, by the
       tap threshold and the splitter (E5).
     - duty: duty_trimmed at every corner; top: duty_mismatch; benches/doubler.sp
   * - E4
     - The mismatch row has little margin. The best centred seed reads 46.0% at code 0 before the
       trim's quantisation and the detector's offset are counted.
     - high
     - Open. With the comparator's own search on all sixteen codes, five samples hold 46% to 54%;
       samples 1, 4 and 5 read 54.7%, 55.6% and 56.6%, all at code 0 (with the select's own cell,
       whose devices changed the order of the draws). Larger taps and wider splitters did not
       narrow the spread (doc/failures/mismatch-select-gated.md).
     - top: duty_mismatch over eight samples
   * - E5
     - The tap threshold was set from ring_clk alone, while the split also depends on the tracking
       tap's crossing on trk_clk, whose edge differs.
     - medium
     - The tap, the splitter's complement inverter and the second tracking stage's pull-up were
       set on the two kinds at clk_out, at codes 0 and 8 of every corner.
     - duty and top at every corner; doc/failures/core-tap-threshold.md
   * - E6
     - Power margin: the parts add up to about 1.87 mW against 2 mW, and the clock gate's inverters
       run at the ring rate whatever its enable.
     - low
     - Measured: the macro draws 1.85 mW at typical, code 0 doubled. The select's latches are
       not gated and switch at the ring rate in both modes.
     - sweep: power_mw; doc/power-split.md

The specification's text names a transmission-gate mux for the choice of mode, and the revision
had none. The third review below puts it back.

Third review, after corners and mismatch
----------------------------------------

The schematic macro passed every nominal row at the four corners, with duty_mismatch missed at
code 0 in three of eight samples and no transmission-gate mux. The review read the netlists, the
sweep's waveforms across the mode change and the top bench's figures per sample, and one
reviewer worked cases through the mode mux, the layout budgets and the model's chain. The
status lines name the runs, all on the schematic, in the folders of `signoff sim` at the commit
that brought the mode mux.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The specification's transmission-gate mux was not built. A mux after the doubler adds a
       doubled-rate node and a delay-matched ring path, which lost pulses at codes 0 and 1 and
       cost 0.15 to 0.2 mW.
     - high
     - lamina_tgmux on the tracking tap chooses the tap or a steady high, and a copy held by a tie
       sits on the ring tap. Each is an input inverter, the transmission gate and an output
       inverter, because a gate straight on the tap could not pass code 0 and an inverting mux
       split the two kinds of cycle (doc/failures/core-mode-mux.md).
     - sweep, duty and top at the four corners; benches/pulsewidth.sp at six ring phases
   * - F2
     - n3 runs back two stage pitches to R1 and on to T1, so a naive row gives it 3 to 7 fF more
       than n1 and n2, and padding all three costs the top frequency.
     - high
     - The trial row keeps a 5.2 um stage pitch with each bank stacked across it, and runs n1, n2
       and n3 on matched Metal3 tracks of 25 um. The route is about 3 fF, the schematic's estimate,
       but the stage cells themselves add about 9 fF to each node (doc/ring-wire-route.md).
     - open: the core's extracted wiring per net; sweep extracted at the slow corners
   * - F3
     - The doubled-rate nodes x1, x2 and the taper's nodes carry no wire estimate.
     - medium
     - The splitters, the doubler, the select and the taper are drawn as leaf cells. Their
       extraction gives x1 1.93 fF, x2 1.91 fF, the taper's n1 1.80 fF and n2 3.01 fF against 1.5
       fF, about a third of it in the devices' own contact strips.
     - the core's edges at code 0 of each corner, extracted (doc/core-extraction.md)
   * - F4
     - A steady doubled pulse is about half a doubled period, so a bar of half the faster mode's
       period fails a clean change.
     - medium
     - The bar is 90% of the doubled mode's narrowest steady pulse at the code in force after the
       change. Where the change is to ring mode, that pulse is the doubled window's narrowest share
       of its period before the change, taken on half the ring period after it.
     - top: handover_ratio at every corner
   * - F5
     - The select's latch nodes float for half a ring period while trk_clk's edges couple onto them.
     - medium
     - benches/pulsewidth.sp prints each latch node's excursion while its latch is shut, as a share
       of its distance from the next stage's switching point.
     - benches/pulsewidth.sp at ff_1p32V_m20C code 0 and ss_1p08V_85C code 15
   * - F6
     - With one mux's gates on rails and the other's driven from lamina_select through a line, tap
       edges kick the driven gates and split the kinds by 0.7 to 1.4 points at ff code 0.
     - medium
     - Each mux drives its gates from its own pair of inverters, and the held copy takes its
       select from a tie through the same pair.
     - benches/doubler.sp prints each mux's rise-minus-fall delay at code 0 of each corner
   * - F7
     - An open chain of three stages misses the ring's node routes by 3 to 16%.
     - high
     - lamina_chain will be the ring's own row cut at R1's input.
     - open: model freq_err_pct
   * - F8
     - Extraction about triples the device count and lengthens every run.
     - medium
     - The first extracted top run at the fast corner is timed before the whole run, and the core
       is extracted with Magic's merge of parallel devices if the budget is passed.
     - open: the wall time of the whole run, in the README

Status after the mode mux:

- F1: sweep, duty and top hold their rows at the four corners in the whole sign-off run at
  560a4d6, and power reads 1.93 mW at typical, 77 uW more than without the muxes.
- F2: open. The core's extraction gives n1 12.8 fF, n2 13.0 fF and n3 13.1 fF, equal within
  0.3 fF but four times the 3 fF of the plan. The route is about 3 fF and the rest sits inside the
  cells, mostly on the bank columns' contacts and strap. On the core's extracted view the doubled
  top frequency at code 0 reads 2.42 GHz at ss_1p08V_m20C (doc/ring-wire-route.md,
  doc/core-extraction.md).
- F3: the core is drawn with the taper. Its extraction gives x1 and x2 2.02 fF, dbl_clk 2.13 fF
  and the taper's n1 1.83 fF and n2 3.05 fF against 1.5 fF, and the doubler's true and complement
  inputs differ by 0.9 fF and 1.0 fF against 0.2 fF. Every doubled-rate edge at code 0 lies within
  half the doubled half-period at the extracted core's own top frequency at tt and the slow
  corners, but x2 rises in 42.7 ps against 40.4 ps at ff_1p32V_m20C (doc/core-extraction.md).
- F4: top reads handover_ratio 0.94 at tt, 0.99 and 0.96 at the slow corners and 0.94 at ff, and
  at least 0.91 in the eight samples (whole sign-off run at 560a4d6).
- F5: the worst stored node moves 0.29 V towards its next stage's switching point at tt (the
  master, 0.46 of the distance), 0.27 V at ff_1p32V_m20C code 0 (the slave, 0.44) and 0.19 V at
  ss_1p08V_85C code 15, the longest hold (the master, 0.32). sel itself moves by 36 mV at most.
- F6: the two muxes' rise-minus-fall delays differ by 0.68 ps at tt, 0.86 ps and 0.93 ps at the
  slow corners and 0.46 ps at ff. The difference is the same with both
  selects tied, so it comes from the doubler behind the muxes and not from their gates. It stays
  listed in signoff/pending (mux_edge_match).
- F7: lamina_chain is drawn from the core's own row, cut at R1's input (layout/lamina_chain.tcl),
  and signoff/lamina_chain.toml reads its stage delay per code on its extracted view
  (benches/chain_stage.sp). The cut leaves n3 without R1's input, so the delay is read on R2 alone,
  from n1 to n2, whose node carries the ring's whole load. At code 0 it reads 82.9 ps at tt,
  135.4 ps and 134.7 ps at the slow corners and 53.8 ps at ff, which put the doubled frequency
  within 2% of the extracted core's at every corner.
- F8: the project's extracted view merges the core's 618 extracted devices into 192
  (layout/extracted_view.py, tested in tests/test_extracted_view.py). One top run on it took 371 s
  of CPU at tt and 574 s at ff_1p32V_m20C, against 423 s and 651 s on the schematic
  (doc/core-extraction.md), so no other step is needed for the run time.

On the extracted core (whole sign-off run at 38097d8), D6 reads far above its budget: after the trim
at code 8 the duty runs from 53.8% at code 0 to 48.9% at code 15 at tt, because the tracking nodes'
wiring does not scale with their bank (doc/core-extraction.md). R5 was not rerun on the extraction.
