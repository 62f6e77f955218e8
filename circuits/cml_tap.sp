.subckt cml_tap vdd vss inp inn outp outn ib

* This stage is a copy of cml_buf's first stage, so the tank that carries a tap and a buffer sees
* two equal loads. Change both or neither.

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

* PAIR
* gmid_nfet_01v8 L=0.15: 57.6 uA/um and gm/ID 6.4 at Vgs 0.95 V, 117 uA/um at 1.10 V
XM1 outn gp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; 60 uA/um at balance, takes 120 uA/um when it steers the whole tail
XM2 outp gn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; 60 uA/um at balance, takes 120 uA/um when it steers the whole tail

* LOADS
XRlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=3.5 ; 271 Ohm, 0.39 V swing at 1.44 mA
XRln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=3.5 ; 271 Ohm, 0.39 V swing at 1.44 mA

* TAIL
* gmid_nfet_01v8 L=0.5: 7.9 uA/um and vdsat 0.16 V at Vgs 0.80 V
XMtail tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=75 ad=22.04 as=22.04 pd=174.04 ps=174.04 ; 75 fingers of XMref, 1.44 mA at 0.48 V
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA, 10 uA/um

.ends cml_tap
