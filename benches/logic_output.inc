* The logic's output cells on the array's cal and fineb pins, as the routed calsearch has them, in kit
* devices of the cells' sizes (sky130_fd_sc_hd, one finger a transistor of the cell)

* CAL: SKY130_FD_SC_HD__BUF_16
.subckt logic_buf_16 a y vdd vss
XMA1 ab a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.9 nf=6 ad=0.5655 as=0.754 pd=5.64 ps=7.52
XMA2 ab a vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=6 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32
XMY1 y ab vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10.4 nf=16 ad=1.508 as=1.6965 pd=15.04 ps=16.92
XMY2 y ab vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=16 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
.ends logic_buf_16

* FINEB: SKY130_FD_SC_HD__BUF_4
.subckt logic_buf_4 a y vdd vss
XMA1 ab a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMA2 ab a vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMY1 y ab vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64
XMY2 y ab vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
.ends logic_buf_4
