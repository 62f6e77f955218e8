.subckt qvco vdd vss vctrl band3 band2 band1 band0 ip in xi qp qn xq ib

* Each coupling gate (gci, gcq) takes the other core's tail through a MIM and is held at vss.
* On the tail's DC, as the thesis draws it, the PMOS would run at the pair's Vgs with fT below
* 2f, and its gate capacitance then pulls the cores in phase (qvco_coupling_recycling note).

* TAIL MIRROR
* A 100 uA second diode drives the tail gates, so they settle within a few ns when the tails'
* drains jump at start-up (qvco_mirror_settling note).
* gmid_nfet_01v8 L 0.50, Vgs 0.85: 12.5 uA/um, vdsat 0.19 V
XMb ib ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA, 10 uA/um
XMb2 pb ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; 5 fingers of XMb, 100 uA
* gmid_pfet_01v8_lvt L 0.50, Vgs 0.70: 5.9 uA/um
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 100 uA, 5 uA/um
XMpm nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 1:1 of XMpb
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; 100 uA
XMti vsi tgi vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=200 ad=58 as=58.58 pd=458 ps=462.6 ; 40 x XMnb, 2Ia + Ib = 4.2 mA
XMtq vsq tgq vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=200 ad=58 as=58.58 pd=458 ps=462.6 ; 40 x XMnb, 2Ia + Ib = 4.2 mA
* Each tail's Cgd puts its own 2f on its gate; the resistors keep it off the other tail's gate.
XRgi tgi nb vss sky130_fd_pr__res_high_po w=0.35 l=0.5 ; 1.5 kOhm, 1.7 ns with the tail gate
XRgq tgq nb vss sky130_fd_pr__res_high_po w=0.35 l=0.5 ; 1.5 kOhm, 1.7 ns with the tail gate

* CORE I
* The NMOS pair sits in its own p-well on vsi, which takes its body effect away: at the output
* peaks it is then in deep triode and vsi follows the low node, so vsi's 2f peaks at the
* crossings, the sign the coupling needs (thesis, chapter III C). The well's junction to its
* deep n-well is left out: the kit's pw2dn diode stops the operating point converging at fast.
* gmid_nfet_01v8_lvt L 0.15, Vgs 0.60 to 0.65: 3.2 to 7.9 uA/um, gm/ID 19.8 to 17
XMnia ip in vsi vsi sky130_fd_pr__nfet_01v8_lvt L=0.15 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.9 ; Ia 1.65 mA at balance, 30 mS
XMnib in ip vsi vsi sky130_fd_pr__nfet_01v8_lvt L=0.15 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.9 ; Ia 1.65 mA at balance, 30 mS
* gmid_pfet_01v8_lvt L 0.35, Vgs 0.70: 12.5 uA/um, gm/ID 4.6
XMpia ip in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 ; Ia + Ib/2 = 2.1 mA at balance
XMpib in ip vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 ; Ia + Ib/2 = 2.1 mA at balance
* gmid_pfet_01v8 L 0.15, Vgs 1.05: 24.3 uA/um, gm/ID 4.8, fT 16.8 GHz
XM3a vsi gci xi xi sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; Ib 0.9 mA, 4.5 mS, own n-well on xi
XCci vsq gci sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF, 94% of vsq's 2f past the gate
XRci gci vss vss sky130_fd_pr__res_high_po w=0.35 l=20.74 ; 21.6 kOhm, 18 ns with the MIM
XCfi ip in sky130_fd_pr__cap_mim_m3_1 W=17 L=17 ; 0.58 pF across the tank, centres the bank on 2.5 GHz

* VARACTORS I
* Three groups a side, biased 0.4 V apart, so their sum tunes evenly over 0.4 to 1.3 V while
* the kit's varactor threshold moves 74 mV from tt to ss or ff.
XCcipl ip gipl sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF in series linearises the varactor
XCvipl gipl vctrl vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 ; Kvco 100 MHz/V from three groups
XRbipl gipl vbl vss sky130_fd_pr__res_high_po w=0.35 l=4.66 ; 5.6 kOhm, 6 ns with the varactor and its MIM
XCcipm ip gipm sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF in series linearises the varactor
XCvipm gipm vctrl vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 ; Kvco 100 MHz/V from three groups
XRbipm gipm vbm vss sky130_fd_pr__res_high_po w=0.35 l=4.66 ; 5.6 kOhm, 6 ns with the varactor and its MIM
XCciph ip giph sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF in series linearises the varactor
XCviph giph vctrl vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 ; Kvco 100 MHz/V from three groups
XRbiph giph vbh vss sky130_fd_pr__res_high_po w=0.35 l=4.66 ; 5.6 kOhm, 6 ns with the varactor and its MIM
XCcinl in ginl sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF in series linearises the varactor
XCvinl ginl vctrl vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 ; Kvco 100 MHz/V from three groups
XRbinl ginl vbl vss sky130_fd_pr__res_high_po w=0.35 l=4.66 ; 5.6 kOhm, 6 ns with the varactor and its MIM
XCcinm in ginm sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF in series linearises the varactor
XCvinm ginm vctrl vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 ; Kvco 100 MHz/V from three groups
XRbinm ginm vbm vss sky130_fd_pr__res_high_po w=0.35 l=4.66 ; 5.6 kOhm, 6 ns with the varactor and its MIM
XCcinh in ginh sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF in series linearises the varactor
XCvinh ginh vctrl vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 ; Kvco 100 MHz/V from three groups
XRbinh ginh vbh vss sky130_fd_pr__res_high_po w=0.35 l=4.66 ; 5.6 kOhm, 6 ns with the varactor and its MIM

