# Fine trim range

At a 0.2 V full scale the levels sit at (k - 8) * 12.5 mV, so the trim step has to shrink with
them. The active-low pin fineb puts a fixed MOS capacitor Cf on each drain node (dp, dn) of every
slice. Every trim step then shrinks by about Cx/(Cx + Cf), while the untrimmed offset stays what
mismatch makes it. The cell is finecap, one in each slice.

| port | direction | function |
|---|---|---|
| dp, dn | inout | the comparator's drain nodes, each carrying one Cf |
| fineb | in | fine range (Cf on) at 0 V, normal range at vdd. Static, from the logic's output cell (a buf_4 in the routed block) |
| vdd, vss | supply | the slice's own supply, which also carries Cf's charge |

## Circuit

| device | size (W/L um) | function |
|---|---|---|
| XFI1, XFI2 | 0.42/0.15, 0.84/0.15 | local inverter, fineb to fine |
| XFS | 4/0.15, 2 fingers | ties the plate to vss when fine is high |
| XFP | 0.84/0.15 | parks the plate at vdd when fine is low |
| XCFP, XCFN | 2/2 | nfet capacitors, gate on dp (dn), source and drain on the plate |

In the fine range the plate sits at vss and Cf's channel stays inverted while its drain node falls
through phase 1. In the normal range the plate sits at vdd. The gate is then at or below its source
and drain, so no channel forms, and what Cf still puts on the node is gate-to-body depletion and
overlap. The same device sits on dp and on dn and both share one plate, so the pair tracks in bias
and corner.

Cf's capacitance from blk_finecap (schematic, 2026-12-25, one `signoff sim` a corner). Both drain
nodes fall together from vdd to 0.5 V in 0.5 ns through 100 ohm, which is about the slope of
phase 1:

| corner | Cf on at 1.3 V (fF) | Cf on at 1.0 V (fF) | Cf off at 1.3 V (fF) | plate dip on the ramp (mV) |
|---|---|---|---|---|
| tt | 15.76 | 15.44 | 2.94 | 16.1 |
| ss_hot | 15.63 | 15.26 | 2.89 | 21.3 |
| ss_cold | 15.80 | 15.48 | 2.95 | 15.0 |
| ff_hot | 15.70 | 15.36 | 2.93 | 17.1 |
| ff_cold | 15.86 | 15.58 | 2.99 | 12.9 |

Cf depends on bias, about 2% lower at 1.0 V than at 1.3 V, and the same on both nodes. Across the
corners it moves by under 2%.

## Why the charge returns locally

Through phase 1 both drain nodes fall by about 1.1 V in 0.4 ns (one 0.5 mV decision of slice 8 in
the trimrange deck at tt, fine range, run directly with ngspice), so the two Cf of a slice pass
about 35 fC, roughly 90 uA. Had the plate been the fineb line itself, 15 slices would draw over
1 mA through the pin's 1 kohm or a standard-cell driver. The line would then dip by tenths of a
volt (design review R9), Cf would work at part of its value, and a slice that decides early would
pull the plate of one that is still regenerating.

In finecap the charge flows through XFS into the slice's own vss. The fineb line only drives the
gates of one inverter a slice, and fine is static, so no slice disturbs another through it. The
plate itself dips 11 to 17 mV at the end of phase 1 (table below), which the benches take as the
moment the outputs' common mode has fallen to 0.9 vdd and the latch takes over. That dip is common
to the two Cf of a slice, so it scales both by about 1.5% and leaves the trip point where it is.

## Sizing

We held the gate area at 2 um^2 and changed the shape. The runs below are the trimrange deck that
signoff generates at tt (schematic, 2026-12-25), run directly with ngspice with only finecap's
capacitors changed. "Fine" means fineb at 0 V and a 0.2 V full scale, "normal" fineb at vdd and
0.4 V, both set in the generated deck.

| Cf, each side (W/L um, fingers) | normal range (mV) | normal step, level 8 (mV) | fine range (mV) | fine step, level 8 (mV) |
|---|---|---|---|---|
| none | 68.96 | 2.225 | - | - |
| 4/0.5, 4 | 60.18 | 1.943 | 45.06 | 1.455 |
| 2/1, 2 | not run | not run | 45.64 | 1.474 |
| 1/2, 1 (kept) | 62.75 | 2.026 | 46.00 | 1.484 |

- The on-state capacitance follows the area, so the fine step hardly changes with the shape.
- The normal range pays for the off-state capacitance. Most of it is gate-to-body depletion, which
  follows the area. The rest is overlap, which follows the width. The narrow, long device costs
  the normal range 9%, against 13% for the wide, short one.
- At tt the fine step is 7% under its 1.6 mV limit, and at ss_cold, the corner with the smallest
  step, the fine range is 25% over its 30 mV limit. A smaller Cf would move both margins by about
  the same amount and win little normal range, so we kept 2 um^2.
- Drawn wiring on dp and dn will add to Cx. That lowers both steps and both ranges, so the step
  limits gain margin and the range limits lose some.
- The channel of a 2 um device is slow compared with a 0.15 um one, but we estimate its
  distributed time constant at 10 to 15 ps, against a phase 1 of about 0.4 ns.
- XFS at 4 um keeps the plate's dip at 11 to 17 mV (1 to 1.5% of the swing of the drain nodes).

## Results

All figures below are from the schematic with estimated wire loads, one `signoff sim` run a
bench and corner on 2026-12-25 at 15:15 to 15:45 UTC, and decision and decision_fine at tt,
ff_hot and ff_cold from 16:40 to 16:55 UTC. The fine benches are trimrange_fine and
decision_fine, with fineb from 0 V through 1 kohm and the levels at half the corner's full scale.

