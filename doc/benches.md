# humslice benches
What each bench does, and how. The rows that read them are in signoff/humslice.toml and the
locked limits file. Every figure a bench prints comes from the transistors of the netlist that
signoff gives it (schematic or extracted), never from the model, unless it says so.

## Loads and drives of the array's pins

Every bench puts the same loads on q and drives cal and fineb the same way, in the command benches
through benches/rig.py and in the decks through benches/slices3.inc, trimcurve.sp and trimpulse.sp.

- Each q drives its route to calsearch and one flop's D pin. We take the route as 400 um of metal2
  from the slice through the macro's edge to the logic, at the 0.14 um minimum width, with the
  kit's nominal Magic values of 17.5 aF/um2 and 37.8 aF/um of fringe on each edge:
  400 x 0.14 x 17.5 aF + 2 x 400 x 37.8 aF = 0.98 + 30.24 = 31.2 fF, a capacitor to ground (cwq).
  Coupling to neighbouring routes is not in it. The D pin is an inverter of kit devices (0.42/0.15
  nfet, 0.64/0.15 pfet), near the 1.68 to 1.98 fF that the tt Liberty gives the D pin of dfxtp_1
  and dfrtp_1. The SDC uses the same route for the trim pins (doc/flow.md).
- cal and fineb come from the output cells of the routed calsearch, sky130_fd_sc_hd__buf_16 on cal
  and buf_4 on fineb (flow run of 2026-12-26 08:49 UTC), typed in kit devices of the cells' sizes
  in benches/logic_output.inc. An ideal source, or convert's bridge, drives the cell's input.
- The trim pins are still driven from sources or bridges through 1 kohm.

Until 2026-12-26 q carried the inverter alone and cal and fineb came through 1 kohm. The route
slows the SR latch's output, so the decision rows lose margin. Deck decision, extracted slice with
the clock buffer as a schematic, one `signoff sim` a corner on 2026-12-26:

| corner | 5 mV decision (ns) | 0.5 mV decision (ns) | before, 0.5 mV (ns) | run (UTC) |
|---|---|---|---|---|
| ss_hot | 1.508 | 1.731 | 1.614 | 09:03 to 09:10 |
| ss_cold | 1.446 | 1.801 | 1.682 | 09:10 to 09:18 |

Both rows hold: decision_time 1.508 ns against 1.7 (ss_hot) and decision_small 1.801 ns against
1.9 (ss_cold). The earlier figures are from the whole run of 2026-12-25 22:10 UTC (ss_cold) and the
design review (ss_hot), both before the slice's own cal buffer. The other corners were not run with the new loads. The fine range is in
doc/fine_range.md.


Trimrange: trim range and step of slices 1, 8 and 15, and reset hysteresis (DR13).

For each slice: the trip point at code 0, with its dp bank all on (tp = 31) and with its dn bank all on (tn = 31), by bisection, one-cycle decisions from the reset state, the three slices in the same cycles. range_mv is the smaller of trip(tp=31) - trip(0) and trip(0) - trip(tn=31), worst slice; step_k_mv the mean step (trip(tp=31) - trip(tn=31))/62. hyst_mv: trip at code 0 after a decision of 1 against after a 0 (a first cycle at +-50 mV), worst slice by magnitude. Trip points are differential input in volts; q read at the end of the evaluate phase.


## decision.sp

Decision: decision time of slices 1, 8 and 15 at 5 mV and 0.5 mV overdrive (DR12).

For each trim code (0, tp = 31, tn = 31) the trip point is bisected to about 0.02 mV on the second of two cycles at the same input, as in running operation (a trip taken from the settled reset state of the operating point differs from it); then two cycles a run: the first at trip - od (or + od), the measured one at trip + od (or - od), so the measured decision follows one of the other sign. tdec is from the bench clock at the clock buffer's input (50 %, second rising edge) to q at vdd/2; a decision not done when the evaluate phase ends counts as 10 ns. tdec_ns: worst at 5 mV over slices, codes and signs; tdec_small_ns: worst at 0.5 mV.


## cmsense.sp

Cmsense: trip points of slices 1, 8 and 15 against the input common mode, with the references held and with the references following it (design review R16).

