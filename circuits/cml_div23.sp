.subckt cml_div23 vdd vss ckp ckn modin p outp outn modout ib

* CLOCK COUPLING
* The tap's outputs sit near 1.6 V. A clock pair driven there would leave the data pairs above it
* no drain-source voltage, so the clock is AC coupled and re-biased at 2/3 of vdd (vck).
* high_po, not xhigh_po, whose voltage-dependent body costs as much as a large transistor in
* transient. At w 0.35 it gives 0.96 kOhm + 0.995 kOhm/um at typical.
* XRtop and XRbot are one type and width, so vck holds its share of vdd.
XCcp ckp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, 10x the clock pairs' gates
XCcn ckn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRbp gp vck vss sky130_fd_pr__res_high_po w=0.35 l=21.06 ; 21.9 k, corner 36 MHz with 200 fF, settles in 15 ns
XRbn gn vck vss sky130_fd_pr__res_high_po w=0.35 l=21.06 ; as XRbp
XRtop vdd vck vss sky130_fd_pr__res_high_po w=0.35 l=29.21 ; 30.0 k
XRbot vck vss vss sky130_fd_pr__res_high_po w=0.35 l=59.61 ; 60.3 k, vck = 1.20 V at 1.8 V
XMdck vss vck vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 250 fF decoupling

* TAILS
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA/um, gm/ID 8.3 (gmid_nfet_01v8 L 0.50 Vgs 0.85)
XMtA tA ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 20x, 0.4 mA
XMtB tB ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 20x, 0.4 mA
XMt3 t3 ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 10x, 0.2 mA
XMt4 t4 ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 10x, 0.2 mA

* LATCH A, TRANSPARENT WITH THE CLOCK LOW, D = NOT QB AND NOT Q4
* Three levels: clock, Q4 (middle), QB (top). Q4 comes from loads that hang 0.2 V lower (XRcm),
* which keeps the middle pair in saturation under the QB pair.
XMcA1 sAt gn tA vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 50 uA/um switched, gm/ID 8.0 (gmid_nfet_01v8_lvt L 0.15 Vgs 0.80)
XMcA2 sAh gp tA vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; as XMcA1
XMmA1 qap q4p sAt vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 33 uA/um balanced, gm/ID 10 (Vgs 0.75 row)
XMmA2 sAm q4n sAt vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; as XMmA1
XMdA1 qap outp sAm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; as XMmA1
XMdA2 qan outn sAm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; as XMmA1
XMhA1 qan qap sAh vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; loop gain gm R = 10 x 0.2 mA x 1.12 k = 2.2
XMhA2 qap qan sAh vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; as XMhA1
XRA1 vdd qap vss sky130_fd_pr__res_high_po w=1.41 l=3.67 ; 1.12 k, 0.45 V swing at 0.4 mA
XRA2 vdd qan vss sky130_fd_pr__res_high_po w=1.41 l=3.67

* LATCH B, TRANSPARENT WITH THE CLOCK HIGH, QB = OUTP
XMcB1 sBt gp tB vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; as XMcA1
XMcB2 sBh gn tB vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMdB1 outn qap sBt vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; as XMmA1
XMdB2 outp qan sBt vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMhB1 outn outp sBh vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; as XMhA1
XMhB2 outp outn sBh vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XRB1 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.67 ; as XRA1
XRB2 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.67

* LATCH 3, TRANSPARENT WITH THE CLOCK LOW, MODOUT = MODIN AND QB
* modin is a CMOS level, so it works switches in triode (XMs31, XMs32) and takes no headroom.
XMc31 s3t gn t3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half of XMcA1 at half current
XMc32 s3h gp t3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs31 s3m modin s3t vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Vgs 0.8 V in triode, 0.1 V drop at 0.2 mA
XMs32 modout modinb s3t vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; modin low forces modout low
XMd31 q3n outp s3m vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 33 uA/um balanced, gm/ID 10
XMd32 modout outn s3m vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMh31 q3n modout s3h vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; loop gain 10 x 0.1 mA x 2.25 k = 2.2
XMh32 modout q3n s3h vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XR31 vdd modout vss sky130_fd_pr__res_high_po w=0.69 l=3.66 ; 2.25 k, 0.45 V swing at 0.2 mA
XR32 vdd q3n vss sky130_fd_pr__res_high_po w=0.69 l=3.66

* LATCH 4, TRANSPARENT WITH THE CLOCK HIGH, Q4 = MODOUT AND P
XMc41 s4t gp t4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XMc31
XMc42 s4h gn t4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs41 s4m p s4t vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XMs31
XMs42 q4p pb s4t vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; p low forces Q4 low
XMd41 q4n modout s4m vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XMd31
XMd42 q4p q3n s4m vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMh41 q4n q4p s4h vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XMh31
XMh42 q4p q4n s4h vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XR41 vl4 q4p vss sky130_fd_pr__res_high_po w=0.69 l=3.66 ; as XR31
XR42 vl4 q4n vss sky130_fd_pr__res_high_po w=0.69 l=3.66
XRcm vdd vl4 vss sky130_fd_pr__res_high_po w=1.41 l=3.13 ; 1.0 k, Q4 common mode 0.2 V down

* CONTROL INVERTERS
XMip1 pb p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, small
XMin1 pb p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMip2 modinb modin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; modin settles 2 periods before use
XMin2 modinb modin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends cml_div23
