# Slice layout

The slice (cells/slice.spice, 60 MOS) is drawn by layout/slice.tcl in Magic with the kit's device
generators (`magic::gencell` with the `sky130::*_defaults` parameters) and the kit's tap, well and
via procedures. `make layout` writes build/layout/slice.gds, and `make doc/slice_layout.png` draws
the picture below with layout/plot.py.

![slice layout](slice_layout.png)

## Floorplan

The slice is three rows, each drawn in its own cell and stacked with a routing channel below,
between and above them. The comparator core sits in the middle of row 0, and the two trim rows
stand over its drain pins, centred halfway between the quad's drains and the drain resets. Every
group of devices has its own tap ring.

| row | groups, left to right |
|---|---|
| 0 | insel PMOS in an n-well on gp, the same on gn; n-well on vdd: XMI2, XM13; p+ ring: insel NMOS, dummies, quad, dummies, XM0, XM5, XM7, XMNR, XMNS; n-well on vdd: XM11, XM12, XMPR, XMPS, XM6, XM8, XM9, XM10, SR latch and plate driver PMOS; p+ ring: SR latch and plate driver NMOS |
| 1 | p+ ring: dp half of bits 4, 3, 2, bit 0 of dp, CfP, CfN, bit 0 of dn, dn half of bits 2, 3, 4 |
| 2 | p+ ring: dn half of bits 4, 3, 2, bit 1 of dn, bit 1 of dp, dp half of bits 2, 3, 4 |

The cell is 98.0 um by 31.0 um, 3042 um2 (the bounding box of build/layout/slice.gds, drawing of
2026-12-26). The drawing before it was not a tile and measured 88.4 um by 27.8 um (2453 um2), and
the first drawing, which put all devices in one row, 5621 um2. Row 0 also holds the local cal
buffer (XMB1 to XMB4) beside the insel inverter.

## The slice as a tile

The array stacks 15 slices, so the slice is drawn as a tile whose wiring reaches its edges.

| edge or line | what | layer |
|---|---|---|
| bottom | vss and vdd rails, 0.8 um wide, across the whole tile, strapped up to the supply tracks of channel 0 wherever no column stands | metal3 |
| left | the slice's own bus pins inp and inn, crossing the bus feed-throughs busp and busn | metal3 over metal4 |
| between the insel switches and the quad | the tap feed-throughs tapa and tapb, crossed by the slice's own cp, cn (channel 1) and rp, rn (channel 0) | metal4 over metal3 |
| right | the ten trim pins and q | metal3 |
| bottom to top | the clk, cal and fineb lines, each straight from edge to edge, so that stacked tiles join them | metal4 |

The four feed-throughs have no connection inside the slice and stop 0.2 um short of both edges.
The array cell joins each one to the slice's own pins with a via3 at a crossing, and to the next
tile where it wants the line to continue, so that a bench can still place an offset source between
the bus or a tap and one slice's pins. The extractor ties each feed-through to ground through
1e15 ohm (its `Rfloat` lines), which layout/merge_fingers.py keeps.

The clock's line stands on the axis about which the trim rows and the drain links are mirrored, so
it crosses dp and dn, and every other pair, alike. What is left of the clock's imbalance is local:
the dummies' clock track in channel 1 runs under dp for 11 um, and the core row's devices couple
more into gp. A clock wire over dn balanced the drains and one beside gn balanced the gates, and we
dropped both (below).

## Routing

- A pin reaches its channel by a metal2 stub, a net runs along a channel on a metal3 track, and a
  net with tracks in two channels is joined by a metal4 column.
- Tracks are packed: nets whose pins do not overlap share a track. A track may pass over the
  devices of the row below, so the drain tracks lie just above the core's pins. The script checks
  every stub against every other one for metal2 spacing and stops on a clash.
- In channels 0 and 1 the pairs dp/dn, op/on, gp/gn and rp/rn run on equally long tracks two
  tracks apart, with a free track below, between and above them.
- Above row 0 a supply runs only in short local tracks, each with its own column down to its track
  in channel 0, which is strapped to its rail at the bottom edge.
- XM5/XM7 and XM6/XM8 join each gate to the other side's drain inside the row (metal2 over the gate
  bars), so op and on have tracks in channel 1 only. XMNR, XMNS, XMPR and XMPS are drawn upside
  down, so r and s stay in channel 0.
- In each half trim row the fingers of one bank share a top and a bottom gate bar with one pin,
  and each trim device joins its strips in metal2 over its diffusion and leaves with one stub.

