.subckt insel inp inn rp rn cal gp gn vdd vss
* CALB
XMI1 calb cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ calb drives 42 um of switch gate
XMI2 calb cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 0.78 ns switch-over at ss_cold

* SIGNAL PATH, ON AT CAL = 0
* Four equal gates: gp and gn see the same resistance and injection in either mode. The PMOS
* carries the conductance at ss_cold, where the NMOS has almost no drive at 1.1 to 1.3 V.
XMN1 gp calb inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ no conductance at ss_cold: small
XMP1 inp cal gp gp sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 0.78 kohm at 1.1 V, ss_cold; well on gp
XMN3 gn calb inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 inn cal gn gn sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* REFERENCE PATH, ON AT CAL = 1
XMN2 gp cal rp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 rp calb gp gp sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMN4 gn cal rn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 rn calb gn gn sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends insel
