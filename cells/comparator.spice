* comparator: four-input current-controlled latch (draft sizes)
.subckt comparator gp gn rp rn clk dp dn op on vdd vss
XM0  tail clk vss  vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM1  dp   gp  tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM2  dp   rn  tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM3  dn   gn  tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM4  dn   rp  tail vss sky130_fd_pr__nfet_01v8 L=0.4 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM5  on   op  dp   vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6  on   op  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7  op   on  dn   vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8  op   on  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9  op   clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 on   clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 dp   clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 dn   clk vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWT  tail vss 0.5f
CWDP dp   vss 1.5f
CWDN dn   vss 1.5f
CWOP op   vss 1f
CWON on   vss 1f
.ends comparator
