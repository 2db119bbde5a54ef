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
