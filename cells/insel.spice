* insel: input selector of one humslice slice.
* cal = 0: gp follows inp, gn follows inn (conversion).
* cal = 1: gp follows rp, gn follows rn (the slice compares its own taps: offset calibration).
* Four transmission gates, all four the same size, so that gp and gn see the same switch
* resistance, junction load and charge injection in either mode (injection is common mode),
* and a local inverter that makes calb. cal changes only while the comparator is in reset.
*
* Ports: inp, inn  bus inputs (1.1-1.3 V)        rp, rn  ladder taps t_k, t_(16-k)
*        cal       mode, 1 = calibration          gp, gn  comparator signal-pair gates
*        vdd, vss  supply and ground
* Devices: 10 MOS (4 nfet_01v8 + 4 pfet_01v8 in the gates, 1 + 1 in the inverter).
*
* Sizing. At 1.1-1.3 V and vdd = 1.71 V (ss_cold) the NMOS of a gate has 0.4-0.6 V of gate
* drive against a threshold raised by 1.1-1.3 V of source-body bias: the blk_insel bench gave
* the same on-resistance with NMOS W = 1, 3 and 6 um there (PMOS W = 12), so the PMOS carries
* the budget (<= 1 kohm over 1.1-1.3 V at ss_cold). The pfet_01v8 threshold (the kit's vth0 is
* -0.86 V in its L = 0.15-0.18 um bin, before the ss and cold shifts) leaves it little overdrive
* as well, so:
*  - the PMOS bodies (one n-well a side) are tied to gp (gn), not to vdd: no source-body bias.
*    At W = 3 um this took the on-resistance at 1.1 V, ss_cold, from 10.8 to 5.2 kohm. The
*    wells' junctions to the substrate load gp, gn; the p+ junction of
*    the off PMOS couples the unselected input into gp (a 0.2 V/ns ramp: 0.6-1.7 mV peak in
*    the bench at tt, ss_cold, ff_hot); the unselected pin can forward-bias its p+/n-well junction by at most the
*    0.2 V input span (dc error below 1 uV in the bench).
*  - PMOS W = 20 um (4 fingers of 5 um), L = 0.15: 0.78 kohm at 1.1 V, ss_cold (16 um gave
*    0.99 kohm); minimum L for the least channel charge per conductance. The smaller-area
*    (2-region) side of the fingers faces the input pin, the 3-region side faces the well's net.
*  - NMOS W = 1 um, L = 0.15: it adds no conductance at ss_cold (above) and helps only where
*    thresholds are lower; small, to keep its share of the injection and of the gate load small.
*  - inverter 1.5/3 um: calb drives 2 x (1 + 20) um of gate; a slower calb lets the cal edge's
*    injection into gp, gn go uncancelled for longer (switch-over settling at ss_cold, PMOS
*    W = 20, before the well estimate was added: 1/2 um 0.96 ns, 1.5/3 um 0.78 ns, 2/4 um 0.70 ns).

.subckt insel inp inn rp rn cal gp gn vdd vss
* local inverter cal -> calb; calb drives 42 um of switch gate (2 x NMOS 1 + 2 x PMOS 20)
XMI1 calb cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMI2 calb cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* signal path, on at cal = 0: NMOS gate on calb, PMOS gate on cal
XMN1 gp calb inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 inp cal gp gp sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMN3 gn calb inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 inn cal gn gn sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* reference path, on at cal = 1: NMOS gate on cal, PMOS gate on calb; same sizes as the signal path
XMN2 gp cal rp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 rp calb gp gp sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMN4 gn cal rn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 rn calb gn gn sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends insel
