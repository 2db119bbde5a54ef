* clkbuf_edge: ck's edges into the load of 15 drawn slices and the spine
.param cload = 1.28p

vdd vdd 0 dc {vdd}
* clk: 50 ps edges through 50 ohm, 4 ns period
vclk clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclk clk_s clk 50

xbuf clk ck vdd 0 clkbuf
* 15 extracted slices at ss_hot (83 fF each) and 40 fF of spine, lumped
cck ck 0 {cload}

.save v(clk) v(ck) i(vdd)
.tran 1p 9n

* MEASURE
* second cycle: clk rises at 4.5 ns and falls at 6.5 ns
.meas tran rise_s trig v(ck) val={0.1*vdd} rise=2 targ v(ck) val={0.9*vdd} rise=2
.meas tran fall_s trig v(ck) val={0.9*vdd} fall=2 targ v(ck) val={0.1*vdd} fall=2
.meas tran delay_rise_s trig v(clk) val={vdd/2} rise=2 targ v(ck) val={vdd/2} rise=2
.meas tran delay_fall_s trig v(clk) val={vdd/2} fall=2 targ v(ck) val={vdd/2} fall=2
.meas tran ivdd avg i(vdd) from=4.4n to=8.4n
.meas tran rise_ps param='rise_s*1e12'
.meas tran fall_ps param='fall_s*1e12'
.meas tran edge_ps param='max(rise_s, fall_s)*1e12'
.meas tran delay_rise_ps param='delay_rise_s*1e12'
.meas tran delay_fall_ps param='delay_fall_s*1e12'
.meas tran power_mw param='-ivdd*vdd*1e3'
.end
