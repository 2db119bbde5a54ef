# humslice

humslice is a 4-bit, 250 MS/s flash slicer array for the eye-monitor and equalizer-adaptation path
of an optical-link receiver, in transistors on the open SKY130 kit. Fifteen four-input dynamic
latch comparators (a Kobayashi-style current-controlled latch: signal pair and reference pair in
parallel on each drain node, clocked NMOS tail, cross-coupled inverters, reset PMOS) slice a
400 mV peak-to-peak differential input at a 1.2 V common mode against a res_high_po reference
ladder. There is no static preamplifier: each comparator's offset is trimmed by 5-bit binary NMOS
capacitor banks on its two drain nodes, and a calibration search in cal mode (each comparator
compares its own taps with each other) finds the codes. NOR SR latches hold the thermometer
output, and one clock buffer drives the array. It runs from 1.8 V (1.71 to 1.89 V), -20 to 100 C.

```
 inp,inn ──(bus)──┬──────────────┬─ ... ─┐            15 slices, k = 1..15
                  │              │       │
 vrt ─┐        ┌──┴──────────────┴─┐     │    slice k = insel + comparator
      │ ladder │ insel: gates from  │    │              + trimbank (dp) + trimbank (dn)
      │ t1..t15│ bus (cal=0) or own │    │              + srlatch
 vrb ─┘  ──────┤ taps (cal=1)       ├─ q<k>   thermometer output, q<k> = 1 when
               │ 4-input latch      │           v(inp) - v(inn) > (k - 8)(vrt - vrb)/8
 tpb<k>,tnb<k>─┤ trim banks dp/dn   │
 clk ─ clkbuf ─┤ NOR SR latch       │
               └────────────────────┘
```

## Results

Figures of the whole `signoff run signoff/humslice.toml` of 2026-12-25, 12:10 UTC ("run 3"), on the
transistor schematics with estimated wire loads: nothing is drawn or extracted yet, and the model is
not built. Run 3 ended SIGNOFF FAIL on two items: one convert word at ff_cold, a fault of the
bench's stimulus (Design failures, Benches), and a pending row for
threshold_error under which nothing failed any more (removed); the function, power and aperture figures below come
from `signoff sim signoff/humslice.toml convert --corner tt` and `--corner ff_cold` of the same day
after that fix, and from run 3 at the other three corners. (own) marks the project's own rows from
the design reviews; the rest are the specification's locked rows.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| threshold_error | <= 5 mV | 3.625 mV (least 1.375) | ff_hot sample 3 | schematic | met at 5 corners x 3 samples |
| trim_range | >= 40 mV | 55.96 mV (up to 74.36) | ss_cold | schematic | met on the schematic; pending on the extracted layout (not drawn) |
| decision_time | <= 1.7 ns | 1.034 ns | ss_hot | schematic | met on the schematic; pending on the extracted layout (not drawn) |
| noise, noise_stretch | <= 1.5, 1 mV rms | 1.145 mV | ff_hot, slice 15 | estimate on the schematic (model) | noise met at every corner; stretch missed at ss_hot (1.085 mV) and ff_hot; from `signoff sim signoff/humslice.toml noise` at each corner on 2026-12-25, not from run 3 (doc/noise.md) |
| power | <= 4 mW | 1.873 mW | tt | schematic | met (1.68 to 1.99 mW over the corners) |
| enob, enob_stretch | >= 3.5, 3.7 bits | - | - | model | pending: the model is not built |
| function_tt | 0 errors | 0 | tt | schematic | met |
| function | 0 errors | 0 | every corner | schematic | met (ff_cold after the bench fix) |
| model_agreement | <= 1.5 mV | - | - | model | pending: the model is not built |
| logic_bench, logic_reset | 0, 0 | - | - | - | pending: calsearch is not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, >= 0 ns, >= 0 ns | - | - | - | pending: the flow is not built |
| decision_small (own) | <= 1.9 ns | 1.180 ns | ss_hot | schematic | met |
| hysteresis (own) | <= 0.25 mV | 0.031 mV | ss_cold | schematic | met |
| cal_normal (own) | <= 0.5 mV | 1.25 mV (least 0.5) | ff_cold, all 3 samples | schematic | missed: open after five recorded attempts |

