* made-up slice in schematic form: hierarchical, named devices, a continuation line
.subckt pick inp inn rp rn cal gp gn vdd vss
XI1 calb cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XI2 calb cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XS1 gp calb inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XS2 inp cal gp gp sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
XS3 gn calb inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XS4 inn cal gn gn sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
XS5 gp cal rp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XS6 rp calb gp gp sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
XS7 gn cal rn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XS8 rn calb gn gn sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2
Cwell gp vss 10f
.ends pick
.subckt latch gp gn rp rn clk dp dn op on vdd vss
* TAIL
XT1 mid clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1
XT0 mid clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
* PAIRS
XA dp gp mid vss sky130_fd_pr__nfet_01v8 L=0.4 W=3 nf=2
XB dp rn mid vss sky130_fd_pr__nfet_01v8 L=0.4 W=3 nf=2
XC dn gn mid vss sky130_fd_pr__nfet_01v8
+ L=0.4 W=3 nf=2
XD dn rp mid vss sky130_fd_pr__nfet_01v8 L=0.4 W=3 nf=2
XE1 clk gp clk vss sky130_fd_pr__nfet_01v8 L=0.4 W=1 nf=2  $ dummy on the signal gate
XE2 clk gn clk vss sky130_fd_pr__nfet_01v8 L=0.4 W=1 nf=2
* CROSS-COUPLED
XL1 on op dp vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1
XL2 op on dn vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1
XL3 on op vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XL4 op on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
* RESETS
XR1 op clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XR2 on clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XR3 dp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
XR4 dn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
.ends latch
.subckt trim d t vss
XU t d t vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2
.ends trim
.subckt hold op on q vdd vss
XH1 r op vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XH2 r op vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XH3 q on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XH4 q on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends hold
.subckt slice inp inn cp cn rp rn clk cal fineb tpb0 tnb0 q vdd vss
xsel inp inn cp cn cal gp gn vdd vss pick
xcmp gp gn rp rn clk dp dn op on vdd vss latch
xtp dp tpb0 vss trim
xtn dn tnb0 vss trim
xsr op on q vdd vss hold
cwdp dp vss 1f
.ends slice
