# Slice layout

The slice (cells/slice.spice, 56 MOS) is drawn by layout/slice.tcl in Magic with the kit's device
generators (`magic::gencell` with the `sky130::*_defaults` parameters) and the kit's tap, well and
via procedures. `make layout` writes build/layout/slice.gds, and `make doc/slice_layout.png` draws
the picture below with layout/plot.py.

![slice layout](slice_layout.png)

## Floorplan

All devices sit in one row, diffusion centred on y = 0, between two routing channels of metal3
tracks at a 0.7 um pitch. Strips reach the upper channel and gates the lower one through metal2
stubs; the trim and Cf devices are drawn upside down, so their gates (dp, dn) join the drains in
the upper channel. A net with pins in both channels is joined by one metal4 column over the row.
Every group of devices has its own tap ring.

| group, left to right | ring | devices |
|---|---|---|
| insel PMOS, signal side | n-well on gp | XMP1, XMP2 |
| insel PMOS, other side | n-well on gn | XMP3, XMP4 |
| insel NMOS, input quad, dummies, tail | p+ on vss | XMI1, XMN1-XMN4, XD1-XD4, XM1-XM4, XM0 |
| tail reset, cal inverter | n-well on vdd | XM13, XMI2 |
| trim banks, Cf, latch NMOS, output inverters | p+ on vss | both trimbanks, XCFP, XCFN, XMNR, XMNS, XM5, XM7 |
| comparator and latch PMOS, plate driver | n-well on vdd | XM6, XM8-XM12, SR latch PMOS, XFI2, XFP |
| SR latch and plate driver NMOS | p+ on vss | XMNQ1, XMNQ2, XMNB1, XMNB2, XFI1, XFS |

The cell is 146.1 um by 38.5 um, 5621 um2 (signoff figure slice.area_um2).

## Matching

- The input quad XM1-XM4 is one diffusion of eight 2 um fingers in the order gp rn gn rp rp gn rn
  gp. Every device has its two fingers mirrored about the centre, so all four share one centroid,
  and dp and dn each take two inner drain strips between tail strips.
- The gate-charge dummies are split: one finger of each on either side of the quad, mirrored
  (gp gn, rp rn | quad | rn rp, gn gp). Their widths are the parameters `w_dummy_sig` and
  `w_dummy_ref` at the top of the script.
- Trim bits 1 to 4 and Cf are drawn in halves, in the order CfP CfN 4P 4N 3P 3N 2P 2N 1P 1N, then
  bit 0 (P, N), then the same in reverse. Each dp unit has its dn twin at the same centroid.
- The latch pairs (XM5/XM7, XMNR/XMNS, XM11/XM12, XM9/XM10, XM6/XM8, XMPR/XMPS) are drawn as
  mirror images with their gate straps to the middle.
- dp and dn swap tracks at the centre of the trim row, and op and on between the NMOS and PMOS
  groups, so that each side of a pair runs the same length beside the same neighbours.
- The gate routes gp, gn, rp, rn run next to the row in the lower channel. The clock's lower track
  starts right of the dummies and its upper track serves only the dummies' strips.

## Devices and capacitance

Magic extracts one device a finger: 138 devices. layout/merge_fingers.py joins equal parallel
fingers into one device with nf fingers and summed width and junctions, which gives the 56 devices
of the schematic, and copies all 251 capacitors unchanged (403.5 fF in both netlists). The slice
is signed off on build/extracted/slice_merged.spice (`extracted` key).

layout/couplings.py reads the wiring capacitance of the drain and gate nodes. Both netlists give
the same figures, from the extraction of 2026-12-25 at 15:53 UTC (`make couplings`):

| node | wiring total (fF) | clk to the node (fF) |
|---|---|---|
| dp | 34.99 | - |
| dn | 33.95 | - |
| gp | 34.49 | 0.300 |
| gn | 36.01 | 0.310 |
| rp | 4.78 | 0.170 |
| rn | 4.58 | 0.164 |

The totals include the coupling between the two drain nodes (10.7 fF), which does not move the
trip point, and the gp and gn n-well junctions. The part of dp and dn that goes to fixed nets
(vss, vdd, the trim pins, the plate) is 18.8 and 18.4 fF, against 2.5 fF of estimated wire load
that the schematic carried. The clock couples 0.13 fF more into each signal gate than into each
reference gate, so the dummy widths should be re-fitted on the extracted slice.

## Sign-off state

`signoff run signoff/slice.toml` of 2026-12-25, 15:51 UTC: drc passes (Magic and the kit's
KLayout deck), lvs matches, pex passes, and the planted fault fault_layout (the rn dummy finger
drawn on rp) is caught by lvs. The trim range row fails on the extracted slice:

| figure, trimrange at tt, extracted | value |
|---|---|
| range_mv (row: at least 40) | 37.44 |
| step at levels 1, 8, 15 (mV) | 1.39, 1.21, 1.37 |
| offset at levels 1, 8, 15, code 0 (mV) | -2.78, -1.91, -1.91 |
| hysteresis (mV) | 0.63 |
| undecided decisions | 12 |

The step at level 8 is half the 2.57 mV of the schematic. The drain node's fixed wiring (about
19 fF) and the heavier outputs roughly double the capacitance that the trim units work against,
so the trim bank needs about twice its unit capacitance to keep its step and range, or the slice
needs a far more compact drawing of its drain nodes. Before the two sides were balanced the same
bench gave -7.1 mV of offset at level 8 from the layout alone.

The array benches of signoff/humslice.toml simulate the same extracted slice (merged netlist, the
clock buffer and ladder as schematics), one corner each, 2026-12-25 (`signoff sim`):

| bench, corner | figures on the extracted slice | on the schematic, as the README gives them |
|---|---|---|
| trimrange, ss_cold | range 27.4 mV, step at level 8 0.98 mV, hysteresis 4.0 mV, 68 undecided | range 55.96 mV |
| decision, tt | 5 mV decision 1.69 ns, 0.5 mV decision unfinished, 9 late | - |
| decision, ss_hot | no decision finished, 36 late | 1.03 ns, 0.5 mV in 1.18 ns |
| convert, tt | 0 code errors, power 3.57 mW, aperture 0.155 ns | 0 errors, 1.87 mW |
| calibrate, tt, 3 samples | threshold error 2.4 to 3.4 mV, cal/normal 1.25 to 2 mV, 66 to 74 unfinished decisions | - |
| calibrate, ss_cold, 3 samples | threshold error 16 mV, cal/normal 8.25 to 10.75 mV, 296 to 361 unfinished decisions | - |

The comparator was sized for 2.5 fF of wire on each drain node and 1.5 fF on each output. With the
drawn loads it decides too slowly at the slow corners, and power nearly doubles. Calibrate and
convert at the other corners have not been run on the extracted slice.

On Magic's own netlist (138 devices, `signoff sim signoff/slice.toml trimrange -D merged=`) trimrange
at tt gives the same range (37.44 mV) and step (1.21 mV at level 8) as the merged one, offsets of
-2.47, -1.66, -1.66 mV against -2.78, -1.91, -1.91 mV, and 23 undecided decisions against 12. At
ss_cold the same bench gives range 28.4 mV, step at level 8 0.95 mV, hysteresis 4.0 mV and 47
undecided decisions, against 27.4 mV, 0.98 mV, 4.0 mV and 68 on the merged netlist. With that many
undecided decisions the bisection's offsets (-6.2 mV unmerged, +9.3 mV merged, level 8) carry no
weight at ss_cold.
