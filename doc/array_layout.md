# Array layout

The macro (humslice_array) is drawn by layout/array.tcl in Magic. It reads the three drawn leaves
from their GDS (slice, ladder, clkbuf), places them as subcells and joins them with straight
metal3 and metal4 lines, without a router. The only devices drawn in the array cell itself are
the bus decoupling NMOS, the two common-mode sense resistors and cmo's decoupling device, all from
the kit's generators. `make array` writes build/layout/array.gds and the LVS schematic
build/layout/array.spice.

## Floorplan

The 15 slices stand in one column, from bottom to top in the order 1, 15, 2, 14, 3, 13, 4, 12, 5,
11, 6, 10, 7, 9, 8, so slices k and 16 - k are neighbours and share their two tap lines. Every
tile has a routing channel 2.4 um high below it, which gives a pitch of 33.44 um. The channel
below the eighth tile (slice 12) is 21.69 um high and holds the clock buffer, so the buffer and
the bus feed sit at the stack's middle.

From west to east:

| x (um) | what |
|---|---|
| -52.3 to -28.4 | ladder, turned so that its north edge faces east (t1/t15 lowest); below it the cmo block |
| -27.6 to -14.8 | tap fan-out: one metal4 column a tap line, 1.6 um pitch |
| -14.5 to -8.7 | bus decoupling NMOS, two a slice beside their tile |
| -7.6 to -6.4 | avdd strap, metal4 |
| -5.8 to -4.6 | avss strap, metal4 |
| -3.8 to 94.2 | the slice tiles, with the clock buffer at x 40.7 to 56.8 in the middle channel |

The macro, guard ring included, is 149.9 x 524.5 um, 78,639 um2 (signoff's array.area_um2). The
stack alone is 98.0 x 520.9 um.

## Wiring

- Bus: the tiles' busp and busn feed-throughs are joined across every channel into two metal4
  lines. Each slice's inp and inn pins meet them with a via3. The ports inp and inn enter on
  metal3 in the middle channel and land on the lines there.
- Taps: within a pair the tapa and tapb feed-throughs are joined across the channel between the
  two tiles. Slice k (k < 8) takes t_k on tapa (cp, rp) and t_(16-k) on tapb (cn, rn), and slice
  16 - k the other way round. Slice 8 takes t8 on tapa for all four pins. Each ladder pin runs east
  on metal4 to its own column, along it to the channel below its pair, and along that channel on
  metal3 to its feed-through. Falling lines take columns nearer the ladder the lower their pin
  lies, and rising lines the higher it lies, so no line crosses another on the same metal.
- Clock: the clock buffer's ck plate stands on the clk line. The tiles' clk lines are joined
  across every channel, so ck is one metal4 line of 0.34 um from the bottom tile to the top tile,
  driven from the middle both ways. The port clk enters on metal3 in the middle channel.
- cal and fineb: the tiles' lines are joined across every channel and reach the bottom edge,
  where their ports are.
- Supply: every tile's vdd and vss rails run west on metal3 to the avdd and avss straps. The
  buffer's vss rail and a strip of its vdd rail reach the straps the same way.
- Decoupling: each bus line's NMOS (W 8, L 2, two fingers) stands level with its own slice, gate
  to the feed-through on metal3, strips and ring to avss.
- cmo: the two res_high_po_0p35 resistors (20-finger snakes whose finger length makes Magic's extracted l about 500 um) and
  cmo's NMOS sit below the ladder. Their inp and inn ends go to the bus lines level with the second
  and third tiles (slices 15 and 2), and their cmo ends and the NMOS gate share a metal4 line, which is the cmo port.
- Guard ring: one p+ ring on avss around the macro, tapped up to the avss strap at the bottom.

## Ports

| port | layer | place |
|---|---|---|
| inp, inn, clk | metal3 | west ends of their lines in the middle channel, x -28.1, y 246.4, 247.4 and 244.4 um |
| cal, fineb | metal4 | bottom edge, x 22.35 and 84.39 um |
| vrt, vrb | metal4 | the ladder's own pins at its east edge |
| cmo | metal4 | lower end of the cmo line, below the ladder |
| tpb<k>_4..0, tnb<k>_4..0, q<k> | metal3 | east edge, x 94.2 um, on slice k's own pins |
| avdd, avss | metal4 | lower ends of the straps |

## Checks

signoff/array.toml holds the macro for drc and lvs only. Its schematic is humslice_array with each
slice's bus and tap ports joined as the drawing joins them and the estimated wire capacitors left
out, written by layout/array_schematic.py from cells/humslice.spice.

`signoff run signoff/array.toml --only drc,lvs` on commit 1c3dc4d (2026-12-26) gave:

- DRC: no violation in the kit's KLayout deck or in Magic's full rules. The script's own count
  (`ARRAY_DRC=1`, `drc check; drc catchup; drc list count total`) is 0 as well.
- LVS: 1000 devices and 175 ports match (the flattened layout against the joined schematic).

## Not yet drawn or checked

- The macro has no extraction of its own wiring yet: no pex row, no resistance extraction, no
  figures for the spread of ck's edge or the bus delay, and no script that gives each slice's bus
  and tap pins their own node for the benches.
- No LEF. The ports inp, inn and clk lie at the ladder's east edge inside the macro, because the
  ladder stands west of them; a later drawing should bring them to an edge.
- The ck spine is the tiles' own 0.34 um clk line. A wider spine (about 1 um was assumed in the
  clock estimates) needs a wider clk line in the slice tile.
- The tap lines' vertical runs range from about 24 um (t5, t11) to 190 um (t1, t15) in this
  drawing, and their capacitance has not been read.
- The middle channel's height was set by the clock buffer, so the middle tile pitch differs from
  the others. No density fill, antenna check or row on the macro.