Fine range, trimrange_fine:

| corner | range (mV) | step, levels 1 / 8 / 15 (mV) | plate dip (mV) | hysteresis (mV) |
|---|---|---|---|---|
| tt | 46.00 | 1.535 / 1.484 / 1.533 | 14.7 | 0 |
| ss_hot | 43.65 | 1.461 / 1.408 / 1.461 | 14.1 | 0 |
| ss_cold | 37.56 | 1.270 / 1.213 / 1.270 | 11.5 | 0 |
| ff_hot | 49.39 | 1.643 / 1.593 / 1.641 | 16.6 | 0 |
| ff_cold | 47.52 | 1.584 / 1.533 / 1.584 | 15.5 | 0 |

Fine range, decision_fine, worst code and sign:

| corner | 5 mV decision (ns) | 0.5 mV decision (ns) | plate dip (mV) |
|---|---|---|---|
| tt | 0.919 | 1.026 | 14.7 |
| ss_hot | 1.243 | 1.397 | 14.0 |
| ss_cold | 1.066 | 1.218 | 11.2 |
| ff_hot | 0.901 | 1.003 | 16.6 |
| ff_cold | 0.702 | 0.777 | 15.5 |

Normal range (fineb at vdd, 0.4 V full scale), trimrange and decision:

| corner | trim range (mV) | step, level 8 (mV) | 5 mV decision (ns) | 0.5 mV decision (ns) |
|---|---|---|---|---|
| tt | 62.75 | 2.026 | 0.793 | 0.903 |
| ss_hot | 59.12 | 1.907 | 1.079 | 1.229 |
| ss_cold | 50.92 | 1.644 | 0.937 | 1.100 |
| ff_hot | 67.44 | 2.175 | 0.781 | 0.879 |
| ff_cold | 65.22 | 2.106 | 0.601 | 0.677 |

Every own fine row is met on the schematic: fine_step 1.484 mV against 1.6 (tt), fine_range
37.56 mV against 30 (ss_cold, the worst corner), fine_decision 1.397 ns against 1.9 (ss_hot). In
the normal range, trim_range holds with 50.92 mV against 40 (ss_cold) and decision_time with
1.079 ns against 1.7 (ss_hot). Without Cf the whole run of the first circuit gave 55.96 mV at
ss_cold and 1.034 ns at ss_hot.

At the crossings of the corners (doc/crossings.md) the fine range reaches 42.25 mV or more. The
level-8 step grows to 1.735 mV at ff, 1.89 V and 100 C, where no step row applies. Its residual of
about 0.87 mV stays well inside the fine range's 2.5 mV threshold budget.

## Not covered yet

- Nothing here is drawn. Cf sits beside the trim units of its node, and the rows on the extracted
  slice still need the layout.
- The fine-range threshold error needs calibrate in the fine range (ff_hot and ff_cold, one sample
  each). Codes found in one range do not hold in the other, so the search has to start again
  whenever fineb changes.
- The fine benches ran without mismatch. Cf's own mismatch between dp and dn adds to the untrimmed
  offset, which the trim then removes.

## On the drawn slice

The figures above are from the schematic with Cf of W 1. On the extracted slice, with the tail
switch widened for the drawn loads (doc/layout.md), the fine step at tt grew to 1.77 mV (whole CI
run of 2026-12-25, 18:24 UTC), over its 1.6 mV row. We doubled Cf to W 2, L 2 on each side, in the
cell and the drawing. Extracted slice, 2026-12-25:

| figure | corner | Cf W 1 (18:24 run) | Cf W 2 | row |
|---|---|---|---|---|
| step at level 8 | tt | 1.769 mV | 1.429 mV (18:59 run) | at most 1.6 |
| range | ss_cold | 45.41 mV | 36.74 mV (`signoff sim`, 18:50) | at least 30 |
| plate dip | tt | 19.0 mV | 30.7 mV (18:59 run) | printed |
| normal-range trim range | ss_cold | 55.96 mV | 52.32 mV (18:59 run) | at least 40 |

The plate's dip grows with Cf, as the same switch XFS carries twice the charge.

## Fine decision at every corner

The fine_decision row was first judged at ss_hot alone. It now runs at every corner, because
ss_cold, where the normal range is slowest at 0.5 mV, might be the worst with Cf too. The runs
below have q on its route to the logic and cal and fineb from the logic's output cells
(doc/benches.md). Deck decision_fine, extracted slice with the clock buffer as a schematic, one
`signoff sim` a corner on 2026-12-26, worst code and sign:

| corner | 5 mV decision (ns) | 0.5 mV decision (ns) | plate dip (mV) | run (UTC) |
|---|---|---|---|---|
| tt | 1.301 | 1.469 | 30.6 | 09:30 to 09:37 |
| ss_hot | 1.677 | 1.9004 | 31.5 | 09:24 to 09:30 |
| ss_cold | 1.557 | 1.8976 | 25.2 | 09:18 to 09:24 |
| ff_hot | 1.272 | 1.426 | 34.1 | 09:42 to 09:48 |
| ff_cold | 1.030 | 1.152 | 30.4 | 09:37 to 09:42 |

fine_decision misses at ss_hot, by 0.45 ps over its 1.9 ns, and holds at ss_cold by 2.4 ps. Before
the route it was 1.787 ns at ss_hot (whole run of 2026-12-25 22:10 UTC). The same deck at ss_hot
with q's route taken out and the 1 fF stubs of the idle slices put back (slices3.inc
without its route lines, 09:52 to 09:59 UTC) gave 1.792 ns, so the route's 31.2 fF costs 0.109 ns
there. The slow corners have almost no margin left.

