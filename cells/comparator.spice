.subckt comparator gp gn rp rn clk dp dn op on vdd vss
* TAIL
XM13 tail clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ tail reset: each evaluation starts from the same tail level
XM0  tail clk vss  vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ triode switch: sets I_x/gm_s and the step; 1.68 for the drawn loads at ss_cold

* INPUT QUAD
* signal pair gp, gn and reference pair rn, rp; two fingers each for the common-centroid quad
XM1  dp   gp  tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58  $ 1.6 um2: 7 mV untrimmed offset, kick 7.5 fC
XM2  dp   rn  tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
XM3  dn   gn  tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
XM4  dn   rp  tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58

* GATE-CHARGE DUMMIES
* Source and drain on clk, inverted in reset: each gives back charge to its gate as clk rises, so
* the bus and the taps sag alike and cal mode sees what conversion sees. Widths fitted at tt.
XD1  clk  gp  clk  vss sky130_fd_pr__nfet_01v8 L=0.4 W=2.6 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36  $ signal gate: sets the bus sag
XD2  clk  gn  clk  vss sky130_fd_pr__nfet_01v8 L=0.4 W=2.6 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36  $ signal gate
XD3  clk  rp  clk  vss sky130_fd_pr__nfet_01v8 L=0.4 W=2.6 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36  $ reference gate: sets the tap sag
XD4  clk  rn  clk  vss sky130_fd_pr__nfet_01v8 L=0.4 W=2.6 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36  $ reference gate

* LATCH
XM5  on   op  dp   vss sky130_fd_pr__nfet_01v8 L=0.3 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ L 0.3: less Vt mismatch; W 3 for q's route at ss_cold
XM7  op   on  dn   vss sky130_fd_pr__nfet_01v8 L=0.3 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ L 0.3
XM6  on   op  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small: decision time flat from W 0.6 to 2
XM8  op   on  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small

* RESETS
XM9  op   clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ op, on equal to 0.001 mV before the edge
XM10 on   clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the same on on
* drain-node resets W 4: dp, dn within 0.16 mV at ss_cold despite the tail's charging current
XM11 dp   clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ two fingers: drain shared, half the junction on dp
XM12 dn   clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ the same on dn
.ends comparator
