* blk_clkbuf: clock buffer driving 15 slice clock loads and the spine wire, 250 MHz
.include ../../cells/clkbuf.spice

* One slice's clock load, as in cells/comparator.spice: the clocked NMOS tail (W 0.84), the tail reset
* PMOS (W 0.42), the four reset PMOS (op, on: W 1; dp, dn: W 4) and the four gate-charge dummies
* (source and drain on ck, gates on the input and reference gates, here at vcm: W 1.7 and 2.1, L 0.4).
* Tail drain and source on vss (its drain node is low while it conducts); reset PMOS drains on vdd
* (the reset nodes sit at vdd while the clock is low).
.subckt slclk ck vdd vss cm
XT vss ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTR vdd ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1 ck cm ck vss sky130_fd_pr__nfet_01v8 L=0.4 W=1.7 nf=2 ad=0.2465 as=0.493 pd=2.28 ps=4.56
XD2 ck cm ck vss sky130_fd_pr__nfet_01v8 L=0.4 W=1.7 nf=2 ad=0.2465 as=0.493 pd=2.28 ps=4.56
XD3 ck cm ck vss sky130_fd_pr__nfet_01v8 L=0.4 W=2.1 nf=2 ad=0.3045 as=0.609 pd=2.68 ps=5.36
XD4 ck cm ck vss sky130_fd_pr__nfet_01v8 L=0.4 W=2.1 nf=2 ad=0.3045 as=0.609 pd=2.68 ps=5.36
.ends slclk

vdd vdd 0 {vdd}
* the dummies' gates: the input bus and the taps, at the common mode
vcm cm 0 {vcm}
* clk: 0 to vdd, 50 ps edges, 4 ns period, high 2.0 ns between the 50% points, through 50 ohm
vclk clks 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclk clks clk 50

xbuf clk ckd vdd 0 clkbuf
* 0 V probe: the current into the spine, to measure its load charge
vprb ckd ck 0

* Spine wire: 400 um of met2 along the 15 slices, about 60 fF lumped on ck
cspine ck 0 60f
xl1  ck vdd 0 cm slclk
xl2  ck vdd 0 cm slclk
xl3  ck vdd 0 cm slclk
xl4  ck vdd 0 cm slclk
xl5  ck vdd 0 cm slclk
xl6  ck vdd 0 cm slclk
xl7  ck vdd 0 cm slclk
xl8  ck vdd 0 cm slclk
xl9  ck vdd 0 cm slclk
xl10 ck vdd 0 cm slclk
xl11 ck vdd 0 cm slclk
xl12 ck vdd 0 cm slclk
xl13 ck vdd 0 cm slclk
xl14 ck vdd 0 cm slclk
xl15 ck vdd 0 cm slclk

.save v(clk) v(ck) i(vdd) i(vprb)
.tran 2p 9n

* second cycle: clk rises at 4.5 ns, falls at 6.5 ns
.meas tran ck_rise_s trig v(ck) val={0.1*vdd} rise=2 targ v(ck) val={0.9*vdd} rise=2
.meas tran ck_fall_s trig v(ck) val={0.9*vdd} fall=2 targ v(ck) val={0.1*vdd} fall=2
.meas tran tpd_rise_s trig v(clk) val={vdd/2} rise=2 targ v(ck) val={vdd/2} rise=2
.meas tran tpd_fall_s trig v(clk) val={vdd/2} fall=2 targ v(ck) val={vdd/2} fall=2
.meas tran ck_high_s trig v(ck) val={vdd/2} rise=2 targ v(ck) val={vdd/2} fall=2
.meas tran ivdd_avg avg i(vdd) from=4.4n to=8.4n
.meas tran qck integ i(vprb) from=4.45n to=5.2n
.meas tran ck_rise_ps param='ck_rise_s*1e12'
.meas tran ck_fall_ps param='ck_fall_s*1e12'
.meas tran tpd_rise_ps param='tpd_rise_s*1e12'
.meas tran tpd_fall_ps param='tpd_fall_s*1e12'
.meas tran duty_pct param='ck_high_s/4n*100'
.meas tran power_mw param='-ivdd_avg*vdd*1e3'
.meas tran ck_load_ff param='qck/vdd*1e15'
.end
