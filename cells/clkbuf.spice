* clkbuf: humslice clock buffer. Two tapered inverters (non-inverting): clk pin -> ckb -> ck.
* ck is the clock spine that feeds the clk pins of all 15 slices.
* Load on ck: 15 slices x (the comparator's NMOS tail W 0.84, tail reset PMOS W 0.42, four reset PMOS
* W 1, 1, 4, 4, all L 0.15, and four gate-charge dummies W 1.7, 1.7, 2.1, 2.1, L 0.4, source and drain
* on ck) plus the spine wire (about 60 fF); the bench measures the charge one ck edge takes
* (ck_load_ff): 514 fF at tt, 542 fF at ss_hot. The dummies are inverted while ck is low, so much of
* their load sits on the low end of each edge, which slows the fall more than the rise.
* Diffusion geometry of every MOS: 0.29 um stripes, drains on shared inner stripes (nf even), so
*   ad = (nf/2)*0.29*Wf, as = (nf/2+1)*0.29*Wf, pd = (nf/2)*2*(Wf+0.29), ps = (nf/2+1)*2*(Wf+0.29),
*   with Wf = W/nf the finger width.
.subckt clkbuf clk ck vdd vss
* Stage 1: drives stage 2's gates (160 um of gate). Its gates load the clk pin, whose charge comes
* from the clock source, not from vdd. 20/44 um: with stage 2 at 48/112, 16/44 gave a ck rise of 72 ps
* at ss_hot, 20/44 70 ps.
XMN1 ckb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMP1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=44 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9
* Stage 2: drives the spine. Sized for 10-90 edges <= 80 ps at ss_hot with the dummies' load (blk_clkbuf,
* five corners). The former 20/52 um already gave a 77 ps rise at ss_hot in a one-cycle run of the top
* cell before the dummies; 40/104 (stage 1 16/36) gave rise 75 ps and fall 82 ps with them (the dummies
* load the fall's end); 48/112 gives rise 70.2 ps, fall 70.4 ps at ss_hot, duty 49.7-49.9% at every
* corner, 0.62-0.75 mW in the bench.
XMN2 ck ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMP2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=112 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22
.ends clkbuf
