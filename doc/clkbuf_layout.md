# Clock buffer layout

The clock buffer (cells/clkbuf.spice) is two inverters that drive the clock spine ck of the 15
slices. layout/clkbuf.tcl draws it in Magic with the kit's device generators and writes
build/layout/clkbuf.gds (`make clkbuf`, which also extracts it). `make doc/clkbuf_layout.png` draws
the picture below with layout/plot.py.

![clock buffer layout](clkbuf_layout.png)

## Load

We take the load from the extracted slice. benches/slice_clock_load.sp drives the clk pin of one
extracted slice (build/extracted/slice_merged.spice) with 70 ps edges and integrates the current
through the pin over each edge. Inputs and references sit at the common mode, the trim at code
zero, in normal mode. `make clkbuf_load` runs it through benches/clock_load.toml, which adds ss_hot
to the slice's own configuration.

| figure | per slice (fF) | source |
|---|---|---|
| charge on clk / vdd, ss_hot | 82.85 | extracted slice, slice_clock_load, 2026-12-26 |
| the same at tt | 79.87 | extracted slice, slice_clock_load, 2026-12-26 |
| the same on the schematic, ss_hot | 41.5 | schematic slice, slice_clock_load `--schematic`, 2026-12-26 |
| wiring capacitance on clk | 32.1 | sum of the capacitors on clk in the merged netlist (commit 06008c5) |

Of the 32.1 fF of wiring, 12.1 fF goes to vss, 9.2 fF to vdd, 3.0 fF to the tail and 1.6 fF to dp.
The rest of the difference to the schematic is drawn junction area, mostly the gate-charge
dummies' shared source and drain on clk.

