* ladder_levels: tap error of the ladder against the ideal fractions of its own ends
vrt vrt 0 dc {vcm+vfs/4}
vrb vrb 0 dc {vcm-vfs/4}
xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

.save v(vrt) v(vrb) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15) i(vrt)

.control
set num_threads=1
op
let span = v(vrt) - v(vrb)
let taps = vector(15)
let taps[0] = v(t1)
let taps[1] = v(t2)
let taps[2] = v(t3)
let taps[3] = v(t4)
let taps[4] = v(t5)
let taps[5] = v(t6)
let taps[6] = v(t7)
let taps[7] = v(t8)
let taps[8] = v(t9)
let taps[9] = v(t10)
let taps[10] = v(t11)
let taps[11] = v(t12)
let taps[12] = v(t13)
let taps[13] = v(t14)
let taps[14] = v(t15)
let ideal = v(vrb) + span*(vector(15) + 1)/16
let error = 1000*(taps - ideal)
let level_error = vecmax(abs(error))
let worst = 1 + vecmax((abs(error) ge level_error)*vector(15))
let r_ladder = -span/i(vrt)
let first = error[0]
let middle = error[7]
let last = error[14]
echo "level_error_mv = $&level_error"
echo "worst_tap = $&worst"
echo "t1_error_mv = $&first"
echo "t8_error_mv = $&middle"
echo "t15_error_mv = $&last"
let span_mv = 1000*span
echo "span_mv = $&span_mv"
echo "r_ladder_ohm = $&r_ladder"
.endc
.end
