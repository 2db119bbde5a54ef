# Ladder layout

![The drawn ladder](ladder_layout.png)

The ladder is drawn by layout/ladder.tcl with the kit's device generators and no router. It holds
exactly the devices of cells/ladder.spice: 48 res_high_po_5p73 units (l = 3.34) in 16 segments of
three, and 15 decoupling NMOS (W 8, L 2, two fingers), one a tap. The cell is 162.5 x 23.9 um
(3,888 um2).

## Resistor row

All units are drawn by one generator call, so they share one orientation and one guard ring. The
row of 26 units (a dummy, eight segments of three, a dummy) is folded once into two rows:

- the lower row holds segments 1 to 8 from vrb at the west end to t8 at the east end,
- the upper row holds segments 9 to 16 running back west, so segment 17 - k stands above segment k,
- t_k and t_(16-k) therefore sit on the same column boundary, which slices k and 16 - k share.

The three units of a segment stand side by side. Their heads are strapped in metal2, and the
current of one segment turns into the next through the strap that joins the six heads of two
neighbouring segments. Odd taps are on the heads that face the other row and even taps on the outer
heads. Each of these taps is taken 1 um from the middle of its strap, on a metal4 line that
carries no current (t_k and t_(16-k) take the two sides of the middle, so their lines can run
north side by side).

The ends and the fold carry the ladder's current (about 0.14 mA at tt), so vrb, vrt and t8 are fed
through via2 and via3 arrays over their whole straps. The fold joins column 8 of both rows through a
metal4 sheet. The first drawing (commit 672de06) fed each end through a single via stack, which
added about 3 ohm in series with the end segments: the bench below gave 0.29 to 0.36 mV at t1 on
it, extracted with wire resistance.

The four dummy units (one at each end of both rows) have all their heads on one metal2 plate that
is tied to the guard ring and to vss. Signoff's LVS drops shorted dummies, so the schematic needs
no dummy and is unchanged.

## Decoupling

The decoupling devices stand in one row above the resistors, each next to its own tap line, with
its gate bars joined to the line in metal2. Their strips and guard rings go to a metal3 vss rail
through the middle of that row, which the dummy plates feed at both ends.

## Pins

Every pin is the end of a metal4 line at the upper (north) edge. The tap pins come in pairs, t_k
and t_(16-k) 2.0 um apart, and the pairs repeat every 18.63 um (three unit pitches). Positions are
the line centres, measured from the cell's west edge.

| pin | x (um) | line width (um) |
|---|---|---|
| vss | 3.64 and 158.89 | 0.8 |
| vrb | 9.85 | 3.0 |
| vrt | 16.06 | 3.0 |
| t1, t15 | 24.375, 26.375 | 0.8 |
| t2, t14 | 43.005, 45.005 | 0.8 |
| t3, t13 | 61.635, 63.635 | 0.8 |
| t4, t12 | 80.265, 82.265 | 0.8 |
| t5, t11 | 98.895, 100.895 | 0.8 |
| t6, t10 | 117.525, 119.525 | 0.8 |
| t7, t9 | 136.155, 138.155 | 0.8 |
| t8 | 146.47 | 0.8 |

The cell is meant to stand beside the slice stack, turned a quarter turn so that its north edge
faces the slices' west edge, where their tap feed-throughs run on metal4. The pairs then follow the
stacking order 1, 15, 2, 14, ..., 8, with t1/t15 and the reference pins at the end of slices 1 and
15. The stack places a pair of slices every 62 um against 18.63 um here, so the array's tap lines
fan out between the two.

## Sign-off

signoff/ladder.toml signs the ladder off on Magic's netlist with wire resistance (parasitics "rc",
made by `make ladder_extracted`). Magic gives the 15 decoupling devices as 30 fingers, which cost
nothing to simulate, so the netlist is not merged.

`signoff run signoff/ladder.toml` at commit 7762ad1 (2026-12-26) gave SIGNOFF PASS:

- DRC: no violation in the kit's KLayout deck (front and back end, off-grid) and none in Magic's
  full rules.
- LVS: 63 devices and 18 ports match.
- Wiring: 237.8 fF and 3,332 resistors.

The row is judged by benches/ladder_levels.sp, which holds vrt and vrb at vcm +- vfs/4 (vfs 0.4 V)
with ideal sources and compares every tap with its fraction k/16 of vrt - vrb. Mismatch is not
simulated in it. Figures from that run, extracted ladder:

| corner | largest tap error (mV) | worst tap | t1 (mV) | t8 (mV) | t15 (mV) | R ladder (ohm) |
|---|---|---|---|---|---|---|
| tt | 0.041 | t7 | 0.020 | 0.022 | 0.001 | 1437.8 |
| ss_cold | 0.037 | t7 | 0.018 | 0.019 | 0.001 | 1598.0 |
| ff_hot | 0.046 | t7 | 0.022 | 0.024 | 0.001 | 1281.2 |

The limit is 0.5 mV. The wiring adds about 40 ohm to the ladder (1437.8 ohm against 1397.0 ohm
for the schematic in `signoff sim signoff/ladder.toml ladder_levels --corner tt --schematic`),
mostly at the resistor heads: Magic's netlist puts about 3 ohm between each head's metal and its
unit. This is the same in every segment, so it moves the taps far less than it moves the ladder's
resistance.
