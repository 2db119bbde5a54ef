* blk_finecap: capacitance that the fine-range cell puts on each drain node, fineb low and high
.include ../../cells/finecap.spice

vdd vdd 0 dc {vdd}

* FINEB FROM THE PIN'S 1 KOHM
vfbon fbon_s 0 dc 0
rfbon fbon_s fbon 1k
vfboff fboff_s 0 dc {vdd}
rfboff fboff_s fboff 1k

* DRAIN NODES
* Both nodes fall together from vdd to 0.5 V in 0.5 ns through 100 ohm, about the slope of phase 1.
vdpon dpon_s 0 pwl(0 {vdd} 1n {vdd} 1.5n 0.5)
rdpon dpon_s dpon 100
vdnon dnon_s 0 pwl(0 {vdd} 1n {vdd} 1.5n 0.5)
rdnon dnon_s dnon 100
vdpoff dpoff_s 0 pwl(0 {vdd} 1n {vdd} 1.5n 0.5)
rdpoff dpoff_s dpoff 100
vdnoff dnoff_s 0 pwl(0 {vdd} 1n {vdd} 1.5n 0.5)
rdnoff dnoff_s dnoff 100

xon dpon dnon fbon vdd 0 finecap
xoff dpoff dnoff fboff vdd 0 finecap

.save v(dpon) v(dpoff) v(xon.plate) v(xoff.plate) i(vdpon) i(vdpoff)
.tran 2p 1.6n

* MEASURE
.meas tran ion13 find i(vdpon) when v(dpon)=1.3 fall=1
.meas tran ion10 find i(vdpon) when v(dpon)=1.0 fall=1
.meas tran ioff13 find i(vdpoff) when v(dpoff)=1.3 fall=1
.meas tran plate_on_min min v(xon.plate) from=1n to=1.5n
.meas tran plate_off_min min v(xoff.plate) from=1n to=1.5n
.meas tran cf_on_ff param='abs(ion13)*0.5n/(vdd-0.5)*1e15'
.meas tran cf_on_low_ff param='abs(ion10)*0.5n/(vdd-0.5)*1e15'
.meas tran cf_off_ff param='abs(ioff13)*0.5n/(vdd-0.5)*1e15'
.meas tran plate_dip_mv param='-plate_on_min*1e3'
.meas tran plate_park_mv param='(vdd-plate_off_min)*1e3'
.end