## Matching

- The input quad XM1-XM4 is one diffusion of eight 2 um fingers in the order gp rn gn rp rp gn rn
  gp, so all four share one centroid. The gate-charge dummies are split and mirrored about it
  (gp gn, rp rn | quad | rn rp, gn gp). Their widths are `w_dummy_sig` and `w_dummy_ref`.
- Bits 2 to 4 are drawn in halves, and the halves form a cross-coupled pair of rows: dp's halves
  lower left and upper right, dn's lower right and upper left. Each bit of dp thus has its dn twin
  at the same centroid. Bits 0 and 1 and Cf are single devices, mirrored about the centre of their
  row, so each pair shares its row and its distance from the centre.
- The latch pairs (XM5/XM7, XM6/XM8, XM9/XM10, XM11/XM12, XMNR/XMNS, XMPR/XMPS) are drawn as mirror
  images with their gate straps to the middle.

## Sizes changed for the drawing

| device | schematic before | now | reason |
|---|---|---|---|
| XC1-XC4 of both trim banks | units of W 0.42, one a finger (nf = 2^b) | units of W 0.52, two a finger of 1.04 | half the gate ends, contacts and bar length a unit, and the range at ss_cold against the drawn wiring |
| XC0 of both trim banks | W 0.42 | W 0.52 | the same unit |
| XM11, XM12 | W 4, nf 1 | W 4, nf 2 | shared drain strip: half the drain junction on dp and dn, and no taller than the quad |
| XCFP, XCFN | L 0.5, W 4, nf 4 | L 2, W 1, nf 1 | the fine-range cell's present Cf |
| XMPR, XMPS | W 1.26 | W 2 | r's rise, and so q's fall into its 31 fF route (2026-12-26) |
| XMNQ1 | W 2, nf 2 | W 4, nf 2 | q's fall into its route, the slow edge of the 0.5 mV decisions |
| XMNB1 | W 1.2 | W 2 | the same stage of q's rise |
| XM5, XM7 | W 2 | W 3 | regeneration with q's route: hysteresis 0.22 against 0.28 mV at ss_cold |

Extracted on its own, the lower trim row loaded dp with 7.3 fF with fingers of 0.42 (bar, bit 0 and
Cf, 2026-12-25) and 5.3 fF with fingers of two 0.42 units. With that drawing trimrange gave 36.0 mV
of range at ss_cold, and a unit of W 0.48 gave 39.2 mV, W 0.50 40.0 mV and W 0.52 41.2 mV
(trimrange, ss_cold, extracted, 2026-12-25). We keep W 0.52 for a little margin. Each step of the
unit adds to the drain node, and the 5 mV decision at ss_hot took 1.78 ns with W 0.42, 1.82 ns with
W 0.50 and 1.83 ns with W 0.52.

## Devices and capacitance

Magic extracts one device a finger: 108 devices. layout/merge_fingers.py joins equal parallel
fingers into one device with nf fingers and summed width and junctions, which gives the 60 devices
of the schematic, and copies all 372 capacitors unchanged. The slice is signed off on
build/extracted/slice_merged.spice (`extracted` key).

layout/couplings.py reads the wiring capacitance of the drain, output and gate nodes, and what the
clk, cal and fineb lines and the switch gates' lines (cali, calb) couple into dp, dn and the four
gates. Fixed nets are all but the drain and output nodes and the tail, which move while the latch
decides. The tile is from `make couplings` on the drawing of 2026-12-26, 11:22 UTC (commit 268ab0a); the drawing
before it from the same script on its merged netlist (commit 1c9bba4, rebuilt 2026-12-26):

| figure | target | tile (fF) | drawing before (fF) |
|---|---|---|---|
| dp, dn total | | 21.61, 21.47 | 21.44, 21.73 |
| dp, dn to fixed nets | at most 6 | 16.61, 16.20 | 16.54, 16.63 |
| dp to dn | at most 2 | 2.50 | 2.44 |
| op, on total | | 10.77, 10.73 | 9.91, 10.10 |
| op to on | | 3.96 | 3.59 |
| gp, gn, rp, rn total | | 31.48, 36.15, 4.56, 4.96 | 29.66, 33.61, 4.15, 4.58 |
| clk to dp, dn | equal | 1.558, 0.514 | 1.203, 0.278 |
| clk to gp, gn | equal | 0.563, 0.253 | 0.639, 0.348 |
| clk to rp, rn | equal | 0.193, 0.194 | 0.288, 0.284 |
| cal to gp, gn | | 0.272, 0.250 | 2.808, 4.347 |
| cali to gp, gn | | 3.006, 4.827 | (no cali) |
| calb to gp, gn | | 2.450, 2.586 | 2.450, 2.588 |
| fineb to dp, dn, gp, gn, rp, rn | | 0 | 0 |