Code zero. Each slice's trip at vcm is bisected over +-64 mV about its level (11 rounds, 0.0625 mV), then four more times over +-16 mV about it (9 rounds, 0.0625 mV): with both input sources moved by -5 mV and by +5 mV (the differential as before) and the reference sources where they were (a ladder that does not follow the input, "fixed"), and with the reference sources moved by the same -5 and +5 mV (the ladder on cmo, as the reference driver places it). sens_fixed<k> and sens_cmo<k> are (trip at +5 mV - trip at -5 mV) / 10 mV for slice k, signed, in mV a mV; sens_fixed and sens_cmo the largest magnitude of the three. offset<k>_mv is the trip at vcm less the level. window_edges counts trips that ended within 0.2 mV of their +-16 mV window (0 expected); undecided counts decisions read between the logic levels.


## slices3.inc

The including deck sets fullscale (the full scale of the levels) and fineb_level (the source at the input of fineb's output cell).

The circuit of the slice benches (trimrange, decision): slices k = 1, 8 and 15 with ideal-level

references, on a clock buffer that also drives 12 more slices as its real clock load (architecture section 6). Included by the decks; their .control sections do the measuring.

Sources: inputs through 100 ohm; references from ideal sources through 300 ohm (about a ladder tap's source resistance); clock from 50 ohm with 50 ps edges, first rising edge at 0.5 ns, period 4 ns; trim pins from sources through 1 kohm, one source a bank (codes 0 and 31 only); cal and fineb through the logic's output cells, and each q on its route and a D pin (above). Each input side has a pulse source in series (vpre* on inp, vpren* on inn, +-half of it), that holds an overdrive for the first cycle only (0 V unless a deck sets it): a decision before the measured one. Half on each side keeps the common mode: the four-input latch's trip moves with the signal pair's common mode against the reference pair's, most at levels 1 and 15.


## comparator.sp

Comparator block check: trip points against trim code, decision time, reset residual, energy.

One comparator with a trim bank on each drain node, loaded as in the slice. Every decision is one cycle (two for the hysteresis check) started from the reset state (clk low at t = 0, so the operating point has op, on, dp, dn pulled to vdd). The trip point is bisected on v(gp) - v(gn) with `alter` on the sources inside one ngspice process.

Levels 8, 1 and 15: rp - rn = (k - 8) * 25 mV about vcm. Codes: 0, dp bank 1, dp bank 31, dn bank 31, dn bank 1 (a bank bit is on when its control pin is at 0 V).

Printed (mV, ns, pJ): trip_mv        untrimmed trip point minus the level at level 8 (the offset); trip_l1_mv, trip_l15_mv step_mv        trip(dp = 1) - trip(0) at level 8; step_l1_mv, step_l15_mv; step_n_mv (dn = 1) step_max_mv    the largest first step, either bank, any of the three levels range_p_mv     trip(dp = 31) - trip(0), the smallest of the three levels; range_n_mv likewise for dn tdec_ns        clk rising 50% to the falling output at vdd/2, 5 mV from the trip point, both signs, codes 0, dp = 31, dn = 31, levels 8, 1, 15: the worst tdec_small_ns  the same at 0.5 mV reset_dpdn_mv, reset_opon_mv   |v(dp) - v(dn)| and |v(op) - v(on)| just before the next rising edge after each of those decisions, with the inputs moved to the trip point during the reset phase: what the decision leaves plus the static droop that the inputs' difference causes (largest at codes 31): the worst hyst_mv        |trip after a decided 1 - trip after a decided 0| (second cycle; level 8, codes 0 and dp 31): the worst cyc_shift_mv   |mean of those two second-cycle trips - the one-cycle trip| (how far a trip point measured from the settled reset state is from one in running operation): the worst energy_pj      energy a cycle from vdd and the trim pins (comparator plus both banks), the worst of the decision runs clk_load_ff    charge drawn through the clk pin on a rising edge over vdd (the load on the clock buffer)


## ladder.sp

Humslice ladder check: resistance, level error, span loss, tap kick settling.

vrt, vrb from ideal sources through 1 ohm (the reference drive); each tap loaded by its next stage: two comparator input gates (nfet W 2 L 0.3, the rp gate of slice k and the rn gate of slice 16-k; inverted channel tied to vss as the larger-capacitance case) and its route.


## insel.sp

Humslice insel check: on-resistance, off-path leakage error, cal switch-over settling.

Sources: inp, inn through 100 ohm (the bus), rp, rn through 400 ohm (a ladder tap), cal through 1 kohm with 50 ps edges. Load on gp and gn: one comparator input gate (nfet W 2 L 0.3, channel tied to vss: the larger-capacitance case) and 1 fF of wire.


## clkbuf.sp

Blk_clkbuf: clock buffer driving 15 slice clock loads and the spine wire, 250 MHz.

Prints: ck 10-90 rise and fall time, clk-to-ck delay of both edges (clk pin at vdd/2 to ck at vdd/2), ck duty cycle, the average power from vdd over one whole cycle, and the spine's load (charge into ck over its rising edge, divided by vdd).


## srlatch.sp

Blk_srlatch: slice output latch driven by comparator-like outputs, six 4 ns cycles.

Cycle k starts at tk = 0.5 + 4k ns (clk rises); the falling output starts at tk + 0.6 ns and falls to 0 in 120 ps (96 ps 10-90), stays low to tk + 2.05 ns (clk fell at tk + 2.0 ns), then resets to vdd in 120 ps. In some cycles the losing output dips to 0.65*vdd and back within 250 ps: a stand-in, of assumed depth, for the losing side's dip while the comparator starts to regenerate. cycle  0: on falls           q 0 -> 1   (delay, q rising) cycle  1: on falls, op dips  q stays 1 cycle  2: op falls           q 1 -> 0   (delay, q falling) cycle  3: op falls, on dips  q stays 0 cycle  4: on falls, op dips  q 0 -> 1   (delay, q rising) cycle  5: op falls, on dips  q 1 -> 0   (delay, q falling) Prints: worst delay each way (falling input at vdd/2 to q at vdd/2), q's lowest level while it should be 1 and highest while it should be 0 (through every reset phase and the cycles that keep q), the number of wrong q samples at the end of each evaluation and each reset phase, and the input inverters' trip level (a second latch whose op falls slowly, about 0.09 V/ns: op when its r crosses vdd/2).


## convert.py

convert: the whole circuit, the top cell humslice, converting at one corner (architecture section 6), with calsearch (rtl/calsearch.sv) in the loop. Icarus runs the RTL inside ngspice through d_cosim, and benches/calsearch_pins.sv gathers its ports into vectors of at most 32 bits, because Icarus's bridge reads only 32 bits of a port and a wider port stalls the run. Each q carries the loads below and reaches the RTL through a threshold bridge at vdd/2. cal and fineb are driven by a bridge with 100 ps edges and then the logic's output cells below, and every trim pin by a bridge and then 1 kohm. The RTL's outputs follow its falling clock edge by 0.3 ns. Bridge delays are all set in the deck, since XSPICE's 1 ns default is half a reset phase. Reset is released in cycle 1 and start is seen at the falling edge of cycle 2, with log2n = 0 and fine low, so the search begins at the falling edge of cycle 3. At log2n = 0 it takes 78 cycles (8 for the side, 8 for each of the five bits, 15 for each of the two last counts, which tie on transistors that are silent in transient, so m is kept). The ramp starts one settling cycle after the codes land (cycle 83). The run checks that done is high and cal low from then on and that the codes on the pins stay the same to the end, and prints each slice's code (code_k, positive on the dp bank) and the out-of-range count. With the codes found, the clock runs on for a differential ramp over the full scale (32 cycles), one settling cycle, and a 0.9 full-scale sine at 15/64 of the clock (64 samples, 15 whole periods). The ramp ends at +full scale/2 and the input steps back to zero 0.45 ns before the settling cycle's edge; a full-scale step in 50 ps is no signal of the specification (the sine's steepest slope is 66 mV a ns), so that cycle's word is not judged, and the sine starts one cycle later. A word is an error if it is no thermometer code or lies more than one level from the ideal code of the input at the clock edge plus the aperture delay, which the same run fits (DR7). power_mw is the average power from the vdd source over the sine's whole cycles; the bench sources of the input, references, clock, cal and trim pins are excluded.

Runs with calsearch in the loop (`signoff sim`, 2026-12-25 21:19 to 21:53 UTC, extracted slice, the
ladder and clock buffer as schematics), made with the search of that time, which took 30 cycles at
log2n = 0, and with cal driven through 1 kohm:

| corner | code_errors | aperture_ns | power_mw | codes found, slices 1 to 15 |
|---|---|---|---|---|
| tt | 0 | 0.005 | 3.399 | +1, then 0 |
| tt, sample 1 | 0 | 0.005 | 3.404 | +1 0 +1 0 -2 -1 0 +1 +3 +2 0 +1 -6 -3 +2 |
| tt, sample 2 | 0 | 0.005 | 3.405 | +1 +4 -4 -3 0 0 0 0 -2 0 +1 -3 +4 -2 +1 |
| ss_hot | 0 | 0.075 | 3.156 | +1 +1, then 0 |
| ss_cold | 0 | 0.075 | 3.060 | +1, then 0 |
| ff_cold | 0 | -0.110 | 3.662 | all 0 |
| ff_hot | 0 | 0.005 | 3.159 | +1 +1 +1 +1, then 0 |

No slice was flagged out of range and no word was read between the logic levels.

With the logic's output cells on cal and fineb and each q on its route, `signoff sim` at tt
(2026-12-26, extracted slice) gave:

| run | code_errors | aperture_ns | power_mw | codes found, slices 1 to 15 |
|---|---|---|---|---|
| tt, 09:48 to 09:59 UTC | 0 | 0.005 | 3.486 | all 0 |
| tt, sample 1, 09:59 to 10:12 UTC | 0 | 0.005 | 3.492 | +2 +4 +2 0 0 0 0 -4 0 +3 +1 +1 +5 0 -8 |
| tt, sample 2, 10:12 to 10:25 UTC | 0 | 0.020 | 3.495 | 0 -1 +3 +2 0 +3 +2 +1 0 +3 -4 -1 -5 -1 -4 |

The other corners were not run. power_mw leaves out the logic's cells, which run from a source of
their own, and holds the charge of q's routes.

## calibrate.py: cal's settling

After the search's last step, calibrate takes cal from vdd to 0 in one transient, as calsearch
does when it ends the search. The source at the input of cal's output cell falls in 100 ps at the
bench clock's falling edge, and the run goes on for two periods with the clock running.
cal_settle_ns is the time from cal's vdd/2 crossing at the array's pin to the moment when the last
of the 30 switch gates (cali and calb of every slice) stays within 2% of vdd of its final rail,
cali at 0 and calb at vdd. cal_settle_slice names that slice. A clock kick that takes a gate out of
its band counts. A gate that starts inside its band, or ends outside it, stops the bench. From
then on vcal holds a PWL at 0, so cal cannot be raised again in that run.

| corner, sample | cal_settle_ns | slowest gate | run (UTC, 2026-12-26) |
|---|---|---|---|
| tt, sample 1 | 0.8013 | slice 11, calb | 09:42 to 09:52 |
| ss_hot, sample 2 | 0.9997 | slice 10, calb | 09:31 to 09:41 |
| ss_cold, sample 1 | 1.0255 | slice 11, calb | 09:19 to 09:28 |

At ss_cold every cali settles 0.71 to 0.78 ns after the pin and every calb, one inverter later,
0.98 to 1.03 ns. The row cal_settle holds the figure to 1.5 ns, the output delay that the SDC gives
cal (doc/flow.md). The ff corners and the other samples were not run. The same three runs gave
threshold_error_mv of 2.767 (tt), 3.683 (ss_hot) and 4.168 (ss_cold), and cal_normal_mv of 2.00,
2.00 and 2.25, against 1.5 to 1.75 mV in the whole run of 2026-12-25 22:10 UTC, which came before
the slice's own cal buffer and these bench changes. The logic's cells in the deck change the
mismatch draw of a numbered sample (slice 15's untrimmed offset at ss_cold, sample 1, is 22.4 mV
here and 7.3 mV in the same run with the earlier drive and no route), so a sample's figures before
and after cannot be compared one to one.

## logic.py

logic: the calibration search in RTL, with no corner. It runs the cocotb bench of calsearch (tb/test_calsearch.py on Icarus) and the plain SystemVerilog reset test (tb/reset_test.sv), and prints failures (cocotb tests that failed) and unknown_outputs (output bits ever seen at x or z). Every listed cocotb test must report exactly once. A missing tool, a test that did not report or a reset test that printed no single count stops the bench with a non-zero exit. The cases and what each checks are in doc/logic.md.
