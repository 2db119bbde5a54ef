.subckt clkbuf clk ck vdd vss
* STAGE 1
XMN1 ckb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ drives stage 2's 160 um of gate
XMP1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=44 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9  $ ckb's rise, for ck's fall

* STAGE 2
XMN2 ck ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9  $ 15 extracted slices at 82.85 fF and 40 fF of spine, 1.28 pF at ss_hot
XMP2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22  $ rise 163 ps, fall 132 ps into 1.28 pF at ss_hot
.ends clkbuf
