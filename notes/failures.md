# Design failures met, with cause and fix

Each entry: what failed, where it was seen (bench, corner), the cause, the fix.

## Ladder
- R_ladder outside its 1.2-1.6 kohm plan window at ss_hot (1637 ohm, middle tap 410 ohm, blk_ladder).
  Cause: the kit's res_high_po spread from ff_cold to ss_hot is 1.39:1, wider than the window's
  1.33:1. Fix: none yet; the nominal (1.40 kohm at tt) is set so that the span loss, which enters the
  threshold error, holds at ff_cold (0.30 mV), and the tap kick still settles in 1.42 ns at ss_hot.
  The window is a plan budget, not a limit of the specification; it stays noted here.

## insel
- On-resistance 10.8 kohm at 1.1 V, ss_cold, with the PMOS bodies on vdd (blk_insel). Cause: the
  pfet_01v8 threshold near 0.86 V plus about 0.6 V of body bias; the NMOS is off there. Fix: each
  side's PMOS in its own n-well tied to gp (gn), W = 20 um: 783 ohm.
- A wider NMOS changed nothing at ss_cold (W = 1, 3, 6 um gave the same): kept at 1 um.
- The cal edge kicks gp by about 250 mV (calb lags cal by the inverter delay); settling was 1.04 ns
  with a small inverter. Fix: a 1.5/3 um inverter, 0.82 ns with the well capacitance.
- With the bodies on gp, the off PMOS's p+/n-well junction couples the unselected input into gp:
  2.2 mV on a 0.2 V/ns ramp. Fix: the smaller-area finger side faces the input pin: 1.7 mV at
  ss_cold (the signal moves at most about 37 mV/ns).

## Clock buffer
- ck rise 92 ps at ss_hot with stages 4/9 and 18/40 um (blk_clkbuf). Cause: the output pfet too weak.
  Fix: stage 2 at 20/52 um.
- ck rise 73-80 ps at ss_hot with a first stage of 5/12 or 6/14 um: ckb's slow edges slowed stage 2.
  Fix: stage 1 at 8/18 um: 68 ps.

## SR latch
- q rise 0.207 ns, fall 0.148 ns at ss_hot with the first sizing (blk_srlatch). Cause: the series
  pfets pulling q up (2/2 um) and the pull-down (1 um) too narrow. Fix: 4/4 um and 2 um; devices
  off the timed path at minimum width.
- Still 0.155 ns at ss_hot against 0.15 ns: the 0.84 um input-inverter pfet was the limit. Fix:
  1.26 um (0.136 ns); the comparator's outputs carry that load.

## Array
- The whole array sat unpowered at its operating point in the first convert run: every slice node
  at 0 V, power 0 mW. Cause: ngspice 45 put the value of the corner's `.param vdd` in place of the
  node `vdd` inside humslice and humslice_array, which have about 170 and 250 ports (a test deck
  showed it from about 100 ports up, and not at 90). Fix: the supply ports of those two cells are
  avdd and avss.

## Benches
- trimrange bisected nothing in its first run: `repeat $&rnd` ran no pass. Fix: fixed counts.
- The control sections' comparisons wrote files: in ngspice's control language `>` and `<`
  redirect output. Fix: gt, lt, ge, le.
- calibrate's untrimmed offsets sat at the -64 mV window edge for levels 1 to 4: the offset source was
  in the inp line only, so the signal pair's common mode moved by half the level against the
  reference pair's. Cause: the four-input latch's trip moves with that common-mode difference, by
  about 2 delta/Vov = 0.76 mV a mV at levels 1 and 15 (delta = 87.5 mV, Vov = 0.229 V). Fix: offset
  sources half on each side (calibrate), and the first-cycle sources of slices3.inc likewise.
- decision printed 10 ns (decisions counted as not done) at every corner: the same one-sided
  first-cycle source, then a finer time step in the timed runs than in the bisection that found
  the trip. Fix: symmetric sources; the same transient settings in both.
- calibrate stopped at ss_cold, sample 1 (whole run): a bisection probe fell on a slice's trip point
  and its q was at 0.89 V when read, which the bench took for a failure. A probe on the trip point is
  a metastable decision, not a bench fault. Fix: such an output is taken by vdd/2 and counted
  (unfinished_decisions; convert counts a word with one as a code error).
