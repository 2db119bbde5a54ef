# Input-referred noise of the slice

ngspice has no periodic noise analysis and its devices are silent in transient, so the slice's
noise is an estimate. We follow the latch through its three phases as in Nuzzo et al., "Noise
analysis of regenerative comparators for reconfigurable ADC architectures", sections IV.B to IV.E,
and take every parameter from simulations of the array at the corner in question. The bench is
`benches/noise.py` (command bench `noise`), the estimate is `model/noise.py`, and the figure is
`noise.vn_mv`, the worse of slices 8 and 15.

## Method

The bench runs the array as calibrate builds it (ladder, clock buffer, 15 slices, trim pins at all
ones, the input bus through 100 ohm) and watches slices 8 and 15.

- **Trip.** Each watched slice's trip on its own input sources is bisected to 0.1 mV within 64 mV
  of its level. The runs below sit about this trip and not about the level, because a slice's own
  offset at the nominal draw (2 mV for slice 15 on the schematic, 13 mV on the extracted slice
  below) can exceed the 1 mV imbalance.
- **Transient.** One decision from the reset state, run twice with each slice's differential
  input 1 mV above and then 1 mV below its trip. Phase 1 starts at the drain nodes' peak after the
  clock edge and ends when the latch NMOS see their threshold between op and dp (`@m...[vth]`
  along the run). Phase 2 ends when the latch PMOS see theirs. The regeneration time constant tau
  is a straight-line fit of the log of half the difference of op - on between the two runs, over
  the stretch where it grows from vdd/64 to vdd/8. The difference takes out what both runs share,
  such as a clock kick on op and on.
- **Frozen operating points.** The same array with the clock held high through the clock buffer
  (a DC source at {vdd} on its input through 50 ohm). Sources on dp, dn, op and on hold each slice
  at three points of its decision, at the common mode of each node pair as the transient gives it.
  The points are dp 0.15 V below its peak (phase 1), the middle of phase 2 and the middle of the
  fitted stretch (phase 3). Current-controlled sources turn the difference of the holding currents
  into a voltage for `.noise` (sparse solver, 10 MHz to 100 GHz).
- **Parameters.** Cx is the drain current over the slope of dp at the phase-1 point. The signal
  pair's gm is a 2 mV differential step on the slice's own input sources, so only the signal gates
  move (DR1). The latch NMOS gm is a step on the held drain nodes, and the latch's regenerative gm
  is a step on the held outputs, so Cout = gm tau. Each density is the `.noise` spectrum weighted as
  an integrator of the phase's length sees it, and phase 1's is split by device group.
- **Phase-1 length.** The tail is still turning on at the start of phase 1, so gm is below its
  frozen value there. Signal and pair noise both follow gm, so we take the length that gives the
  transient's own phase-1 gain (the dp - dn difference of the two runs) at the frozen gm. It is
  about 20% shorter than the time from the peak to the latch NMOS threshold.

The bench finds the slice's nets and devices by their connections in the slice subcircuit of the
netlist that signoff gives it, so the same bench runs on the schematic (nested, named devices) and
on Magic's flat extraction (renumbered devices, fingers apart or merged, unlabelled inner nets). It
prints what it found as notes and stops, naming the group, when one is missing.

| net or group | found as |
|---|---|
| gp, gn | the nets that inp and inn (and cp, cn) are switched to |
| signal pair, reference pair | nfets with the gate on gp, gn or on rp, rn and a channel between two nets |
| tail net | the one net on every pair device's channel |
| dp, dn | the other end of the signal pair's channel |
| latch NMOS | the other nfets with the channel on dp or dn, whose gates are op and on |
| latch PMOS | pfets with the gate on op (on) and the channel on on (op) |
| tail devices | the other devices with the channel on the tail net |
| insel | devices with the channel on inp, inn, cp, cn, gp or gn, and the drivers of their inner gate nets |

The gate-charge dummies (source and drain both on clk) fall in no group and count as other noise.

The estimate, with every variance differential (dp - dn, op - on):

| phase | variance at its end | signal gain |
|---|---|---|
| 1, pairs discharge Cx | 2kT/Cx + Sx t1 / (2 Cx^2) | A1 = gm_s t1 / Cx |
| 2, latch NMOS turn on | A2^2 (phase 1) + 2kT/Cout + S2 t2 / (2 Cout^2) | A2 = gm_n t2 / Cout |
| 3, regeneration | adds S3 tau / (4 Cout^2), referred to its start | e^(t/tau), which cancels |

The input-referred variance is the total over (A1 A2)^2. The model returns each term as a
contribution in mV.

## Results

