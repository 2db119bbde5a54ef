* slice_clock_load: charge that one slice's clk pin takes on each clock edge
vdd vdd 0 dc {vdd}
vclk clk_s 0 pulse(0 {vdd} 0.5n 70p 70p 1.93n 4n)
vprobe clk_s clk 0

* INPUTS
* Every input and reference at the common mode, trim at code zero, normal mode.
vcm cm 0 dc {vcm}
vcal cal 0 dc 0
vfineb fineb 0 dc {vdd}
vtrim trim 0 dc {vdd}
xs cm cm cm cm cm cm clk cal fineb trim trim trim trim trim trim trim trim trim trim q vdd 0 slice
cq q 0 5f

.save v(clk) i(vprobe)
.tran 2p 9n

* MEASURE
* second cycle: clk rises at 4.5 ns and falls at 6.5 ns
.meas tran q_rise integ i(vprobe) from=4.45n to=5.5n
.meas tran q_fall integ i(vprobe) from=6.45n to=7.5n
.meas tran clk_rise_ff param='q_rise/vdd*1e15'
.meas tran clk_fall_ff param='-q_fall/vdd*1e15'
.end
