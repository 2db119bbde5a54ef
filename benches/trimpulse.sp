* trimpulse: trip shift of slice 8 at tn = 16 under a 10 mV, 0.3 ns pulse on its trim pins at each rising edge
.include logic_output.inc
vdd vdd 0 dc {vdd}
vclk clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclk clk_s clk 50
xclk clk ck vdd 0 clkbuf
cwck ck 0 60f  $ clock spine of the array, 400 um met2
vcal cal_s 0 dc 0
xcal_out cal_s cal vdd 0 logic_buf_16
vfineb fineb_s 0 dc {vdd}
xfineb_out fineb_s fineb vdd 0 logic_buf_4
vcmref cmref 0 dc {vcm}
rcmref cmref 0 1meg
vddref ddref 0 dc {vdd}
rddref ddref 0 1meg

* slice 8 at level 0
vip ip_s 0 dc {vcm}
rip ip_s ip 100
vin in_s 0 dc {vcm}
rin in_s in 100
vrp rp_s 0 dc {vcm}
rrp rp_s rp 300
vrn rn_s 0 dc {vcm}
rrn rn_s rn 300

* Trim pins from their drivers through 1 kohm, each with a series pulse source that starts with
* the clock's rising edge; tnb4 low sets tn = 16.
vtp4 tp4_s tp4_p dc {vdd}
vktp4 tp4_p 0 pulse(0 0 0.5n 50p 50p 0.2n 4n)
rtp4 tp4_s tp4 1k
vtp3 tp3_s tp3_p dc {vdd}
vktp3 tp3_p 0 pulse(0 0 0.5n 50p 50p 0.2n 4n)
rtp3 tp3_s tp3 1k
vtp2 tp2_s tp2_p dc {vdd}
vktp2 tp2_p 0 pulse(0 0 0.5n 50p 50p 0.2n 4n)
rtp2 tp2_s tp2 1k
vtp1 tp1_s tp1_p dc {vdd}
vktp1 tp1_p 0 pulse(0 0 0.5n 50p 50p 0.2n 4n)
rtp1 tp1_s tp1 1k
vtp0 tp0_s tp0_p dc {vdd}
vktp0 tp0_p 0 pulse(0 0 0.5n 50p 50p 0.2n 4n)
rtp0 tp0_s tp0 1k
vtn4 tn4_s tn4_p dc 0
vktn4 tn4_p 0 pulse(0 0 0.5n 50p 50p 0.2n 4n)
rtn4 tn4_s tn4 1k
vtn3 tn3_s tn3_p dc {vdd}
vktn3 tn3_p 0 pulse(0 0 0.5n 50p 50p 0.2n 4n)
rtn3 tn3_s tn3 1k
vtn2 tn2_s tn2_p dc {vdd}
vktn2 tn2_p 0 pulse(0 0 0.5n 50p 50p 0.2n 4n)
rtn2 tn2_s tn2 1k
vtn1 tn1_s tn1_p dc {vdd}
vktn1 tn1_p 0 pulse(0 0 0.5n 50p 50p 0.2n 4n)
rtn1 tn1_s tn1 1k
vtn0 tn0_s tn0_p dc {vdd}
vktn0 tn0_p 0 pulse(0 0 0.5n 50p 50p 0.2n 4n)
rtn0 tn0_s tn0 1k
xs8 ip in rp rn rp rn ck cal fineb tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 q8 vdd 0 slice
cwq q8 0 31.2f  $ route to the logic, 400 um met2
xlqn qb q8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqp qb q8 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cwqb qb 0 1f  $ the load gate's output wire

