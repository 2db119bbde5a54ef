* slices 1, 8 and 15 on the clock buffer
.include logic_output.inc
vdd vdd 0 dc {vdd}
vclk clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rclk clk_s clk 50
xclk clk ck vdd 0 clkbuf
cwck ck 0 60f  $ clock spine of the array, 400 um met2
vcal cal_s 0 dc 0
xcal_out cal_s cal vdd 0 logic_buf_16
vfineb fineb_s 0 dc {fineb_level}
xfineb_out fineb_s fineb vdd 0 logic_buf_4
vcmref cmref 0 dc {vcm}
rcmref cmref 0 1meg
vfsref fsref 0 dc {fullscale}
rfsref fsref 0 1meg
vddref ddref 0 dc {vdd}
rddref ddref 0 1meg

* slice 1: level -7 fullscale/16
vip1 ip1_s pre1 dc {vcm}
vpre1 pre1 0 pulse(0 0 4.3n 10p 10p 1u 2u)
rip1 ip1_s ip1 100
vin1 in1_s pren1 dc {vcm}
vpren1 pren1 0 pulse(0 0 4.3n 10p 10p 1u 2u)
rin1 in1_s in1 100
vrp1 rp1_s 0 dc {vcm-7*fullscale/32}
rrp1 rp1_s rp1 300
vrn1 rn1_s 0 dc {vcm+7*fullscale/32}
rrn1 rn1_s rn1 300
vtp1 tp1_s 0 dc {vdd}
rtp1_4 tp1_s tp1_4 1k
rtp1_3 tp1_s tp1_3 1k
rtp1_2 tp1_s tp1_2 1k
rtp1_1 tp1_s tp1_1 1k
rtp1_0 tp1_s tp1_0 1k
vtn1 tn1_s 0 dc {vdd}
rtn1_4 tn1_s tn1_4 1k
rtn1_3 tn1_s tn1_3 1k
rtn1_2 tn1_s tn1_2 1k
rtn1_1 tn1_s tn1_1 1k
rtn1_0 tn1_s tn1_0 1k
xs1 ip1 in1 rp1 rn1 rp1 rn1 ck cal fineb tp1_4 tp1_3 tp1_2 tp1_1 tp1_0 tn1_4 tn1_3 tn1_2 tn1_1 tn1_0 q1 vdd 0 slice
cwq1 q1 0 31.2f  $ route to the logic, 400 um met2
xlq1n qb1 q1 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlq1p qb1 q1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cwqb1 qb1 0 1f  $ the load gate's output wire

* slice 8: level 0
vip8 ip8_s pre8 dc {vcm}
vpre8 pre8 0 pulse(0 0 4.3n 10p 10p 1u 2u)
rip8 ip8_s ip8 100
vin8 in8_s pren8 dc {vcm}
vpren8 pren8 0 pulse(0 0 4.3n 10p 10p 1u 2u)
rin8 in8_s in8 100
vrp8 rp8_s 0 dc {vcm}
rrp8 rp8_s rp8 300
vrn8 rn8_s 0 dc {vcm}
rrn8 rn8_s rn8 300
vtp8 tp8_s 0 dc {vdd}
rtp8_4 tp8_s tp8_4 1k
rtp8_3 tp8_s tp8_3 1k
rtp8_2 tp8_s tp8_2 1k
rtp8_1 tp8_s tp8_1 1k
rtp8_0 tp8_s tp8_0 1k
vtn8 tn8_s 0 dc {vdd}
rtn8_4 tn8_s tn8_4 1k
rtn8_3 tn8_s tn8_3 1k
rtn8_2 tn8_s tn8_2 1k
rtn8_1 tn8_s tn8_1 1k
rtn8_0 tn8_s tn8_0 1k
xs8 ip8 in8 rp8 rn8 rp8 rn8 ck cal fineb tp8_4 tp8_3 tp8_2 tp8_1 tp8_0 tn8_4 tn8_3 tn8_2 tn8_1 tn8_0 q8 vdd 0 slice
cwq8 q8 0 31.2f  $ route to the logic, 400 um met2
xlq8n qb8 q8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlq8p qb8 q8 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cwqb8 qb8 0 1f  $ the load gate's output wire