The clock's straight line adds 0.35 fF to dp and 0.24 fF to dn, and couples alike into rp and rn.
The cal pin reaches only the local buffer, and the switch gates' own line cali, which is static in
both modes, couples 1.8 fF more into gn than into gp, as cal did before. gp carries 4.7 fF less
than gn in all, most of it from the insel tracks of channel 1. op and on gained 0.7 fF from the
wider SR latch inputs and latch NMOS.

Two clock wires were drawn and dropped. A wire over dn, as long as the dummies' track under dp,
balanced the drains (1.987 against 1.975 fF) at the cost of 0.8 fF more on dn, which slowed the
latch: with q's route it left the hysteresis at ss_cold at 0.28 mV (row: 0.25), and 0.22 mV without
it, with the latch NMOS at W 3 (trimrange, ss_cold, 2026-12-26, 11:14 to 11:20 UTC). The drain
imbalance is a fixed offset that the trim takes out. A 3 um wire beside gn balanced the gates
(0.561 against 0.555 fF) and made the cal/normal difference worse. calibrate at tt without
mismatch (extracted slice, 2026-12-26, 09:15 to 09:38 UTC) gave these worst cal/normal differences
and threshold errors, each with both dummies at 1.30 um a finger and the latch NMOS at W 2:

| drawing | cal/normal worst (mV) | levels (mV) | threshold error (mV) |
|---|---|---|---|
| drawing before, insel with the local cal buffer | 2.00 | 0.75 to 2.00 | 3.34 |
| tile, old insel, both clock wires | 3.25 | 1.50 to 3.25 | 3.78 |
| tile, both clock wires | 3.50 | 2.25 to 3.50 | 4.34 |
| tile, drain clock wire only | 2.25 | 1.25 to 2.25 | 3.34 |
| tile, no clock wire | 2.00 | 1.00 to 2.00 | 4.03 |

The clock's 0.3 fF more into gp had been offsetting part of the cal/normal difference, as its 0.9 fF
more into dp had been offsetting a code-zero offset.

The two trim rows, extracted on their own, put 9.6 fF on each of dp and dn (gate ends, contacts,
bars and Cf of 23 fingers a side), so the 6 fF target cannot be met with kit fingers alone. The
rest lies in the core row's devices, channel 1 and the two columns that bring the upper trim row
down.

While the drain clock wire was drawn, the code-zero offsets at tt moved from -1.2, -0.7, -0.6 mV
(levels 1, 8, 15, trimrange on the drawing before, rebuilt, 2026-12-26) to -8.7, -7.8, -8.3 mV
(trimrange, tt, the tile with that wire, 2026-12-26): the clock's 0.93 fF more on dp had been
cancelling a systematic offset of the rest of the drawing. The final drawing's offsets were not
read separately; calibration trims them, and its range at tt is 61.5 mV (CI of 268ab0a).

## Sign-off state

`signoff run signoff/slice.toml` of 2026-12-25, 17:26 UTC passes: drc (Magic and the kit's KLayout
deck), lvs, pex, the slice's own row and the planted fault fault_layout (the rn dummy finger drawn
on rp), which lvs catches. At tt trimrange gives range 50.10 mV (row: at least 40), step 1.92, 1.64,
1.84 mV at levels 1, 8, 15, hysteresis 0, offsets -14.3, -11.7, -13.1 mV at code 0 and no
undecided decision. The array benches below ran on the same extracted slice (merged netlist, the
clock buffer and ladder as schematics), one corner each, 2026-12-25:

