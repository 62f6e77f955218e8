.subckt cml_buf vdd vss inp inn outp outn swap ib

* The input coupling and first stage are a copy of cml_tap, so the tank that carries a tap and a
* buffer sees two equal loads. Change both or neither.

* INPUT COUPLING
* The tank's common mode (about vdd/2) leaves no room for a tail under the pair, so the input is
* AC coupled and the gates sit at vbg.
* high_po, not xhigh_po, whose voltage-dependent body costs as much as a large transistor in
* transient. At w 0.35 it gives 0.96 kOhm + 0.995 kOhm/um at typical.
XCcp inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 206 fF, 7% swing loss on the gate
XCcn inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 206 fF, 7% swing loss on the gate
Cwire_inp inp vss 4f ; MIM bottom plate and wire
Cwire_inn inn vss 4f ; MIM bottom plate and wire
XRbp gp vbg vss sky130_fd_pr__res_high_po w=0.35 l=72.95 ; 73.5 kOhm, 10 MHz corner with XCcp
XRbn gn vbg vss sky130_fd_pr__res_high_po w=0.35 l=72.95 ; 73.5 kOhm, 10 MHz corner with XCcn

* GATE BIAS
* One resistor type and width, so vbg holds its share of vdd over corners and temperature.
XRtop vdd vbg vss sky130_fd_pr__res_high_po w=0.35 l=65.54 ; 66.2 kOhm, vbg = 0.82 vdd at 4.8 uA
XRbot vbg vss vss sky130_fd_pr__res_high_po w=0.35 l=310.18 ; 309.6 kOhm, tail keeps 0.38 V at slow
XMcbg vss vbg vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 0.27 pF decoupling

* FIRST STAGE
* gmid_nfet_01v8 L=0.15: 57.6 uA/um and gm/ID 6.4 at Vgs 0.95 V, 117 uA/um at 1.10 V
XM1 mn gp tail1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; 60 uA/um at balance, takes 120 uA/um when it steers the whole tail
XM2 mp gn tail1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; 60 uA/um at balance, takes 120 uA/um when it steers the whole tail
XRlmp vdd mp vss sky130_fd_pr__res_high_po w=5.73 l=3.5 ; 271 Ohm, 0.39 V swing at 1.44 mA
XRlmn vdd mn vss sky130_fd_pr__res_high_po w=5.73 l=3.5 ; 271 Ohm, 0.39 V swing at 1.44 mA
XMtail1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04 ; 75 fingers of XMref, 1.44 mA at 0.48 V
Cwire_mp mp vss 5f
Cwire_mn mn vss 5f

* SECOND STAGE
* Pair a is straight and pair b crossed. Only the pair whose tail gate is switched to ib
* conducts. Both pairs load the first stage in either state, so swap does not move the input
* capacitance.
* gmid_nfet_01v8 L=0.15: 40.9 uA/um at Vgs 0.90 V, 96 uA/um at 1.05 V
XMa1 outn mp taila vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; 50 uA/um at balance, steers fully within the 0.39 V swing
XMa2 outp mn taila vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; 50 uA/um at balance, steers fully within the 0.39 V swing
XMb1 outp mp tailb vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; equal to XMa1
XMb2 outn mn tailb vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; equal to XMa2
XRlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.3 ; 203 Ohm, 0.50 V swing at 2.45 mA
XRln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.3 ; 203 Ohm, 0.50 V swing at 2.45 mA
XMtaila taila ga vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=250 nf=125 ad=36.54 as=36.54 pd=288.54 ps=288.54 ; 125 fingers of XMref, 2.45 mA at 0.61 V
XMtailb tailb gb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=250 nf=125 ad=36.54 as=36.54 pd=288.54 ps=288.54 ; 125 fingers of XMref, 2.45 mA at 0.61 V

* POLARITY SELECT
XMinvp swapb swap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, least size
XMinvn swapb swap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, least size
XMsan ib swapb ga vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries no DC current
XMsap ib swap ga vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries no DC current
XMsad ga swap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds tail a off
XMsbn ib swap gb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries no DC current
XMsbp ib swapb gb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries no DC current
XMsbd gb swapb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds tail b off

* BIAS
* gmid_nfet_01v8 L=0.5: 7.9 uA/um and vdsat 0.16 V at Vgs 0.80 V
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA, 10 uA/um

.ends cml_buf
