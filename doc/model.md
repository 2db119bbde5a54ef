# Model of the array

The model covers what the transistor benches cannot run in CI time: each comparator's trip point
against its trim code, the ladder's level errors and the flash's ENOB on a long coherent record.
It is Python (numpy, scipy) under `model/`, and every parameter comes from the calibrate run of the
same corner and mismatch sample. The noise estimate that the model uses is described in
doc/noise.md.

| file | what it gives |
|---|---|
| model/trim.py | trip point of slice k at a code, fit and held-out error |
| model/ladder.py | level error of each tap pair |
| model/noise.py | input-referred noise, three-phase estimate (doc/noise.md) |
| model/flash.py | the flash replayed on a coherent tone: ENOB, SINAD and the output spectrum |

## Trim

A code is a side (dp or dn) and a magnitude m from 0 to 31 on that side's bank. The trip point of
slice k in cal mode is

    trip_k(side, m) = v_os,k + s_k (g + d_k g^2),    g = g(side, m),    d_k = delta_k / (2 Vov^2)

- g(side, m) is the shift at the middle level, a quadratic in m on each bank with no constant term,
  so g(side, 0) = 0. It is positive on dp and negative on dn.
- s_k is the scale of level k, with s_8 = 1. Each drain node carries a signal and a reference
  device, and only the signal device gives gain (DR1), so the step grows toward the end levels as
  1 + delta_k^2/Vov^2, where delta_k = (k - 8) vfs/32 is each pair's input difference. We fit s_k
  per level, so that it also takes the slice's own mismatch of Cx and gm (DR6).
- The skew term d_k g^2 follows from the same law. A trim shift V moves the signal gates by V/2
  each way, so the step goes as 1 + (delta_k + V/2)^2/Vov^2. Its cross term bends the trip by
  delta_k g^2 / (2 Vov^2), which makes a bank that moves the trip away from the middle level
  step further than one that moves it back. One overdrive Vov is fitted for the whole array.

`model.trim.trip(offset, scale, curve, side, magnitude, skew)` is the equation for one slice, and
`TrimModel.trips(side, magnitude)` gives all fifteen from a fit.

### Points and fit

calibrate measures every point in cal mode, on the slice's own calibration sources, bisected to
0.25 mV (DR5):

- the last step's trips at m and m + 1 on the side that the search chose;
- four more codes on every slice, magnitudes 12 and 31 on each bank, each bisected in 7 rounds
  within 16 mV of a prediction (28 cycles). A trip that ends at the window's edge is bisected again
  over 64 mV, and one still at the edge is left out and counted in model_points_dropped.

A code met twice in a slice is kept once, so that a point never vouches for itself when held out.
The fit is least squares over all points: 15 offsets, 14 scales, two coefficients a bank and Vov
(35 parameters from 90 points at most). It starts from a linear fit with every scale at 1 and no
skew.

model_error_mv holds out one point at a time and fits the model on the rest. The slice's offset
and scale then come from its other points, and g and Vov from the whole array. The figure is the
worst |model - transistor| over the held-out points.

We came to this form in three calibrate runs at tt on 2026-12-25 (two samples each, extracted
slice):

- A level scale from the DR1 law alone, no skew, and codes 12 and 31 on alternate banks (runs
  ending 20:50 and 20:57 UTC) held out at 2.9 and 3.2 mV. The residuals at code 31 of levels 1, 2,
  14 and 15 took the sign of (k - 8) times the side, which is the skew term's pattern.
- Refitted with the skew term and a fitted scale, the points of the 20:57 run still held out at
  1.64 mV in sample 1, where a slice's only far point on a bank was left out and its scale came
  from the other bank.
- With codes 12 and 31 on both banks of every slice (run ending 21:11 UTC) the final form holds
  out at 0.59 and 0.46 mV. Refitted with the skew but the law's scale in place of a fitted one,
  the same points give 1.46 and 2.14 mV, so the slice's own mismatch of the step (about 2%)
  matters.

## Ladder

calibrate reads the taps from the operating point of its own run (clk low, every slice in reset).
Slice k compares against v(t_k) - v(t_16-k), so its level error is that difference minus
(k - 8) vfs/16. calibrate prints the worst as level_error_mv.

## Noise in calibrate

Benches share no results (DR9), so calibrate runs the noise estimate of its own corner after its
final trips. Slices 8 and 15 are set back to code zero and run twice, 1 mV each side of their
code-zero trip from step 2, in calibrate's own ngspice process, whose deck saves the vectors that
the estimate needs. The frozen operating points then run in a second ngspice beside it, as the
noise bench does. The noise bench and calibrate call the same functions (benches/noise.py). The
only difference is the trip about which the two decisions run, which calibrate knows to 0.25 mV
and the noise bench to 0.1 mV.

## Flash

