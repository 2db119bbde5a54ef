* humslice insel check: on-resistance, off-path leakage error, cal switch-over settling
.include ../../cells/insel.spice

vdd vdd 0 {vdd}
vcmn cm 0 {vcm}
* vx = vcm + delta: swept -0.1, 0, +0.1 V (1.1, 1.2, 1.3 V) in the dc sweep
vdel vx cm dc 0
* test-current control: 1 V gives 1 uA out of gp and gn of the on-resistance copies
vitc itc 0 dc 0
* the selected inputs of the leakage copies sit at the bottom of the range, 1.1 V, so that the
* unselected one ends 0.2 V above the gate node
vcml cml 0 {vcm-0.1}

* ---- on-resistance: every input at vx; cal = 0 (xr0) and cal = 1 (xr1) ----
ra0p vx inp_r0 100
ra0n vx inn_r0 100
rb0p vx rp_r0 400
rb0n vx rn_r0 400
rc0 0 cal_r0 1k
xr0 inp_r0 inn_r0 rp_r0 rn_r0 cal_r0 gp_r0 gn_r0 vdd 0 insel
gt0p gp_r0 0 itc 0 1u
gt0n gn_r0 0 itc 0 1u
XLp_r0 0 gp_r0 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwp_r0 gp_r0 0 1f $ about 10 um of met1 to the comparator gate
XLn_r0 0 gn_r0 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwn_r0 gn_r0 0 1f $ about 10 um of met1 to the comparator gate
ra1p vx inp_r1 100
ra1n vx inn_r1 100
rb1p vx rp_r1 400
rb1n vx rn_r1 400
rc1 vdd cal_r1 1k
xr1 inp_r1 inn_r1 rp_r1 rn_r1 cal_r1 gp_r1 gn_r1 vdd 0 insel
gt1p gp_r1 0 itc 0 1u
gt1n gn_r1 0 itc 0 1u
XLp_r1 0 gp_r1 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwp_r1 gp_r1 0 1f $ about 10 um of met1 to the comparator gate
XLn_r1 0 gn_r1 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwn_r1 gn_r1 0 1f $ about 10 um of met1 to the comparator gate

* ---- off-path leakage at dc: the unselected input at vx, the selected ones at vcm ----
* xl0: cal = 0, rp moves; xl1: cal = 1, inp moves
ra2p cml inp_l0 100
ra2n cml inn_l0 100
rb2p vx rp_l0 400
rb2n cml rn_l0 400
rc2 0 cal_l0 1k
xl0 inp_l0 inn_l0 rp_l0 rn_l0 cal_l0 gp_l0 gn_l0 vdd 0 insel
XLp_l0 0 gp_l0 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwp_l0 gp_l0 0 1f $ about 10 um of met1 to the comparator gate
XLn_l0 0 gn_l0 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwn_l0 gn_l0 0 1f $ about 10 um of met1 to the comparator gate
ra3p vx inp_l1 100
ra3n cml inn_l1 100
rb3p cml rp_l1 400
rb3n cml rn_l1 400
rc3 vdd cal_l1 1k
xl1 inp_l1 inn_l1 rp_l1 rn_l1 cal_l1 gp_l1 gn_l1 vdd 0 insel
XLp_l1 0 gp_l1 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwp_l1 gp_l1 0 1f $ about 10 um of met1 to the comparator gate
XLn_l1 0 gn_l1 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwn_l1 gn_l1 0 1f $ about 10 um of met1 to the comparator gate

* ---- transient, xt: inp = vcm + 0.1, inn = vcm - 0.1, rp = vcm - 0.075, rn = vcm + 0.075
* (slice 2's taps: each gate moves 175 mV at a switch-over). cal rises at 0.5 ns and falls at
* 3.0 ns; from 1.5 to 2.5 ns the unselected inp ramps down by 0.2 V (cal mode).
vtinp tinp 0 dc {vcm+0.1} pwl(0 {vcm+0.1} 1.5n {vcm+0.1} 2.5n {vcm-0.1})
vtinn tinn 0 dc {vcm-0.1}
vtrp trp 0 dc {vcm-0.075}
vtrn trn 0 dc {vcm+0.075}
vtcal tcal 0 dc 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 10n)
ra4p tinp inp_t 100
ra4n tinn inn_t 100
rb4p trp rp_t 400
rb4n trn rn_t 400
rc4 tcal cal_t 1k
xt inp_t inn_t rp_t rn_t cal_t gp_t gn_t vdd 0 insel
XLp_t 0 gp_t 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwp_t gp_t 0 1f $ about 10 um of met1 to the comparator gate
XLn_t 0 gn_t 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwn_t gn_t 0 1f $ about 10 um of met1 to the comparator gate
* ---- transient, xu: cal = 0 throughout; the unselected rp ramps down by 0.2 V from 1.5 to 2.5 ns
vurp urp 0 dc {vcm+0.1} pwl(0 {vcm+0.1} 1.5n {vcm+0.1} 2.5n {vcm-0.1})
ra5p tinn inp_u 100
ra5n tinn inn_u 100
rb5p urp rp_u 400
rb5n trn rn_u 400
rc5 0 cal_u 1k
xu inp_u inn_u rp_u rn_u cal_u gp_u gn_u vdd 0 insel
XLp_u 0 gp_u 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwp_u gp_u 0 1f $ about 10 um of met1 to the comparator gate
XLn_u 0 gn_u 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwn_u gn_u 0 1f $ about 10 um of met1 to the comparator gate

.save v(vx) v(vdd) v(inp_r0) v(gp_r0) v(inn_r0) v(gn_r0) v(rp_r1) v(gp_r1) v(rn_r1) v(gn_r1)
+ v(gp_l0) v(gn_l0) v(gp_l1) v(gn_l1) v(cal_t) v(gp_t) v(gn_t) v(gp_u) v(gn_u)