Schematic estimate, `signoff sim signoff/humslice.toml noise --corner C` for each corner, run on
2026-12-25 (15:50 to 15:56 UTC). Slice 15 is the worse slice at every corner, and the table gives
its figures.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vn_mv (slice 15) | 0.950 | 1.085 | 0.820 | 0.863 | 1.145 |
| slice 8, mV | 0.901 | 1.028 | 0.763 | 0.819 | 1.099 |
| signal pair, mV | 0.640 | 0.733 | 0.552 | 0.579 | 0.767 |
| reference pair, mV | 0.641 | 0.734 | 0.553 | 0.580 | 0.768 |
| drain reset kT/Cx, mV | 0.173 | 0.198 | 0.142 | 0.158 | 0.218 |
| insel, mV | 0.156 | 0.154 | 0.154 | 0.155 | 0.158 |
| ladder taps, mV | 0.081 | 0.085 | 0.075 | 0.077 | 0.085 |
| latch, three terms together, mV | 0.112 | 0.138 | 0.078 | 0.102 | 0.194 |
| Cx, fF | 25.6 | 26.4 | 26.0 | 25.0 | 25.9 |
| tau, ps | 75.5 | 101.0 | 89.3 | 55.4 | 64.2 |
| gm of the signal pair, uS | 454 | 325 | 444 | 599 | 412 |
| phase 1 length, ps | 185 | 257 | 213 | 140 | 182 |
| own trip against the level, mV | 2.09 | 2.34 | 2.72 | 1.84 | 1.66 |

The 1.5 mV row is met at every corner with 0.36 mV to spare at ff_hot. The 1.0 mV stretch row is
missed at ss_hot and ff_hot. Before the bench ran about each slice's trip, it ran slice 15 at its
level, 2 mV from its trip, and fitted tau on one run. It then gave 0.948 mV at tt and 0.817 to
1.143 mV over the corners (run of 15:26 to 15:31 UTC the same day), with tau 1% to 12% shorter.

- The two pairs give about 90% of the variance, in equal parts. Each drain node carries a signal
  and a reference device, and only the signal device gives gain (DR1), so the reference pair costs
  as much noise as the signal pair.
- The tail's noise is common mode and cancels. The ladder's res_high_po segments make noise in
  `.noise`, but at slice 8 both reference gates sit on t8 and their noise cancels too. At slice 15
  (t15 against t1) the taps add 0.08 mV.
- The latch terms are small because they are divided by the whole gain. The model's phase-2 gain
  lies below the transient's (tt, slice 15: A1 A2 = 15 against 60 at the end of phase 2), because
  phase 2 lasts 2.8 to 4.4 tau here and already regenerates. The latch terms are therefore
  overstated, which errs on the safe side.
- Noise below 10 MHz, the low end of the sweep, is left out. A count of 32 decisions lasts 128 ns,
  so such noise changes little within one count and acts there as a slow offset.

The bench takes 0.94 to 1.19 minutes a corner (its own `minutes_run`). The trip search adds about
half a minute to that.

## On an extracted slice

The slice's layout is not on this branch yet. We ran the bench at tt on 2026-12-25 (15:51 UTC) on
a copy of Magic's extraction from the layout work in progress (fingers merged, capacitance only),
through a configuration of our own outside signoff/ that gives the slice cell that netlist. This
is no sign-off, and the layout may have changed since.

| figure, tt | schematic | extracted copy |
|---|---|---|
| vn_mv (slice 15) | 0.950 | 0.877 |
| slice 8, mV | 0.901 | 0.838 |
| Cx, fF | 25.6 | 46.0 |
| Cout, fF | 30.4 | 73.4 |
| tau, ps | 75.5 | 145 |
| phase 1 to latch NMOS on, ps | 228 | 492 |
| own trip against the level, slice 8 / 15, mV | 0.03 / 2.09 | -12.9 / -12.5 |

- The extracted drain and output nodes carry about twice the schematic's capacitance, so the noise
  falls and every phase takes about twice as long.
- The same copy before its fingers were merged (every finger a device of its own) gave 0.876 mV
  and the same Cx and tau (run of 15:55 UTC). That run took 5.5 minutes against 1.7 minutes for
  the merged netlist, close to the bench's 6-minute limit.
- The copy couples clk to op with 1.12 fF and to on with 0.54 fF. The clock edge puts about 34 mV
  on op - on in both runs, and each slice trips 13 mV off its level. At its level plus and minus
  1 mV, both runs decided alike and the fit on one run found no growth. Running about the trip and
  fitting the difference of the two runs mended both.

## Planted fault

`tests/faults/fault_noise.patch` draws the comparator's four input devices with the kit's narrowest
finger, 0.42 um in place of 2 um (W 0.84 um in two fingers, L 0.4 um), in the cell and in its drawing
alike. The pair's gm falls at the same tail current. We ran the bench on a patched copy, drawn and
extracted by `make layout merged`, at each corner on 2026-12-25 (extracted slice). At ss_hot the
weakened latch does not regenerate from 1 mV beside its trip within the evaluate phase, so the bench
timed it from 4 mV (imbalance_mv). The noise row fails at ss_hot and ff_hot.

| corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vn_mv with the fault | 1.379 | 1.631 | 1.192 | 1.229 | 1.682 |
| signal_pair_mv with the fault | 0.908 | 1.069 | 0.797 | 0.809 | 1.073 |

## Not done

- The noise bench runs the nominal draw only. Mismatch samples were not run by it.