| bench, corner | figure | now | first drawing | row |
|---|---|---|---|---|
| trimrange, ss_cold | range_mv | 41.19 | 27.4 | at least 40 |
| | step at levels 1, 8, 15 (mV) | 1.65, 1.35, 1.56 | 0.98 at level 8 | |
| | hyst_mv | 1.13 | 4.0 | at most 0.25 |
| | offset at levels 1, 8, 15, code 0 (mV) | -14.0, -10.7, -12.3 | | |
| | undecided decisions | 13 | 68 | |
| trimrange, ss_hot | range_mv | 47.29 | | at least 40 |
| | hyst_mv | 2.16 | | at most 0.25 |
| | offset at levels 1, 8, 15, code 0 (mV) | -14.0, -11.2, -12.8 | | |
| | undecided decisions | 38 | | |
| decision, ss_hot | tdec_ns (5 mV) | 1.83 | no decision | at most 1.7 |
| | tdec_small_ns (0.5 mV) | not finished (10 printed) | no decision | at most 1.9 |
| | late decisions | 18 of 36 | 36 | |
| decision, ss_cold | tdec_ns, tdec_small_ns | 1.68, not finished | | at most 1.7, 1.9 |
| | late decisions | 9 of 36 | | |
| decision, tt | tdec_ns, tdec_small_ns | 1.37, 1.57 | 1.69, not finished | at most 1.7, 1.9 |
| | late decisions | 0 | 9 | |

The table above is the redrawn slice with the first-circuit tail switch (W 0.84). Every 0.5 mV
decision that failed came right after one of the other sign and stayed on the old side: with op
and on still high at the read, the SR latch keeps its last q, so a late decision reads as
hysteresis. The latch was too slow with the drawn loads on dp, dn, op and on (op and on carry 9.6
and 9.9 fF, 3.5 fF of it between them).

## Tail switch for the drawn loads

We widened the tail switch XM0 from 0.84 to 1.26 um in the cell and the drawing alike. More
current shortens phase 1 against the larger drawn Cx and raises I_x/gm_s, so the step grows with
it. Scratch copies of the project, extracted slice, `signoff sim ... decision trimrange`,
2026-12-25, 17:38 to 17:48 UTC:

| corner | figure | tail 0.84 | tail 1.26 | tail 1.26, latch NMOS W 3 | row |
|---|---|---|---|---|---|
| ss_hot | tdec_ns, tdec_small_ns | 1.83, not finished | 1.495, 1.722 | 1.491, 1.707 | at most 1.7, 1.9 |
| ss_hot | range_mv, hyst_mv | 47.29, 2.16 | 58.54, 0.0625 | 57.25, 0.031 | at least 40, at most 0.25 |
| ss_cold | tdec_ns, tdec_small_ns | 1.68, not finished | 1.389, 1.761 | not run | at most 1.7, 1.9 |
| ss_cold | range_mv, hyst_mv | 41.19, 1.13 | 49.63, 0.25 | not run | at least 40, at most 0.25 |

The wider latch NMOS bought 0.015 ns, so we kept W 2. Hysteresis at ss_cold sits at its limit.

## Gate-charge dummies on the drawn slice

`make refit` draws and extracts three pairs of dummy finger widths in scratch copies under
build/refit, runs calibrate at tt without mismatch on each (`--samples 0`), and fits each level's
cal/normal difference as a plane in the two widths. The first runs also showed that the clock's
coupling into gp jumped from 0.51 to 1.37 fF (gn 0.35 fF) with small changes of the row: the tail
switch, whose gate is clk, stood next to the gp finger of the right-hand dummy. It now stands past
the latch NMOS, and clk couples 0.51 fF into gp and 0.30 fF into gn. Runs of 2026-12-25, extracted
slice, tt, no mismatch:

