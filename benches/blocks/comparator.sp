comparator block check: trip points against trim code, decision time, reset residual, energy

.include ../../cells/comparator.spice
.include ../../cells/trimbank.spice

* supplies: vdd feeds only the comparator and its banks; the output loads have their own supply
vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 {vcm}

* clock as from the clock buffer: 60 ps edges, 2 ns high (evaluate), 2 ns low (reset), 4 ns period
* through 50 ohm; the first rising edge crosses vdd/2 at 0.53 ns
vclk clks 0 pulse(0 {vdd} 0.5n 60p 60p 1.94n 4n)
rclk clks clk 50

* signal inputs through 100 ohm; a pulse source so a first (priming) cycle and a second cycle can
* see different inputs: the value changes at 2.8 ns, inside the first reset phase
vgp gps 0 pulse({vcm} {vcm} 2.8n 50p 50p 10n 20n)
vgn gns 0 pulse({vcm} {vcm} 2.8n 50p 50p 10n 20n)
rgp gps gp 100
rgn gns gn 100
* reference taps through 400 ohm (the ladder's tap source resistance)
vrp rps 0 {vcm}
vrn rns 0 {vcm}
rrp rps rp 400
rrn rns rn 400

xdut gp gn rp rn clk dp dn op on vdd 0 comparator
xtp dp tp4 tp3 tp2 tp1 tp0 0 trimbank
xtn dn tn4 tn3 tn2 tn1 tn0 0 trimbank
* the slice's route from each drain node to its trim bank
cwdp dp 0 1f  $ 10 um met1, drain node to its trim bank
cwdn dn 0 1f  $ 10 um met1, drain node to its trim bank

* trim controls from vdd or 0 through 1 kohm (the pins); all off (at vdd) to start
vtp4 tp4s 0 {vdd}
vtp3 tp3s 0 {vdd}
vtp2 tp2s 0 {vdd}
vtp1 tp1s 0 {vdd}
vtp0 tp0s 0 {vdd}
vtn4 tn4s 0 {vdd}
vtn3 tn3s 0 {vdd}
vtn2 tn2s 0 {vdd}
vtn1 tn1s 0 {vdd}
vtn0 tn0s 0 {vdd}
rtp4 tp4s tp4 1k
rtp3 tp3s tp3 1k
rtp2 tp2s tp2 1k
rtp1 tp1s tp1 1k
rtp0 tp0s tp0 1k
rtn4 tn4s tn4 1k
rtn3 tn3s tn3 1k
rtn2 tn2s tn2 1k
rtn1 tn1s tn1 1k
rtn0 tn0s tn0 1k

* outputs: each drives one SR-latch input inverter and about 2 fF of wire
xlp op olp vddl 0 loadinv
xln on oln vddl 0 loadinv
cwop op 0 2f  $ 20 um met1, comparator output to the SR latch
cwon on 0 2f  $ 20 um met1, comparator output to the SR latch
.subckt loadinv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CY y vss 2f  $ the NOR gate input it drives
.ends loadinv

.save v(vref) v(vdd) v(clk) v(op) v(on) v(dp) v(dn) i(vdd) i(vclk)
+ i(vtp4) i(vtp3) i(vtp2) i(vtp1) i(vtp0) i(vtn4) i(vtn3) i(vtn2) i(vtn1) i(vtn0) v(clks)
+ v(tp4s) v(tp3s) v(tp2s) v(tp1s) v(tp0s) v(tn4s) v(tn3s) v(tn2s) v(tn1s) v(tn0s)

.control
set noaskquit
* the reset state (clk = 0) as operating point: read vcm and vdd of this corner
op
let a = v(vref)
let b = v(vdd)
set vcms = "$&a"
set vdds = "$&b"
setplot const
destroy all
let vcmv = $vcms
let vddv = $vdds
let hv = vddv/2

* code table: index 0..4 = code 0, dp 1, dp 31, dn 31, dn 1
compose cpt values 0 1 31 0 0
compose cnt values 0 0 0 31 1
* trip points (V, differential) by level index (0: level 8, 1: level 1, 2: level 15) and code index
let trips = vector(15)*0
compose levs values 8 1 15
let tdw = 0
let tdsw = 0
let rdw = 0
let row = 0
let enw = 0
let enclk = 0

let li = 0
while li < 3
  let lev = (levs[li] - 8)*0.025
  let vr1 = vcmv + lev/2
  let vr2 = vcmv - lev/2
  alter vrp dc = $&vr1
  alter vrn dc = $&vr2
  let ci = 0
  while ci < 5
    * set the trim pins of this code (0 V turns a bit on)
    let cp = cpt[ci]
    let cn = cnt[ci]
    let bb = vddv*(1 - (floor(cp/16) - 2*floor(cp/32)))
    alter vtp4 dc = $&bb
    let bb = vddv*(1 - (floor(cp/8) - 2*floor(cp/16)))
    alter vtp3 dc = $&bb
    let bb = vddv*(1 - (floor(cp/4) - 2*floor(cp/8)))
    alter vtp2 dc = $&bb
    let bb = vddv*(1 - (floor(cp/2) - 2*floor(cp/4)))
    alter vtp1 dc = $&bb
    let bb = vddv*(1 - (floor(cp) - 2*floor(cp/2)))
    alter vtp0 dc = $&bb
    let bb = vddv*(1 - (floor(cn/16) - 2*floor(cn/32)))
    alter vtn4 dc = $&bb
    let bb = vddv*(1 - (floor(cn/8) - 2*floor(cn/16)))
    alter vtn3 dc = $&bb
    let bb = vddv*(1 - (floor(cn/4) - 2*floor(cn/8)))
    alter vtn2 dc = $&bb
    let bb = vddv*(1 - (floor(cn/2) - 2*floor(cn/4)))
    alter vtn1 dc = $&bb
    let bb = vddv*(1 - (floor(cn) - 2*floor(cn/2)))
    alter vtn0 dc = $&bb

    * bisection of the trip point: one cycle a decision, read 80 ps before clk falls
    let lo = lev - 0.2
    let hi = lev + 0.2
    let n = 0
    while n < 17
      let x = (lo + hi)/2
      let vp = vcmv + x/2
      let vn = vcmv - x/2
      alter @vgp[pulse] = [ $&vp $&vp 2.8n 50p 50p 10n 20n ]
      alter @vgn[pulse] = [ $&vn $&vn 2.8n 50p 50p 10n 20n ]
      tran 5p 2.47n
      meas tran d1 find v(op) at=2.45n > /dev/null
      meas tran d2 find v(on) at=2.45n > /dev/null
      let dd = d1 - d2
      set ddv = "$&dd"
      setplot const
      destroy all
      if $ddv > 0
        let hi = x
      else
        let lo = x
      end
      let n = n + 1
    end
    let trip = (lo + hi)/2
    let trips[li*5 + ci] = trip

    * decision time, reset residual and energy at codes 0, dp 31, dn 31: the first cycle decides
    * trip +- 5 mV or +- 0.5 mV; the inputs go to the trip point at 2.8 ns, in the reset phase
    if (ci = 0) | (ci = 2) | (ci = 3)
      let k = 0
      while k < 4
        let ovs = 0.005
        if k > 1
          let ovs = 0.0005
        end
        let sg = 1
        if (k = 1) | (k = 3)
          let sg = -1
        end
        let x = trip + sg*ovs
        let vp = vcmv + x/2
        let vn = vcmv - x/2
        let vpt = vcmv + trip/2
        let vnt = vcmv - trip/2
        alter @vgp[pulse] = [ $&vp $&vpt 2.8n 50p 50p 10n 20n ]
        alter @vgn[pulse] = [ $&vn $&vnt 2.8n 50p 50p 10n 20n ]
        tran 5p 4.55n
        meas tran tc when v(clk)=$&hv rise=1 > /dev/null
        if sg > 0
          meas tran tf when v(on)=$&hv fall=1 > /dev/null
        else
          meas tran tf when v(op)=$&hv fall=1 > /dev/null
        end
        meas tran rd1 find v(dp) at=4.5n > /dev/null
        meas tran rd2 find v(dn) at=4.5n > /dev/null
        meas tran ro1 find v(op) at=4.5n > /dev/null
        meas tran ro2 find v(on) at=4.5n > /dev/null
        let ptot = -(v(vdd)*i(vdd) + v(tp4s)*i(vtp4) + v(tp3s)*i(vtp3) + v(tp2s)*i(vtp2) + v(tp1s)*i(vtp1) + v(tp0s)*i(vtp0) + v(tn4s)*i(vtn4) + v(tn3s)*i(vtn3) + v(tn2s)*i(vtn2) + v(tn1s)*i(vtn1) + v(tn0s)*i(vtn0))
        let iclk = -i(vclk)
        meas tran ecyc integ ptot from=0.53n to=4.53n > /dev/null
        meas tran qclk integ iclk from=0.4n to=1.0n > /dev/null
        let tdv = (tf - tc)*1e9
        let rdv = abs(rd1 - rd2)*1000
        let rov = abs(ro1 - ro2)*1000
        let env = ecyc*1e12
        let ecv = qclk/vddv*1e15
        set s1 = "$&tdv"
        set s2 = "$&rdv"
        set s3 = "$&rov"
        set s4 = "$&env"
        set s5 = "$&ecv"
        setplot const
        destroy all
        if (k < 2) & ($s1 > tdw)
          let tdw = $s1
        end
        if (k > 1) & ($s1 > tdsw)
          let tdsw = $s1
        end
        if $s2 > rdw
          let rdw = $s2
        end
        if $s3 > row
          let row = $s3
        end
        if $s4 > enw
          let enw = $s4
        end
        if $s5 > enclk
          let enclk = $s5
        end
        let k = k + 1
      end
    end
    let ci = ci + 1
  end
  let li = li + 1
end

* hysteresis and the cycle-to-cycle shift: level 8, codes 0 and dp 31; a first cycle 20 mV above
* (a 1) or below (a 0) that code's trip point, then the trip point of the second cycle, bisected over
* +-2 mV about the one-cycle trip point
alter vrp dc = $&vcmv
alter vrn dc = $&vcmv
alter vtn4 dc = $&vddv
alter vtn3 dc = $&vddv
alter vtn2 dc = $&vddv
alter vtn1 dc = $&vddv
alter vtn0 dc = $&vddv
let hysw = 0
let cycw = 0
let hc = 0
while hc < 2
  let bb = vddv*(1 - hc)
  alter vtp4 dc = $&bb
  alter vtp3 dc = $&bb
  alter vtp2 dc = $&bb
  alter vtp1 dc = $&bb
  alter vtp0 dc = $&bb
  let t0 = trips[2*hc]
  let hys = vector(2)*0
  let h = 0
  while h < 2
    let xpre = t0 + 0.02*(1 - 2*h)
    let vpp = vcmv + xpre/2
    let vnp = vcmv - xpre/2
    let lo = t0 - 0.002
    let hi = t0 + 0.002
    let n = 0
    while n < 12
      let x = (lo + hi)/2
      let vp = vcmv + x/2
      let vn = vcmv - x/2
      alter @vgp[pulse] = [ $&vpp $&vp 2.8n 50p 50p 10n 20n ]
      alter @vgn[pulse] = [ $&vnp $&vn 2.8n 50p 50p 10n 20n ]
      tran 5p 6.47n
      meas tran d1 find v(op) at=6.45n > /dev/null
      meas tran d2 find v(on) at=6.45n > /dev/null
      meas tran e1 find v(op) at=2.45n > /dev/null
      meas tran e2 find v(on) at=2.45n > /dev/null
      let dd = d1 - d2
      let ee = (e1 - e2)*(1 - 2*h)
      set ddv = "$&dd"
      set eev = "$&ee"
      setplot const
      destroy all
      if $eev < 0
        echo "priming cycle decided the wrong way"
        quit 1
      end
      if $ddv > 0
        let hi = x
      else
        let lo = x
      end
      let n = n + 1
    end
    let hys[h] = (lo + hi)/2
    let h = h + 1
  end
  let hy = abs(hys[0] - hys[1])*1000
  let cy = abs((hys[0] + hys[1])/2 - t0)*1000
  if hy > hysw
    let hysw = hy
  end
  if cy > cycw
    let cycw = cy
  end
  let hc = hc + 1
end

* figures
let trip_mv = 1000*trips[0]
let trip_l1_mv = 1000*(trips[5] + 0.175)
let trip_l15_mv = 1000*(trips[10] - 0.175)
let step_mv = 1000*(trips[1] - trips[0])
let step_l1_mv = 1000*(trips[6] - trips[5])
let step_l15_mv = 1000*(trips[11] - trips[10])
let step_n_mv = 1000*(trips[0] - trips[4])
let step_n_l1_mv = 1000*(trips[5] - trips[9])
let step_n_l15_mv = 1000*(trips[10] - trips[14])
compose fs values $&step_mv $&step_l1_mv $&step_l15_mv $&step_n_mv $&step_n_l1_mv $&step_n_l15_mv
let step_max_mv = vecmax(fs)
let range_p_l8_mv = 1000*(trips[2] - trips[0])
let range_p_l1_mv = 1000*(trips[7] - trips[5])
let range_p_l15_mv = 1000*(trips[12] - trips[10])
let range_n_l8_mv = 1000*(trips[0] - trips[3])
let range_n_l1_mv = 1000*(trips[5] - trips[8])
let range_n_l15_mv = 1000*(trips[10] - trips[13])
compose rp values $&range_p_l8_mv $&range_p_l1_mv $&range_p_l15_mv
compose rn values $&range_n_l8_mv $&range_n_l1_mv $&range_n_l15_mv
let range_p_mv = vecmin(rp)
let range_n_mv = vecmin(rn)
echo "trip_mv = $&trip_mv"
echo "trip_l1_mv = $&trip_l1_mv"
echo "trip_l15_mv = $&trip_l15_mv"
echo "step_mv = $&step_mv"
echo "step_l1_mv = $&step_l1_mv"
echo "step_l15_mv = $&step_l15_mv"
echo "step_n_mv = $&step_n_mv"
echo "step_max_mv = $&step_max_mv"
echo "range_p_mv = $&range_p_mv"
echo "range_n_mv = $&range_n_mv"
echo "range_p_l8_mv = $&range_p_l8_mv"
echo "range_n_l8_mv = $&range_n_l8_mv"
echo "range_p_l1_mv = $&range_p_l1_mv"
echo "range_n_l1_mv = $&range_n_l1_mv"
echo "range_p_l15_mv = $&range_p_l15_mv"
echo "range_n_l15_mv = $&range_n_l15_mv"
echo "tdec_ns = $&tdw"
echo "tdec_small_ns = $&tdsw"
echo "reset_dpdn_mv = $&rdw"
echo "reset_opon_mv = $&row"
echo "hyst_mv = $&hysw"
echo "cyc_shift_mv = $&cycw"
echo "energy_pj = $&enw"
echo "clk_load_ff = $&enclk"
.endc
.end
