# humslice design notes

These notes hold the derivations and sizing runs behind the cells. Figures are from the schematic
(transistors with junction areas and estimated wire loads) unless a line says otherwise. "Sizing
run" means a `signoff sim` of a block bench or a variant of it at the corner named, made while the
cell was designed; "run 3" is the whole `signoff run signoff/humslice.toml` of 2026-12-25, 12:10 UTC.

## Comparator

The comparator is a four-input current-controlled dynamic latch (18 MOS, `comparator gp gn rp rn
clk dp dn op on vdd vss`). With clk high the tail conducts and the four input devices discharge the
drain nodes dp and dn. Each drain node carries the current I_x of one signal and one reference
device, and only the signal device carries signal. When dp and dn have fallen by about a threshold
the latch NMOS (sources on dp, dn) turn on and the cross-coupled inverters regenerate. With clk low
op, on, dp, dn and the tail are pulled to vdd.

Trim law for four inputs (design review DR1):

    dV = (I_x / gm_s) (1 + delta^2 / Vov^2) (dC / Cx)

Figures from benches/blocks/comparator.sp with two trim banks, at tt unless named:

- I_x/gm_s = 0.229 V (ss_cold 0.197, ff_hot 0.251) with I_x = 115 uA at v(dp) = 1.5 V, level 8.
- Drain-node capacitance 20.8 fF at code 0 and 30.9 fF with a bank at 31 (I_x over the slope of
  v(dp) at 1.5 V), so one trim unit adds 0.324 fF.
- Step at level 8 is 2.56 to 2.58 mV, so Cx in the law is 0.229 V x 0.324 fF / 2.57 mV = 29 fF:
  the drain node plus about 8 fF of the output node, which the same current discharges through the
  latch NMOS.
- Step at levels 1 and 15 is 2.92 and 2.94 mV. The law with Vov = I_x/gm_s gives
  2.56 x (1 + 0.0875^2/0.229^2) = 2.94 mV.
- kT/Cx on each drain node is 0.45 mV rms at 20.8 fF and 300 K (not input-referred).

The trim unit is the kit's smallest nfet_01v8 finger, so the step is set by Cx and I_x/gm_s rather
than by the unit. The drawn slice carries more wire on the drain nodes, and there the unit is W 0.52
(doc/layout.md). The input width and the drain-node devices set Cx, and the tail sets I_x/gm_s.

Sizing notes:

- Tail switch W = 1.68. It is in triode when on and limits the current. On the schematic W = 0.84
  gave the 2.56 to 2.58 mV step of the figures above and a 5 mV decision in 1.03 ns at ss_hot
  (decision, run 3). The drawn slice carries about twice the schematic's estimated wire on dp, dn, op
  and on, and there W = 0.84 left 0.5 mV decisions unfinished at ss_hot and ss_cold, which read as 1
  to 2 mV of hysteresis. W = 1.26 brought hysteresis at ss_cold to 0.28 mV and W = 1.68 to 0.19 mV
  (extracted slice, trimrange at ss_cold, 2026-12-25; doc/layout.md). The larger I_x/gm_s also
  raises the step.
- Tail reset PMOS. Without it the tail floats in reset, charged through the input devices, and
  is still moving at the next edge. A trip taken in running operation then differed from one taken
  from the settled operating point by more than 0.5 mV at levels 1 and 15 (ss_cold, decision bench),
  and dp, dn were 0.16 mV apart before the edge. With it, 0.02 mV and 0 mV (blk_comparator,
  ss_cold).
- Input devices W 4, L 0.4, two fingers each for a common-centroid quad. W x L = 1.6 um^2 gives an
  untrimmed offset of 7.0 mV (standard deviation of 20 seeds at tt, bisected). Wider or longer
  devices lowered the offset in sizing runs but raised the kick on the taps (7.5 fC a device at tt)
  and the gate load on insel. Drains on the two outer strips give more Cx and less tail-node
  capacitance, whose slow charging in reset is what dp and dn droop by.
