.subckt trimbank d t4 t3 t2 t1 t0 vss
* Binary units of 0.52/0.15, drawn two to a finger of 1.04 from bit 1 up: half the gate ends and
* bars a unit, which load d on the drawn slice. W 0.52 rather than the kit's smallest 0.42 keeps the
* range at ss_cold against the drawn wiring on d. Gate on d, channel on the active-low bit pin: a
* pin at 0 V inverts the channel and adds the bit to d.
XC4 t4 d t4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8.32 nf=8 ad=1.206 as=1.508 pd=10.64 ps=13.3  $ 16 units
XC3 t3 d t3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.16 nf=4 ad=0.6032 as=0.9048 pd=5.32 ps=7.98  $ 8 units
XC2 t2 d t2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.08 nf=2 ad=0.3016 as=0.6032 pd=2.66 ps=5.32  $ 4 units
XC1 t1 d t1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.04 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66  $ 2 units
XC0 t0 d t0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 ad=0.1508 as=0.1508 pd=1.62 ps=1.62  $ 1 unit
.ends trimbank
