.subckt finecap dp dn fineb vdd vss
* LOCAL PLATE DRIVER
XFI1 fine  fineb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static: minimum size
XFI2 fine  fineb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static: small
XFS  plate fine  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ Cf charge returns inside the slice: plate dips 15 mV in phase 1
XFP  plate fine  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parks the plate at vdd, Cf off: static, small

* FINE CAPACITORS
XCFP plate dp plate vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 32 fF on, 6 fF off: fine step at tt under 1.6 mV on the drawn slice
XCFN plate dn plate vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the same on dn
.ends finecap
