* two fingers of one device, a third with another width, a fourth on another gate
.subckt cell a b d s vss
X0 d a s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.15 ps=1.2 w=1 l=0.15
X1 s a d vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=2.0 w=1 l=0.15
X2 d a s vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X3 d b s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 a b 1.5e-15
C1 d vss 2.25e-15
C2 clk a 0.5e-15
C3 a clk 0.25e-15
C4 b clk 0.125f
.ends cell