- Gate-charge dummies XD1 to XD4, one on each input gate, source and drain on clk. They are
  inverted while clk is low and give back their channel charge to the gate's node as clk rises,
  against the charge that the input devices draw when the tail falls. Without them the bus (100 ohm,
  15 gates a line) and the taps sagged by different amounts at the decision, and cal mode could not
  see it: whole-array runs at tt gave 13 to 16 mV post-trim error and 7 to 8 mV cal/normal
  difference. Widths from mismatch-free runs of the array at tt (cal/normal difference per level,
  0.25 mV resolution): with both at 2 um the worst level was 2.75 mV, with 1.7 um (signal) and
  2.1 um (reference) 0.75 mV. With these and the bus decoupling, a one-cycle run of the top cell at
  tt, level 15, has the bus common mode 6.0 mV and the taps 1.7 mV down when dp reaches 1.3 V
  (19.4 and 9.4 mV without either).
- Latch NMOS L = 0.3, W = 2. The longer channel lowered the offset in 10-seed sizing runs, because
  their threshold mismatch enters through the phase-1 gain. A 0.5 mV decision took 0.87 ns at
  ss_hot in sizing runs before the dummies and 1.18 ns in the slice with them (decision, run 3).
- Latch PMOS W = 1. W from 0.6 to 2 moved decision time by under 0.03 ns in sizing runs.
- Output resets W = 1: op and on meet within 0.001 mV before the next edge at every corner.
- Drain-node resets W = 4. In reset the tail node still charges through the input devices, and
  that current droops dp and dn through these devices, unequally when the inputs are apart. W = 2
  left 0.41 mV and W = 3 0.23 mV between dp and dn at ss_cold in sizing runs, and W = 4 leaves
  0.16 mV. Their drains also add to Cx.

## Trim bank

Bit b is one nfet_01v8 of 2^b units (L 0.15), gate on the drain node, source and drain on the
active-low bit pin. The runs below used units of W 0.42, one a finger. The drawn slice uses units of
W 0.52, two a finger from bit 1 up, which halves the gate ends and bars that load its drain node
(doc/layout.md). A pin at 0 V inverts the channel (gate near vdd) and puts the capacitor on the
node; a pin at vdd leaves it off. The pins are driven through about 1 kohm with no local driver.
The step needs dC/Cx of about 1.1% (2.6 mV over I_x/gm_s = 0.229 V at tt), and rather than shrink
the unit below the kit's minimum, Cx is sized to the unit.

Runs of benches/blocks/comparator.sp and variants, at tt unless named:

- One unit adds 0.324 fF. Step at level 8 is 2.56 to 2.58 mV (ss_cold 1.98 to 2.00, ff_hot 2.80 to
  2.82). The largest first step is 3.18 mV (ff_hot, level 15).
- 31 steps reach 54.7 mV at ss_cold, 67.3 mV at tt and 72.5 mV at ff_hot (level 8, either bank).
- The step shrinks along the code as Cx grows (tt: 2.56 mV at code 0 to 1.94 mV at code 31). A
  31-code sweep at tt, ss_cold and ff_hot is monotonic.
- The 15 to 16 step is the smallest (1.32 mV at tt, 1.56 ss_cold, 1.14 ff_hot). The 1 kohm pin lets
  the 16-finger channel follow the drain node by tens of mV during the discharge, so the MSB gives
  about 3% less than 16 units. With 1 ohm pins the same step is 2.20 mV at tt.

## Input selector

insel switches the comparator's signal gates gp, gn between the bus (cal = 0) and the slice's own
taps (cal = 1) through four equal transmission gates, so that gp and gn see the same resistance,
junction load and injection in either mode. A local inverter makes calb. cal changes only while the
comparator is in reset.

At 1.1 to 1.3 V and vdd = 1.71 V (ss_cold) the NMOS of a gate has 0.4 to 0.6 V of drive against a
threshold raised by source-body bias. blk_insel gave the same on-resistance with NMOS W = 1, 3 and
6 um there (PMOS W = 12), so the PMOS carries the budget (<= 1 kohm over 1.1 to 1.3 V at ss_cold).

- The PMOS wells (one a side) are tied to gp (gn), not to vdd, so there is no source-body bias. At
  W = 3 um this took the on-resistance at 1.1 V, ss_cold, from 10.8 to 5.2 kohm. The p+ junction of
  the off PMOS couples the unselected input into gp: a 0.2 V/ns ramp gave 0.6 to 1.7 mV peak in the
  bench at tt, ss_cold and ff_hot. The unselected pin can forward-bias its junction by at most the
  0.2 V input span (dc error below 1 uV in the bench).
