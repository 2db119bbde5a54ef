* humslice ladder check: resistance, level error, span loss, tap kick settling
.include ../../cells/ladder.spice

vrts vrts 0 dc {vcm+vfs/4} ac 1
vrbs vrbs 0 {vcm-vfs/4}
rsrct vrts vrt 1
rsrcb vrbs vrb 1
xlad vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

XGp1 0 t1 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn1 0 t1 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw1 t1 0 20f $ route to slices 1 and 15: about 200 um of met2
XGp2 0 t2 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn2 0 t2 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw2 t2 0 20f $ route to slices 2 and 14: about 200 um of met2
XGp3 0 t3 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn3 0 t3 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw3 t3 0 20f $ route to slices 3 and 13: about 200 um of met2
XGp4 0 t4 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn4 0 t4 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw4 t4 0 20f $ route to slices 4 and 12: about 200 um of met2
XGp5 0 t5 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn5 0 t5 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw5 t5 0 20f $ route to slices 5 and 11: about 200 um of met2
XGp6 0 t6 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn6 0 t6 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw6 t6 0 20f $ route to slices 6 and 10: about 200 um of met2
XGp7 0 t7 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn7 0 t7 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw7 t7 0 20f $ route to slices 7 and 9: about 200 um of met2
XGp8 0 t8 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn8 0 t8 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw8 t8 0 20f $ route to slices 8 and 8: about 200 um of met2
XGp9 0 t9 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn9 0 t9 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw9 t9 0 20f $ route to slices 9 and 7: about 200 um of met2
XGp10 0 t10 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn10 0 t10 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw10 t10 0 20f $ route to slices 10 and 6: about 200 um of met2
XGp11 0 t11 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn11 0 t11 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw11 t11 0 20f $ route to slices 11 and 5: about 200 um of met2
XGp12 0 t12 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn12 0 t12 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw12 t12 0 20f $ route to slices 12 and 4: about 200 um of met2
XGp13 0 t13 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn13 0 t13 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw13 t13 0 20f $ route to slices 13 and 3: about 200 um of met2
XGp14 0 t14 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn14 0 t14 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw14 t14 0 20f $ route to slices 14 and 2: about 200 um of met2
XGp15 0 t15 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGn15 0 t15 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw15 t15 0 20f $ route to slices 15 and 1: about 200 um of met2

* kick: 3 fC into the middle tap (60 uA, 25 ps rise, 25 ps top, 25 ps fall) at 1 ns
ikick 0 t8 dc 0 pulse(0 60u 1n 25p 25p 25p 100n)
* test current for the tap source resistance (0 except in the op below)
itap 0 t8 dc 0

.save v(vrts) v(vrbs) v(vrt) v(vrb) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
+ v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

.control
op
let vspan_src = v(vrts) - v(vrbs)
let iref = (v(vrts) - v(vrt))/1
let r_ladder_ohm = (v(vrt) - v(vrb))/iref
let span_loss_mv = 1000*(7/8)*(vspan_src - (v(vrt) - v(vrb)))
let tv = vector(17)
let tv[0] = v(vrb)
let tv[1] = v(t1)
let tv[2] = v(t2)
let tv[3] = v(t3)
let tv[4] = v(t4)
let tv[5] = v(t5)
let tv[6] = v(t6)
let tv[7] = v(t7)
let tv[8] = v(t8)
let tv[9] = v(t9)
let tv[10] = v(t10)
let tv[11] = v(t11)
let tv[12] = v(t12)
let tv[13] = v(t13)
let tv[14] = v(t14)
let tv[15] = v(t15)
let tv[16] = v(vrt)
* level k = v(t_k) - v(t_16-k); ideal (k - 8) x span of the sources / 8;
* own: against the ladder's own end voltages (mismatch alone, without the span loss)
let lvl_err_mv = 0
let lvl_err_own_mv = 0
let lvl_err_level = 0
let k = 1
while k < 16
  let kc = 16 - k
  let lv = tv[k] - tv[kc]
  let e = abs(1000*(lv - (k - 8)*vspan_src/8))
  let eo = abs(1000*(lv - (k - 8)*(tv[16] - tv[0])/8))
  if e > lvl_err_mv
    let lvl_err_mv = e
    let lvl_err_level = k
  end
  if eo > lvl_err_own_mv
    let lvl_err_own_mv = eo
  end
  let k = k + 1
end
let lvl15_mv = 1000*(tv[15] - tv[1])
let lvl9_mv = 1000*(tv[9] - tv[7])
let v8_dc = v(t8)
set v8dc = "$&v8_dc"
print r_ladder_ohm span_loss_mv lvl_err_mv lvl_err_own_mv lvl_err_level lvl15_mv lvl9_mv

* tap source resistance at the middle tap: 10 uA into t8
alter itap dc = 10u
op
let tap_r8_ohm = (v(t8) - $v8dc)/10u
set rtap8 = "$&tap_r8_ohm"
print tap_r8_ohm
alter itap dc = 0

* temperature coefficient of the ladder, -20 to 100 C
dc temp -20 100 60
let rt = (v(vrt) - v(vrb))/((v(vrts) - v(vrt))/1)
let r_ladder_m20_ohm = rt[0]
let r_ladder_100_ohm = rt[2]
let r_tc_ppm = 1e6*(rt[2] - rt[0])/rt[1]/120
print r_ladder_m20_ohm r_ladder_100_ohm r_tc_ppm

* kick on the middle tap, settling to 0.1 mV
tran 2p 4n
* last time point at which t8 is more than 0.1 mV from its operating point, less the kick's start
let e8 = abs(v(t8) - $v8dc)
let kick_peak_mv = 1000*vecmax(e8)
let kick_settle_ns = 1e9*(vecmax(time*(e8 gt 1e-4)) - 1n)
print kick_peak_mv kick_settle_ns

* the poly resistors make thermal noise: density at t8, and the temperature that 4 k T tap_r8_ohm
* gives for it (the corner's temperature in kelvin when the resistors are the only source)
save all
noise v(t8) vrts lin 1 1meg 1meg
let vn_t8_nv = 1e9*onoise_spectrum
let vn_t8_temp_k = onoise_spectrum^2/(4*1.380649e-23*$rtap8)
print vn_t8_nv vn_t8_temp_k
.endc
.end
