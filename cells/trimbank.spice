* trimbank: 5-bit binary NMOS-capacitor offset trim on one comparator drain node, 5 MOS. Hand-written.
*
* Ports
*   d       the drain node (dp or dn of the comparator); it sits at vdd in reset and falls in evaluation
*   t4..t0  bit controls, ACTIVE LOW: t_b at 0 V inverts that capacitor's channel (gate at d, near vdd)
*           and puts it on d; t_b at vdd leaves it off (gate-source near 0 V). Driven from pins through
*           about 1 kohm, with no local drive
*   vss     body
*
* Bit b is one nfet_01v8 of nf = 2^b unit fingers (drawn interdigitated), gate on d, source and drain
* on t_b. The unit is one W = 0.42, L = 0.15 finger, the kit's smallest: the step needs dC/Cx of about
* 1.1% (2.6 mV over I_x/gm_s = 0.229 V at tt), and rather than shrink the unit below the kit's minimum,
* the comparator's drain-node capacitance is sized to it.
*
* Unit derivation, from runs of benches/blocks/comparator.sp and of variants of it, at tt unless named:
*   one unit adds 0.324 fF to the drain node (20.8 fF at code 0, 30.9 fF at 31: I_x over the slope of
*   v(dp) at 1.5 V); the step at level 8 is 2.56 to 2.58 mV (ss_cold 1.98 to 2.00, ff_hot 2.80 to
*   2.82); the largest first step is 3.18 mV (ff_hot, level 15); 31 steps reach 54.7 mV at ss_cold,
*   67.3 mV at tt, 72.5 mV at ff_hot (level 8, either bank; levels 1 and 15 reach more)
*   the step shrinks along the code as Cx grows (tt: 2.56 mV at code 0 to 1.94 mV at code 31)
*   a 31-code sweep at tt, ss_cold and ff_hot is monotonic. The 15 -> 16 step is the smallest (1.32 mV
*   at tt, 1.56 ss_cold, 1.14 ff_hot): the 1 kohm pin lets the 16-finger channel node follow d by tens
*   of mV during the discharge, so the MSB gives about 3% less than 16 units; with 1 ohm pins the same
*   step is 2.20 mV at tt
.subckt trimbank d t4 t3 t2 t1 t0 vss
XC4 t4 d t4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
XC3 t3 d t3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1
XC2 t2 d t2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26
XC1 t1 d t1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XC0 t0 d t0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trimbank
