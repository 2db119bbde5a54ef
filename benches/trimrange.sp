* trimrange: trim range and step of slices 1, 8 and 15, and reset hysteresis (DR13)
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
let trip = vector(9)
let hys = vector(6)
let pre = 0
let ph = 0
let nh = 0
let d = 0
let a = 0
let c = 0
let n = 0
let undecided = 0
op
let vcm = v(cmref)
let vfs = v(fsref)
let vddv = v(ddref)
let lev[0] = -7*vfs/16
let lev[1] = 0
let lev[2] = 7*vfs/16

* ---- trip points at codes 0, tp = 31, tn = 31 -----------------------------------------------
let c = 0
while c lt 3
  if c = 0
    let lo = lev - 0.064
    let hi = lev + 0.064
  end
  if c = 1
    alter vtp1 dc = 0
    alter vtp8 dc = 0
    alter vtp15 dc = 0
    let lo[0] = trip[0]
    let lo[1] = trip[1]
    let lo[2] = trip[2]
    let hi = lo + 0.24
  end
  if c = 2
    alter vtp1 dc = $&vddv
    alter vtp8 dc = $&vddv
    alter vtp15 dc = $&vddv
    alter vtn1 dc = 0
    alter vtn8 dc = 0
    alter vtn15 dc = 0
    let hi[0] = trip[0]
    let hi[1] = trip[1]
    let hi[2] = trip[2]
    let lo = hi - 0.24
  end
  repeat 11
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
    tran 10p 2.5n 0 20p
    meas tran qa find v(q1) at=2.45n
    meas tran qb find v(q8) at=2.45n
    meas tran qc find v(q15) at=2.45n
    let q[0] = qa gt vddv/2
    let q[1] = qb gt vddv/2
    let q[2] = qc gt vddv/2
    let undecided = undecided + (abs(qa - vddv/2) lt 0.2*vddv) + (abs(qb - vddv/2) lt 0.2*vddv) + (abs(qc - vddv/2) lt 0.2*vddv)
    let hi = q*mid + (1 - q)*hi
    let lo = q*lo + (1 - q)*mid
    destroy all
  end
  let trip[3*c] = (lo[0] + hi[0]) / 2
  let trip[3*c+1] = (lo[1] + hi[1]) / 2
  let trip[3*c+2] = (lo[2] + hi[2]) / 2
  let c = c + 1
end
alter vtn1 dc = $&vddv
alter vtn8 dc = $&vddv
alter vtn15 dc = $&vddv

* ---- hysteresis at code 0: the measured cycle follows a decision of 1 (pre gt 0) or 0 ----------
let n = 0
while n lt 2
  if n = 0
    let pre = 0.05
  else
    let pre = -0.05
  end
  let ph = pre / 2
  let nh = -pre / 2
  alter @vpre1[pulse] = [ $&ph 0 4.3n 10p 10p 1u 2u ]
  alter @vpren1[pulse] = [ $&nh 0 4.3n 10p 10p 1u 2u ]
  alter @vpre8[pulse] = [ $&ph 0 4.3n 10p 10p 1u 2u ]
  alter @vpren8[pulse] = [ $&nh 0 4.3n 10p 10p 1u 2u ]
  alter @vpre15[pulse] = [ $&ph 0 4.3n 10p 10p 1u 2u ]
  alter @vpren15[pulse] = [ $&nh 0 4.3n 10p 10p 1u 2u ]
  let lo[0] = trip[0] - 0.004
  let lo[1] = trip[1] - 0.004
  let lo[2] = trip[2] - 0.004
  let hi = lo + 0.008
  repeat 8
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
    let q[0] = qa gt vddv/2
    let q[1] = qb gt vddv/2
    let q[2] = qc gt vddv/2
    let hi = q*mid + (1 - q)*hi
    let lo = q*lo + (1 - q)*mid
    destroy all
  end
  let hys[3*n] = (lo[0] + hi[0]) / 2
  let hys[3*n+1] = (lo[1] + hi[1]) / 2
  let hys[3*n+2] = (lo[2] + hi[2]) / 2
  let n = n + 1
end

* ---- figures ----------------------------------------------------------------------------------
let up = vector(3)
let dn = vector(3)
let up[0] = trip[3] - trip[0]
let up[1] = trip[4] - trip[1]
let up[2] = trip[5] - trip[2]
let dn[0] = trip[0] - trip[6]
let dn[1] = trip[1] - trip[7]
let dn[2] = trip[2] - trip[8]
let range = 1000 * min(vecmin(up), vecmin(dn))
let step1 = 1000 * (trip[3] - trip[6]) / 62
let step8 = 1000 * (trip[4] - trip[7]) / 62
let step15 = 1000 * (trip[5] - trip[8]) / 62
let hy = vector(3)
let hy[0] = 1000 * (hys[0] - hys[3])
let hy[1] = 1000 * (hys[1] - hys[4])
let hy[2] = 1000 * (hys[2] - hys[5])
let hyst = vecmax(abs(hy))
let os1 = 1000 * (trip[0] - lev[0])
let os8 = 1000 * (trip[1] - lev[1])
let os15 = 1000 * (trip[2] - lev[2])
let up1 = 1000 * up[0]
let up8 = 1000 * up[1]
let up15 = 1000 * up[2]
let dn1 = 1000 * dn[0]
let dn8 = 1000 * dn[1]
let dn15 = 1000 * dn[2]
let hy1 = hy[0]
let hy8 = hy[1]
let hy15 = hy[2]
echo "range_mv = $&range"
echo "step1_mv = $&step1"
echo "step8_mv = $&step8"
echo "step15_mv = $&step15"
echo "hyst_mv = $&hyst"
echo "hyst1_mv = $&hy1"
echo "hyst8_mv = $&hy8"
echo "hyst15_mv = $&hy15"
echo "up1_mv = $&up1"
echo "up8_mv = $&up8"
echo "up15_mv = $&up15"
echo "down1_mv = $&dn1"
echo "down8_mv = $&dn8"
echo "down15_mv = $&dn15"
echo "offset1_mv = $&os1"
echo "offset8_mv = $&os8"
echo "offset15_mv = $&os15"
echo "undecided = $&undecided"
.endc
.end