* 14 more slices: the rest of the clock buffer's load, deciding at 50 mV overdrive each cycle
vidp idp_s 0 dc {vcm+0.025}
ridp idp_s idp 100
vidn idn_s 0 dc {vcm-0.025}
ridn idn_s idn 100
vidr idr_s 0 dc {vcm}
ridr idr_s idr 300
vidt idt_s 0 dc {vdd}
ridt idt_s idt 1k
xd1 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd1 vdd 0 slice
cwqd1 qd1 0 1f
xd2 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd2 vdd 0 slice
cwqd2 qd2 0 1f
xd3 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd3 vdd 0 slice
cwqd3 qd3 0 1f
xd4 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd4 vdd 0 slice
cwqd4 qd4 0 1f
xd5 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd5 vdd 0 slice
cwqd5 qd5 0 1f
xd6 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd6 vdd 0 slice
cwqd6 qd6 0 1f
xd7 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd7 vdd 0 slice
cwqd7 qd7 0 1f
xd8 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd8 vdd 0 slice
cwqd8 qd8 0 1f
xd9 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd9 vdd 0 slice
cwqd9 qd9 0 1f
xd10 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd10 vdd 0 slice
cwqd10 qd10 0 1f
xd11 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd11 vdd 0 slice
cwqd11 qd11 0 1f
xd12 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd12 vdd 0 slice
cwqd12 qd12 0 1f
xd13 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd13 vdd 0 slice
cwqd13 qd13 0 1f
xd14 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd14 vdd 0 slice
cwqd14 qd14 0 1f
.options method=gear
.save v(q8) v(cmref) v(ddref)

.control
set noaskquit
let vcm = 0
let vddv = 0
let lo = 0
let hi = 0
let mid = 0
let a = 0
let q = 0
let n = 0
let undecided = 0
let trip = vector(3)
op
let vcm = v(cmref)
let vddv = v(ddref)

* ---- trip without a pulse, then with +10 mV and -10 mV on every pin ----------------------------
let n = 0
while n lt 3
  if n = 0
    let lo = -0.064
    let hi = 0.064
  else
    let lo = trip[0] - 0.004
    let hi = trip[0] + 0.004
  end
  if n = 1
    alter @vktp4[pulse] = [ 0 0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktp3[pulse] = [ 0 0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktp2[pulse] = [ 0 0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktp1[pulse] = [ 0 0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktp0[pulse] = [ 0 0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktn4[pulse] = [ 0 0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktn3[pulse] = [ 0 0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktn2[pulse] = [ 0 0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktn1[pulse] = [ 0 0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktn0[pulse] = [ 0 0.01 0.5n 50p 50p 0.2n 4n ]
  end
  if n = 2
    alter @vktp4[pulse] = [ 0 -0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktp3[pulse] = [ 0 -0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktp2[pulse] = [ 0 -0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktp1[pulse] = [ 0 -0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktp0[pulse] = [ 0 -0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktn4[pulse] = [ 0 -0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktn3[pulse] = [ 0 -0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktn2[pulse] = [ 0 -0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktn1[pulse] = [ 0 -0.01 0.5n 50p 50p 0.2n 4n ]
    alter @vktn0[pulse] = [ 0 -0.01 0.5n 50p 50p 0.2n 4n ]
  end
  repeat 11
    let mid = (lo + hi) / 2
    let a = vcm + mid/2
    alter vip dc = $&a
    let a = vcm - mid/2
    alter vin dc = $&a
    tran 10p 2.5n 0 20p
    meas tran qa find v(q8) at=2.45n
    let q = qa gt vddv/2
    let undecided = undecided + (abs(qa - vddv/2) lt 0.2*vddv)
    let hi = q*mid + (1 - q)*hi
    let lo = q*lo + (1 - q)*mid
    destroy all
  end
  let trip[n] = (lo + hi) / 2
  let n = n + 1
end

* ---- figures ----------------------------------------------------------------------------------
let t0 = 1000 * trip[0]
let up = 1000 * (trip[1] - trip[0]) / 10
let down = 1000 * (trip[2] - trip[0]) / -10
let worst = max(abs(up), abs(down))
echo "trip_mv = $&t0"
echo "shift_up_mv_per_mv = $&up"
echo "shift_down_mv_per_mv = $&down"
echo "shift_mv_per_mv = $&worst"
echo "undecided = $&undecided"
.endc
.end
