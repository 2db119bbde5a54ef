.subckt trimbank d t4 t3 t2 t1 t0 vss
* Binary units of 0.42/0.15 (0.32 fF), drawn two to a finger of 0.84 from bit 1 up: half the gate
* ends and bars a unit, which load d on the drawn slice. Gate on d, channel on the active-low bit
* pin: a pin at 0 V inverts the channel and adds the bit to d.
XC4 t4 d t4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=8 ad=0.9744 as=1.218 pd=9.04 ps=11.3  $ 16 units
XC3 t3 d t3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=4 ad=0.4872 as=0.7308 pd=4.52 ps=6.78  $ 8 units
XC2 t2 d t2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52  $ 4 units
XC1 t1 d t1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2 units
XC0 t0 d t0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1 unit
.ends trimbank