* BANK I
* Unit 7.5 um MIM, 117 fF: one LSB is 33 MHz at 2.5 GHz. An off bit's plates are held at vbk,
* 1.0 V, since above vdd the pull-up conducts backwards and the plates drift (qvco_bank_drift note).
XCbi0p0 ip si0p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 0
XCbi0n0 in si0n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 0
XMsi0 si0p band0 si0n vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 38 Ohm, Q 28 with 1 unit
XMdi0p si0p band0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMui0p si0p band0 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMdi0n si0n band0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMui0n si0n band0 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XCbi1p0 ip si1p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 1
XCbi1p1 ip si1p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 1
XCbi1n0 in si1n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 1
XCbi1n1 in si1n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 1
XMsi1 si1p band1 si1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 19 Ohm, Q 28 with 2 units
XMdi1p si1p band1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMui1p si1p band1 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMdi1n si1n band1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMui1n si1n band1 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XCbi2p0 ip si2p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbi2p1 ip si2p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbi2p2 ip si2p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbi2p3 ip si2p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbi2n0 in si2n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbi2n1 in si2n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbi2n2 in si2n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbi2n3 in si2n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XMsi2 si2p band2 si2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; 9.5 Ohm, Q 28 with 4 units
XMdi2p si2p band2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMui2p si2p band2 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMdi2n si2n band2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMui2n si2n band2 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XCbi3p0 ip si3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3p1 ip si3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3p2 ip si3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3p3 ip si3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3p4 ip si3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3p5 ip si3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3p6 ip si3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3p7 ip si3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3n0 in si3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3n1 in si3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3n2 in si3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3n3 in si3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3n4 in si3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3n5 in si3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3n6 in si3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbi3n7 in si3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XMsi3 si3p band3 si3n vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 ; 4.75 Ohm, Q 28 with 8 units
XMdi3p si3p band3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMui3p si3p band3 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMdi3n si3n band3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMui3n si3n band3 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only

* CORE Q
* gmid_nfet_01v8_lvt L 0.15, Vgs 0.60 to 0.65: 3.2 to 7.9 uA/um, gm/ID 19.8 to 17
XMnqa qp qn vsq vsq sky130_fd_pr__nfet_01v8_lvt L=0.15 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.9 ; Ia 1.65 mA at balance, 30 mS
XMnqb qn qp vsq vsq sky130_fd_pr__nfet_01v8_lvt L=0.15 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.9 ; Ia 1.65 mA at balance, 30 mS
* gmid_pfet_01v8_lvt L 0.35, Vgs 0.70: 12.5 uA/um, gm/ID 4.6
XMpqa qp qn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 ; Ia + Ib/2 = 2.1 mA at balance
XMpqb qn qp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 ; Ia + Ib/2 = 2.1 mA at balance
* gmid_pfet_01v8 L 0.15, Vgs 1.05: 24.3 uA/um, gm/ID 4.8, fT 16.8 GHz
XM3b vsq gcq xq xq sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; Ib 0.9 mA, 4.5 mS, own n-well on xq
XCcq vsi gcq sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF, 94% of vsi's 2f past the gate
XRcq gcq vss vss sky130_fd_pr__res_high_po w=0.35 l=20.74 ; 21.6 kOhm, 18 ns with the MIM
XCfq qp qn sky130_fd_pr__cap_mim_m3_1 W=17 L=17 ; 0.58 pF across the tank, centres the bank on 2.5 GHz

