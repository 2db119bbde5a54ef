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

The load is therefore 15 x 82.85 fF + 40 fF = 1.28 pF at ss_hot. The schematic's comments assumed
about 540 fF (blk_clkbuf's charge with the schematic slice loads and 60 fF of spine), so the drawn
slices more than double it.

## Sizes

benches/clkbuf_edge.sp drives the buffer through 50 ohm with 50 ps edges and loads ck with 1.28 pF.
The edge is ck's 10-90% rise or fall time, the slower of the two. The power is the bench's supply
power, of which 1.04 mW at tt charges the load itself.

| stage 1 N/P (um) | stage 2 N/P (um) | rise/fall ss_hot (ps) | rise/fall tt (ps) | power tt (mW) | source |
|---|---|---|---|---|---|
| 20/44 | 48/112 | 162.5/131.7 | 139.0/103.0 | 1.335 | schematic, before |
| 30/80 | 80/240 | 89.1/87.8 | 74.3/68.6 | 1.597 | schematic, now |
| 30/80 | 80/240 | 96.1/95.1 | 80.1/74.5 | 1.735 | extracted, now |
| 40/90 | 90/260 | 81.9/80.0 | 68.5/62.7 | 1.655 | schematic |
| 48/120 | 112/320 | 70.0/67.1 | 58.3/52.7 | 1.790 | schematic |

All rows are `signoff sim signoff/clkbuf.toml clkbuf_edge` on 2026-12-26, with `--schematic`
where marked. The other sizes were set in a working copy of the cell and not kept.

The old sizes miss the 70 ps aim of their comments at ss_hot by more than twice. We keep the
smallest buffer that meets 100 ps on the extracted layout:

- Stage 2, 80/240 um in 5 um fingers (nf 16 and 48). The 70 ps aim would need about 112/320 um.
- Stage 1, 30/80 um (nf 6 and 16), a fan-out of about 2.9 into stage 2's 320 um of gate.
- Every step up costs supply power. At tt the chosen buffer takes 0.26 mW more than the old one on
  the schematic and 0.40 mW more once drawn. Added to convert's 3.68 mW at tt (CI of 268ab0a),
  that is about 3.94 mW with the schematic and about 4.08 mW with the drawn buffer, against a limit
  of 4.0 mW. This is an estimate from the bench's difference, not an array run.

Note that every array bench instantiates cells/clkbuf.spice, so the new sizes reach calibrate,
convert, noise and the other whole-circuit benches. None of them has been run with it.

## Drawing

The cell is one row of PMOS over one row of NMOS, each row in one tap ring: an n-well with its n+
ring for the PMOS and a p+ ring for the NMOS. Stage 1 stands at the left and stage 2 to its right,
with XMN2 centred under XMP2. Each device is one generator cell of 5 um fingers drawn with guard 0,
so the rings are the script's own.

- Strips 0, 2, ... are the source and 1, 3, ... the drain. Each strip is taken up by a column of
  via1 to a metal2 strap over one half of the diffusion, the source strap on the rail's side.
- Gate contacts alternate between the ends of the fingers. A metal1 bar joins each end, and a
  metal1 strap at each side of stage 2 (the left side of stage 1) joins the two bars.
- clk joins the stage 1 gate straps in metal2 and leaves on metal3 at the left edge.
- ckb joins stage 1's drain straps in a metal2 riser, then runs in metal2 along the gap between
  the rows, with stubs every 2 um up to XMP2's lower gate bar and down to XMN2's upper one.
- vdd and vss are metal3 rails, 3.5 um wide, from edge to edge over the source straps and the
  ring's outer edge, tapped down to the ring every 2 um.
- ck: both stage 2 drain straps go up to metal3 through via2 over their whole area, and one metal4
  plate, 7.94 um wide over XMN2, joins them through via3 and runs from the bottom edge to the top
  edge.

| port | layer | place |
|---|---|---|
| clk | metal3 | left edge, 0.4 um wide, between the rows |
| ck | metal4 | the whole plate, x 18.13 to 26.07 um, bottom edge to top edge |
| vdd | metal3 | top rail, left edge to right edge |
| vss | metal3 | bottom rail, left edge to right edge |

The cell is 35.30 um by 16.69 um, 589.16 um2 (signoff's clkbuf.area_um2).

## Extraction and sign-off

Magic extracts one device a finger, 86 in all. layout/merge_fingers.py, unchanged, joins them into
the schematic's four devices and keeps every capacitor, which gives
build/extracted/clkbuf_merged.spice. signoff/clkbuf.toml signs off on that netlist (`extracted`
key) at tt, ss_hot and ff_cold, the locked limits file's definitions.

| figure | value | source |
|---|---|---|
| wiring on ck | 84.6 fF (53.5 to vdd, 21.1 to vss, 9.9 to ckb) | extracted, merged netlist |
| wiring on ckb | 62.1 fF | extracted, merged netlist |
| all wiring | 196.6 fF | signoff's pex figure |
| DRC | 0 in Magic's full rules, 0 in the kit's KLayout deck | signoff run |
| LVS | 4 devices and 4 ports match | signoff run |
| ck edge at ss_hot, limit 100 ps | rise 96.1 ps, fall 95.1 ps | extracted, clkbuf_edge |
| ck edge at tt | rise 80.1 ps, fall 74.5 ps | extracted, clkbuf_edge |
| ck edge at ff_cold | rise 65.8 ps, fall 56.6 ps | extracted, clkbuf_edge |
| clk to ck delay at ss_hot | 121.5 ps rising, 136.5 ps falling | extracted, clkbuf_edge |

The DRC, LVS and ss_hot rows are from `signoff run signoff/clkbuf.toml` on 2026-12-26, which ends
SIGNOFF PASS. The tt and ff_cold rows are from `signoff sim signoff/clkbuf.toml clkbuf_edge` on the
same drawing. The extracted wiring adds about 7 ps to the schematic's edge at ss_hot, most of it
from ck's own 84.6 fF, which lies in the fingers' strips and straps.
