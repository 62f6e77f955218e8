.subckt tspc_div23 vdd vss ck modin p out modout

* SWALLOW FLOP, Q = NOT Q AND NOT (P AND R) ON THE RISING EDGE
* Stage 1 holds the NOR. q is dynamic while ck is low, so it feeds only this cell; out is buffered.
XMa1 na1 p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; 3-high stack at 3w so stage 1 keeps pace (delay_tspc w 0.84: 170 ps ss rise)
XMa2 na1 r vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; as XMa1
XMa3 na2 q na1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; as XMa1
XMa4 x ck na2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; as XMa1
XMa5 x q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; w = 0.84, delay_tspc row 0.84: 170/120 ps at ss, 625 ps loop at 1.6 GHz
XMa6 x p na3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; series pair at 2w
XMa7 na3 r vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as XMa6
XMa8 y ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; PMOS 2w
XMa9 y x na4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XMa5
XMa10 na4 ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XMa5
XMa11 q y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; PMOS 2w
XMa12 q ck na5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XMa5
XMa13 na5 y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XMa5

* END-OF-CYCLE GATE, NQ = NOT (MODIN AND Q)
XMg1 nq modin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14 ; static NAND, 2x0.64 for the series NMOS
XMg2 nq q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14 ; as XMg1
XMg3 nq modin ng1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14 ; as XMg1
XMg4 ng1 q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14 ; as XMg1

* RISING-EDGE END-OF-CYCLE FLOP, R = MODIN AND Q
XMb1 nb1 nq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14 ; w = 0.64, delay_tspc row 0.64: 178/131 ps at ss, half a period to spare
XMb2 xb ck nb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
XMb3 xb nq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; as XMb1
XMb4 yb ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
XMb5 yb xb nb2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMb6 nb2 ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMb7 r yb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
XMb8 r ck nb3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMb9 nb3 yb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86

* FALLING-EDGE END-OF-CYCLE FLOP, MODOUT = MODIN AND Q
* modout changes on the falling edge of ck. The cell before samples it on the edge that drops ck,
* so each change comes just after one sample (the delays are the hold margin) and a period before the next.
XMc1 nc1 nq vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; as XMb1
XMc2 xc ck nc1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMc3 xc nq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
XMc4 yc ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMc5 yc xc nc2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
XMc6 nc2 ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
XMc7 modout yc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMc8 modout ck nc3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14
XMc9 nc3 yc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14

* OUTPUT BUFFER
XMo1 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.28 nf=1 ad=0.371 as=0.371 pd=3.14 ps=3.14 ; w 0.64 on q keeps the loop node light
XMo2 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMo3 out qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 ; drives the next cell clock, 15 fF
XMo4 out qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1

.ends tspc_div23