* VARACTORS Q
* Three groups a side, biased 0.4 V apart, so their sum tunes evenly over 0.4 to 1.3 V while
* the kit's varactor threshold moves 74 mV from tt to ss or ff.
XCcqpl qp gqpl sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF in series linearises the varactor
XCvqpl gqpl vctrl vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 ; Kvco 100 MHz/V from three groups
XRbqpl gqpl vbl vss sky130_fd_pr__res_high_po w=0.35 l=4.66 ; 5.6 kOhm, 6 ns with the varactor and its MIM
XCcqpm qp gqpm sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF in series linearises the varactor
XCvqpm gqpm vctrl vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 ; Kvco 100 MHz/V from three groups
XRbqpm gqpm vbm vss sky130_fd_pr__res_high_po w=0.35 l=4.66 ; 5.6 kOhm, 6 ns with the varactor and its MIM
XCcqph qp gqph sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF in series linearises the varactor
XCvqph gqph vctrl vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 ; Kvco 100 MHz/V from three groups
XRbqph gqph vbh vss sky130_fd_pr__res_high_po w=0.35 l=4.66 ; 5.6 kOhm, 6 ns with the varactor and its MIM
XCcqnl qn gqnl sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF in series linearises the varactor
XCvqnl gqnl vctrl vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 ; Kvco 100 MHz/V from three groups
XRbqnl gqnl vbl vss sky130_fd_pr__res_high_po w=0.35 l=4.66 ; 5.6 kOhm, 6 ns with the varactor and its MIM
XCcqnm qn gqnm sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF in series linearises the varactor
XCvqnm gqnm vctrl vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 ; Kvco 100 MHz/V from three groups
XRbqnm gqnm vbm vss sky130_fd_pr__res_high_po w=0.35 l=4.66 ; 5.6 kOhm, 6 ns with the varactor and its MIM
XCcqnh qn gqnh sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF in series linearises the varactor
XCvqnh gqnh vctrl vss sky130_fd_pr__cap_var_hvt w=5 l=0.5 vm=19 ; Kvco 100 MHz/V from three groups
XRbqnh gqnh vbh vss sky130_fd_pr__res_high_po w=0.35 l=4.66 ; 5.6 kOhm, 6 ns with the varactor and its MIM

* BANK Q
* Unit 7.5 um MIM, 117 fF: one LSB is 33 MHz at 2.5 GHz. An off bit's plates are held at vbk,
* 1.0 V, since above vdd the pull-up conducts backwards and the plates drift (qvco_bank_drift note).
XCbq0p0 qp sq0p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 0
XCbq0n0 qn sq0n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 0
XMsq0 sq0p band0 sq0n vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 38 Ohm, Q 28 with 1 unit
XMdq0p sq0p band0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMuq0p sq0p band0 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMdq0n sq0n band0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMuq0n sq0n band0 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XCbq1p0 qp sq1p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 1
XCbq1p1 qp sq1p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 1
XCbq1n0 qn sq1n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 1
XCbq1n1 qn sq1n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 1
XMsq1 sq1p band1 sq1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 19 Ohm, Q 28 with 2 units
XMdq1p sq1p band1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMuq1p sq1p band1 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMdq1n sq1n band1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMuq1n sq1n band1 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XCbq2p0 qp sq2p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbq2p1 qp sq2p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbq2p2 qp sq2p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbq2p3 qp sq2p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbq2n0 qn sq2n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbq2n1 qn sq2n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbq2n2 qn sq2n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XCbq2n3 qn sq2n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 2
XMsq2 sq2p band2 sq2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; 9.5 Ohm, Q 28 with 4 units
XMdq2p sq2p band2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMuq2p sq2p band2 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMdq2n sq2n band2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMuq2n sq2n band2 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XCbq3p0 qp sq3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3p1 qp sq3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3p2 qp sq3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3p3 qp sq3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3p4 qp sq3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3p5 qp sq3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3p6 qp sq3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3p7 qp sq3p sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3n0 qn sq3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3n1 qn sq3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3n2 qn sq3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3n3 qn sq3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3n4 qn sq3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3n5 qn sq3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3n6 qn sq3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XCbq3n7 qn sq3n sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 ; unit of bit 3
XMsq3 sq3p band3 sq3n vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 ; 4.75 Ohm, Q 28 with 8 units
XMdq3p sq3p band3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMuq3p sq3p band3 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMdq3n sq3n band3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only
XMuq3n sq3n band3 vbk vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DC hold only

* VARACTOR BIAS
* vbh, vbm and vbl are 0.83, 0.61 and 0.39 of vdd at 18 uA.
XRd1 vdd vbh vss sky130_fd_pr__res_high_po w=0.35 l=15.3 ; 16.2 kOhm
XRd2 vbh vbm vss sky130_fd_pr__res_high_po w=0.35 l=20.74 ; 21.6 kOhm
XRd3 vbm vbl vss sky130_fd_pr__res_high_po w=0.35 l=20.74 ; 21.6 kOhm
XRd4 vbl vss vss sky130_fd_pr__res_high_po w=0.35 l=37.12 ; 37.9 kOhm
XCdh vbh vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF, 13 MHz corner for the divider's noise
XCdm vbm vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF, 13 MHz corner for the divider's noise
XCdl vbl vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF, 13 MHz corner for the divider's noise

* BANK BIAS
XRk1 vdd vbk vss sky130_fd_pr__res_high_po w=0.35 l=43.7 ; 44.4 kOhm
XRk2 vbk vss vss sky130_fd_pr__res_high_po w=0.35 l=54.9 ; 55.6 kOhm, vbk 1.0 V at 18 uA
XCdk vbk vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 ; 0.82 pF, holds vbk while the plates pump it

.ends qvco