* slice 15: level +7 fullscale/16
vip15 ip15_s pre15 dc {vcm}
vpre15 pre15 0 pulse(0 0 4.3n 10p 10p 1u 2u)
rip15 ip15_s ip15 100
vin15 in15_s pren15 dc {vcm}
vpren15 pren15 0 pulse(0 0 4.3n 10p 10p 1u 2u)
rin15 in15_s in15 100
vrp15 rp15_s 0 dc {vcm+7*fullscale/32}
rrp15 rp15_s rp15 300
vrn15 rn15_s 0 dc {vcm-7*fullscale/32}
rrn15 rn15_s rn15 300
vtp15 tp15_s 0 dc {vdd}
rtp15_4 tp15_s tp15_4 1k
rtp15_3 tp15_s tp15_3 1k
rtp15_2 tp15_s tp15_2 1k
rtp15_1 tp15_s tp15_1 1k
rtp15_0 tp15_s tp15_0 1k
vtn15 tn15_s 0 dc {vdd}
rtn15_4 tn15_s tn15_4 1k
rtn15_3 tn15_s tn15_3 1k
rtn15_2 tn15_s tn15_2 1k
rtn15_1 tn15_s tn15_1 1k
rtn15_0 tn15_s tn15_0 1k
xs15 ip15 in15 rp15 rn15 rp15 rn15 ck cal fineb tp15_4 tp15_3 tp15_2 tp15_1 tp15_0 tn15_4 tn15_3 tn15_2 tn15_1 tn15_0 q15 vdd 0 slice
cwq15 q15 0 31.2f  $ route to the logic, 400 um met2
xlq15n qb15 q15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlq15p qb15 q15 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cwqb15 qb15 0 1f  $ the load gate's output wire

* 12 more slices: the rest of the clock buffer's load, deciding at 50 mV overdrive each cycle
vidp idp_s 0 dc {vcm+0.025}
ridp idp_s idp 100
vidn idn_s 0 dc {vcm-0.025}
ridn idn_s idn 100
vidr idr_s 0 dc {vcm}
ridr idr_s idr 300
vidt idt_s 0 dc {vdd}
ridt idt_s idt 1k
xd1 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd1 vdd 0 slice
xd2 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd2 vdd 0 slice
xd3 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd3 vdd 0 slice
xd4 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd4 vdd 0 slice
xd5 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd5 vdd 0 slice
xd6 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd6 vdd 0 slice
xd7 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd7 vdd 0 slice
xd8 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd8 vdd 0 slice
xd9 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd9 vdd 0 slice
xd10 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd10 vdd 0 slice
xd11 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd11 vdd 0 slice
xd12 idp idn idr idr idr idr ck cal fineb idt idt idt idt idt idt idt idt idt idt qd12 vdd 0 slice
cwqd1 qd1 0 31.2f  $ idle outputs: each on its route to the logic
cwqd2 qd2 0 31.2f
cwqd3 qd3 0 31.2f
cwqd4 qd4 0 31.2f
cwqd5 qd5 0 31.2f
cwqd6 qd6 0 31.2f
cwqd7 qd7 0 31.2f
cwqd8 qd8 0 31.2f
cwqd9 qd9 0 31.2f
cwqd10 qd10 0 31.2f
cwqd11 qd11 0 31.2f
cwqd12 qd12 0 31.2f
* KLU: the decision deck at tt gave the same figures in two thirds of the time
.options method=gear klu
.save v(q1) v(q8) v(q15) v(clk) v(fsref) v(cmref) v(ddref)
+ v(xs1.op) v(xs1.on) v(xs8.op) v(xs8.on) v(xs15.op) v(xs15.on)
+ v(xs1.xfc.plate) v(xs8.xfc.plate) v(xs15.xfc.plate)
