* the cells as signoff gives them with a netlist key: the slice by .include
.include "slice_extracted.spice"
.subckt clkbuf clk ck vdd vss
XN ck clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XP ck clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
.ends clkbuf