The fifteen final trips of calibrate (normal mode, the bus alone moving, the other slices at their
real overdrive) are the thresholds. A coherent tone of 0.9 full scale, 983 cycles in 4096 samples at
250 MS/s (59.99 MHz), goes through them with independent Gaussian noise of the run's vn_mv on
every comparator and sample (fixed seed 983). The code is the number of comparators that decide 1.
SINAD is the tone's bin against every other bin but DC, with no window, and

    ENOB = (SINAD + 20 log10(1/0.9) - 1.76) / 6.02

against full scale. An exact 4-bit flash gives SINAD 24.59 dB on this record, so 3.944 bits
against full scale (3.79 against 0.9 FS), not the 4.0 and 3.85 of uniform quantization noise.
`model.flash.spectrum` returns the output spectrum in dB against a full-scale tone for a plot.

## Results

`signoff sim signoff/humslice.toml calibrate --corner C --samples 2` at each corner, on
2026-12-25 between 21:15 and 21:57 UTC, signoff's mismatch samples 1 and 2. The slice is its
extracted layout (Magic's netlist with equal fingers merged), the ladder and clock buffer are
schematics. ENOB and model_error_mv come from the model, fed with the transistor trips and the
noise estimate of the same run. The third CI sample was not run.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| enob_bits | 3.896 / 3.918 | 3.869 / 3.874 | 3.869 / 3.864 | 3.900 / 3.900 | 3.907 / 3.922 |
| sinad_db | 24.30 / 24.43 | 24.13 / 24.16 | 24.14 / 24.11 | 24.32 / 24.32 | 24.36 / 24.45 |
| model_error_mv (held out, worst) | 0.592 / 0.460 | 0.694 / 0.565 | 0.647 / 0.618 | 0.643 / 0.554 | 0.874 / 0.517 |
| held out, rms, mV | 0.198 / 0.158 | 0.214 / 0.185 | 0.212 / 0.172 | 0.181 / 0.160 | 0.257 / 0.188 |
| vn_mv (estimate, slice 15) | 0.891 / 0.894 | 1.037 / 1.040 | 0.758 / 0.759 | 0.805 / 0.806 | 1.101 / 1.107 |
| g(dp, 1), level 8, mV | 2.293 / 2.291 | 2.226 / 2.232 | 1.877 / 1.866 | 2.375 / 2.368 | 2.490 / 2.491 |
| g(dp, 31), mV | 63.7 / 64.0 | 62.4 / 62.5 | 52.7 / 52.7 | 65.6 / 65.6 | 69.2 / 69.3 |
| largest scale s_k | 1.062 / 1.070 | 1.067 / 1.082 | 1.083 / 1.099 | 1.057 / 1.070 | 1.051 / 1.065 |
| Vov of the skew, mV | 333 / 325 | 328 / 313 | 291 / 277 | 329 / 324 | 361 / 354 |
| threshold_error_mv (transistors) | 2.34 / 1.84 | 3.13 / 2.31 | 2.68 / 3.68 | 3.23 / 2.24 | 1.60 / 2.09 |

- ENOB is 3.86 bits or more at every corner run, against 3.944 for an exact 4-bit flash. We
  replayed the trips that the runs print (error_k_mv) without noise: they give 3.875 to 3.945
  bits, so the threshold errors cost up to 0.07 bits and the noise, 0.03 to 0.04 of a level,
  0.01 to 0.02 bits.
- The held-out error stays at 0.9 mV or below. Its worst points are at magnitude 31, where the
  shift is largest, and a slice's two points at 31 often miss the same way (level 15 at ff_hot,
  sample 1: -0.87 and -0.74 mV). A curvature of each slice's own would take that up, which the
  row does not need.
- The largest scale is that of level 1 in every run, an end level as the DR1 law has it.
- vn_mv agrees with the noise bench. At tt the bench gave 0.897 mV (`signoff sim` of 22:00 UTC,
  after its estimate was split into the functions that calibrate calls), and at ff_hot 1.106 mV
  in the README's whole CI run of 18:59 UTC.

## Cost

calibrate's own minutes_run, two samples side by side on a machine shared with other work:

| run | cycles | minutes |
|---|---|---|
| before the model, tt (ended 20:42 UTC) | 123 | 4.93 / 5.24 |
| with the model, tt (ended 21:57 UTC) | 151 | 6.99 / 7.19 |
| with the model, the other four corners | 151 | 7.11 to 8.05 (ss_hot) |

The model adds 28 cycles (about 1.2 minutes), the noise estimate 0.7 to 0.9 minutes, and the fit
with its 90 held-out fits about 2 seconds. The 15 calibrate runs of CI each take about 2 to 2.5
minutes longer. In the whole CI run of 18:24 UTC the benches took 25 of 32 minutes with up to
eight runs side by side, so we expect CI to grow by about 4 to 5 minutes, past the 30-minute aim
and well within 45. We have not timed a whole CI run with the model. The fine range
(calibrate --fine) runs neither the model points nor the noise estimate. Its run at ff_hot, ending
22:08 UTC, kept 123 cycles and took 4.64 and 4.78 minutes (fine_threshold 1.66 / 1.45 mV).
