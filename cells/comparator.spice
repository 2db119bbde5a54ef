* comparator: four-input current-controlled dynamic latch (Kobayashi-style), 18 MOS. Hand-written.
*
* Ports
*   gp gn   signal inputs (from insel)
*   rp rn   reference inputs (the slice's ladder taps: rp = t_k, rn = t_(16-k))
*   clk     high: evaluate (tail on, resets off); low: reset (op, on, dp, dn pulled to vdd)
*   dp dn   the drain nodes: dp is discharged by the gp and rn devices, dn by the gn and rp devices;
*           a trimbank hangs on each (capacitance on dp raises the trip point, on dn lowers it)
*   op on   latch outputs, both at vdd in reset; when v(gp) - v(gn) > v(rp) - v(rn) (plus the
*           trimmed offset) dp discharges faster, on falls to 0 and op stays at vdd
*   vdd vss supply
*
* Operation. With clk high the tail conducts and the four input devices discharge dp and dn. Each
* drain node carries the current I_x of one signal and one reference device, and only the signal
* device carries the signal. When dp, dn have fallen by about a threshold the latch NMOS (sources on
* dp, dn, gates at vdd) pull on, op down, and the cross-coupled inverters regenerate.
*
* Trim law (four inputs, DR1): dV = (I_x/gm_s)(1 + delta^2/Vov^2)(dC/Cx). Figures from runs of this
* cell with two trimbanks and the loads of benches/blocks/comparator.sp, at tt unless named:
*   I_x/gm_s = 0.229 V (ss_cold 0.197, ff_hot 0.251) with I_x = 115 uA, at v(dp) = 1.5 V, level 8
*   drain-node capacitance 20.8 fF at code 0 and 30.9 fF with a bank at 31 (I_x over the slope of
*   v(dp) at 1.5 V), so one trim unit adds 0.324 fF
*   step at level 8 = 2.56 to 2.58 mV (dn, dp bank), so Cx in the law is 0.229 V * 0.324 fF / 2.57 mV
*   = 29 fF: the drain node plus about 8 fF of the output node, which the same current discharges
*   through the latch NMOS
*   step at levels 1 and 15 = 2.92 and 2.94 mV; the law with Vov = I_x/gm_s gives
*   2.56 * (1 + 0.0875^2/0.229^2) = 2.94 mV
* The unit is the kit's smallest nfet_01v8 finger, so the step is set by Cx and I_x/gm_s rather than by
* the unit: the input width and the drain-node devices below set Cx, and the tail sets I_x/gm_s.
* kT/Cx on each drain node is 0.45 mV rms at 20.8 fF and 300 K (not input-referred).
*
* Figures of benches/blocks/comparator.sp and of sizing runs are in the comments below; the worst
* corner is named where it matters.
.subckt comparator gp gn rp rn clk dp dn op on vdd vss
* tail: a narrow switch, in triode when on, that limits the current: with the input width it sets
* I_x/gm_s = 0.23 V and so the step (W = 0.8 gave 2.52 mV in a sizing run, W = 0.84 gives 2.56 to
* 2.58 mV), and it keeps decision time at ss_hot, 5 mV, worst code at 0.74 ns in sizing runs before
* the dummies XD1-XD4; with them, 1.03 ns in the slice (decision bench, whole run 3 of 2026-12-25)
* tail reset: pulls the tail node to vdd while clk is low, so that every evaluation starts from the
* same tail level. Without it the tail floats in reset, charged through the input devices, and is
* still moving at the next edge: a trip taken in running operation then differed from one taken
* from the settled operating point (by more than 0.5 mV at levels 1 and 15, ss_cold, decision
* bench), and dp, dn were 0.16 mV apart before the edge at ss_cold. With it: 0.02 mV and 0 mV
* (blk_comparator, ss_cold). Minimum size: it only has to charge the tail node within the reset phase
XM13 tail clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0  tail clk vss  vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* input devices, alike, two fingers each for a common-centroid quad: W*L = 1.6 um^2 gives an untrimmed
* offset of 7.0 mV (standard deviation of 20 seeds at tt, bisected; the bench's 3 samples: -1.8, 7.5,
* -3.2 mV); wider or longer lowered the offset in sizing runs
* but raised the kick on the taps (7.5 fC a device at tt here) and the gate load on insel. Drains on
* the two outer strips: more drain-node capacitance (Cx) and less on the tail node, whose slow
* charging through these devices in reset is what dp and dn droop by
XM1  dp   gp  tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
XM2  dp   rn  tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
XM3  dn   gn  tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
XM4  dn   rp  tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
* gate-charge dummies, one on each input gate, source and drain on clk: inverted while clk is low,
* they give back their channel charge to the gate's node as clk rises, against the charge that the input
* devices draw when the tail falls. Without them the bus (100 ohm, 15 gates a line) and the taps sagged
* by different amounts at the decision, and cal mode (signal gates on the taps) could not see it
* (whole-array runs at tt: 13-16 mV post-trim error, cal/normal 7-8 mV). Widths from mismatch-free
* runs of the array at tt (cal/normal difference per level, 0.25 mV resolution): the reference-gate
* dummy sets how much the taps sag and the signal-gate dummy how much the bus sags; with both at 2 um
* the worst level was 2.75 mV, with 1.7 um (signal) and 2.1 um (reference) 0.75 mV. With these and the
* bus decoupling of cells/humslice.spice, a one-cycle run of the top cell at tt, level 15, has the bus
* common mode 6.0 mV and the taps' 1.7 mV down when dp reaches 1.3 V (19.4 and 9.4 mV without either).
* They load the clock (cells/clkbuf.spice) and bring the slice to 50 MOS
XD1  clk  gp  clk  vss sky130_fd_pr__nfet_01v8 L=0.4 W=1.7 nf=2 ad=0.2465 as=0.493 pd=2.28 ps=4.56
XD2  clk  gn  clk  vss sky130_fd_pr__nfet_01v8 L=0.4 W=1.7 nf=2 ad=0.2465 as=0.493 pd=2.28 ps=4.56
XD3  clk  rp  clk  vss sky130_fd_pr__nfet_01v8 L=0.4 W=2.1 nf=2 ad=0.3045 as=0.609 pd=2.68 ps=5.36
XD4  clk  rn  clk  vss sky130_fd_pr__nfet_01v8 L=0.4 W=2.1 nf=2 ad=0.3045 as=0.609 pd=2.68 ps=5.36
* latch NMOS (source on the drain node): L = 0.3 rather than 0.15 because their threshold mismatch
* enters the offset through the phase-1 gain (lower offset in 10-seed sizing runs); W = 2 keeps the
* regeneration fast (0.5 mV decided in 0.87 ns at ss_hot in sizing runs before the dummies; 1.18 ns
* in the slice with them, decision bench, whole run 3 of 2026-12-25)
XM5  on   op  dp   vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7  op   on  dn   vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch PMOS: small; W from 0.6 to 2 moved decision time by under 0.03 ns in sizing runs, and a small
* drain keeps the output node light
XM6  on   op  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8  op   on  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output resets: op and on meet within 0.001 mV before the next edge at every corner
XM9  op   clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 on   clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drain-node resets: in reset the tail node still charges through the input devices, and that current
* droops dp and dn through these on-resistances, unequally when the inputs are apart (code 31 trips at
* 55 to 73 mV): W = 2 left 0.41 mV and W = 3 0.23 mV between dp and dn at ss_cold in sizing runs,
* W = 4 leaves 0.16 mV; their drains also add to Cx
XM11 dp   clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 dn   clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends comparator
