* overdrive: decision time of slices 1, 8 and 15 at code zero against overdrive, 0.1 to 30 mV
.param fullscale = {vfs}
.param fineb_level = {vdd}
.include slices3.inc

.control
set noaskquit
let vcm = 0
let vfs = 0
let vddv = 0
let lev = vector(3)
let lo = vector(3)
let hi = vector(3)
let mid = vector(3)
let q = vector(3)
let trip = vector(3)
let t = vector(3)
let worst = 0
let ods = vector(7)
let tds = 0 * vector(7)
let od = 0
let sg = 0
let d = 0
let a = 0
let c = 0
let n = 0
let undone = 0
let th = 0
let m = 0
let pre = 0
let ph = 0
let nh = 0
let ta = 0
let tb = 0
let tc = 0
let tck = 0
let k = 0
let o = 0
op
let vcm = v(cmref)
let vfs = v(fsref)
let vddv = v(ddref)
let th = vddv / 2
let lev[0] = -7*vfs/16
let lev[1] = 0
let lev[2] = 7*vfs/16

let lo = lev - 0.064
let hi = lev + 0.064
* ---- the trip point at code zero, second of two cycles ----
repeat 14
  let mid = (lo + hi) / 2
  let d = mid[0]
  let a = vcm + d/2
  alter vip1 dc = $&a
  let a = vcm - d/2
  alter vin1 dc = $&a
  let d = mid[1]
  let a = vcm + d/2
  alter vip8 dc = $&a
  let a = vcm - d/2
  alter vin8 dc = $&a
  let d = mid[2]
  let a = vcm + d/2
  alter vip15 dc = $&a
  let a = vcm - d/2
  alter vin15 dc = $&a
  tran 10p 6.5n 0 20p
  meas tran qa find v(q1) at=6.45n
  meas tran qb find v(q8) at=6.45n
  meas tran qc find v(q15) at=6.45n
  let q[0] = qa gt th
  let q[1] = qb gt th
  let q[2] = qc gt th
  let hi = q*mid + (1 - q)*hi
  let lo = q*lo + (1 - q)*mid
  destroy all
end
let trip = (lo + hi) / 2

* ---- timed decisions at each overdrive; sign + (q rises) and - (q falls) ----
let ods[0] = 0.0001
let ods[1] = 0.0003
let ods[2] = 0.001
let ods[3] = 0.003
let ods[4] = 0.01
let ods[5] = 0.03
let ods[6] = 0.1
let n = 0
while n lt 14
  let k = floor(n / 2)
  let od = ods[k]
  let sg = 1 - 2 * (n - 2 * floor(n / 2))
  let pre = -2 * sg * od
  let ph = pre / 2
  let nh = -pre / 2
  alter @vpre1[pulse] = [ $&ph 0 4.3n 10p 10p 1u 2u ]
  alter @vpren1[pulse] = [ $&nh 0 4.3n 10p 10p 1u 2u ]
  alter @vpre8[pulse] = [ $&ph 0 4.3n 10p 10p 1u 2u ]
  alter @vpren8[pulse] = [ $&nh 0 4.3n 10p 10p 1u 2u ]
  alter @vpre15[pulse] = [ $&ph 0 4.3n 10p 10p 1u 2u ]
  alter @vpren15[pulse] = [ $&nh 0 4.3n 10p 10p 1u 2u ]
  let d = trip[0] + sg*od
  let a = vcm + d/2
  alter vip1 dc = $&a
  let a = vcm - d/2
  alter vin1 dc = $&a
  let d = trip[1] + sg*od
  let a = vcm + d/2
  alter vip8 dc = $&a
  let a = vcm - d/2
  alter vin8 dc = $&a
  let d = trip[2] + sg*od
  let a = vcm + d/2
  alter vip15 dc = $&a
  let a = vcm - d/2
  alter vin15 dc = $&a
  tran 10p 6.5n 0 20p
  meas tran tck when v(clk)=th rise=2
  meas tran qa find v(q1) at=6.45n
  meas tran qb find v(q8) at=6.45n
  meas tran qc find v(q15) at=6.45n
  if sg gt 0
    meas tran ta when v(q1)=th rise=last
    meas tran tb when v(q8)=th rise=last
    meas tran tc when v(q15)=th rise=last
    let t[0] = (ta - tck) * (qa gt th) + 10n * (qa le th)
    let t[1] = (tb - tck) * (qb gt th) + 10n * (qb le th)
    let t[2] = (tc - tck) * (qc gt th) + 10n * (qc le th)
  else
    meas tran ta when v(q1)=th fall=last
    meas tran tb when v(q8)=th fall=last
    meas tran tc when v(q15)=th fall=last
    let t[0] = (ta - tck) * (qa lt th) + 10n * (qa ge th)
    let t[1] = (tb - tck) * (qb lt th) + 10n * (qb ge th)
    let t[2] = (tc - tck) * (qc lt th) + 10n * (qc ge th)
  end
  * a crossing before the measured edge is the first cycle's, not this decision
  let t = t * (t gt 0) + 10n * (t le 0)
  let undone = undone + (t[0] gt 2n) + (t[1] gt 2n) + (t[2] gt 2n)
  let m = vecmax(t)
  if m gt tds[k]
    let tds[k] = m
  end
  destroy all
  let n = n + 1
end
let tds = tds * 1e9
let ods = ods * 1e3
let n = 0
while n lt 7
  let o = ods[n]
  let d = tds[n]
  echo "overdrive_$&n = $&o"
  echo "tdec_$&n = $&d"
  let n = n + 1
end
echo "late_decisions = $&undone"
.endc
.end
