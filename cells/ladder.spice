.subckt ladder vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss
* SEGMENTS
* three 5.73 x 3.34 units a segment, 87 ohm: 0.30 mV level error at 3 sigma, span loss 0.30 mV at ff_cold
* segment 1: vrb - t1
XR1a t1 vrb vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR1b t1 vrb vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR1c t1 vrb vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 2: t1 - t2
XR2a t2 t1 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR2b t2 t1 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR2c t2 t1 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 3: t2 - t3
XR3a t3 t2 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR3b t3 t2 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR3c t3 t2 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 4: t3 - t4
XR4a t4 t3 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR4b t4 t3 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR4c t4 t3 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 5: t4 - t5
XR5a t5 t4 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR5b t5 t4 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR5c t5 t4 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 6: t5 - t6
XR6a t6 t5 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR6b t6 t5 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR6c t6 t5 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 7: t6 - t7
XR7a t7 t6 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR7b t7 t6 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR7c t7 t6 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 8: t7 - t8
XR8a t8 t7 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR8b t8 t7 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR8c t8 t7 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 9: t8 - t9
XR9a t9 t8 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR9b t9 t8 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR9c t9 t8 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 10: t9 - t10
XR10a t10 t9 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR10b t10 t9 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR10c t10 t9 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 11: t10 - t11
XR11a t11 t10 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR11b t11 t10 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR11c t11 t10 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 12: t11 - t12
XR12a t12 t11 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR12b t12 t11 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR12c t12 t11 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 13: t12 - t13
XR13a t13 t12 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR13b t13 t12 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR13c t13 t12 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 14: t13 - t14
XR14a t14 t13 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR14b t14 t13 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR14c t14 t13 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 15: t14 - t15
XR15a t15 t14 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR15b t15 t14 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR15c t15 t14 vss sky130_fd_pr__res_high_po_5p73 l=3.34
* segment 16: t15 - vrt
XR16a vrt t15 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR16b vrt t15 vss sky130_fd_pr__res_high_po_5p73 l=3.34
XR16c vrt t15 vss sky130_fd_pr__res_high_po_5p73 l=3.34

* TAP DECOUPLING
* W 8 L 2, about 0.2 pF a tap with the gates: a 3 fC kick settles below 0.1 mV in 1.3 ns
XC1 vss t1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC2 vss t2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC3 vss t3 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC4 vss t4 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC5 vss t5 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC6 vss t6 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC7 vss t7 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC8 vss t8 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC9 vss t9 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC10 vss t10 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC11 vss t11 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC12 vss t12 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC13 vss t13 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC14 vss t14 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC15 vss t15 vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends ladder
