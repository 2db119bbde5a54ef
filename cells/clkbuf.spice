.subckt clkbuf clk ck vdd vss
* STAGE 1
XMN1 ckb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  $ ckb's fall, for ck's rise
XMP1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22  $ drives stage 2's 320 um of gate

* STAGE 2
XMN2 ck ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22  $ 15 extracted slices and the spine, 1.28 pF
XMP2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=240 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5  $ rise under 100 ps at ss_hot, least power
.ends clkbuf
