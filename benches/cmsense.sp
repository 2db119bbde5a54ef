* cmsense: trip points of slices 1, 8 and 15 against the input common mode, references fixed and following it (design review R16)
.param fullscale = {vfs}
.param fineb_level = {vdd}
.include slices3.inc

* Code zero. The trip of each slice at vcm, then at vcm - 5 mV and vcm + 5 mV of input common mode
* (both input sources moved together, the differential as before), first with the reference pair
* where it was (a ladder fixed at vcm) and then with the reference pair moved by the same amount (the
* ladder on cmo, as the reference driver places it). sens = (trip(+5 mV) - trip(-5 mV)) / 10 mV.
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
let trip0 = vector(3)
let trip = vector(12)
let dcm = 0
let follow = 0
let cm = 0
let refcm = 0
let d = 0
let a = 0
let c = 0
let r = 0
let rounds = 0
let edges = 0
let undecided = 0
let step = 0.005
let window = 0.016
op
let vcm = v(cmref)
let vfs = v(fsref)
let vddv = v(ddref)
let lev[0] = -7*vfs/16
let lev[1] = 0
let lev[2] = 7*vfs/16

* ---- c = 0: trip at vcm over +-64 mV; c = 1..4: fixed -5, fixed +5, cmo -5, cmo +5 over +-16 mV about it
let c = 0
while c lt 5
  if c = 0
    let dcm = 0
    let follow = 0
    let lo = lev - 0.064
    let hi = lev + 0.064
  else
    let dcm = step
    if c = 1
      let dcm = -step
    end
    if c = 3
      let dcm = -step
    end
    let follow = 0
    if c gt 2
      let follow = 1
    end
    let lo = trip0 - window
    let hi = trip0 + window
  end
  let cm = vcm + dcm
  let refcm = vcm + follow * dcm
  * the reference pairs: ideal levels about refcm
  let a = refcm - 7*vfs/32
  alter vrp1 dc = $&a
  alter vrn15 dc = $&a
  let a = refcm + 7*vfs/32
  alter vrn1 dc = $&a
  alter vrp15 dc = $&a
  alter vrp8 dc = $&refcm
  alter vrn8 dc = $&refcm
  let rounds = 9
  if c = 0
    let rounds = 11
  end
  let r = 0
  while r lt rounds
    let mid = (lo + hi) / 2
    let d = mid[0]
    let a = cm + d/2
    alter vip1 dc = $&a
    let a = cm - d/2
    alter vin1 dc = $&a
    let d = mid[1]
    let a = cm + d/2
    alter vip8 dc = $&a
    let a = cm - d/2
    alter vin8 dc = $&a
    let d = mid[2]
    let a = cm + d/2
    alter vip15 dc = $&a
    let a = cm - d/2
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
    let r = r + 1
  end
  if c = 0
    let trip0 = (lo + hi) / 2
  else
    let trip[3*(c-1)] = (lo[0] + hi[0]) / 2
    let trip[3*(c-1)+1] = (lo[1] + hi[1]) / 2
    let trip[3*(c-1)+2] = (lo[2] + hi[2]) / 2
    * a trip within a resolution of its window's edge may lie beyond it
    let edges = edges + 3 * mean(abs((lo + hi)/2 - trip0) gt (window - 0.0002))
  end
  let c = c + 1
end

* ---- figures (mV a mV of input common mode; trips in mV) ------------------------------------------
let sf = vector(3)
let sc = vector(3)
let sf[0] = (trip[3] - trip[0]) / (2*step)
let sf[1] = (trip[4] - trip[1]) / (2*step)
let sf[2] = (trip[5] - trip[2]) / (2*step)
let sc[0] = (trip[9] - trip[6]) / (2*step)
let sc[1] = (trip[10] - trip[7]) / (2*step)
let sc[2] = (trip[11] - trip[8]) / (2*step)
let sens_fixed = vecmax(abs(sf))
let sens_cmo = vecmax(abs(sc))
let sf1 = sf[0]
let sf8 = sf[1]
let sf15 = sf[2]
let sc1 = sc[0]
let sc8 = sc[1]
let sc15 = sc[2]
let os1 = 1000 * (trip0[0] - lev[0])
let os8 = 1000 * (trip0[1] - lev[1])
let os15 = 1000 * (trip0[2] - lev[2])
let resolution = 1000 * 2 * window / 512
echo "sens_fixed = $&sens_fixed"
echo "sens_cmo = $&sens_cmo"
echo "sens_fixed1 = $&sf1"
echo "sens_fixed8 = $&sf8"
echo "sens_fixed15 = $&sf15"
echo "sens_cmo1 = $&sc1"
echo "sens_cmo8 = $&sc8"
echo "sens_cmo15 = $&sc15"
echo "offset1_mv = $&os1"
echo "offset8_mv = $&os8"
echo "offset15_mv = $&os15"
echo "resolution_mv = $&resolution"
echo "window_edges = $&edges"
echo "undecided = $&undecided"
.endc
.end