.control
* on-resistance, pin to gate: inner sweep vx = 1.1, 1.2, 1.3 V; outer test current -2, +2 uA
dc vdel -0.1 0.1 0.1 vitc -2 2 4
let dnp = v(inp_r0) - v(gp_r0)
let dnn = v(inn_r0) - v(gn_r0)
let dcp = v(rp_r1) - v(gp_r1)
let dcn = v(rn_r1) - v(gn_r1)
let rnp = (dnp[3] - dnp[0])/4u
let rnn = (dnn[3] - dnn[0])/4u
let ron_norm_1p1_ohm = (rnp gt rnn)*rnp + (rnp le rnn)*rnn
let rnp = (dnp[4] - dnp[1])/4u
let rnn = (dnn[4] - dnn[1])/4u
let ron_norm_1p2_ohm = (rnp gt rnn)*rnp + (rnp le rnn)*rnn
let rnp = (dnp[5] - dnp[2])/4u
let rnn = (dnn[5] - dnn[2])/4u
let ron_norm_1p3_ohm = (rnp gt rnn)*rnp + (rnp le rnn)*rnn
let rcp = (dcp[3] - dcp[0])/4u
let rcn = (dcn[3] - dcn[0])/4u
let ron_cal_1p1_ohm = (rcp gt rcn)*rcp + (rcp le rcn)*rcn
let rcp = (dcp[4] - dcp[1])/4u
let rcn = (dcn[4] - dcn[1])/4u
let ron_cal_1p2_ohm = (rcp gt rcn)*rcp + (rcp le rcn)*rcn
let rcp = (dcp[5] - dcp[2])/4u
let rcn = (dcn[5] - dcn[2])/4u
let ron_cal_1p3_ohm = (rcp gt rcn)*rcp + (rcp le rcn)*rcn
let rall = vector(6)
let rall[0] = ron_norm_1p1_ohm
let rall[1] = ron_norm_1p2_ohm
let rall[2] = ron_norm_1p3_ohm
let rall[3] = ron_cal_1p1_ohm
let rall[4] = ron_cal_1p2_ohm
let rall[5] = ron_cal_1p3_ohm
let ron_max_ohm = vecmax(rall)
let ron_min_ohm = vecmin(rall)
print ron_norm_1p1_ohm ron_norm_1p2_ohm ron_norm_1p3_ohm ron_cal_1p1_ohm ron_cal_1p2_ohm ron_cal_1p3_ohm ron_max_ohm ron_min_ohm
* off-path leakage at dc: gate change for the unselected input going 1.1 -> 1.3 V (no test current)
let leak_norm_mv = 1000*abs(v(gp_l0)[2] - v(gp_l0)[0])
let leak_cal_mv = 1000*abs(v(gp_l1)[2] - v(gp_l1)[0])
print leak_norm_mv leak_cal_mv

tran 1p 5n 0 2p
let vhalf = v(vdd)[0]/2
set vh = "$&vhalf"
meas tran tcal_rise_s when v(cal_t)=$vh rise=1
meas tran tcal_fall_s when v(cal_t)=$vh fall=1
* values at 1.45 ns (cal mode, before the ramp), 2.95 ns (after it) and 4.95 ns (back in conversion):
* the last time point at or before each instant
let idx = vector(length(time))
let i1 = vecmax(idx*(time le 1.45n))
let i2 = vecmax(idx*(time le 2.95n))
let i3 = vecmax(idx*(time le 4.95n))
let gp_f1 = v(gp_t)[i1]
let gn_f1 = v(gn_t)[i1]
let gp_e1 = v(gp_t)[i2]
let gp_f2 = v(gp_t)[i3]
let gn_f2 = v(gn_t)[i3]
let gu_f1 = v(gp_u)[i1]
let gu_e1 = v(gp_u)[i2]
* settling: last time in each window at which gp or gn is more than 0.1 mV from its final value
let w1 = (time gt tcal_rise_s)*(time lt 1.45n)
let e1 = (abs(v(gp_t) - gp_f1) gt 1e-4) + (abs(v(gn_t) - gn_f1) gt 1e-4)
let settle_cal_on_ns = 1e9*(vecmax(time*w1*(e1 gt 0)) - tcal_rise_s)
let w2 = (time gt tcal_fall_s)*(time lt 4.95n)
let e2 = (abs(v(gp_t) - gp_f2) gt 1e-4) + (abs(v(gn_t) - gn_f2) gt 1e-4)
let settle_cal_off_ns = 1e9*(vecmax(time*w2*(e2 gt 0)) - tcal_fall_s)
let settle_max_ns = (settle_cal_on_ns gt settle_cal_off_ns)*settle_cal_on_ns + (settle_cal_on_ns le settle_cal_off_ns)*settle_cal_off_ns
print settle_cal_on_ns settle_cal_off_ns settle_max_ns
* feedthrough while the unselected input ramps 0.2 V in 1 ns: peak during 1.5-2.95 ns, and the
* residual at 2.95 ns (0.45 ns after the ramp)
let w3 = (time gt 1.5n)*(time lt 2.95n)
let leak_dyn_cal_mv = 1000*vecmax(w3*abs(v(gp_t) - gp_f1))
let leak_dyn_norm_mv = 1000*vecmax(w3*abs(v(gp_u) - gu_f1))
let leak_cal_tran_mv = 1000*abs(gp_e1 - gp_f1)
let leak_norm_tran_mv = 1000*abs(gu_e1 - gu_f1)
print leak_dyn_cal_mv leak_dyn_norm_mv leak_cal_tran_mv leak_norm_tran_mv
.endc
.end