The spine is an estimate. A metal4 spine 1 um wide and 470 um long, from the stack's middle both
ways, has 470 um2 at 8.42 aF/um2 and two edges at 36.68 aF/um (the kit's Magic tech file), 38 fF in
all, and we take 40 fF. Each slice's own clk line, 31 um of metal4 from edge to edge, is already in
its 82.85 fF. If the array joins those lines into the spine, the 40 fF is margin.

The load is therefore 15 x 82.85 fF + 40 fF = 1.28 pF at ss_hot. The schematic's comments once
assumed about 540 fF (blk_clkbuf's charge with the schematic slice loads and 60 fF of spine), so
the drawn slices more than double it.

## Sizes

We keep the buffer's original sizes. Every array bench drives the real load, 15 extracted slices
each with its own clk load, through the schematic buffer with these sizes, and the decision rows
were met with the edge it gives. In the CI of 268ab0a (extracted slices, schematic buffer)
decision_time was 1.454 ns against 1.7 ns at ss_hot, decision_small 1.738 ns against 1.9 ns at
ss_cold, and fine_decision 1.853 ns against 1.9 ns at ss_hot. No row of the product asks for a
faster edge.

| device | W (um) | nf | finger (um) |
|---|---|---|---|
| XMN1 | 20 | 4 | 5.0 |
| XMP1 | 44 | 8 | 5.5 |
| XMN2 | 48 | 8 | 6.0 |
| XMP2 | 112 | 16 | 7.0 |

Stage 1 drives stage 2's 160 um of gate, a fan-out of about 2.5.

benches/clkbuf_edge.sp drives the buffer through 50 ohm with 50 ps edges and loads ck with 1.28 pF.
The edge is ck's 10-90% rise or fall time, the slower of the two. The power is the bench's supply
power, of which 1.04 mW at tt charges the load itself.

| stage 1 N/P (um) | stage 2 N/P (um) | rise/fall ss_hot (ps) | rise/fall tt (ps) | power tt (mW) | source |
|---|---|---|---|---|---|
| 20/44 | 48/112 | 162.5/131.7 | 139.0/103.0 | 1.335 | schematic, kept |
| 20/44 | 48/112 | 169.0/138.1 | 144.4/108.1 | 1.409 | extracted, kept |
| 30/80 | 80/240 | 89.1/87.8 | 74.3/68.6 | 1.597 | schematic, not kept |
| 30/80 | 80/240 | 96.1/95.1 | 80.1/74.5 | 1.735 | extracted (drawing of f33cd4d), not kept |
| 40/90 | 90/260 | 81.9/80.0 | 68.5/62.7 | 1.655 | schematic, not kept |
| 48/120 | 112/320 | 70.0/67.1 | 58.3/52.7 | 1.790 | schematic, not kept |

Every row is `signoff sim signoff/clkbuf.toml clkbuf_edge` on 2026-12-26, with `--schematic` where
marked. The larger sizes were set in a working copy of the cell, and 30/80 with 80/240 was drawn
and signed off in commit f33cd4d against a 100 ps edge. They were not kept for two reasons:

- Nothing in the product needs an edge under 100 ps, and the decision rows already hold with the
  original one.
- Power. At tt, 30/80 with 80/240 takes 0.26 mW more than the original sizes on the schematic and
  0.40 mW more once drawn. Added to convert's 3.68 mW at tt (CI of 268ab0a), that is about 3.94 mW
  and 4.08 mW against the 4.0 mW power row.

The drawn original buffer takes 0.07 mW more than its schematic at tt and is about 6.5 ps slower
at ss_hot. These are the bench's differences, not an array run, and the array benches still
instantiate the schematic.

The sign-off row bounds ck's slower edge at ss_hot at 200 ps on the extracted buffer. That keeps
the edge near the one with which the decision rows were met. No array run has been made with a
slower edge.

## Drawing

The cell is one row of PMOS over one row of NMOS, each row in one tap ring: an n-well with its n+
ring for the PMOS and a p+ ring for the NMOS. Stage 1 stands at the left and stage 2 to its right,
with XMN2 centred under XMP2. Each device is one generator cell drawn with guard 0, in the
fingers of the table above, so the rings are the script's own. Each row is as high as its widest
device (XMN2's 6 um and XMP2's 7 um).

- Strips 0, 2, ... are the source and 1, 3, ... the drain. Each strip is taken up by a column of
  via1 to a metal2 strap over one half of the diffusion, the source strap on the rail's side.
- Gate contacts alternate between the ends of the fingers. A metal1 bar joins each end, and a
  metal1 strap at each side of stage 2 (the left side of stage 1) joins the two bars.
- clk joins the stage 1 gate straps in metal2 and leaves on metal3 at the left edge.
- ckb joins stage 1's drain straps in a metal2 riser, then runs in metal2 along the gap between
  the rows, with stubs every 2 um up to XMP2's lower gate bar and down to XMN2's upper one.
- vdd and vss are metal3 rails from edge to edge over the source straps and the ring's outer edge,
  tapped down to the ring every 2 um. vdd is 4.52 um wide and vss 3.98 um.
- ck: both stage 2 drain straps go up to metal3 through via2 over their whole area, and one metal4
  plate, 4.10 um wide over XMN2, joins them through via3 and runs from the bottom edge to the top
  edge.

| port | layer | place |
|---|---|---|
| clk | metal3 | left edge, 0.4 um wide, between the rows |
| ck | metal4 | the whole plate, x 8.53 to 12.63 um, bottom edge to top edge |
| vdd | metal3 | top rail, left edge to right edge |
| vss | metal3 | bottom rail, left edge to right edge |

The cell is 16.10 um by 19.69 um, 317.01 um2 (signoff's clkbuf.area_um2).

## Extraction and sign-off

Magic extracts one device a finger, 36 in all. layout/merge_fingers.py, unchanged, joins them into
the schematic's four devices and keeps every capacitor, which gives
build/extracted/clkbuf_merged.spice. signoff/clkbuf.toml signs off on that netlist (`extracted`
key) at tt, ss_hot and ff_cold, the locked limits file's definitions.

| figure | value | source |
|---|---|---|
| wiring on ck | 44.2 fF (25.8 to vdd, 13.6 to vss, 4.9 to ckb) | extracted, merged netlist |
| wiring on ckb | 35.0 fF | extracted, merged netlist |
| all wiring | 99.6 fF | signoff's pex figure |
| DRC | 0 in Magic's full rules, 0 in the kit's KLayout deck | signoff run |
| LVS | 4 devices and 4 ports match | signoff run |
| ck edge at ss_hot, limit 200 ps | rise 169.0 ps, fall 138.1 ps | extracted, clkbuf_edge |
| ck edge at tt | rise 144.4 ps, fall 108.1 ps | extracted, clkbuf_edge |
| ck edge at ff_cold | rise 122.0 ps, fall 78.7 ps | extracted, clkbuf_edge |
| clk to ck delay at ss_hot | 145.9 ps rising, 155.6 ps falling | extracted, clkbuf_edge |

The DRC, LVS and ss_hot rows are from `signoff run signoff/clkbuf.toml` on 2026-12-26, which ends
SIGNOFF PASS. The tt and ff_cold rows are from `signoff sim signoff/clkbuf.toml clkbuf_edge` on the
same drawing. The extracted wiring adds about 6.5 ps to the schematic's edge at ss_hot. ck's own
44.2 fF, which lies in the fingers' strips and straps, adds 3.5% to the load, and the drawn drain
junctions are larger than the schematic's.
