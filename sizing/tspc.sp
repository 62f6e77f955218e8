* TSPC flip-flop stage delay against width
* Positive-edge nine-transistor TSPC, NMOS width w, PMOS width 2w, all at L = 0.15 um.
* Each stage drives the D input of an equal stage and 2 fF of wire.

.subckt tspc_ff vdd vss ck d qb w=0.42
* P LATCH
XP1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={2*w} ad={0.58*w} as={0.58*w} pd={4*w+0.58} ps={4*w+0.58}
XP2 x ck n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W={2*w} ad={0.58*w} as={0.58*w} pd={4*w+0.58} ps={4*w+0.58}
XN1 x d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={w} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
* PRECHARGE STAGE
XP3 y ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={2*w} ad={0.58*w} as={0.58*w} pd={4*w+0.58} ps={4*w+0.58}
XN2 y x n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W={w} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XN3 n2 ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={w} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
* N LATCH
XP4 qb y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={2*w} ad={0.58*w} as={0.58*w} pd={4*w+0.58} ps={4*w+0.58}
XN4 qb ck n3 vss sky130_fd_pr__nfet_01v8 L=0.15 W={w} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XN5 n3 y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={w} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ckin 0 pulse(0 {vdd} 0.25n 50p 50p 450p 1n)
Vd din 0 pulse(0 {vdd} 0.8n 50p 50p 950p 2n)

* CLOCK AND DATA DRIVERS
Xck1 ckin vss vss vdd vdd ckb sky130_fd_sc_hd__inv_4
Xck2 ckb vss vss vdd vdd ck sky130_fd_sc_hd__inv_4
Xd1 din vss vss vdd vdd db sky130_fd_sc_hd__inv_2
Xd2 db vss vss vdd vdd d sky130_fd_sc_hd__inv_2

* STAGES UNDER TEST
Xt1 vdd vss ck d q1 tspc_ff w=0.42
Xl1 vdd vss ck q1 ql1 tspc_ff w=0.42
Cwire_1 q1 0 2f
Xt2 vdd vss ck d q2 tspc_ff w=0.64
Xl2 vdd vss ck q2 ql2 tspc_ff w=0.64
Cwire_2 q2 0 2f
Xt3 vdd vss ck d q3 tspc_ff w=0.84
Xl3 vdd vss ck q3 ql3 tspc_ff w=0.84
Cwire_3 q3 0 2f
Xt4 vdd vss ck d q4 tspc_ff w=1.26
Xl4 vdd vss ck q4 ql4 tspc_ff w=1.26
Cwire_4 q4 0 2f
Xt5 vdd vss ck d q5 tspc_ff w=1.68
Xl5 vdd vss ck q5 ql5 tspc_ff w=1.68
Cwire_5 q5 0 2f

* MEASURES
* The clock rises near 0.3 ns + k ns and D is high from 0.85 to 1.85 ns every 2 ns, so the
* fifth clock edge samples a 0 (qb rises) and the sixth samples a 1 (qb falls).
.meas tran tspc_w042_fall trig v(ck) val={vdd/2} rise=6 targ v(q1) val={vdd/2} fall=1 td=5.3n
.meas tran tspc_w042_rise trig v(ck) val={vdd/2} rise=5 targ v(q1) val={vdd/2} rise=1 td=4.3n
.meas tran tspc_w064_fall trig v(ck) val={vdd/2} rise=6 targ v(q2) val={vdd/2} fall=1 td=5.3n
.meas tran tspc_w064_rise trig v(ck) val={vdd/2} rise=5 targ v(q2) val={vdd/2} rise=1 td=4.3n
.meas tran tspc_w084_fall trig v(ck) val={vdd/2} rise=6 targ v(q3) val={vdd/2} fall=1 td=5.3n
.meas tran tspc_w084_rise trig v(ck) val={vdd/2} rise=5 targ v(q3) val={vdd/2} rise=1 td=4.3n
.meas tran tspc_w126_fall trig v(ck) val={vdd/2} rise=6 targ v(q4) val={vdd/2} fall=1 td=5.3n
.meas tran tspc_w126_rise trig v(ck) val={vdd/2} rise=5 targ v(q4) val={vdd/2} rise=1 td=4.3n
.meas tran tspc_w168_fall trig v(ck) val={vdd/2} rise=6 targ v(q5) val={vdd/2} fall=1 td=5.3n
.meas tran tspc_w168_rise trig v(ck) val={vdd/2} rise=5 targ v(q5) val={vdd/2} rise=1 td=4.3n
.meas tran ck_slew trig v(ck) val={0.2*vdd} rise=5 targ v(ck) val={0.8*vdd} rise=5

.option method=trap
.tran 5p 7.5n
.end
