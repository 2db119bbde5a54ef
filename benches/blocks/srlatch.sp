* blk_srlatch: slice output latch driven by comparator-like outputs, six 4 ns cycles
.include ../../cells/srlatch.spice

vdd vdd 0 {vdd}
von on 0 pwl(0 {vdd}
+ 1.1n {vdd} 1.22n 0 2.55n 0 2.67n {vdd}
+ 5.1n {vdd} 5.22n 0 6.55n 0 6.67n {vdd}
+ 13.1n {vdd} 13.15n {0.65*vdd} 13.35n {vdd}
+ 17.1n {vdd} 17.22n 0 18.55n 0 18.67n {vdd}
+ 21.1n {vdd} 21.15n {0.65*vdd} 21.35n {vdd} 24.5n {vdd})
vop op 0 pwl(0 {vdd}
+ 5.1n {vdd} 5.15n {0.65*vdd} 5.35n {vdd}
+ 9.1n {vdd} 9.22n 0 10.55n 0 10.67n {vdd}
+ 13.1n {vdd} 13.22n 0 14.55n 0 14.67n {vdd}
+ 17.1n {vdd} 17.15n {0.65*vdd} 17.35n {vdd}
+ 21.1n {vdd} 21.22n 0 22.55n 0 22.67n {vdd} 24.5n {vdd})

x1 op on q vdd 0 srlatch
* q's load: 100 um of met1 to the output (about 7 fF) and one logic gate input (about 3 fF)
cq q 0 10f

* Trip level: op2 from vdd to 0 in 20 ns, its on pin tied to vdd (q2 starts 1; op2 clears it)
vop2 op2 0 pwl(0 {vdd} 2n {vdd} 22n 0)
x2 op2 vdd q2 vdd 0 srlatch
cq2 q2 0 10f

* defined start: q = 0, q2 = 1
.ic v(q)=0 v(x1.qb)={vdd} v(q2)={vdd} v(x2.qb)=0
.save v(op) v(on) v(q) v(op2) v(x2.r)
.tran 2p 24.5n

.meas tran tr1 trig v(on) val={vdd/2} fall=1 targ v(q) val={vdd/2} rise=1
.meas tran tr2 trig v(on) val={vdd/2} fall=3 targ v(q) val={vdd/2} rise=2
.meas tran tf1 trig v(op) val={vdd/2} fall=1 targ v(q) val={vdd/2} fall=1
.meas tran tf2 trig v(op) val={vdd/2} fall=3 targ v(q) val={vdd/2} fall=2
.meas tran hmin1 min v(q) from=2.0n to=9.1n
.meas tran lmax1 max v(q) from=10.0n to=17.1n
.meas tran hmin2 min v(q) from=18.0n to=21.1n
.meas tran lmax2 max v(q) from=22.0n to=24.5n
* q sampled at the end of each evaluation (tk + 1.9 ns) and of each reset phase (tk + 4.55 ns; the
* last at 24.45 ns, the end of the run)
.meas tran e0 find v(q) at=2.4n
.meas tran r0 find v(q) at=5.05n
.meas tran e1 find v(q) at=6.4n
.meas tran r1 find v(q) at=9.05n
.meas tran e2 find v(q) at=10.4n
.meas tran r2 find v(q) at=13.05n
.meas tran e3 find v(q) at=14.4n
.meas tran r3 find v(q) at=17.05n
.meas tran e4 find v(q) at=18.4n
.meas tran r4 find v(q) at=21.05n
.meas tran e5 find v(q) at=22.4n
.meas tran r5 find v(q) at=24.45n
.meas tran vin_trip_v find v(op2) when v(x2.r)={vdd/2}
.meas tran tq_rise_ns param='max(tr1,tr2)*1e9'
.meas tran tq_fall_ns param='max(tf1,tf2)*1e9'
.meas tran q_high_min_v param='min(hmin1,hmin2)'
.meas tran q_low_max_v param='max(lmax1,lmax2)'
.meas tran q_errors param='(e0<vdd/2)+(r0<vdd/2)+(e1<vdd/2)+(r1<vdd/2)+(e2>vdd/2)+(r2>vdd/2)+(e3>vdd/2)+(r3>vdd/2)+(e4<vdd/2)+(r4<vdd/2)+(e5>vdd/2)+(r5>vdd/2)'
.end
