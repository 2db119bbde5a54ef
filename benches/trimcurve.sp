* trimcurve: trip point of slice 8 against its trim code, both banks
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

* trim pins from their drivers through 1 kohm
vtp4 tp4_s 0 dc {vdd}
rtp4 tp4_s tp4 1k
vtp3 tp3_s 0 dc {vdd}
rtp3 tp3_s tp3 1k
vtp2 tp2_s 0 dc {vdd}
rtp2 tp2_s tp2 1k
vtp1 tp1_s 0 dc {vdd}
rtp1 tp1_s tp1 1k
vtp0 tp0_s 0 dc {vdd}
rtp0 tp0_s tp0 1k
vtn4 tn4_s 0 dc {vdd}
rtn4 tn4_s tn4 1k
vtn3 tn3_s 0 dc {vdd}
rtn3 tn3_s tn3 1k
vtn2 tn2_s 0 dc {vdd}
rtn2 tn2_s tn2 1k
vtn1 tn1_s 0 dc {vdd}
rtn1 tn1_s tn1 1k
vtn0 tn0_s 0 dc {vdd}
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
let s = 0
let m = 0
let r = 0
let b = 0
let lv = 0
let undecided = 0
let codes = vector(11)
let trips = 0 * vector(22)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 12
let codes[6] = 16
let codes[7] = 20
let codes[8] = 24
let codes[9] = 28
let codes[10] = 31
op
let vcm = v(cmref)
let vddv = v(ddref)

* ---- trip at each code, tp bank then tn bank; the other bank all off ----------------------------
let s = 0
while s lt 2
  let n = 0
  while n lt 11
    let r = codes[n]
    let b = floor(r / 16)
    let r = r - 16 * b
    let lv = vddv * (1 - b)
    if s = 0
      alter vtp4 dc = $&lv
    else
      alter vtn4 dc = $&lv
    end
    let b = floor(r / 8)
    let r = r - 8 * b
    let lv = vddv * (1 - b)
    if s = 0
      alter vtp3 dc = $&lv
    else
      alter vtn3 dc = $&lv
    end
    let b = floor(r / 4)
    let r = r - 4 * b
    let lv = vddv * (1 - b)
    if s = 0
      alter vtp2 dc = $&lv
    else
      alter vtn2 dc = $&lv
    end
    let b = floor(r / 2)
    let r = r - 2 * b
    let lv = vddv * (1 - b)
    if s = 0
      alter vtp1 dc = $&lv
    else
      alter vtn1 dc = $&lv
    end
    let lv = vddv * (1 - r)
    if s = 0
      alter vtp0 dc = $&lv
    else
      alter vtn0 dc = $&lv
    end
    let lo = -0.128
    let hi = 0.128
    repeat 12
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
    let trips[11*s + n] = 1000 * (lo + hi) / 2
    let n = n + 1
  end
  alter vtp4 dc = $&vddv
  alter vtp3 dc = $&vddv
  alter vtp2 dc = $&vddv
  alter vtp1 dc = $&vddv
  alter vtp0 dc = $&vddv
  let s = s + 1
end

* ---- figures: trip_tp_M and trip_tn_M in mV --------------------------------------------------
let n = 0
while n lt 11
  let m = codes[n]
  let a = trips[n]
  echo "trip_tp_$&m = $&a"
  let a = trips[11 + n]
  echo "trip_tn_$&m = $&a"
  let n = n + 1
end
echo "undecided = $&undecided"
.endc
.end
