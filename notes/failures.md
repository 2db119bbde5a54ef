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

## Threshold error (open: threshold_error and cal_normal)
Post-trim threshold error is 10 to 16 mV at every corner against the 5 mV limit (whole run of
2026-12-25), worst at levels 1 and 15, with the same sign pattern at every sample; the cal/normal
difference is 6.5 to 8.3 mV against its 0.5 mV budget. Cause, from a one-cycle run of the top cell at
tt with the bus at +175 mV (gp, gn, t15, t1 of slice 15 saved): when the tails turn on, the 30 signal
gates on the shared bus draw their channel charge through the 100 ohm source, so the bus common mode
dips by 28 mV (0.65-0.7 ns) and is still 10 mV down when the drain nodes reach 1.3 V; the reference
gates sit on decoupled taps, which dip by 11 mV. The common-mode difference of the two pairs moves
the trip by about 0.76 mV a mV at levels 1 and 15 (above), and cal mode, whose gates sit on the taps,
does not see it. The integral of a dip is the gate charge times the source resistance, so more
capacitance on the bus or the taps does not remove it.
- Attempt 1 (first cut, whole run): 13.4 to 15.1 mV at tt over the three samples.
- Attempt 2 (calibrate at tt, three samples): neutralizing capacitors, an nfet of W = 2 um a side
  from dp to gn and to rp, and from dn to gp and to rn: 11.1 to 13.4 mV, cal/normal 7.0 to 7.3 mV.
  The differential part of the kick shrank; the common-mode part, which dominates, did not. Not kept.
- Next: sample all four gates of a slice on matched switches that open at the clock edge (insel
  followed by a sampling PMOS on gp, gn and the same on rp, rn: 49 MOS), so that the kick stays on
  matched local nodes and the signal and reference pairs see the same common mode in both modes;
  or lower the common-mode sensitivity with a larger pair overdrive.
- calibrate stopped at ss_cold, sample 1 (whole run): a bisection probe fell on a slice's trip point
  and its q was at 0.89 V when read, which the bench took for a failure. A probe on the trip point is
  a metastable decision, not a bench fault. Fix: such an output is taken by vdd/2 and counted
  (unfinished_decisions; convert counts a word with one as a code error).
