* ladder: differential reference ladder of humslice.
* 16 equal res_high_po segments from vrb (bottom) to vrt (top); t_k = vrb + k (vrt - vrb)/16,
* t1 next to vrb, t15 next to vrt. Slice k takes rp = t_k and rn = t_(16-k), so its level
* v(t_k) - v(t_16-k) = (k - 8)(vrt - vrb)/8: (k - 8) x 25 mV with vrt, vrb = 1.3 V, 1.1 V.
*
* Segment: three res_high_po_5p73, L = 3.34 um, in parallel (repeated instances, same
* orientation, r0 towards vrt). Kit model at nominal: head 345.8/(Weff + 0.156) = 58.8 ohm,
* body 325 ohm/sq x (L + 0.247)/Weff = 203.5 ohm, unit 262.3 ohm, segment 87.4 ohm:
* R_ladder about 1.40 kohm at tt, middle-tap source resistance R_ladder/4 = 350 ohm.
* Width: W = 5.73 keeps the head (whose mismatch, 6.3%/sqrt(W), exceeds the body's) to 22% of
* the unit. Three units of L = 3.34 um put the level error at 0.30 mV (3 sigma, below): margin
* for the worst of 15 levels against the 1.0 mV budget.
* Corners (the kit's sheet resistance +14%/-15%, head +-12.5%, body tc1 +514 ppm/K, head
* without tc in the kit model) move R_ladder from 1.18 kohm (ff_cold) to 1.64 kohm (ss_hot):
* a 1.39:1 spread, wider than the 1.2-1.6 kohm window (1.33:1). The nominal is set so that
* the span loss, which enters the threshold error, holds at ff_cold (0.30 mV with 1 ohm at each
* end); at ss_hot the middle tap is 410 ohm, and the kick still settles in 1.4 ns.
* Mismatch from the kit's figures: body 2.06%/sqrt(W L), head 6.3%/sqrt(W): unit 0.69%,
* segment 0.40% (three in parallel). The level of slice k spans m = |16 - 2k| segments and
* its error sigma is Vspan s sqrt(m (1 - m/16))/16, largest at m = 8 (k = 4, 12):
* 200 mV x 0.40% / 8 = 0.10 mV, 0.30 mV at 3 sigma (budget 1.0 mV).
* Decoupling: one nfet_01v8 per tap, gate on the tap, source, drain and body on vss: W 8 x L 2
* um (16 um2 of gate, inverted at 1.1-1.3 V). Sized for the kick: a tap's charge spreads over
* the whole ladder, whose slowest mode has tau = 26 R_seg C_tap (R_seg = 87 ohm), so a larger
* C_tap makes a smaller but slower kick; with about 0.2 pF a tap (this device, two comparator
* gates and the route) 3 fC on t8 falls below 0.1 mV in about 1.3 ns (RC estimate; blk_ladder
* at tt: 4.8 mV peak, 1.22 ns), inside the 2 ns budget. Taps t_k and t_16-k sit symmetrically
* in the ladder, so by symmetry equal kicks on both cancel in the level (apart from the small
* voltage dependence of the decoupling). L = 2 keeps the channel's series
* resistance small against the ladder's.
*
* Ports: vrt top reference, vrb bottom reference, t1..t15 taps (t1 next to vrb), vss ground.
* Devices: 48 res_high_po_5p73 (16 segments x 3), 15 nfet_01v8: 63.

.subckt ladder vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss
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

* tap decoupling: W 8 L 2 nf 2 (4 um fingers), 16 um2 of gate; source, drain, body on vss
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
