.subckt seq_det vdd vss ip in qp qn q_leads ib

* q_leads is 1 when Q leads I by a quarter period and 0 when Q lags.
* Latch I samples Q at the rising edge of I and latch Q samples I at the rising edge of Q, so each
* tap drives one clock pair and one data pair and both taps carry the same load. When Q leads,
* latch I reads high for 3/4 of a period and latch Q for 1/4. Their outputs are averaged with
* opposite signs and compared.

* CLOCK COUPLING
* The clock pairs sit under the data pairs, so their gates are moved down to vcb.
* The bias and averaging resistors are high_po, not xhigh_po, whose voltage-dependent body
* costs as much as a large transistor in transient. At w 0.35 high_po gives 0.96 kOhm
* + 0.995 kOhm/um at typical.
* XRtop and XRbot are one type and width, so vcb holds its share of vdd.
XCip ip cip sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 52 fF, 10x the clock gate
XCin in cin sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 52 fF, 10x the clock gate
XCqp qp cqp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 52 fF, 10x the clock gate
XCqn qn cqn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 52 fF, 10x the clock gate
XRcip cip vcb vss sky130_fd_pr__res_high_po w=0.35 l=72.95 ; 73.5 kOhm, 42 MHz corner
XRcin cin vcb vss sky130_fd_pr__res_high_po w=0.35 l=72.95 ; 73.5 kOhm, 42 MHz corner
XRcqp cqp vcb vss sky130_fd_pr__res_high_po w=0.35 l=72.95 ; 73.5 kOhm, 42 MHz corner
XRcqn cqn vcb vss sky130_fd_pr__res_high_po w=0.35 l=72.95 ; 73.5 kOhm, 42 MHz corner
XRtop vdd vcb vss sky130_fd_pr__res_high_po w=0.35 l=117.43 ; 117.8 kOhm, vcb = 0.68 vdd at 4.9 uA
XRbot vcb vss vss sky130_fd_pr__res_high_po w=0.35 l=250.875 ; 250.6 kOhm, latch tail keeps 0.28 V at slow (vdsat 0.23 V)
XMcvcb vss vcb vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 0.27 pF decoupling

* LATCH I
* gmid_nfet_01v8 L=0.15: 40.9 uA/um and gm/ID 7.8 at Vgs 0.90 V
XMi_ck1 ti_trk cin ti vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 40 uA/um with the whole tail
XMi_ck2 ti_hld cip ti vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 40 uA/um with the whole tail
XMi_d1 li_n qp ti_trk vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 40 uA/um at balance
XMi_d2 li_p qn ti_trk vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 40 uA/um at balance
XMi_x1 li_n li_p ti_hld vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; loop gain gm R = 1.6
XMi_x2 li_p li_n ti_hld vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; loop gain gm R = 1.6
XRi_p vdd li_p vss sky130_fd_pr__res_high_po w=0.69 l=4.3 ; 2.5 kOhm, 0.4 V swing
XRi_n vdd li_n vss sky130_fd_pr__res_high_po w=0.69 l=4.3 ; 2.5 kOhm, 0.4 V swing
XMi_tail ti ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; 8 fingers of XMref, 160 uA

* LATCH Q
XMq_ck1 tq_trk cqn tq vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; equal to XMi_ck1
XMq_ck2 tq_hld cqp tq vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; equal to XMi_ck2
XMq_d1 lq_n ip tq_trk vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal to XMi_d1
XMq_d2 lq_p in tq_trk vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal to XMi_d2
XMq_x1 lq_n lq_p tq_hld vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal to XMi_x1
XMq_x2 lq_p lq_n tq_hld vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal to XMi_x2
XRq_p vdd lq_p vss sky130_fd_pr__res_high_po w=0.69 l=4.3 ; equal to XRi_p
XRq_n vdd lq_n vss sky130_fd_pr__res_high_po w=0.69 l=4.3 ; equal to XRi_n
XMq_tail tq ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; 8 fingers of XMref, 160 uA

* AVERAGE
* Latch Q's output enters with its sign reversed, since it reads high when Q lags.
XRa1 li_p sp vss sky130_fd_pr__res_high_po w=0.35 l=110.02 ; 110.4 kOhm, 8 ns with XMcsp
XRa2 lq_n sp vss sky130_fd_pr__res_high_po w=0.35 l=110.02 ; 110.4 kOhm, 8 ns with XMcsp
XRa3 li_n sn vss sky130_fd_pr__res_high_po w=0.35 l=110.02 ; 110.4 kOhm, 8 ns with XMcsn
XRa4 lq_p sn vss sky130_fd_pr__res_high_po w=0.35 l=110.02 ; 110.4 kOhm, 8 ns with XMcsn
XMcsp vss sp vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.14 pF
XMcsn vss sn vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.14 pF

* COMPARATOR
* The push-pull output swings rail to rail, so the inverters see clean levels.
* gmid_nfet_01v8 L=0.15: 8.2 uA/um and gm/ID 14.5 at Vgs 0.75 V
XMc1 d1 sp tc vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA/um, high gain
XMc2 d2 sn tc vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA/um, high gain
XMctail tc ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 fingers of XMref, 40 uA
* gmid_pfet_01v8 L=0.15: 2.6 uA/um at Vsg 0.75 V, which keeps XMc1 and XMc2 out of triode
XMp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 2.5 uA/um
XMp2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 2.5 uA/um
XMp3 cmp d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 1:1 of XMp1
XMp4 d4 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 1:1 of XMp2
XMn3 d4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA/um
XMn4 cmp d4 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 of XMn3

* OUTPUT
XMo1p cmpb cmp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, least size
XMo1n cmpb cmp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, least size
XMo2p q_leads cmpb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one logic input
XMo2n q_leads cmpb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives one logic input

* BIAS
* gmid_nfet_01v8 L=0.5: 7.9 uA/um and vdsat 0.16 V at Vgs 0.80 V
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA, 10 uA/um

.ends seq_det