- PMOS W = 20 um (4 fingers), L = 0.15: 0.78 kohm at 1.1 V, ss_cold (16 um gave 0.99 kohm).
- NMOS W = 1 um adds no conductance at ss_cold and helps only where thresholds are lower.
- Inverter 1.5/3 um. A slower calb lets the cal edge's injection go uncancelled for longer
  (switch-over settling at ss_cold: 1/2 um 0.96 ns, 1.5/3 um 0.78 ns, 2/4 um 0.70 ns).
- Well junction estimate: one well of about 8 x 7 um (56 um^2, 30 um of edge) around the two PMOS,
  with the kit's n-well figures (0.09 fF/um^2, 0.58 fF/um at 0 V) reverse biased by 1.2 V, gives
  about 16 fF a side. It stays in the schematic until the slice's extraction carries it.

## SR latch

An inverter on each comparator output, then a NOR SR latch: r = not op, s = not on,
q = NOR(r, qb), qb = NOR(s, q). In reset op = on = vdd and q holds. q rises through three stages
(s, qb, q) and falls through two (r, q). Sizing runs at ss_hot:

- Input inverter PMOS 1.26 um. With 0.84 the best NOR sizing gave 155 ps, over the 0.15 ns budget;
  1.26 gives 136 ps and 1.68 gave 125 ps for more load on the comparator.
- MNQ1 2 um (2.5 um was no faster, as its gate loads r). MPQ1, MPQ2 4 um give about 60 ps for q's
  own rise; wider pairs load r and slow q's fall.
- MNB1 1.2 um (1.6 um was no faster). qb rises only after q has fallen, so its PMOS pair and MNB2
  are minimum width.

## Clock buffer

Two tapered inverters drive the clock spine ck of the 15 slices. The load is each slice's tail
switch, tail reset, four reset PMOS and four gate-charge dummies, plus the spine (about 60 fF).
blk_clkbuf measures the charge of one edge: 514 fF at tt and 542 fF at ss_hot. The dummies are
inverted while ck is low, so their load sits on the low end of each edge and slows the fall more
than the rise.

- Stage 2, 48/112 um: rise 70.2 ps and fall 70.4 ps at ss_hot, duty 49.7 to 49.9% at every corner,
  0.62 to 0.75 mW in the bench. 40/104 um gave 75 and 82 ps with the dummies.
- Stage 1, 20/44 um: 16/44 gave a ck rise of 72 ps at ss_hot, 20/44 70 ps.

## Ladder

Sixteen equal segments of three res_high_po_5p73 (L = 3.34 um) in parallel run from vrb to vrt, so
t_k = vrb + k (vrt - vrb)/16. Slice k takes rp = t_k and rn = t_(16-k), and its level is
(k - 8)(vrt - vrb)/8.

- Kit model at nominal: head 345.8/(Weff + 0.156) = 58.8 ohm, body 325 ohm/sq x (L + 0.247)/Weff
  = 203.5 ohm, unit 262.3 ohm, segment 87.4 ohm. R_ladder is about 1.40 kohm at tt and the middle
  tap's source resistance 350 ohm.
- W = 5.73 keeps the head, whose mismatch (6.3%/sqrt(W)) exceeds the body's, to 22% of the unit.
- Corners move R_ladder from 1.18 kohm (ff_cold) to 1.64 kohm (ss_hot). The nominal is set so that
  the span loss holds at ff_cold (0.30 mV with 1 ohm at each end). At ss_hot the middle tap is
  410 ohm and the kick still settles in 1.4 ns.
- Mismatch from the kit's figures: unit 0.69%, segment 0.40%. The level of slice k spans
  m = |16 - 2k| segments, and its error sigma is Vspan s sqrt(m (1 - m/16))/16, largest at m = 8:
  200 mV x 0.40% / 8 = 0.10 mV, 0.30 mV at 3 sigma against a 1.0 mV budget.
- Tap decoupling, one nfet_01v8 W 8 L 2 a tap (16 um^2 of gate, inverted at 1.1 to 1.3 V). A tap's
  charge spreads over the ladder, whose slowest mode has tau = 26 R_seg C_tap, so a larger C_tap
  gives a smaller but slower kick. With about 0.2 pF a tap, 3 fC on t8 falls below 0.1 mV in about
  1.3 ns (RC estimate; blk_ladder at tt: 4.8 mV peak, 1.22 ns). L = 2 keeps the channel's series
  resistance small against the ladder's.

## Array and top cell

