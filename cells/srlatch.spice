* srlatch: humslice slice output latch. An inverter on each comparator output, then a NOR SR
* latch. The comparator holds op = on = vdd in reset (s = r = 0: q holds); in evaluation one
* output falls: on falling sets q = 1, op falling sets q = 0.
*   r = not op,  s = not on;  q = NOR(r, qb),  qb = NOR(s, q)
* q rises through three stages (s, qb, q), falls through two (r, q); the sizes below balance the two.
* Diffusion geometry: 0.29 um stripes; nf=1: ad = as = 0.29*W, pd = ps = 2*(W+0.29); nf=2: the
* drain is the shared middle stripe, ad = 0.29*W/2, as = 0.29*W, pd = 2*(W/2+0.29), ps = 4*(W/2+0.29).
.subckt srlatch op on q vdd vss
* Input inverters, alike on op and on, so both comparator outputs see the same gate load. nfet at
* the minimum width: it only pulls r, s low in reset. pfet 1.26 rather than 0.84: its rising output
* starts both paths to q; with 0.84 the best of the NOR sizings tried gave 155 ps at ss_hot, over
* the 0.15 ns budget; 1.26 gives 136 ps (1.68 gave 125 ps, for more load on the comparator).
XMNR r op vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR r op vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNS s on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS s on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* NOR q = NOR(r, qb): drives the output wire (about 10 fF) and qb's NOR. MNQ1 pulls q down when op
* falls (2 um: 2.5 um was no faster at ss_hot, as its gate loads r). The PMOS pair pulls q up after
* qb falls; in evaluation r stays 0, so MPQ1 (on r) holds the middle node at vdd and MPQ2 (on qb,
* the late input) is next to q. 4 um each: q's own rise is about 60 ps at ss_hot; wider pairs load
* r and slow q's fall. MNQ2 only holds q low while qb is high, so it is minimum width.
* nf=2 on MNQ1, MPQ1, MPQ2: the shared middle stripe halves the drain junction.
XMNQ1 q r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMNQ2 q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPQ1 xq r vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMPQ2 q qb xq vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* NOR qb = NOR(s, q): drives only MNQ2 and MPQ2. MNB1 pulls qb down when on falls (the middle
* stage of q's rise: 1.2 um against MPQ2's 4 um gate; 1.6 um was no faster, as its gate loads s).
* qb rises only after q has fallen, off the timed path, so its PMOS pair and the holding MNB2 are
* minimum width (less load on s and q).
XMNB1 qb s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNB2 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB1 xb s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB2 qb q xb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends srlatch