| tail, placement | signal, reference finger (um) | worst cal/normal (mV) | levels 1 and 15 (mV) |
|---|---|---|---|
| 0.84, beside the dummies | 0.85, 1.05 (the schematic's fit) | 8.00 | 1.75, 7.50 |
| 0.84, beside the dummies | 0.75, 1.05 | 4.00 | -1.50, 4.00 |
| 1.26, beside the dummies | 0.70, 0.95 | 3.00 | 0.00, 3.00 |
| 1.26, past the latch | 0.85, 1.05 | 3.75 | -1.00, 3.75 |
| 1.26, past the latch | 0.75, 1.05 | 4.25 | -1.75, 4.25 |
| 1.68, past the latch | 0.85, 1.05 | 3.00 | -0.25, 3.00 |
| 1.68, past the latch | 1.00, 1.05 | 2.50 | 0.25, 2.25 |
| 1.68, past the latch | 1.00, 1.20 | 2.75 | -0.25, 2.75 |
| 1.68, past the latch | 1.30, 1.30 (the fit's pick from the three above) | 1.50 | 1.25, 1.00 |
| 1.68, past the latch | 1.15, 1.20 | 1.50 | 0.75, 1.50 |

We kept 1.30 um for both. The cal/normal own row (0.5 mV) is still not met on the drawn slice.

On the tile (`make refit` at tt, 2026-12-26, 09:39 to 09:54 UTC, with the drain clock wire and the
latch NMOS at W 2) the three points gave:

| signal, reference finger (um) | worst cal/normal (mV) | level 1, level 8, level 15 (mV) |
|---|---|---|
| 1.30, 1.30 | 2.25 | 1.50, 1.50, 2.25 |
| 1.15, 1.30 | 3.00 | 1.00, 1.50, 3.00 |
| 1.30, 1.15 | 3.25 | 2.00, 1.75, 1.50 |

The plane fit picks 1.30 um for both again (predicted worst 2.25 mV), and no point of a grid up to
2.5 um does better, as the end levels tilt in opposite ways with the two widths while the middle
holds about 1.5 mV. The difference left is common to all levels, which a pair of dummy widths does
not move. The final drawing drops the drain clock wire and widens the latch NMOS; its cal/normal
figures are those of the CI run, and the refit was not run again on it.

## Clock spur over gp

On the final tile the slice converted 1 to 2 mV above the threshold that cal mode trims, at every
level (cal/normal +1.00 to +2.00 mV at tt), and the fine range, whose levels are half as far apart,
missed its 2.5 mV threshold-error row at ff_cold (CI of 268ab0a). In cal mode gp and gn sit on the
taps, in normal mode on the bus, so a kick into one gate of the pair at the clock's edge settles
differently in the two modes. We added ideal capacitors to the extracted tile to find a knob
(calibrate or calibrate_fine, no mismatch, 2026-12-26, 14:39 to 14:57 UTC):

| change to the extracted tile | corner, range | cal/normal over the levels (mV) | threshold error (mV) |
|---|---|---|---|
| none | tt | +1.00 to +2.00 | 4.28 |
| cali into gn 4.83 fF cut to gp's 3.01 fF | tt | +1.00 to +2.00 | 4.28 |
| 0.3 fF from clk to gp | tt | -0.25 to +1.00 | 2.72 |
| 0.6 fF from clk to gp | tt | -2.00 to 0.00 | 1.46 |
| none | ff_cold, fine | +1.50 to +2.00 | 2.59 |
| 0.6 fF from clk to gp | ff_cold, fine | -1.50 to -0.50 | 1.38 |

cali's wiring does not matter here: the benches' supplies are ideal, so cali is a quiet node. The
clock's coupling into gp moves the difference by about -4 mV a fF at both corners and in both
ranges. The drawing takes it as a metal4 spur of the clock line, 1.2 um wide and 5.6 um long, that
runs left over gp's track in channel 0 and ends short of the next column (`clk_spur` in
layout/slice.tcl; the script stops if the spur would meet another metal4 column or a
feed-through). A 0.34 um spur of 5 um added 0.19 fF into gp and 0.03 fF into gn; the 1.2 um spur,
which overhangs gp's track towards the row and not towards gn, adds 0.39 and 0.06 fF. Couplings on
the final tile (layout/couplings.py):

| from clk into | dp | dn | gp | gn | rp | rn |
|---|---|---|---|---|---|---|
| without the spur (fF) | 1.558 | 0.514 | 0.563 | 0.253 | 0.193 | 0.194 |
| with the spur (fF) | 1.596 | 0.523 | 0.949 | 0.309 | 0.209 | 0.220 |

The extracted tile with the spur, no mismatch, calibrate and calibrate_fine on 2026-12-26 (14:59 to
15:35 UTC; KLU for the ff and ss_hot runs):

| corner, range | cal/normal over the levels (mV) | threshold error (mV) |
|---|---|---|
| tt | -0.50 to +1.00 | 1.53 |
| ss_cold | -0.50 to +1.25 | 2.43 |
| ss_hot | -0.25 to +0.75 | 2.11 |
| ff_cold | -1.00 to +1.50 | 1.86 |
| ff_hot | -0.75 to +1.00 | 1.60 |
| ff_cold, fine, samples 1 and 2 | -0.25 to +0.50 | 1.06, 0.94 |
| ff_hot, fine, samples 1 and 2 | -0.25 to +0.25 | 1.15, 1.01 |

What is left of the cal/normal difference changes sign along the levels, which a pair of dummy
widths or the spur does not take out, and it still misses the 0.5 mV budget in the main range.
The dummies were not re-fitted with the spur.