cells/humslice.spice is typed out by cells/gen_humslice.py. humslice_array gives each slice its own
inputs and calibration-path taps, so a bench can offset one slice or one path (design review C2).
The top cell humslice joins them to one bus and the ladder taps. The supply ports are avdd and
avss, because ngspice 45 puts the value of a `.param vdd` in place of a node named vdd inside a
subcircuit of about 100 ports or more.

Input-bus decoupling is one W 8 L 2 nfet a slice on each line, about 2 pF a line. What the 15
signal gates of a line draw through the 100 ohm source then sags the bus more like the taps, which
the signal gates sit on in cal mode. One-cycle runs of the top cell at tt, level 15: the signal
pair's common mode against the reference pair's at dp = 1.3 V, normal against cal mode, differed
by 7.2 mV with the 30 fF wire alone, 0.0 mV with a 4 pF capacitor a line and no dummies, and 1.4 mV
with 3 pF and 2 um dummies. It adds a 0.2 ns pole (100 ohm x 2 pF) to the input.

The bench `inputs` (benches/inputs.py) drives the top cell's two input lines through 100 ohm each
with a differential AC source and the clock held low, so that every slice is in reset and tracks
its input. It reads each line's capacitance from the current through its source resistor at 10 MHz
and the -3 dB frequency of the line difference against the source difference. On the extracted
slice at tt (`signoff sim signoff/humslice.toml inputs --corner tt`, 2026-12-25) each line presents
3.43 pF (p) and 3.49 pF (n), and the bandwidth is 0.447 GHz, a pole of 0.356 ns. The decoupling is
most of it, the 15 signal gates and the insel switches the rest.

## Trim-pin disturbance

An on bank's channel sits on its trim pin, so a disturbance of the pin during phase 1 moves the
trip point. calsearch launches its outputs on the falling edge, which keeps the pins still while a
slice evaluates (design review C4, R4). The bench `trimpulse` (benches/trimpulse.sp) measures what
is left if a driver did move at the rising edge. Slice 8 sits at tn = 16 among 14 clock loads, and
each of its ten trim pins gets a 0.3 ns pulse of +10 mV or -10 mV (50 ps edges) through its 1 kohm
at the bench clock's rising edge. Runs on the extracted slice, 2026-12-25:

| corner | trip at tn = 16 | shift, +10 mV | shift, -10 mV |
|---|---|---|---|
| tt | -34.53 mV | 0.020 mV a mV | 0.016 mV a mV |
| ff_hot | -38.78 mV | 0.025 mV a mV | 0.019 mV a mV |

A 10 mV pulse moves the trip by at most 0.25 mV, a fifth of the review's estimate of 0.11 mV a mV.
We added no decoupling on the trim lines.

## Calibration bench

calibrate runs one corner and one mismatch sample in one ngspice process, so the draw holds
throughout. The array core is driven as in the product: one input bus through 100 ohm with the top
cell's wire load. Series sources in each slice's inp and inn (0 V in use) move one slice alone, and
series sources in its calibration taps cp, cn move what cal mode sees alone. All slices run at
once, with one-cycle decisions:

1. Taps from the operating point and the ladder's span loss (DR2).
2. Trip at code zero by bisection on the inp sources, the untrimmed offsets (9 cycles).
3. The search in cal mode through insel (6 cycles). The side is its own bit, kept at magnitude 0.
4. Cal-mode trips at m and m + 1 on the side that the first decision chose, by bisection on the cp
   sources; the one nearer zero is kept, as cal mode can see (DR3, R1); a tie keeps m, and m = 31
   keeps 31 and flags (DR10). Then the kept code's trip in normal mode: the cal/normal difference.
5. Each level's final trip in normal mode, with the bus alone moving, one level a cycle, so the
   other 14 slices decide at their real overdrive (DR4). The bisection starts in +-6 mV about the
   trip of step 4b, wider than the 5 mV limit; a level that ends at that window's edge is bisected
   again over +-64 mV about its ideal level (R11).

`calibrate.py --fine` runs the same steps in the fine range: the ladder ends at cmo +- vfs/8 and
fineb low.

`calibrate.py --cm-offset V` moves the input bus's common mode to vcm + V (the corner's vcm stays
the reference), and the ladder follows it through cmo. It prints bus_cm_v, cmo_v and
ladder_centre_mv ((vrt + vrb)/2 less cmo at the operating point) besides the usual figures.

