* made-up slice in extracted form: flat, renumbered devices, fingers apart, drain and source
* swapped on some, parasitic capacitors, inner nets without labels (tail, calb, op, on, r)
.subckt slice inp inn cp cn rp rn clk cal fineb tpb0 tnb0 q vdd vss
X0 inp a_10_4# gp vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 gp cal inp gp sky130_fd_pr__pfet_01v8 ad=0.6 pd=5 as=0.6 ps=5 w=4 l=0.15
X2 inp cal gp gp sky130_fd_pr__pfet_01v8 ad=0.6 pd=5 as=0.6 ps=5 w=4 l=0.15
X3 gn a_10_4# inn vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 inn cal gn gn sky130_fd_pr__pfet_01v8 ad=0.6 pd=5 as=0.6 ps=5 w=4 l=0.15
X5 gn cal inn gn sky130_fd_pr__pfet_01v8 ad=0.6 pd=5 as=0.6 ps=5 w=4 l=0.15
X6 cp cal gp vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 gp a_10_4# cp gp sky130_fd_pr__pfet_01v8 ad=0.6 pd=5 as=0.6 ps=5 w=8 l=0.15 nf=2
X8 gn cal cn vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 cn a_10_4# gn gn sky130_fd_pr__pfet_01v8 ad=0.6 pd=5 as=0.6 ps=5 w=8 l=0.15 nf=2
X10 vss cal a_10_4# vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X11 a_10_4# cal vdd vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.15
X12 vdd clk a_30_8# vdd sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=0.5 l=0.15
X13 a_30_8# clk vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X14 a_30_8# gp dp vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 w=1.5 l=0.4
X15 dp gp a_30_8# vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 w=1.5 l=0.4
X16 dp rn a_30_8# vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 w=1.5 l=0.4
X17 a_30_8# rn dp vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 w=1.5 l=0.4
X18 dn gn a_30_8# vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 w=1.5 l=0.4
X19 a_30_8# gn dn vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 w=1.5 l=0.4
X20 a_30_8# rp dn vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 w=1.5 l=0.4
X21 dn rp a_30_8# vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 w=1.5 l=0.4
X22 clk gp clk vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0 ps=0 w=0.5 l=0.4
X23 clk gp clk vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0 ps=0 w=0.5 l=0.4
X24 clk gn clk vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0 ps=0 w=1 l=0.4 nf=2
X25 dp a_50_2# a_50_6# vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X26 a_50_2# a_50_6# dn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.3
X27 vdd a_50_2# a_50_6# vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X28 a_50_2# a_50_6# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X29 vdd clk a_50_2# vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X30 a_50_6# clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X31 dp clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X32 vdd clk dn vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X33 tpb0 dp tpb0 vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X34 tpb0 dp tpb0 vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.75 as=0 ps=0 w=0.42 l=0.15
X35 tnb0 dn tnb0 vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.84 l=0.15 nf=2
X36 vss a_50_2# a_70_1# vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X37 vdd a_50_2# a_70_1# vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X38 q a_50_6# vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X39 vdd a_50_6# q vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 dp vss 2.1f
C1 a_30_8# dp 0.3f
C2 a_50_2# a_50_6# 0.4f
.ends slice
