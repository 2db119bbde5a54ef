* clkbuf: humslice clock buffer. Two tapered inverters (non-inverting): clk pin -> ckb -> ck.
* ck is the clock spine that feeds the clk pins of all 15 slices.
* Load on ck: 15 slices x (one NMOS tail gate W=4 + four reset PMOS gates W=1, all L=0.15) plus
* the spine wire (about 60 fF); the bench measures the charge one ck edge takes (ck_load_ff).
* Diffusion geometry of every MOS: 0.29 um stripes, drains on shared inner stripes (nf even), so
*   ad = (nf/2)*0.29*Wf, as = (nf/2+1)*0.29*Wf, pd = (nf/2)*2*(Wf+0.29), ps = (nf/2+1)*2*(Wf+0.29),
*   with Wf = W/nf the finger width.
.subckt clkbuf clk ck vdd vss
* Stage 1: drives stage 2's gates (72 um of gate). Sized so ckb's edges slow ck little (with this
* stage 2, a 6/14 stage gave ck rise 73 ps at ss_hot, this one 68 ps). Its gates load the clk pin,
* whose charge comes from the clock source, not from vdd.
XMN1 ckb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMP1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=18 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
* Stage 2: drives the spine. W set for 10-90 edges <= 80 ps at ss_hot with margin; pfet 2.6x the
* nfet: ck rise is at most 30% slower than its fall at every corner, duty within 0.5% of 50%. A larger
* buffer (stage 1 10/24, stage 2 22/56) gave 63 ps for 5% more power; this one leaves 12 ps of
* margin at ss_hot for growth of the slices' clock load.
XMN2 ck ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMP2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=52 nf=8 ad=7.54 as=9.425 pd=54.32 ps=67.9
.ends clkbuf
