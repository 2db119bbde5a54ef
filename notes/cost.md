# Run cost

Measured in whole CI runs on a clean clone (`.ci/run`) on a machine of 8 cores, 2026-12-25, with the
slice as its merged extraction (56 MOS and 270 capacitors a slice). signoff ran the benches' corners
and samples side by side, so each run shared the machine with up to seven others. Minutes are the
benches' own minutes_run figures.

| run | devices simulated | decisions or cycles | minutes |
|---|---|---|---|
| calibrate, tt, sample 1 | 15 extracted slices (840 MOS, 4050 capacitors), clock buffer 4, ladder 48 resistors and 15 MOS, bus decoupling 30, q loads 30 | 123 one-cycle decisions | 5.70 |
| calibrate, ss_cold, sample 1 | the same | 123 | 5.94 |
| calibrate, all 15 runs | the same | 123 each | 5.22 to 6.11 |
| convert, 7 runs | the same, through the top cell | 6 search steps, 97 cycles | 4.52 to 5.89 |
| noise, 5 runs | the array, then .noise at three frozen points | 2 transients | 1.40 to 1.59 |

These are the figures of the first whole run of 18:24 UTC. The whole CI took 32 minutes of wall time
there (18:24 to 18:56 UTC), of which the slice's own sign-off took 2 minutes, the benches 25 and the
three planted faults 4. That is near the 30-minute aim, so nothing was cut.

The search's cycles were cut where the review asked for it (R5, R11): calibrate's final bisection
starts in +-6 mV about the trip of step 4b instead of +-16 mV about the ideal level, 6 rounds of 15
levels instead of 7, and a level that ends at the window's edge is bisected again over +-64 mV
(none did in the run). calibrate fell from 138 decisions to 123.

Merging Magic's fingers (104 devices a slice) back to the schematic's 56 keeps the array at the
schematic's device count. The noise bench took 1.7 minutes on the merged netlist and 5.5 minutes on
Magic's own in a run of the first drawing (noise bench, tt, 2026-12-25), so calibrate and convert
would take about three times as long on the unmerged netlist. We did not time them there.

convert runs calsearch itself through d_cosim: 30 search cycles at log2n = 0 and one settling
cycle in one transient before the 97 cycles of the ramp and sine, against 6 one-cycle decisions
of the Python search it replaced. In `signoff sim` runs of 2026-12-25 (21:19 to 21:53 UTC, two simulations at a time on the
shared machine) it took 6.24 to 7.59 minutes at tt (nominal and two samples) and 6.31 to 7.87
minutes at the four other corners. XSPICE drops the transient's trtol from 7 to 1 when the deck holds A devices. The bench
sets xtrtol to 7, and the first tt run, before that, took 8.79 minutes.

The flow bench runs the stock OpenROAD flow on two cores. It took 17 minutes of wall time for the
routed calsearch of 2026-12-25 (doc/flow.md), most of it in global routing with timing repair and
in detailed routing, beside the array benches.

## The whole CI with calsearch in the loop

A clean clone of c202b68 ran `.ci/run` with an empty HOME from 00:33 UTC on 2026-12-26, on the
same machine, with signoff running up to eight simulations at a time. The specification's run took
2741 s (45.7 minutes). The whole run's wall time was not recorded, as its log ends before the
planted faults finished. Minutes are the benches' minutes_run figures.

| run | decisions or cycles | minutes |
|---|---|---|
| calibrate, 15 runs | 151 one-cycle decisions each, then the noise estimate and the flash replay | 8.56 to 10.25 |
| convert, 7 runs | 78 search cycles of calsearch through d_cosim, one settling cycle, 97 cycles of ramp and sine | 12.48 to 14.48 |
| noise, 5 runs | 2 transients and .noise at three frozen points | 1.53 to 1.82 |
| calibrate_fine, 4 runs | as calibrate, fine range | 6.95 to 7.72 |
| flow, 1 run | the stock flow to finish on two cores, then OpenSTA at both corners | 16.31 |

The longest chain is convert, which starts after the layout is extracted and runs 14.5 minutes
beside the others. We cut no cycles: the search's 78 cycles are the least that calsearch takes at
log2n = 0 (22 N + 56), and calibrate's 151 decisions are the bisections that the model fit needs.

## The whole CI on the slice as a tile

A clean clone of 268ab0a ran `.ci/run` with an empty HOME from 11:22 UTC on 2026-12-26, with
signoff running up to eight simulations at a time and nothing else on the machine. The slice is
now 60 MOS and 372 capacitors, q carries its 31 fF route, cal and fineb are driven through the
logic's output cells, and the run holds four more calibrate runs (the common-mode rows), five
cmsense runs and four more fine decision runs than the CI of c202b68.

| run | decisions or cycles | minutes |
|---|---|---|
| calibrate, 15 runs | 151 one-cycle decisions each, cal's settling, then the noise estimate and the flash replay | 13.35 to 16.80 |
| convert, 7 runs | 78 search cycles of calsearch through d_cosim, one settling cycle, 97 cycles of ramp and sine | 19.16 to 21.69 |
| calibrate_cm_low, calibrate_cm_high, 4 runs | as calibrate, without the trim model's points and the noise estimate | 11.54 to 12.76 |
| calibrate_fine, 4 runs | as calibrate, fine range | 10.66 to 12.85 |

