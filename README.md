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

RESULTS_TABLE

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
| cells/ | one block a file, hand-written SPICE: ladder, insel, comparator, trimbank, srlatch, slice, clkbuf; humslice.spice (array core and top cell) is typed by cells/gen_humslice.py |
| benches/ | trimrange.sp and decision.sp (ngspice decks on slices3.inc), calibrate.py and convert.py (command benches driving one ngspice process each), measure.py (the measurements), blocks/ (block check decks) |
| signoff/ | humslice.toml (the configuration), humslice.limits.toml (the locked limits, copied), pending (what is not met or not built) |
| tests/ | tests of the measurements; cases/, fixtures/, faults/ |
| notes/ | failures.md (design failures, cause and fix), cost.md (run cost) |
| docs/ | review.md (the design review's findings and how each is shown) |

## Interface notes

- Trim pins are active low: tpb<k>_<b> at 0 V puts bit b's capacitor on slice k's dp node (raises
  its trip point), tnb<k>_<b> at 0 V on dn (lowers it). A code is sign and magnitude: one bank is
  all at vdd. The slice has no room in its 50-device budget for ten drive inverters; the logic that
  holds the codes drives the inverted levels.
- The supply ports of humslice and its array core are avdd and avss (see notes/failures.md).
- Slice k has a calibration-path tap pair (cp, cn) apart from its comparator's reference taps
  (rp, rn); in humslice both are the ladder's t_k and t_(16-k).