## Common mode (design review R16)

The four-input latch trips where the reference pair's drive equals the signal pair's, and each
pair's drive goes with its own overdrive. An input common mode away from the ladder's centre
therefore moves each level's trip in proportion to the level, most at levels 1 and 15. Cal mode
puts both pairs on the slice's own taps, at the ladder's centre, and cannot see it.

The array senses its input's common mode on a pin cmo: two equal sky130_fd_pr__res_high_po_0p35
of l = 500 um from inp and inn at the bus feed (slice 1's end of the bus; cells/gen_humslice.py).
The reference driver, outside the IP, places vrt and vrb at cmo +- vfs/4 (vfs/8 in the fine
range). In every bench on the array (calibrate, noise, convert, inputs) it is two ideal
voltage-controlled sources on cmo, with the quarter full scale in series and the same 1 ohm at
each end as before (benches/rig.py, supplies). The three-slice decks on benches/slices3.inc have no
ladder and keep their per-slice reference sources.

Sizing. The kit's model in ngspice gives one resistor 498 kohm at tt, 430 kohm at ff_cold and
572 kohm at ss_hot (an op of the resistor alone at each corner, 2026-12-26). The pair puts about
1 Mohm across the bus. The bench `inputs` now also sets the bus to level 15 (175 mV) with the clock
low and reads the line difference lost through the two 100 ohm sources (every dc load across the
bus; nothing else draws), and runs .noise on v(inp) - v(inn) from 1 MHz to 20 GHz
(`signoff sim signoff/humslice.toml inputs --corner C`, extracted slice, 2026-12-26 08:54 UTC):

| corner | span loss at level 15 (mV) | across the bus (kohm, from the loss) | noise of the sense resistors (uV rms) | noise of all, line difference (uV rms) |
|---|---|---|---|---|
| tt | 0.0351 | 996.8 | 1.25 | 56.1 |
| ss_hot | 0.0306 | 1144.4 | 1.12 | 62.6 |
| ss_cold | 0.0326 | 1074.6 | 0.96 | 52.0 |
| ff_cold | 0.0407 | 860.8 | 1.50 | 51.2 |
| ff_hot | 0.0382 | 916.6 | 1.76 | 61.9 |

Both are negligible: the loss is a sixth of the bisection's 0.25 mV resolution and against the
ladder's own span loss of 0.22 to 0.30 mV, and 1.8 uV rms adds 1e-6 of the 1.5 mV noise budget in
power. cmo's source resistance is 0.25 Mohm, so only a sensing input may load it. The resistors
added 9 fF to each line's capacitance at tt (3.491 pF and 3.560 pF against 3.482 and 3.551).

Sensitivity. The deck benches/cmsense.sp (doc/benches.md) bisects the code-zero trips of levels 1,
8 and 15 at input common mode vcm - 5 mV and vcm + 5 mV, with the reference sources held (a ladder
that does not follow the input) and with them moved by the same amount (the ladder on cmo), to
0.0625 mV (`signoff sim signoff/humslice.toml cmsense --corner C`, extracted slice, 2026-12-26,
08:53 to 09:01 UTC, 1.3 to 2.0 minutes a corner). mV of trip a mV of common mode, levels 1, 8, 15:

| corner | references held | worst (sens_fixed) | ladder on cmo | worst (sens_cmo) |
|---|---|---|---|---|
| tt | +0.500, 0, -0.506 | 0.506 | -0.006, -0.006, -0.013 | 0.013 |
| ss_hot | +0.500, -0.006, -0.513 | 0.513 | -0.013, -0.006, -0.019 | 0.019 |
| ss_cold | +0.613, -0.006, -0.613 | 0.613 | -0.013, -0.019, -0.013 | 0.019 |
| ff_cold | +0.494, 0, -0.500 | 0.500 | 0, -0.006, -0.006 | 0.006 |
| ff_hot | +0.431, -0.006, -0.431 | 0.431 | -0.013, -0.019, -0.019 | 0.019 |

With the references held, levels 1 and 15 move by 0.43 to 0.61 mV a mV, opposite ways, and level 8
not at all. With the ladder on cmo the shift is within three steps of the bisection's resolution
(0.00625 mV a mV) at every level and corner. The stretch row sens_fixed (0.25 mV a mV) is missed at
every corner: a ladder that does not follow the input's common mode is not an option for this
latch, which is why cmo exists.

Threshold error with the input's common mode moved. calibrate --cm-offset -0.05 and +0.05 (benches
calibrate_cm_low and calibrate_cm_high, own rows cm_low_threshold and cm_high_threshold, limit
5 mV), no mismatch, the ladder on cmo (`signoff sim signoff/humslice.toml calibrate_cm_low --corner
C`, extracted slice, 2026-12-26, 08:53 to 09:12 UTC, 8.5 to 9.4 minutes a run, two at once):

