humslice design review
======================

The plan was reviewed before any circuit existed (DR1 to DR13), read again against the
specification (C1 to C4), and the first circuit and the changed plan were reviewed after they landed
(R1 to R13). R14 and R15 came from runs of the flow. R16 to R19 are the review of the landed specification, and
R20 to R24 the reading of the plan for the drawn core. Each finding below is a case that fails, with its severity, what was done about it and
the test or run that covers it. Severity is *high* where a binding row fails or passes wrongly,
*medium* where a budget or a figure is off but no row flips by itself, and *low* for form.

Runs named here: "run 3" is the whole ``signoff run signoff/humslice.toml`` of 2026-12-25, 12:10
UTC, on the schematic. "CI run" is the whole run of the landing that carries this table, whose
figures are in the README's results table with their source (schematic, extracted or model).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR1
     - The two-input trim law used for a four-input latch: units sized from it give 5.2 mV steps
       and a 2.6 to 3.2 mV residual.
     - high
     - Law dV = Vov (1 + delta^2/Vov^2) dC/Cx; unit, Cx and the energy line re-derived; noise
       referred through the signal pair's gm alone.
     - trimrange prints step1_mv, step8_mv, step15_mv at every corner; the noise bench refers its
       estimate through the signal pair's gm.
   * - DR2
     - 10 ohm at each ladder end drops 1.2% of the span, 2.2 mV at levels 1 and 15, which cal mode
       cannot see.
     - high
     - vrt, vrb driven through 1 ohm, a datasheet condition; span loss in the budget.
     - calibrate prints span_loss_mv (0.21 to 0.30 mV in run 3).
   * - DR3
     - The last step judged with the trips against ideal, which the search never has: 0.2 mV
       reported where the product keeps 3.4 mV.
     - high
     - m and m + 1 compared in cal mode, as the search sees them.
     - tests/test_measure.py (last step); calibrate step 4.
   * - DR4
     - Threshold error measured without the shared bus's kick: 1 to 4 mV at the end levels.
     - high
     - One bus source through 100 ohm with the top cell's wire load; final trips one level a cycle
       with the other 14 slices at their real overdrive.
     - calibrate step 5; threshold_error row.
   * - DR5
     - Model agreement with a whole slice held out fails every run.
     - high
     - Hold out one point at a time.
     - calibrate's model_error_mv (the slice's offset and scale from its other points, the curve
       from the rest); tests/test_model_trim.py; doc/model.md.
   * - DR6
     - One trim curve for all levels: the end levels' step is 7 to 24% larger.
     - medium
     - Per-level scale in the model from the DR1 law or fitted at levels 1, 8, 15.
     - trimrange's per-level steps; the model's fitted scale per level and its skew term
       (model_scale_max 1.05 to 1.10 over the corners, doc/model.md).
   * - DR7
     - The function row ignores the sampling instant: words near zero crossings land two levels
       from the edge-time code at ss corners.
     - high
     - Ideal code at the edge plus the aperture delay measured in the same run.
     - convert prints aperture_ns; measure.fit_aperture tested.
   * - DR8
     - 32 transients of 3 cycles on about 1,800 devices take 25 to 35 minutes a run.
     - high
     - Slice kept small, one-cycle decisions from a defined reset state, counts a bench.
     - notes/cost.md (timed calibrate and convert); CI wall time.
   * - DR9
     - The calibration run has no noise figure of its corner.
     - high
     - calibrate runs the noise estimate itself.
     - calibrate prints vn_mv of its own corner and feeds it to the flash replay (doc/model.md).
   * - DR10
     - m = 31 wraps to 0 and ties lose the trim.
     - high
     - Saturate at 31 with an out-of-range flag; a tie keeps m. In calsearch the m + 1 count
       runs on 31.
     - tests/test_search.py; the logic bench's cases range_end_log2n_3 and
       edges_without_noise_log2n_0; calibrate prints out_of_range.
   * - DR11
     - The logic bench fails a correct RTL by chance in about 70% of runs.
     - high
     - Bit-exact comparison with the model's replay on the same seeded noise, and a separate
       bound on each code's noise-free residual.
     - logic_bench row (doc/logic.md).
   * - DR12
     - Decision time held at ss_hot only; PMOS-limited edges are slower cold.
     - high
     - decision at every corner; own row decision_small (0.5 mV within 1.9 ns).
     - decision_small row, every corner.
   * - DR13
     - A 1 mV reset residual gives about 0.8 mV of hysteresis, not 0.2 mV.
     - medium
     - Reset brings the two sides within 0.25 mV; hysteresis measured.
     - own row hysteresis (trimrange.hyst_mv <= 0.25 mV).
   * - C1
     - The bench chose the last step in normal mode and hid a 3.7 mV residual.
     - high
     - m, m + 1 measured in cal mode with offset sources in the calibration path only; own row
       cal_normal.
     - cal_normal row; unmet (0.5 to 1.25 mV in run 3) and printed in signoff/pending after five
       recorded attempts (notes/failures.md).
   * - C2
     - No row drove the top cell's trim wiring with non-zero codes.
     - high
     - One array cell, humslice_array, used by calibrate and wrapped by humslice.
     - calibrate (non-zero codes at every sample); convert_trimmed row (R7).
   * - C3
     - N sized for a majority while the last step compares two counts: the worse code kept one
       time in five at ff_hot.
     - high
     - The last two counts take 8N decisions each, an allowance of 0.30 mV at a 2.6 mV step and
       0.51 mV in this case (doc/logic.md).
     - tests/test_search.py (sizing known answers); logic_bench bounds each residual by step/2 plus
       the allowance.
   * - C4
     - Slack rows with no clock period or interface times.
     - medium
     - 4 ns clock, q arrival from clkbuf and slice, cal and trim launched on the falling edge.
     - flow/calsearch.sdc (doc/flow.md); flow_setup_slack missed by 14.8 ns at the slow corner in
       the first RTL and is met since the runs of 2026-12-26 (0.1077 ns at 04:48 UTC).
   * - R1
     - The search loses its side at magnitude 0: a slice at +2.0 mV with a 2.6 mV step keeps
       +2.0 mV where -1 leaves -0.6 mV.
     - high
     - Side and magnitude kept apart in measure.search, measure.last_step, calibrate and convert;
       m + 1 tried on the side the first decision chose.
     - tests/test_search.py::test_search_and_last_step_end_at_dn_1_for_plus_2mv and
       test_review_case_ends_at_dn_1_on_counts; threshold_error at every corner and sample in the
       CI run.
   * - R2
     - Dummy widths fitted on the schematic: a 0.3 to 0.6 fF difference in the clock's coupling to
       the signal and reference gates is 0.8 to 1.6 mV at levels 1 and 15.
     - high
     - Dummies drawn split and mirrored about the common-centroid quad, widths as parameters of the
       layout script, re-fitted on the extracted slice (``make refit``, 1.3 um fingers); the tail
       switch moved away from the gp dummy, which had put 1.37 fF of clock on gp against 0.35 fF.
     - doc/layout.md (clock to gp, gn, rp, rn 0.64, 0.35, 0.29, 0.28 fF; the refit runs);
       calibrate on the extracted slice at every corner and sample in the CI run.
   * - R3
     - Nothing fixes the polarity of the logic's trim outputs: an RTL resetting to 0 puts 31 units
       on both banks.
     - high
     - RTL outputs tpb, tnb, active low, reset to all ones.
     - logic_bench case reset_puts_every_trim_pin_high; convert runs calsearch through d_cosim from
       its reset at every corner (function rows).
   * - R4
     - Trim pins carry the logic's switching into phase 1.
     - medium
     - cal, tpb, tnb launched on the falling edge. No decoupling added, because the pins move the
       trip by 0.025 mV a mV at most.
     - logic_bench checks that no pin moves while clk is high; trimpulse bench at tt and ff_hot on
       the extracted slice (doc/design.md, Trim-pin disturbance): 0.020 and 0.025 mV a mV for a
       10 mV, 0.3 ns pulse at the rising edge.
   * - R5
     - Magic's one-device-a-finger netlist more than doubles the array runs.
     - high
     - Sign off on a netlist with equal parallel fingers merged, keeping every capacitor.
     - 104 devices extracted, 56 merged (doc/layout.md); timed calibrate in notes/cost.md.
   * - R6
     - The review table was not where the specification puts it, and cells opened with port
       summaries and derivations.
     - low
     - This table; cells open at .subckt with reasons beside the devices; derivations in
       doc/design.md.
     - Reading the files.
   * - R7
     - The whole circuit converted only with zero codes.
     - high
     - Own row on convert's code errors with mismatch at tt.
     - convert_trimmed row (two samples, signoff's least).
   * - R8
     - No input capacitance or bandwidth stated.
     - medium
     - Measured and stated in the datasheet.
     - inputs bench on the top cell at tt, extracted slice: 3.43 and 3.49 pF a line, 0.447 GHz with
       the 100 ohm source (doc/design.md, Array and top cell); aperture_ns from convert.
   * - R9
     - Cf's charge through one global fineb line makes fineb dip about 0.3 V.
     - high
     - Cf's charge returns inside the slice: a local inverter drives a series NMOS from the plate to
       vss.
     - trimrange_fine prints the plate's dip at the end of phase 1 (15 to 19 mV on the extracted
       slice, doc/fine_range.md).
   * - R10
     - A range change keeps the other range's codes: a 23 mV slice ends 5 to 9 mV off.
     - high
     - calsearch registers fine, and a change clears done and sets every code to all ones.
     - logic_bench case fine_range_change_clears_the_codes.
   * - R11
     - A +-4 mV final window reports 4 mV for a 5.5 mV error.
     - high
     - Window +-6 mV about the step-4b trip; a level at its edge is bisected again over +-64 mV.
     - tests/test_measure.py::test_windowed_trips_redo_a_trip_outside_the_window; calibrate prints
       final_redone.
   * - R12
     - A merged extraction may carry half of Magic's capacitance.
     - high
     - The merge joins devices only and keeps every capacitor.
     - net totals from both netlists in doc/layout.md (270 capacitors in each); trimrange at
       ss_cold on the unmerged netlist: 55.49 mV, hysteresis 0.19 mV (2026-12-25).
   * - R13
     - The fine threshold rows sat at the easiest corners.
     - medium
     - fine_threshold at ff_hot and ff_cold.
     - fine_threshold row.
   * - R14
     - q taken on the falling edge with its latest arrival at 2.004 ns. A 0.5 mV decision may end
       1.9 ns after the rising edge, which leaves 0.1 ns before the falling edge for the clock tree
       and the flop's setup, and the 2.004 ns counted the clock buffer twice (the decision time
       is measured from the array's clock pin). No flop can meet it at either corner.
     - high
     - q taken on the next rising edge, in the middle of its valid window (1.9 ns after one rising
       edge to 0.162 ns after the next), then counted on the falling edge. Every output is still
       launched on the falling edge. q's input delays are 1.9 ns latest and 0.162 ns earliest. The
       30 flops that take q, already gated by counting, and the flop of counting now switch on the
       rising edge. Their effect on the trim pins in phase 1 is not measured.
     - flow bench, q to one_rise and zero_rise setup and hold at both corners (doc/flow.md);
       logic_bench.
   * - R15
     - Every output launched on the falling edge had to settle 1.0 ns before the next rising edge.
       At ss_n40C_1v60 the clock tree alone takes 1.30 ns of the 2 ns, the flop 1.16 ns and the
       pin's inverter 0.28 ns, so no RTL meets it there.
     - high
     - The outputs take a two-cycle setup multicycle (and the matching one-cycle hold) to the
       second rising edge after their launch, with the 1.0 ns settling kept as output delay. This
       holds because each move of cal, tpb and tnb, at the start, at each step's end and at the end,
       is followed by one settling decision that no count takes, and fineb moves only on a change
       of fine, which stops the search. After done the first decision settles the final codes and
       is not a result, as the convert bench already takes it. done and the flags move with the
       codes and are read with them. A pin may now move during the evaluate phase of the settling
       decision at the slow corner, which R4 had kept free.
     - flow bench at both corners (doc/flow.md); logic_bench checks that no count takes the
       first decision of a step (replay against model/search.py).
   * - R16
     - The input's common mode is not tied to the ladder's: the four-input latch's end levels move
       by about 0.6 mV a mV of common mode away from the ladder's centre (ss_cold), and cal mode
       cannot see it.
     - high
     - A pin cmo senses the input's common mode (two equal 0.5 Mohm res_high_po from inp and inn);
       the reference driver places vrt and vrb at cmo +- vfs/4, ideal sources on cmo in the
       benches. Span loss 0.031 to 0.041 mV at level 15 and 1.0 to 1.8 uV rms of noise (bench
       inputs). The ladder's centre must sit within 1.7 mV of cmo (doc/datasheet.md).
     - cmsense at every corner: 0.43 to 0.61 mV/mV with the references held (stretch row
       sens_fixed, missed), 0.019 at most on cmo; own rows cm_low_threshold and
       cm_high_threshold (calibrate at 1.15 and 1.25 V, ss_cold and ff_hot, no mismatch): 4.87 mV
       worst (1.15 V, ss_cold) before the tile and cmo's decoupling (doc/design.md, Common mode),
       3.99 mV (1.25 V, ss_cold) in the CI run.
   * - R17
     - cal carried about 1.1 pF (59 fF of switch gate and 16.5 fF of wire a slice) straight from
       calsearch's output, whose SDC load was 50 fF, and every bench drove it through 1 kohm from
       an ideal source. In normal mode the switches' channels coupled that digital line onto the
       bus.
     - medium
     - A local buffer in each slice's insel (XMB1 to XMB4, from the slice's own supply) drives the
       switch gates, so the cal pin sees one small inverter a slice. The benches drive cal through
       transistors of the logic's output cell, and the SDC loads each output with the macro's pin
       load (doc/flow.md).
     - Own row cal_settle (calibrate, at most 1.5 ns, the SDC's output delay for cal): 0.684 to
       1.069 ns in the CI run; flow bench at both corners with the new loads (setup 0.0894 ns at
       slow).
   * - R18
     - The fine range's 0.5 mV decision was judged at ss_hot alone, while in the normal range
       ss_cold is the slower corner, and q drove an inverter and 1 fF, lighter than its route to
       the logic.
     - medium
     - fine_decision at every corner; every bench loads q with an estimate of its route to the
       logic (doc/benches.md).
     - fine_decision row at five corners (1.853 ns at ss_hot in the CI run, after the SR latch's
       q path and the latch NMOS were widened for the route); decision and decision_small rows.
   * - R19
     - The drawn slice coupled ck 1.203 fF into dp against 0.278 fF into dn, and 0.639 fF into gp
       against 0.348 fF into gn.
     - medium
     - The slice redrawn as a tile: ck, cal and fineb on straight metal4 lines that cross each
       pair alike. The local imbalance is kept (ck into dp, dn 1.558, 0.514 fF; gp, gn 0.563,
       0.253 fF): a wire that balanced the drains slowed the latch past the hysteresis row with
       q's route, and one that balanced the gates raised the cal/normal difference at tt from
       2.25 to 3.5 mV. Dummies re-fitted on the tile: 1.30 um for both, as before. The gate
       imbalance is then set on purpose: a metal4 spur of the clock line over gp's track takes ck
       into gp to 0.949 fF (gn 0.309 fF), which moved the cal/normal difference common to all
       levels from +1 to +2 mV to -0.5 to +1 mV at tt and brought the fine range's threshold
       error at ff_cold from 3.13 to about 1 mV.
     - layout/couplings.py before and after (doc/layout.md); make refit at tt (doc/layout.md);
       the clock spur's runs (doc/layout.md); cal_normal, threshold_error and fine_threshold at
       every corner and sample in the CI run.
   * - R20
     - The benches have no per-slice nodes on a drawn macro: on one bus pair and shared taps the
       normal path needs 225 cycles in place of 15, the cal path has no node, and LVS against the
       split array fails.
     - high
     - The slice's bus and tap pins meet metal4 feed-throughs that the array cell joins to them
       (doc/layout.md); a script of the drawn core will give each slice's pins their own node in
       the array's extraction.
     - Planned with the drawn core: calibrate on the drawn core and lvs of signoff/array.toml.
       Not built yet.
   * - R21
     - A capacitance-only extraction makes ck one node, so a skew row reads 0 even for a
       one-ended spine.
     - medium
     - The skew row lives in signoff/array.toml, extracted with resistance, on a short deck; the
       whole-circuit benches keep capacitance only.
     - Planned with the drawn core: the row in signoff/array.toml. Not built yet.
   * - R22
     - R16's 0.25 mV a mV goal is out of reach: 0.6 mV a mV is r/Vov_s at ss_cold, and 0.25
       needs 0.7 V of overdrive, which a 1.2 V gate cannot give there.
     - medium
     - The common mode is an interface condition (cmo, the reference driver about it, a stated
       tolerance); 0.25 mV a mV is a stretch row.
     - cmsense (stretch row sens_fixed, missed at every corner: 0.44 to 0.62 mV/mV in the CI run) and the rows
       cm_low_threshold and cm_high_threshold.
   * - R23
     - The first work order on the slice and the core was oversized and its parts collided: the
       slice's cell, drawing and dummy fit change together, and a 45-minute CI contradicted the
       cost note.
     - low
     - The slice's work, with the dummy refit and the planted faults rebased, is done before the
       ladder, clock buffer and macro are drawn; the CI stays under 60 minutes.
     - The CI run's wall time (README); fault_layout, fault_noise and fault_trim caught in it.
   * - R24
     - The ladder's fold puts slice 8 at one end of the stack, so a clock buffer and bus fed beside
       it arrive about 40 ps late at the far end.
     - medium
     - The clock buffer and the bus are fed at the stack's geometric middle.
     - Planned with the drawn core: signoff/array.toml's row (ck's spread and the bus's delay to
       slices 1 and 8 at ss_hot, 10 ps each). Not built yet.
