.subckt cml2cmos vdd vss inp inn out ib

* INPUT PAIR
* ib is a mirror gate, not a current input. In the MMD it is the gate of cml_div23's reference
* diode, which takes the whole 20 uA, so this block has no diode of its own.
XMt tl ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 10x the 2 um diode, 0.2 mA
XMi1 na inn tl vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 25 uA/um balanced, gm/ID 11 (gmid_nfet_01v8_lvt L 0.15 Vgs 0.70-0.75)
XMi2 nb inp tl vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; as XMi1
XMp1 na na vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 25 uA/um at balance, Vsg 1.05 (gmid_pfet_01v8 L 0.15)
XMp2 nb na vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; as XMp1

* INVERTERS
XMvp1 i1 nb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on nb
XMvn1 i1 nb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMvp2 i2 i1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fan-out 2
XMvn2 i2 i1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvp3 out i2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives 20 fF, the first TSPC cell's clock and wire
XMvn3 out i2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cml2cmos
