# humslice: review table

One row for each finding of the design review of the plan (humslice: design review of the plan,
DR1 to DR13) and for each case of the second review of the plan (C1 to C4): the test or run that
shows it handled, its figure, and its status. Figures name their run; "schematic" means the
transistor schematics with estimated wire loads (nothing is drawn yet).

Figures are from the whole `signoff run signoff/humslice.toml` of 2026-12-25, 12:10 UTC ("run 3"),
on the schematic, unless a row says otherwise; convert's figures at tt and ff_cold are from
`signoff sim ... convert` at those corners later that day, after the settling cycle was added to
its stimulus. Nothing is drawn or extracted yet, and the model is not built.

| id | finding, in short | shown by | figure | status |
|---|---|---|---|---|
| DR1 | four-input trim law: the shift is Vov(1 + delta^2/Vov^2) dC/Cx, twice the two-input law | trim unit sized with the four-input law (cells/trimbank.spice header); trimrange prints step1_mv, step8_mv, step15_mv at every corner | step at levels 1, 8, 15: 2.17, 1.81, 2.17 mV (ss_cold) to 2.72, 2.40, 2.72 mV (ff_hot); range 55.96 to 74.36 mV | handled: trim_range met at every corner on the schematic |
| DR2 | source resistance at the ladder ends shrinks the span | vrt, vrb through 1 ohm in every bench; calibrate prints span_loss_mv | span_loss_mv 0.21 to 0.30 (all 15 runs) | handled |
| DR3 | last step judged with what cal mode can see | calibrate takes the m and m+1 trips in cal mode (offset sources in the calibration path only) and keeps the one nearer zero; measure.last_step, tests/test_measure.py | tested; threshold error after the cal-mode last step 1.375 to 3.625 mV | handled |
| DR4 | threshold error without the shared bus's kickback | calibrate: one bus source through 100 ohm with the top cell's wire load; final trips with the bus alone moving, one level a cycle, the other 14 slices at their real overdrive | threshold_error_mv, worst 3.625 mV at ff_hot sample 3, least 1.375 mV, 5 corners x 3 samples | met on the schematic |
| DR5 | model agreement held out a whole slice | needs the model (not built) | - | pending |
| DR6 | one trim curve for all levels | the per-level step is measured (trimrange step1/8/15); the model's per-level scale needs the model (not built) | step at levels 1, 8, 15: 2.17, 1.81, 2.17 mV (ss_cold) to 2.72, 2.40, 2.72 mV (ff_hot); range 55.96 to 74.36 mV | pending (model) |
| DR7 | function row ignores the sampling instant | convert fits the aperture delay in the same run (measure.fit_aperture, tested) and takes the ideal code at edge + aperture | -0.005 ns at tt, -0.11 ns at ff_cold (against the source: the gates lag it by 0.31 ns, the slices sample 0.3 ns after the edge); 0 code errors at every corner | handled |
| DR8 | CI budget | slice of 50 MOS (a trim bit is one multi-finger device); one-cycle decisions; Run cost (design review DR8) | calibrate 5.0 to 6.6 min a run, convert 5.1 to 5.8 min; whole run 19.0 min of wall time on 8 cores | handled |
| DR9 | calibration run has no noise figure of its corner | needs the noise bench and the model (not built) | - | pending |
| DR10 | search breaks at the range edge and on ties | measure.last_step saturates at 31 and flags; a tie keeps m (tests/test_measure.py); calibrate prints out_of_range | tested | handled |
| DR11 | logic bench fails a correct RTL by chance | needs calsearch and its cocotb bench (not built) | - | pending |
| DR12 | decision time held only at ss_hot | decision runs at every corner; own row decision_small (tdec_small_ns <= 1.9 ns), alternating signs | tdec_small_ns 0.65 (ff_cold) to 1.18 (ss_hot); tdec_ns 0.57 to 1.03 | met on the schematic |
| DR13 | reset hysteresis under-budgeted | trimrange measures the trip after a 1 against after a 0; own row hysteresis (<= 0.25 mV) | 0 to 0.031 mV (ss_cold) | met on the schematic |
| C1 | the bench chose the last step in normal mode, hiding the cal-mode error | calibrate measures m and m+1 in cal mode, with offset sources in insel's tap path only (the slice's cp, cn; comparator rp, rn untouched), then the final error with cal = 0; own row cal_normal (<= 0.5 mV) holds the cal/normal difference | 0.5 to 1.25 mV, worst at ff_cold (all 3 samples) | still open (listed in signoff/pending) after five recorded attempts |
| C2 | no row exercises the top cell's trim wiring with non-zero codes | the ladder, clock buffer, 15 slices and all trim wiring are one array cell, humslice_array, which calibrate instantiates (with non-zero codes at every mismatch sample) and humslice wraps, joining the per-slice inputs to one bus | calibrate codes | fixed |
| C3 | the count N is sized for a majority, but the last step compares two counts | needs calsearch and the model (not built); the rule is on the pending list | - | not built yet |
| C4 | the slack rows have no clock period or interface times | needs the flow (not built); the constraints are on the pending list | - | not built yet |