- convert at ff_cold gave one code error in whole run 3 of 2026-12-25: word 32, code 9 against 7.
  Cause: the bench's ramp ended at +full scale/2 and stepped back to zero 0.45 ns before the first
  sine edge, a full-scale step in 50 ps behind the input's 100 ohm and its bus decoupling, which is
  no signal of the specification (the 0.9 full-scale sine's steepest slope is 66 mV a ns). Fix: one
  settling cycle between ramp and sine, whose word is not judged (convert at ff_cold: 0 errors).
- The same run fitted an aperture of 0.000 ns at ff_cold: the fit's grid began at 0, and the least
  squares cost, read off the run's data offline, was least near -0.1 ns (17 at 0, 13 at -0.1 ns); at
  tt it was tied at -0.1 and 0 ns. Cause: a grid clipped at zero, on the belief that an aperture
  cannot be negative. It can, against the source: a one-off run of the top cell at tt (a 62-cycle
  sine, no ramp, codes at zero; the deck was not kept) saved the source and the gates. The gates' sine
  crossed zero 0.31 ns after the source's (the 100 ohm source with the bus decoupling and wire), and
  the codes fitted the gates' signal best 0.3 ns after the bench clock edge (least squares cost 4,
  against 15 at best for the source's signal): the clock buffer's 0.08 ns and phase 1. The two
  nearly cancel, so the aperture against the source is about 0 ns, with about 0.1 ns of resolution
  (a 0.1 ns shift moves the sine by 0.26 of a level at its steepest). Fix: the grid runs from
  -0.5 ns, and a fit whose best span touches either end of the grid fails (measure.fit_aperture,
  tested); convert at tt then fitted -0.005 ns and at ff_cold -0.11 ns, 0 code errors at both.

## Threshold error (threshold_error met at every corner; cal_normal open)
Post-trim threshold error is 10 to 16 mV at every corner against the 5 mV limit (whole run of
2026-12-25), worst at levels 1 and 15, with the same sign pattern at every sample; the cal/normal
difference is 6.5 to 8.3 mV against its 0.5 mV budget. Cause, from a one-cycle run of the top cell at
tt with the bus at +175 mV (gp, gn, t15, t1 of slice 15 saved): when the tails turn on, the 30 signal
gates on the shared bus draw their channel charge through the 100 ohm source, so the bus common mode
dips by 28 mV (0.65-0.7 ns) and is still 10 mV down when the drain nodes reach 1.3 V; the reference
gates sit on decoupled taps, which dip by 11 mV. The common-mode difference of the two pairs moves
the trip by about 0.76 mV a mV at levels 1 and 15 (above), and cal mode, whose gates sit on the taps,
does not see it. The integral of a dip is the gate charge times the source resistance, so capacitance
alone does not change it; what it changes is the dip's shape, which the fix below matches.
- Attempt 1 (first cut, whole run): 13.4 to 15.1 mV at tt over the three samples.
- Attempt 2 (calibrate at tt, three samples): neutralizing capacitors, an nfet of W = 2 um a side
  from dp to gn and to rp, and from dn to gp and to rn: 11.1 to 13.4 mV, cal/normal 7.0 to 7.3 mV.
  The differential part of the kick shrank; the common-mode part, which dominates, did not. Not kept.
- What calibration cannot remove is the difference between normal and cal mode. In cal mode the signal
  gates sit (through insel) on the same taps as the reference gates, so the insel drop and the taps'
  sag are common to both pairs; what is left is the bus's sag from the signal gates against the taps'
  sag from the reference gates alone, in normal mode. One-cycle runs of the top cell at tt, both modes,
  common mode and difference of each pair at dp = 1.3 V: level 15, bus 16.6 mV down against taps
  9.4 mV; level 12, bus about the same against taps 31 mV (the middle of the ladder is soft, its ends
  are held through 1 ohm). A second part is differential: in normal mode the other slices decide at
  large overdrive and their falling drain nodes pull the taps they share with the measured slice
  through Cgd (normal against cal mode, the signal pair's difference against the reference pair's at
  dp = 1.3 V: 0.5 mV at level 12 in the first circuit, 1.5 to 1.9 mV at levels 11 to 13 with attempt 4).
- Attempt 3 (tried in one-cycle runs only): gate-charge dummies alone, an nfet on each input gate with
  source and drain on ck (inverted while ck is low, giving back its channel charge as ck rises), W 2 to
  4 um, L 0.4: bus and tap sags both fell, their difference did not (the bus is resistive and follows
  the present gate current, the taps are capacitive and integrate it); ck rise 113 to 164 ps at tt.
- Attempt 4 (calibrate at tt, three samples): dummies of W 2 um on all four gates, one nfet W 8 L 2
  (the ladder's tap device, about 130 fF) a slice on each bus line in the array, and the clock buffer
  doubled: threshold error 2.1 to 3.1 mV, cal/normal 2.5 to 2.75 mV. The per-level residual of normal
  against cal mode (the same at every sample) ran from +2 mV at levels 2 and 3 to -1.75 mV at 13 and 14.
- Fix (attempt 5, calibrate at tt, three samples): the signal-gate dummies at W 1.7 um and the
  reference-gate ones at 2.1 um (set with a mismatch-free copy of calibrate at tt; the reference
  dummy moves the taps' sag, the signal dummy the bus's; a linear fit of three runs gave these widths):
  threshold error 1.6 to 2.9 mV, cal/normal 0.75 to 1.0 mV; again with the final clock buffer (below):
  1.6 to 2.9 mV and 0.75 mV at all three samples, untrimmed rms 6.7 to 7.8 mV. The slice is at 50 MOS.
  The bus decoupling adds a 0.2 ns pole (100 ohm x about 2 pF) at the input. Whole run 3 of
  2026-12-25, 5 corners x 3 samples: threshold error 1.375 to 3.625 mV (worst ff_hot sample 3),
  cal/normal 0.5 to 1.25 mV (worst ff_cold, all three samples).
- cal/normal is still over its 0.5 mV budget. Left: the differential kick of decided slices on shared
  taps, and the level dependence of the taps' sag (ends stiffer than the middle), which one pair of
  dummy widths cannot flatten.

## Clock buffer (dummies)
- With the dummies (W 2 um) on the former buffer (stages 8/18 and 20/52 um), ck rise went from 65 to
  113 ps at tt in a one-cycle run of the top cell. With stages 16/36 and 40/104, blk_clkbuf (its slice
  load model brought up to the comparator's clock load: tail 0.84, tail reset 0.42, resets 1, 1, 4, 4,
  dummies) gave rise 75 ps and fall 82 ps at ss_hot: the dummies are inverted at the low end of the
  edge and load the fall's end most. Fix: stages 20/44 and 48/112 um: rise 70.2 ps, fall 70.4 ps at
  ss_hot; the bench's power 0.62 to 0.75 mW.

## Slice layout
- Diffusion spacing below 0.27 um between the split devices of the quad row (Magic drc, first
  tighter spacing). Cause: 0.4 um from one device's last strip edge to the next one's first. Fix:
  0.45 um after every device.
- Trim range 35.8 mV at tt (row: at least 40), step at level 8 1.2 mV against 2.57 mV on the
  schematic (signoff run signoff/slice.toml, first drawing). Cause: the drawn drain nodes carry
  about 19 fF to fixed nets and the outputs about 8 fF, where the schematic estimated 2.5 and 1.5 fF:
  a 75 um drain track along the trim row, its stubs and the trim devices' gate bars. The output
  latch sat at the far end of the row (op, on 34.5 fF). Fix so far: latch and output inverters next
  to the comparator (op, on 16 to 18 fF), channels closer to the row: 38.1 mV, and 37.4 mV after
  the balancing below. Not met: the trim bank's unit has to grow with the drawn capacitance, which
  is a change of cells/trimbank.spice.
- Offset of -4.3 mV, then -7.1 mV at level 8, code 0, tt, with no mismatch (trimrange, extracted).
  Cause: the two sides of the comparator were drawn by translation, not as mirror images: dn ran on
  the farther track and beside op, the SR latch's op input sat next to the clock's lower track with
  empty tracks between, and XM12's dn strip faced XM11's clock strap. Fix: dp/dn and op/on swap tracks
  halfway, the latch pairs drawn as mirror images, a vss track between the clock and op: -1.9 mV.
- The extracted slice does not decide within the 2 ns evaluate phase when the overdrive is small:
  12 undecided decisions at tt, 68 at ss_cold in trimrange, hysteresis 0.63 mV at tt and 4.0 mV at
  ss_cold against 0.25 mV. Cause: the same drawn capacitance on dp, dn, op and on slows the discharge
  and the regeneration. Not fixed in the layout; the comparator's sizing has to take the drawn loads.