Other figures of run 3 (schematic): trim step at levels 1, 8, 15 of 2.17, 1.81, 2.17 mV (ss_cold)
to 2.72, 2.40, 2.72 mV (ff_hot); span loss 0.21 to 0.30 mV; untrimmed offsets of 14.4 to 23.0 mV
worst and 6.6 to 8.1 mV rms over the 15 slices; 5 mV decision from 0.57 ns (ff_cold) to 1.03 ns
(ss_hot). Fitted aperture against the input source: -0.005 ns at tt and -0.11 ns at ff_cold (the
convert runs after the fix; the fit resolves about 0.1 ns). signoff/pending lists everything that
is not met or not built.

## Set-up

The sign-off command `signoff` is a tool this project needs (it is installed on the design
machine; `signoff help`). Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending.

```
python3 -m pip install -r requirements.txt && make convert   # the main job: the whole circuit converting at tt
make check                                                    # the tests: own tests, then signoff run whole, then signoff/pending
```

`make convert` runs the top cell humslice at the typical corner: the calibration search in cal
mode, then a ramp over the full scale and a 0.9 full-scale sine at 58.6 MHz, and prints code_errors,
aperture_ns and power_mw. `make check` is what CI (.ci/run) runs.

## Where things are

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: ladder, insel, comparator, trimbank, finecap, srlatch, slice, clkbuf; humslice.spice (array core and top cell) is typed by cells/gen_humslice.py |
| layout/ | slice.tcl (the slice drawn in Magic with the kit's generators), merge_fingers.py (the signed-off netlist: Magic's fingers merged, every capacitor kept), couplings.py, refit_dummies.py, plot.py |
| benches/ | trimrange, decision and their fine-range twins (ngspice decks on slices3.inc), calibrate.py, convert.py and noise.py (command benches), the measurements (measure.py, waveform.py, slice_devices.py), blocks/ (block check decks), crossings.toml (corners outside CI) |
| model/ | noise.py (the three-phase noise estimate) |
| signoff/ | humslice.toml (the whole circuit), slice.toml (the drawn slice, kind analog), humslice.limits.toml (the locked limits, copied), pending (what is not met or not built) |
| tests/ | tests of the measurements and scripts; cases/ (own inputs), faults/ (planted faults) |
| notes/ | failures.md (design failures, cause and fix), cost.md (run cost) |
| doc/ | design_review.rst (each finding with its test or run), design.md, benches.md, layout.md, noise.md, fine_range.md, crossings.md, slice_layout.png |

## Interface notes

- Trim pins are active low: tpb<k>_<b> at 0 V puts bit b's capacitor on slice k's dp node (raises
  its trip point), tnb<k>_<b> at 0 V on dn (lowers it). A code is sign and magnitude: one bank is
  all at vdd. The slice has no drivers of its own on these pins; the logic that holds the codes
  drives the inverted levels.
- The supply ports of humslice and its array core are avdd and avss (Design failures, Array).
- The input bus carries one nfet of W 8 L 2 um a slice on each line as decoupling (about 2 pF a line
  in all): with a 100 ohm source it is a 0.2 ns pole, and the gates' signal lags the source by about
  0.31 ns, about what the slices' own sampling delay after the clock edge (0.3 ns at tt) takes back.
- fineb is active low as well: at 0 V every slice's fine capacitors go on and the array works at a
  0.2 V full scale (vrt, vrb at vcm +- 50 mV). It is static, and codes found in one range do not
  hold in the other.
- Slice k has a calibration-path tap pair (cp, cn) apart from its comparator's reference taps
  (rp, rn); in humslice both are the ladder's t_k and t_(16-k).