Before the CI, on the shared machine with the helpers' runs, calibrate at ss_cold took 12.2
minutes without mismatch and 11.4 to 12.6 minutes on three samples (09:55 to 10:12 UTC, the tile
with the drain clock wire), and convert at tt 11.0 to 13.1 minutes on the nominal draw and two
samples (09:48 to 10:25 UTC, the drawing before the tile). Each run is 1.3 to 1.5 times as long as
in the CI of c202b68, from the tile's extra capacitors, q's route and the logic cells' transistors,
and eight runs at a time on eight cores slow each of them further.

The whole CI took 102 minutes of wall time (11:22 to 13:04 UTC): the slice's sign-off 4 minutes,
the specification's rows 86 minutes (5161 s) and the three planted faults 10 minutes. That is past
the 60-minute aim on 8 cores. The run ended SIGNOFF FAIL on fine_threshold, so make stopped before
printing its own wall time line. We cut no cycles in this work.

## Cutting the CI's time

Three changes, measured before the next whole CI:

- KLU. The array decks now ask ngspice for its KLU solver (`.options klu`). One calibrate deck at tt
  on an otherwise quiet core (2026-12-26, 14:45 UTC) took 0.37 s for the operating point and 1.9 to
  2.0 s a one-cycle decision with KLU, against 0.56 s and 2.6 to 2.8 s with the default solver.
  calibrate at tt without mismatch printed the same trips, errors and cal/normal differences to the
  last digit with either solver (runs of 14:39 and 14:43 UTC), noise at tt gave 0.8855 against
  0.8856 mV (1.7 against 2.7 minutes), and convert at tt with KLU gave 0 code errors and 3.69 mW in
  12.5 minutes. The three-slice deck benches keep the default solver.
- calibrate's final trips are bisected in +-3.5 mV about the trip of step 4b instead of +-6 mV:
  five rounds instead of six, 136 decisions a run instead of 151. Every final trip of the 23
  calibrate runs in the CI of 268ab0a lay within 1.8 mV of that trip (each level's error less its
  cal residual and its cal/normal difference). A trip at the window's edge is bisected again over
  the code-zero window, and calibrate prints how many were (final_redone).
- The own rows whose benches run longest (convert_trimmed, fine_threshold and the two common-mode
  rows) come first among the own rows, so signoff starts those runs before the short deck
  benches. In the CI of 268ab0a the four common-mode runs started last (12:38 UTC) and ran 14
  minutes with half the cores idle.

A larger max step was not taken: a one-cycle decision with 50 ps instead of 20 ps took 2.1 against
2.4 s, and the step bounds the decision's timing.

The CI of 06008c5 (clean clone, empty HOME, 2026-12-26, 15:27 to 16:39 UTC) took 72 minutes of
wall time with these three changes: the slice's sign-off 4.5 minutes, the specification's rows 56
minutes (3370 s, against 86) and the planted faults 11.5 minutes (689 s). calibrate took 9.0 to 11.5
minutes a run, convert 13.0 to 14.7, calibrate_fine 5.6 to 6.4 and the common-mode runs 4.0 to 5.7.
The three-slice deck benches then made up much of the rest: decision 5.9 to 8.6 minutes a corner,
decision_fine 5.0 to 6.7, trimrange 3.8 to 5.2, trimrange_fine 3.3 to 3.9 and cmsense about 2,
about 115 core-minutes in all, and fault_trim's five trimrange runs on two cores were the faults'
longest (10.5 minutes).

Two more changes followed:

- KLU in the three-slice decks (benches/slices3.inc). The decision deck at tt took 141 s with KLU
  against 206 s without, with the same figures to the last digit (copies of that CI's deck, run side
  by side at 16:32 UTC).
- The blocks' sign-offs (slice, ladder, clock buffer) run beside the whole circuit's, as two jobs of
  one make, so the slice's 4.5 minutes no longer come first.

The CI of c8c0901 (16:43 to 17:33 UTC) ran the sign-offs side by side for the first time and took
50 minutes, but its flow bench failed (notes/failures.md, CI), so it is not counted. The CI of
6288060 (clean clone, empty HOME, 2026-12-26, 17:35 to 18:26 UTC) passed in 51 minutes of wall time,
as make printed it: the three block sign-offs ran beside the whole circuit's, whose rows took 45
minutes (2701 s) and its planted faults 6 minutes (349 s). Every figure of the rows equals the CI of
06008c5's. A helper drew layout in Magic on one core during that run. The 60-minute aim on 8 cores
is met. The 30-minute aim is not: a calibrate run took 7.4 to 10.5 minutes in that CI and convert
10.7 to 12.1, and both run at every corner. At tt and ss_cold, the corners the slice's timing was
first taken at, calibrate took 10.2 to 10.5 and 7.7 to 9.4 minutes on three samples, and convert
10.7 (12.0 and 12.1 on two samples) and 11.6 minutes.

The CI of e81cca1 (clean clone, empty HOME, 2026-12-26, 18:35 to 19:21 UTC), with nothing else on
the machine, passed in 45 minutes as make printed it (rows 2388 s, faults 333 s), with every figure
the same.
