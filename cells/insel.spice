.subckt insel inp inn rp rn cal gp gn vdd vss
* LOCAL CAL BUFFER
* The switch gates are driven from the slice's own supply, so the cal line from the logic sees one
* small gate a slice and, in normal mode, its noise does not reach the bus through the channels.
XMB1 calx cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the cal pin's only gate: about 2 fF, 8 fF with wire and Miller charge
XMB2 calx cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fan-out 3.6 into cali's driver
XMB3 cali calx vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ cali drives 46 um of gate, as calb's driver
XMB4 cali calx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ the same as calb's driver

* CALB
XMI1 calb cali vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ calb drives 42 um of switch gate
XMI2 calb cali vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 0.78 ns switch-over at ss_cold

* SIGNAL PATH, ON AT CAL = 0
* Four equal gates: gp and gn see the same resistance and injection in either mode. The PMOS
* carries the conductance at ss_cold, where the NMOS has almost no drive at 1.1 to 1.3 V.
XMN1 gp calb inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ no conductance at ss_cold: small
XMP1 inp cali gp gp sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 0.78 kohm at 1.1 V, ss_cold; well on gp
XMN3 gn calb inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 inn cali gn gn sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* REFERENCE PATH, ON AT CAL = 1
XMN2 gp cali rp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 rp calb gp gp sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMN4 gn cali rn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 rn calb gn gn sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends insel
