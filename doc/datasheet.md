# humslice datasheet

humslice is a 4-bit, 250 MS/s flash slicer array on SKY130 for the eye-monitor and
equalizer-adaptation path of an optical-link receiver. Fifteen four-input dynamic latch comparators
slice a differential input against a res_high_po reference ladder and give a thermometer code. No
static preamplifier is used. Each comparator's offset is trimmed by two 5-bit binary banks of NMOS
capacitors on its drain nodes, and a calibration search (rtl/calsearch.sv) finds the codes with the
array in cal mode, where each comparator compares its own two taps. A second, finer trim range
serves a 0.2 V full scale.

Figures below come from three kinds of source, named in every table: the transistor schematic, the
drawn and extracted slice (Magic's netlist with equal fingers merged, every capacitor kept) with the
ladder and clock buffer as schematics, and the Python model. The array's wiring outside the slice is
an estimate.

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | analog in | differential input, 1.2 V common mode, 0.4 V peak-to-peak differential full scale (0.2 V in the fine range) |
| vrt, vrb | analog in | ladder ends, cmo + vfs/4 and cmo - vfs/4 (cmo +- vfs/8 in the fine range), from low-impedance sources: the reference driver, outside the IP |
| cmo | analog out | the input's common mode, from two equal 0.5 Mohm res_high_po resistors on inp and inn (0.25 Mohm source): for the reference driver to sense, no load |
| clk | in | 250 MHz clock. High: every comparator evaluates, decision on the rising edge. Low: reset |
| cal | in, active high | each comparator compares its own taps t_k and t_(16-k) instead of the input |
| fineb | in, active low | 0 V puts the fine capacitors on every drain node (0.2 V full scale). Static |
| tpb<k>_<b> | in, active low | bit b (4 to 0) of slice k's dp bank: 0 V adds 2^b units and raises the trip point |
| tnb<k>_<b> | in, active low | bit b of slice k's dn bank: 0 V adds 2^b units and lowers the trip point |
| q1 to q15 | out | thermometer code, q_k = 1 when v(inp) - v(inn) lies above level k. Valid from the decision until the next one |
| avdd, avss | supply | 1.8 V and ground |

A trim code is sign and magnitude: one bank carries the magnitude and the other stays all at vdd.
The slice has no drivers of its own on the trim pins. calsearch drives them, and every output of it
is launched on the falling edge of clk, so nothing moves while the array evaluates.

## Operating conditions

| condition | range |
|---|---|
| supply avdd | 1.71 to 1.89 V |
| temperature | -20 to 100 C |
| clock | 250 MHz, 50% duty |
| input common mode | 1.2 V; 1.15 and 1.25 V shown without mismatch (Common mode below) |
| ladder centre, (vrt + vrb)/2 | cmo within 3.3 mV (Common mode below) |
| full scale (differential, peak-to-peak) | 0.4 V, or 0.2 V with fineb low |
| input source | 100 ohm a line (the benches' source) |

Sign-off corners: tt (1.8 V, 27 C), ss_hot (1.71 V, 100 C), ss_cold (1.71 V, -20 C), ff_cold
(1.89 V, -20 C), ff_hot (1.71 V, 100 C), the resistors and capacitors at their slow corner with ss and
their fast one with ff.

## Results per corner

From the whole CI on a clean clone of commit 06008c5 (`signoff run signoff/humslice.toml`,
2026-12-26, from 15:31 UTC). The CI of 6288060 (from 17:36 UTC) gave every figure of the rows the
same. The slice is the extracted tile (Magic's netlist with equal fingers
merged), the ladder and clock buffer are schematics, and the array's wires are estimates. Worst of
three mismatch samples where a row has samples. Adding the logic's output cells to the decks
changed each sample's mismatch draw, so a sample here is not the same draw as in earlier runs.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| threshold error after trim (mV) | <= 5 | 1.76 | 2.26 | 2.94 | 2.33 | 1.91 | extracted slice |
| trim range, smaller sign (mV) | >= 40 | 61.58 | 60.41 | 50.68 | 63.22 | 66.97 | extracted slice |
| trim step at level 8 (mV) | | 2.00 | 1.96 | 1.64 | 2.05 | 2.17 | extracted slice |
| decision, 5 mV, worst code (ns) | <= 1.7 at ss_hot | 1.128 | 1.455 | 1.393 | 0.888 | 1.100 | extracted slice |
| decision, 0.5 mV (ns) | <= 1.9 (own) | 1.301 | 1.684 | 1.739 | 1.016 | 1.267 | extracted slice |
| hysteresis (mV) | <= 0.25 (own) | 0.031 | 0.063 | 0.219 | 0.031 | 0 | extracted slice |
| input-referred noise (mV rms) | <= 1.5 (1.0 stretch) | 0.886 | 1.030 | 0.756 | 0.799 | 1.090 | estimate, extracted slice |
| ENOB, 0.9 FS at 59.99 MHz (bits) | >= 3.5 (3.7 stretch) | 3.893 | 3.880 | 3.869 | 3.914 | 3.898 | model with the run's trips and noise |
| model against transistors (mV) | <= 1.5 | 0.777 | 0.987 | 1.080 | 0.783 | 0.837 | model, held-out points |
| cal mode against normal mode (mV) | <= 0.5 (own) | 1.00 | 1.00 | 1.50 | 1.50 | 1.00 | extracted slice, missed |
| cal's settling at the switch gates (ns) | <= 1.5 (own) | 0.826 | 1.026 | 1.068 | 0.684 | 0.795 | extracted slice |
| code errors, ramp and sine | 0 | 0 | 0 | 0 | 0 | 0 | extracted slice |
| power (mW) | <= 4.0 at tt | 3.69 | 3.42 | 3.32 | 3.99 | 3.43 | extracted slice |
| aperture delay (ns) | | 0.005 | 0.13 | 0.075 | -0.11 | 0.005 | extracted slice |

q carries an estimate of its route to the logic in every bench (31.2 fF, doc/benches.md), which
slowed the decisions by about 0.1 ns and raised the power at tt from 3.40 to 3.68 mW against the
CI of 52bd136 (the clock spur added 0.01 mW). A figure of 0 ns aperture means the input at the clock edge, a positive one a later
instant. ENOB against an exact 4-bit flash on the same record is 3.944 bits.

cal mode sees each slice against its own taps only, so the kick of the other fourteen slices on the
shared taps and the level dependence of the taps' sag are not trimmed out. This is the cal/normal
row above, which misses its 0.5 mV budget. The threshold errors include it and stay within 5 mV.
The clock spur over gp (doc/layout.md) took out most of a difference that had been common to all
levels, so the threshold error's worst fell from 4.10 mV in the CI of 268ab0a to 2.94 mV.

## Fine range (fineb low, 0.2 V full scale)

Same run. The levels are (k - 8) x 12.5 mV.

| figure | limit (own) | tt | ss_hot | ss_cold | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| trim step at level 8 (mV) | <= 1.6 at tt | 1.40 | 1.38 | 1.16 | 1.44 | 1.52 | extracted slice |
| trim range (mV) | >= 30 | 43.30 | 42.60 | 36.04 | 44.36 | 47.05 | extracted slice |
| threshold error, 2 samples (mV) | <= 2.5 | | | | 0.99 | 1.17 | extracted slice |
| decision, 0.5 mV (ns) | <= 1.9 | 1.431 | 1.856 | 1.820 | 1.119 | 1.392 | extracted slice |
| hysteresis (mV, no row) | | 0.031 | 0.250 | 0.344 | 0.031 | 0.031 | extracted slice |
| local plate's dip at the end of phase 1 (mV) | | 30.3 | 31.3 | 25.5 | 30.0 | 33.9 | extracted slice |

The fine threshold error carries the cal/normal difference, which does not scale down with the
levels. It missed 2.5 mV in the CI of 268ab0a (3.13 mV at ff_cold) and is 0.83 to 1.17 mV with the
clock spur, whose fine cal/normal difference is 0.25 to 0.5 mV at ff_cold and ff_hot.

## Input

The bench `inputs` drives the top cell through 100 ohm on each line with the clock held low (run at
tt, 2026-12-26 08:53 UTC, extracted slice, with the insel of commit 27d9e84 and the cmo resistors;
the 2026-12-25 run before both gave 3.43 pF, 3.49 pF and 0.447 GHz).

| figure | value |
|---|---|
| capacitance of inp, inn | 3.49 pF, 3.56 pF |
| bandwidth with 100 ohm a line | 0.438 GHz (a 0.363 ns pole) |
| aperture delay (convert, tt) | 0.005 ns |
| span loss at level 15 from the cmo resistors | 0.031 to 0.041 mV over the corners |
| noise of the cmo resistors on the input difference | 0.96 to 1.76 uV rms over the corners |

About 2 pF a line is deliberate decoupling (one W 8, L 2 nfet a slice), which makes the bus sag
like the decoupled taps when the tails turn on.

## Common mode

The latch trips where the reference pair's drive equals the signal pair's, so an input common mode
away from the ladder's centre moves the end levels, which cal mode cannot see. The array gives its
input's common mode on cmo, and the reference driver places the ladder's ends at cmo +- vfs/4. In
the benches that driver is ideal (controlled sources on cmo, 1 ohm at each end).

Trip shift a mV of input common mode, code zero, worst of levels 1, 8 and 15 (cmsense, extracted
slice, CI of 06008c5). Levels 1 and 15 move oppositely, level 8 does not:

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| references held (mV/mV) | <= 0.25 (stretch) | 0.513 | 0.513 | 0.619 | 0.500 | 0.438 | extracted slice, missed |
| ladder on cmo (mV/mV) | | 0.013 | 0.013 | 0.006 | 0.006 | 0.019 | extracted slice |

Threshold error after trim with the input bus moved and the ladder on cmo, no mismatch (calibrate
--cm-offset, extracted slice, CI of 06008c5, 4.0 to 5.7 minutes a run):

| input common mode | limit (own) | ss_cold | ff_hot | source |
|---|---|---|---|---|
| 1.15 V (cm_low_threshold) | <= 5 mV | 3.26 (level 15) | 1.15 (level 14) | extracted slice |
| 1.25 V (cm_high_threshold) | <= 5 mV | 1.29 (level 15) | 1.65 (level 6) | extracted slice |

cmo now carries its own decoupling (a W 8, L 2 nfet, about 35 ns with the sense resistors), so the
bus's kick during a decision no longer reaches the ladder through an ideal driver. Before it, on
the drawing before the tile, 1.15 V at ss_cold gave 4.87 mV (calibrate_cm_low, 2026-12-26, 08:53
UTC, doc/design.md).

Ladder centre against cmo. Cal mode does not see a difference between the ladder's centre and cmo
either, so it adds to every level's error by the sensitivity above with the references held. The
CI of 06008c5's worst threshold error was 2.94 mV at ss_cold (sensitivity 0.619 mV/mV there) and
2.33 mV at ff_cold (0.500 mV/mV). The tightest corner, (5 - 2.94) / 0.619 = 3.3 mV at ss_cold
against (5 - 2.33) / 0.500 = 5.3 mV at ff_cold and more elsewhere, allows the reference driver
3.3 mV between (vrt + vrb)/2 and cmo (1.7 mV in the CI of 268ab0a, before the clock spur). The estimate is linear and takes the worst level's sensitivity for whichever
level is worst; it is a calculation from the run's figures, not a run with the centre moved.

## Power

3.69 mW at tt from avdd, clock buffer included and the bench's reference sources excluded, while
converting the 0.9 full-scale sine (convert, CI of 06008c5). That is 0.98 pJ a comparator a cycle
with the buffer's share. The range over the corners is 3.32 to 3.99 mW (ff_cold).

## Calibration

calsearch (rtl/calsearch.sv, doc/logic.md) puts the array in cal mode and finds all fifteen codes
at once. Every step counts the ones of q over N = 2^log2n decisions after one settling decision.

1. Code zero: more than N/2 ones puts the trip point below zero, so the dp bank is used, else dn.
2. Bits 4 to 0 on that bank: each is kept unless the majority flips.
3. Magnitude m and m + 1 are counted over 8N decisions each, and the code whose count lies nearer
   half is kept. A tie keeps m. At m = 31 the slice keeps 31 and raises its out-of-range flag.
4. cal falls, the codes go out and done rises.

| log2n | N | decisions | time at 250 MS/s |
|---|---|---|---|
| 0 | 1 | 78 | 0.31 us |
| 3 | 8 | 232 | 0.93 us |
| 4 | 16 | 408 | 1.63 us |
| 5 | 32 | 760 | 3.04 us |

A search takes 22N + 56 decisions. N = 32 (log2n = 5) decides a trip half a 2.6 mV step from zero
right with probability 0.999 at 1.5 mV of noise, and the last counts then keep a residual of at
most step/2 + 0.30 mV with that probability (0.51 mV at a 3.8 mV step with N = 16). Codes found in
one range do not hold in the other, so a change of fine clears every code and done.

## Threshold budget

| term | budget | figure of the runs |
|---|---|---|
| trim residual | step/2, 1.3 mV at tt, up to 1.9 mV at the end levels at ff_hot | |
| search allowance (C3) | 0.30 mV at N = 32, 0.51 mV at N = 16 | doc/logic.md |
| ladder mismatch | 1.0 mV | level error below 0.3 mV at 3 sigma (design note) |
| span loss | 0.3 mV | |
| bus kickback | 1.0 mV | in the measured threshold error |
| cal/normal difference | 0.5 mV | 1.5 to 1.75 mV, missed |
| hysteresis | 0.25 mV | 0.188 mV at ss_cold |

Transistors make no noise in a transient, so the measured threshold errors hold no search
allowance. Added to the worst of them, 4.15 mV at ss_cold, it gives 4.66 mV at N = 16.

## Plots

Made by doc/plots.py (`make curves`, then `make plots`) from the whole run of 2026-12-25, 22:10 UTC,
and from the curve runs of 2026-12-25, 20:58 to 21:10 UTC (trimcurve and overdrive, extracted slice
as drawn before the tile). They were not redrawn for the tile or the clock spur, so they show the
earlier slice: the threshold errors of the tables above are smaller than the plot's.

![trip point of slice 8 against its code](trim_curve.png)

![threshold error per level, 5 corners x 3 samples](threshold_error.png)

![decision time against overdrive at tt and ss_hot](decision_overdrive.png)

![noise estimate per corner with its main contributions](noise_corners.png)

![the model's output spectrum at the corner and sample of least ENOB](spectrum.png)

![slice layout](slice_layout.png)

## Layout

The slice is drawn in Magic as a tile of the array (layout/slice.tcl, doc/layout.md): 98.0 um by
31.0 um, 3042 um2, 60 MOS after its equal fingers are merged (108 as Magic extracts them), with its
rails across the bottom, its bus and tap pins at metal4 feed-throughs, the trim pins and q on the
right edge and clk, cal and fineb on straight metal4 lines from edge to edge. It has zero DRC errors
in Magic and the KLayout deck and an LVS match (`signoff run signoff/slice.toml`).

The ladder (layout/ladder.tcl, doc/ladder_layout.md, 3888 um2) and the clock buffer
(layout/clkbuf.tcl, doc/clkbuf_layout.md, 317 um2) are drawn and signed off on their own
configurations, each with one row on the block alone: the extracted ladder's level error, 0.046 mV
at most against 0.5 mV, and the buffer's edge into the 1.28 pF of 15 extracted slices and a spine,
169 ps at ss_hot against 200 ps. The whole-circuit benches still use their schematics. A first
cut of the macro (layout/array.tcl, doc/array_layout.md, 149.9 x 524.5 um with its guard ring)
stacks the 15 slices beside the ladder with the clock buffer in the middle and passes drc and lvs
of signoff/array.toml (run of 2026-12-26, 18:35 UTC). Its wiring is not extracted yet, so no
figure above comes from it.

## Not met

signoff/pending lists what is not met, with its best figure. The cal/normal difference misses its
0.5 mV budget at every corner.