| run | threshold error (mV) | worst level | cal/normal (mV) | untrimmed worst (mV) | level 1, level 15 error (mV) |
|---|---|---|---|---|---|
| 1.15 V, ss_cold | 4.87 | 15 | 2.50 | 3.10 | -1.43, 4.87 |
| 1.25 V, ss_cold | 2.99 | 15 | 1.75 | 2.35 | 0.76, 2.99 |
| 1.15 V, ff_hot | 2.60 | 11 | 2.00 | 2.41 | -0.81, 2.31 |
| 1.25 V, ff_hot | 2.65 | 2 | 1.75 | 3.41 | 1.38, 2.56 |

Both rows hold at both corners. The least margin is at 1.15 V and ss_cold, the corner of the
least input-pair overdrive, where level 15 ends 0.13 mV under the limit without mismatch. With the
three mismatch samples of the threshold_error row it gave 4.62, 4.18 and 3.52 mV (samples 1 to 3,
level 15 each; `signoff sim` of a scratch configuration with the same command and samples = 3,
2026-12-26 09:32 to 09:51 UTC, 9.6 to 9.8 minutes a run, not kept). For
comparison, calibrate at 1.2 V with no mismatch (`signoff sim signoff/humslice.toml calibrate
--corner C --samples 0`, 2026-12-26 09:12 to 09:31 UTC) gave 3.93 mV at ss_cold (level 15) and
2.29 mV at ff_hot (level 14) on these benches, and 3.68 mV at ss_cold on the benches of commit
27d9e84, whose ladder ends were fixed sources at vcm +- vfs/4 (same day, 09:22 UTC).

The 0.25 mV between those two ss_cold runs, +0.25 mV at level 15 and -0.25 mV at level 1, is the
bus's kick reaching the ladder: cmo follows the bus's common-mode sag during a decision through
the sense resistors, and the ideal driver moves both ladder ends with it at once. A run at 1.15 V,
ss_cold with the driver low-passed at 100 us (a scratch variant of the bench, not kept) gave
4.62 mV against 4.87 mV: again 0.25 mV at levels 1 and 15, the other levels within 0.19 mV. A real
driver, slower than a decision, sits between the two. A capacitor on cmo inside the array would
keep the kick off the ladder for any driver; none has been added.

Ladder centre against cmo. A difference between (vrt + vrb)/2 and cmo is the case of the
references held, so the end levels move by sens_fixed a mV of it, and cal mode does not see it.
The whole CI's worst threshold error was 4.15 mV (ss_cold, sample 3, extracted slice, on the fixed
ladder ends), which leaves 5 - 4.15 = 0.85 mV. Over the worst sensitivity, 0.613 mV/mV at ss_cold,
that allows 0.85 / 0.613 = 1.4 mV between the ladder's centre and cmo. The figure is linear in the
offset and takes the worst level's sensitivity for whichever level is worst. It is the datasheet's
condition on the reference driver.

That 4.15 mV is from before the insel of commit 27d9e84 and these benches. On them, calibrate at
ss_cold with the three mismatch samples (`signoff sim signoff/humslice.toml calibrate --corner
ss_cold --samples 3 -j 2`, 2026-12-26 09:52 to 10:10 UTC) gave 2.93, 2.93 and 2.61 mV (levels 15,
15, 14; cal/normal 2.0 to 2.25 mV, against 1.5 to 1.75 mV in that CI), and the run without mismatch
3.93 mV, the worst at 1.2 V on these benches. (5 - 3.93) / 0.613 would allow 1.7 mV; the
datasheet kept 1.4 mV until a whole run at every corner stood on the present netlist. The CI of
268ab0a (the tile, cmo decoupled) gave 3.92 mV at ss_cold and 4.10 mV at ff_cold, so the datasheet
now states 1.7 mV (doc/datasheet.md, Common mode).
