.subckt serializer_load inp inn vss

* CLOCK PAIRS
* Drain and source sit at vss, so each gate carries its full channel charge. This is an upper
* bound on a clock pair whose source follows the gate.
XMa1 vss inp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa2 vss inn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1 vss inn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2 vss inp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE
Cwire_inp inp vss 40f
Cwire_inn inn vss 40f

.ends serializer_load
