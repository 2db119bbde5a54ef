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
      │ t1..t15│ bus (cal=0) or own │    │              + srlatch, cal buffered in insel
 vrb ─┘  ──────┤ taps (cal=1)       ├─ q<k>   thermometer output, q<k> = 1 when
               │ 4-input latch      │           v(inp) - v(inn) > (k - 8)(vrt - vrb)/8
 tpb<k>,tnb<k>─┤ trim banks dp/dn   │
 clk ─ clkbuf ─┤ NOR SR latch       │
               └────────────────────┘
 cmo ─ the input's common mode, sensed from inp and inn through 2 x 0.5 Mohm, for the reference
       driver that places vrt and vrb at cmo +- vfs/4
```

## Results

Figures of the whole CI on a clean clone of commit 06008c5 (`.ci/run` with an empty HOME,
2026-12-26, 15:27 to 16:39 UTC, 72 minutes, exit 0). The CI of 6288060 (17:35 to 18:26 UTC, 51
minutes on 8 cores, exit 0), which adds the drawn ladder and clock buffer with their own sign-offs
and the faster runs of notes/cost.md, gave every figure the same. `signoff run
signoff/humslice.toml` ended SIGNOFF OPEN in both: every row is met except cal_normal, which
signoff/pending lists. The slice is simulated as its drawn and extracted layout
(Magic's netlist with equal fingers merged, every capacitor kept), the ladder and clock buffer are
schematics in these runs, and the array's wires are estimates. signoff labels every row of
signoff/humslice.toml "met on the schematic" or "missed on the schematic" while the ladder and the
clock buffer are schematics, although the slice in those runs is its extraction (the run's
cells.spice holds it). doc/datasheet.md has every figure per corner. (own) marks the project's
rows from the design reviews.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| threshold_error | <= 5 mV | 2.94 mV (least 1.22) | ss_cold sample 3 | extracted slice | met at 5 corners x 3 samples |
| trim_range | >= 40 mV | 50.68 mV (up to 66.97) | ss_cold | extracted slice | met at every corner |
| decision_time | <= 1.7 ns | 1.455 ns | ss_hot | extracted slice | met |
| noise | <= 1.5 mV rms | 1.090 mV (least 0.756) | ff_hot | estimate, extracted slice | met at every corner |
| noise_stretch | <= 1.0 mV | 1.090 mV | ff_hot | estimate, extracted slice | missed at ff_hot and ss_hot (stretch, gates nothing) |
| power | <= 4 mW | 3.69 mW at tt (3.32 to 3.99 over the corners) | tt | extracted slice | met |
| enob | >= 3.5 bits | 3.869 bits (up to 3.931) | ss_cold sample 3 | model | met at 5 corners x 3 samples |
| enob_stretch | >= 3.7 bits | 3.869 bits | ss_cold sample 3 | model | met |
| model_agreement | <= 1.5 mV | 1.080 mV | ss_cold sample 2 | model against extracted slice | met |
| function_tt, function | 0 errors | 0 | every corner | extracted slice, calsearch in the loop | met |
| logic_bench, logic_reset | 0 failed checks, 0 unknown outputs | 0, 0 | no corner | RTL | met |
| flow_violations | 0 | 0 | slow and fast | routed block | met |
| flow_setup_slack | >= 0 ns | 0.0894 ns | slow (ss_n40C_1v60) | routed block | met |
| flow_hold_slack | >= 0 ns | 0.1222 ns | slow | routed block | met |
| convert_trimmed (own) | 0 errors | 0 | tt, 2 samples | extracted slice | met |
| fine_threshold (own) | <= 2.5 mV | 1.17 mV (least 0.83) | ff_hot sample 1 | extracted slice | met at ff_cold and ff_hot, 2 samples |
| cm_low_threshold (own) | <= 5 mV | 3.26 mV (1.15 at ff_hot) | ss_cold | extracted slice, input at 1.15 V | met |
| cm_high_threshold (own) | <= 5 mV | 1.65 mV (1.29 at ss_cold) | ff_hot | extracted slice, input at 1.25 V | met |
| decision_small (own) | <= 1.9 ns | 1.739 ns | ss_cold | extracted slice | met |
| hysteresis (own) | <= 0.25 mV | 0.219 mV | ss_cold | extracted slice | met |
| cal_normal (own) | <= 0.5 mV | 1.50 mV (least 0.50) | ss_cold sample 3 | extracted slice | missed, out of reach, pending |
| cal_settle (own) | <= 1.5 ns | 1.068 ns | ss_cold sample 1 | extracted slice | met |
| fine_step (own) | <= 1.6 mV | 1.404 mV | tt | extracted slice | met |
| fine_range (own) | >= 30 mV | 36.04 mV | ss_cold | extracted slice | met |
| fine_decision (own) | <= 1.9 ns | 1.856 ns (1.820 at ss_cold) | ss_hot | extracted slice | met at every corner |
| sens_fixed (own) | <= 0.25 mV/mV | 0.619 mV/mV (0.006 with the ladder on cmo) | ss_cold | extracted slice, ladder held | missed (stretch, gates nothing) |

The clock spur over gp (doc/layout.md) took the worst threshold error from 4.10 to 2.94 mV and the
fine range's from 3.13 to 1.17 mV against the CI of 268ab0a. The planted faults (fault_noise,
fault_trim, fault_logic here, fault_layout in signoff/slice.toml) were all caught in both runs, and
signoff/slice.toml gave SIGNOFF PASS, as signoff/ladder.toml and signoff/clkbuf.toml did in the CI
of 6288060. The slice is a 3042 um2 tile with 60 MOS (doc/layout.md). The
schematic's figures before the layout are in doc/design.md and the review table.

## Set-up

The sign-off command `signoff` is a tool this project needs (it is installed on the design
machine; `signoff help`). Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending.

```
python3 -m pip install -r requirements.txt && make convert   # the main job: the whole circuit converting at tt
make check                                                    # the tests: own tests, then signoff run whole, then signoff/pending
```

`make convert` runs the top cell humslice at the typical corner: calsearch, the RTL, in the loop
through ngspice's d_cosim on Icarus, searching in cal mode, then a ramp over the full scale and a
0.9 full-scale sine at 58.6 MHz with the codes it found. It prints code_errors, aperture_ns,
power_mw and each slice's code. `make check` is what CI (.ci/run) runs.

## Where things are

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: ladder, insel, comparator, trimbank, finecap, srlatch, slice, clkbuf; humslice.spice (array core and top cell) is typed by cells/gen_humslice.py |
| layout/ | slice.tcl, ladder.tcl and clkbuf.tcl (the blocks drawn in Magic with the kit's generators), array.tcl (the macro, a first cut) with array_schematic.py, draw.tcl (shared procedures), merge_fingers.py (the signed-off netlist: Magic's fingers merged, every capacitor kept), couplings.py, refit_dummies.py, plot.py |
| benches/ | trimrange, decision, cmsense and the fine-range twins (ngspice decks on slices3.inc), calibrate.py, convert.py, noise.py and logic.py (command benches), the measurements (measure.py, waveform.py, slice_devices.py), blocks/ (block check decks), ladder_levels.sp and clkbuf_edge.sp (the drawn blocks' rows), slice_clock_load.sp with clock_load.toml (one slice's load on clk), crossings.toml (corners outside CI) |
| model/ | trim.py (trip point against trim code, its fit and held-out error), ladder.py (level errors), noise.py (the three-phase noise estimate), flash.py (ENOB replay and output spectrum), search.py (the calibration search, one definition for the RTL bench, the model and the transistor benches) |
| rtl/ | calsearch.sv (the calibration search in SystemVerilog, doc/logic.md) |
| tb/ | the cocotb bench of calsearch and its Icarus reset test, run by benches/logic.py |
| signoff/ | humslice.toml (the whole circuit), slice.toml, ladder.toml and clkbuf.toml (the drawn blocks, kind analog), array.toml (the macro's drc and lvs, not in CI yet), humslice.limits.toml (the locked limits, copied), pending (what is not met or not built) |
| tests/ | tests of the measurements and scripts; cases/ (own inputs), faults/ (planted faults) |
| notes/ | failures.md (design failures, cause and fix), cost.md (run cost) |
| doc/ | datasheet.md (with its plots, drawn by plots.py), design_review.rst (each finding with its test or run), design.md, benches.md, layout.md, noise.md, model.md, fine_range.md, crossings.md, logic.md, flow.md, ladder_layout.md, clkbuf_layout.md, array_layout.md and the blocks' pictures |

## Interface notes

- Trim pins are active low: tpb<k>_<b> at 0 V puts bit b's capacitor on slice k's dp node (raises
  its trip point), tnb<k>_<b> at 0 V on dn (lowers it). A code is sign and magnitude: one bank is
  all at vdd. The slice has no drivers of its own on these pins; the logic that holds the codes
  drives the inverted levels.
- The supply ports of humslice and its array core are avdd and avss (Design failures, Array).
- The input bus carries one nfet of W 8 L 2 um a slice on each line as decoupling. Each line
  presents 3.49 to 3.56 pF in all, and with a 100 ohm source the input's bandwidth is 0.438 GHz
  (bench `inputs`, tt, extracted slice, 2026-12-26; 3.43 to 3.49 pF and 0.447 GHz on 2026-12-25,
  before the insel of 27d9e84 and the cmo resistors).
- cmo gives the input's common mode (two equal 0.5 Mohm res_high_po from inp and inn; sense it,
  do not load it). The reference driver, outside the IP, places vrt and vrb at cmo +- vfs/4, so
  the ladder's centre follows the input: with the ladder held, levels 1 and 15 move by up to
  0.61 mV a mV of common mode (ss_cold), with it on cmo by 0.02 at most (bench cmsense,
  doc/datasheet.md, Common mode).
- fineb is active low as well: at 0 V every slice's fine capacitors go on and the array works at a
  0.2 V full scale (vrt, vrb at cmo +- 50 mV). It is static, and codes found in one range do not
  hold in the other.
- Slice k has a calibration-path tap pair (cp, cn) apart from its comparator's reference taps
  (rp, rn); in humslice both are the ladder's t_k and t_(16-k).
