.subckt bias vdd vss en preset_sel1 preset_sel0 vpre ib_vco ib_cp ib_buf_i ib_buf_q ib_tap_i ib_tap_q ib_seq ib_div ib_c2c ib_dummy

* ENABLE
XMeip enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMein enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* en low: PMOS gates to vsw, NMOS gates to vss
* XMoffp ties pgate to vsw, not vdd: from vdd it fed vsw back through M3, and each output
* leaked 5 nA at ff and 125 C.
XMoffp pgate en vsw vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffn ngate enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffa na enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUPPLY SWITCH
* Feeds every PMOS on pgate, so the mirror ratio holds. Standard threshold for a low off
* current (gmid_pfet_01v8, L 0.30: vth 0.91 V, 3e-9 uA/um at Vgs 0.10).
* 57.6 uA/um saturated at Vgs 1.70 (same table), so 60 um drops 30 mV of 250 uA at slow.
XMsw vsw enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=60 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58

* BETA MULTIPLIER
* M1 at gm/ID 11, 3.6 uA/um (gmid_nfet_01v8, L 1.00, Vgs 0.75), so 5.6 um gives 20 uA
XM1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=2 ad=1.62 as=1.62 pd=11.78 ps=11.78
* K = 4 sets gm1 = 1/Rs
XM2 pgate ngate nrs vss sky130_fd_pr__nfet_01v8 L=1 W=22.4 nf=8 ad=6.5 as=6.5 pd=45.4 ps=45.4
* Rs = 1/gm1 = 1/(11 x 20 uA), trimmed to 20 uA at typical
XRs nrs vss vss sky130_fd_pr__res_high_po w=1 l=12.1
* PMOS mirror at 2 uA/um, gm/ID 7 (gmid_pfet_01v8_lvt, L 1.00, Vgs 0.70); lvt for headroom at 1.71 V
XM3 pgate pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 ngate pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* START-UP
* Weak pull-up, well under 1 uA once M1 runs
XMsup su enb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsun su ngate vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsuoff su enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Kick from the PMOS gate into the NMOS diode while ngate is low
XMst pgate su ngate vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUTS
* One output for each receiver: each receiver mirrors its own diode, and two diodes on one
* output split it. ib_div and ib_dummy are below the CTAT reference.
* Copies of M3, 20 uA each. gm/gds 74 (gmid_pfet_01v8_lvt, L 1.00, Vgs 0.70), so the
* receivers' diode voltages, 0.73 to 0.84 V, move an output by under 1%.
XMo_vco ib_vco pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_cp ib_cp pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_buf_i ib_buf_i pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_buf_q ib_buf_q pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_tap_i ib_tap_i pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_tap_q ib_tap_q pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_seq ib_seq pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMo_c2c ib_c2c pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CTAT REFERENCE
* The MMD's first stage loses its swallow at slow and -40 C below about 24 uA, where the beta
* multiplier gives 13.5 uA, so the divider and its dummy take a current that rises at cold.
* Vth-referenced loop: Mc1's Vgs across Rc, Mc2 closes it, so Ic = Vgs(Mc1)/Rc.
* Mc1 at 0.07 uA/um with the start-up's share, gm/ID 23 (gmid_nfet_01v8, L 1.00, Vgs 0.50): weak
* inversion, so its Vgs falls about 0.9 mV/K and Ic by a third from -40 to 125 C
XMc1 cx cy vss vss sky130_fd_pr__nfet_01v8 L=1 W=160 nf=16 ad=46.4 as=46.4 pd=322 ps=322
XMc2 cp cx cy vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 60.7 kOhm, 8.5 uA at 0.52 V at typical
XRc cy vss vss sky130_fd_pr__res_high_po w=0.35 l=60
* 1.7 uA/um, |Vgs| 0.68 (gmid_pfet_01v8_lvt, L 1.00)
XMcp1 cx cp vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMcp2 cp cp vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Start-up: about 3 uA from the mirror into cx, which has a zero-current state; it starts the
* loop within 1 us of en at every corner and crossing
XMcst cx pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Dominant pole of the loop at cx, 0.65 pF: without it the loop rang for microseconds; with it
* the output settles with under 2% of overshoot
XMccx vss cx vss vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMcoff cx enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DIVIDER AND DUMMY OUTPUTS
* A fifth of M3 and 2.9 copies of XMcp2: 27.5 / 21.8 / 27.9 / 34.4 uA at slow and -40 C / slow /
* typical / fast. The dummy matches the divider's first stage, so it takes the same current.
XMo_div ib_div pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoc_div ib_div cp vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=14.5 nf=4 ad=4.21 as=4.21 pd=29.02 ps=29.02
XMo_dummy ib_dummy pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoc_dummy ib_dummy cp vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=14.5 nf=4 ad=4.21 as=4.21 pd=29.02 ps=29.02

* VMID REFERENCE
* 0.4722 of vdd, 4.6 uA
* high_po, not xhigh_po, whose voltage-dependent body costs as much as a large transistor in
* transient. At w 0.35 it gives 0.96 kOhm + 0.995 kOhm/um at typical.
* Both are one type and width, so the ratio holds over corners and temperature.
XRtop vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=208.62 ; 208.5 kOhm
XRbot vref nbot vss sky130_fd_pr__res_high_po w=0.35 l=184.155 ; 184.2 kOhm
XMdiv_en nbot en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VMID SERVO
* The amplifier holds an unloaded replica of the output pair at vref, so the
* followers' threshold and body-effect offsets drop out over temperature.
* 10 uA tail, half of M1
XMtail ntail ngate vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
* Input pair at 0.6 uA/um, gm/ID 18 (gmid_nfet_01v8_lvt, L 1.00, Vgs 0.50 to 0.55), low Vgs for tail headroom
XMin1 nmir vref ntail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMin2 nin vrep ntail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Load at 2 uA/um (gmid_pfet_01v8_lvt, L 1.00, Vgs 0.70)
XMld1 nmir nmir vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2.5 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMld2 nin nmir vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2.5 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* Dominant pole, about 1.3 pF against 0.1 mS puts unity gain near 12 MHz
XCc nin vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XMoffi nin enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VMID BUFFER
* Mpa, Mpo and Mpo_r sit in their own n-wells, body at source.
* Class AB diamond: two input followers shift nin up and down, and the output pair
* between them sources or sinks far more than its quiescent current when vmid is pulled.
* 10 uA source, half of M3, on vsw with the mirror
XMpsrc na pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 uA sink, half of M1
XMnsnk nb ngate vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
* PMOS follower at 5 uA/um, |Vgs| 0.7 (gmid_pfet_01v8_lvt, L 0.50, Vgs 0.70: 5.9 uA/um) sets Mno's Vgs
XMpa vss nin na na sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS follower at 1.25 uA/um, Vgs 0.55 plus body effect (gmid_nfet_01v8_lvt, L 0.50, Vgs 0.55: 1.12 uA/um) sets Mpo's Vgs
XMnb vdd nin nb vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Output pair at about 55 uA; Mno is wide because its source sits at vmid and body effect lifts its threshold.
XMno vdd na vmid vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=96 nf=32 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMpo vss nb vmid vmid sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Replica, one eighth of the output pair
XMno_r vdd na vrep vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=12 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMpo_r vss nb vrep vrep sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* GAIN PRESET REFERENCES
* vph = 13/18 vdd (1.300 V at 1.8 V), vpl = 4/18 vdd (0.400 V), 5 uA. Eighteen equal high_po
* units, as in vc_window, so both ratios hold over process and temperature. The span follows
* vdd on purpose: Icp x R1 is a fixed share of vdd, so a count difference over a span that
* scales with vdd picks the same pump code at either end of the supply.
* high_po at w 0.35: 0.96 kOhm + 0.995 kOhm/um, so l 19.14 gives 20.0 kOhm.
XRp1 vdd nph1 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp2 nph1 nph2 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp3 nph2 nph3 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp4 nph3 nph4 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp5 nph4 vph vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp6 vph npm1 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp7 npm1 npm2 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp8 npm2 npm3 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp9 npm3 npm4 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp10 npm4 npm5 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp11 npm5 npm6 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp12 npm6 npm7 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp13 npm7 npm8 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp14 npm8 vpl vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp15 vpl npl1 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp16 npl1 npl2 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp17 npl2 npl3 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRp18 npl3 npb vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XMpdiv_en npb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 kOhm, 0.05% of the divider
* 0.14 pF each against kickback from the pairs
XMcvph vss vph vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcvpl vss vpl vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOW PRESET DRIVER
* Two-stage amplifier in unity gain: it sinks C1's current through R1 after the step down from vmid.
* PMOS pair, since 0.38 V leaves no room under an NMOS pair; both in one n-well on pltail.
XMpl_tail pltail pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA, half of M3
* 0.28 uA/um, |Vgs| 0.50, gm/ID 12.9 (gmid_pfet_01v8_lvt, L 1.00)
XMpl_fb pld vlo_out pltail pltail sky130_fd_pr__pfet_01v8_lvt L=1 W=18 nf=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMpl_in pln vpl pltail pltail sky130_fd_pr__pfet_01v8_lvt L=1 W=18 nf=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
* 0.9 uA/um, Vgs 0.65, gm/ID 17 (gmid_nfet_01v8, L 1.00): the pair keeps 0.25 V of Vsd
XMpl_ld pld pld vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=2 ad=1.62 as=1.62 pd=11.78 ps=11.78
XMpl_lo pln pld vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=2 ad=1.62 as=1.62 pd=11.78 ps=11.78
* Eight loads' width at the loads' Vgs carries the pull-up's 40 uA, so no systematic offset
XMpl_out vlo_out pln vss vss sky130_fd_pr__nfet_01v8 L=1 W=44.8 nf=8 ad=13 as=13 pd=90.18 ps=90.18
XMpl_up vlo_out pgate vsw vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 uA, twice M3
* Miller pole splitting: 65 uS over 2 pF puts unity gain near 5 MHz, and gm 0.68 mS of the
* output against the filter's 5 pF puts the second pole near 20 MHz. Rz, about 1/gm of the
* output, moves the zero out of the right half plane.
XRpl_z pln plz vss sky130_fd_pr__res_high_po w=0.35 l=1.05
XCpl_c plz vlo_out sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XMpl_off pln enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HIGH PRESET DRIVER
* The same amplifier mirrored: it sources C1's current after the step up from the low preset.
* NMOS pair, since 1.37 V leaves no room above a PMOS pair at 1.89 V.
XMph_tail phtail ngate vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ 10 uA, half of M1
* 0.9 uA/um, Vgs 0.65 plus body effect, gm/ID 17 (gmid_nfet_01v8, L 1.00)
XMph_fb phd vhi_out phtail vss sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=2 ad=1.62 as=1.62 pd=11.78 ps=11.78
XMph_in phn vph phtail vss sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=2 ad=1.62 as=1.62 pd=11.78 ps=11.78
* 0.52 uA/um, |Vgs| 0.55, gm/ID 11 (gmid_pfet_01v8_lvt, L 1.00)
XMph_ld phd phd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMph_lo phn phd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Eight loads' width carries the pull-down's 40 uA
XMph_out vhi_out phn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMph_dn vhi_out ngate vss vss sky130_fd_pr__nfet_01v8 L=1 W=11.2 nf=4 ad=3.25 as=3.25 pd=22.98 ps=22.98 $ 40 uA, twice M1
* 85 uS over 2 pF, and the output's 0.45 mS against 5 pF near 14 MHz
XRph_z phn phz vss sky130_fd_pr__res_high_po w=0.35 l=1.05
XCph_c phz vhi_out sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XMph_off phn en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRESET SELECT
* preset_sel 0 (and the unused 3) takes vmid, 1 the low preset, 2 the high preset. Each driver
* runs all the time and holds its own output, so a switch closes onto a node that is already there.
xpsi0 preset_sel0 vss vss vdd vdd ps0b sky130_fd_sc_hd__inv_1
xpsi1 preset_sel1 vss vss vdd vdd ps1b sky130_fd_sc_hd__inv_1
xpslo ps0b preset_sel1 vss vss vdd vdd sel_lo sky130_fd_sc_hd__nor2_2
xpshi ps1b preset_sel0 vss vss vdd vdd sel_hi sky130_fd_sc_hd__nor2_2
xpsmd sel_lo sel_hi vss vss vdd vdd sel_md sky130_fd_sc_hd__nor2_2
xpshb sel_hi vss vss vdd vdd sel_hib sky130_fd_sc_hd__inv_1
xpsmb sel_md vss vss vdd vdd sel_mdb sky130_fd_sc_hd__inv_1
XMsel_lo vpre sel_lo vlo_out vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Vgs 1.3 V
XMsel_hi vpre sel_hib vhi_out vdd sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ Vsg 1.3 V
XMsel_mn vpre sel_md vmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ vmid's own output is 0.5 to 0.6 kOhm; this adds about a tenth
XMsel_mp vpre sel_mdb vmid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ lvt, as the pump's preset switch at 0.85 V

* WIRE LOADS
Cwire_vph vph vss 3f
Cwire_vpl vpl vss 3f
Cwire_vlo_out vlo_out vss 5f
Cwire_vhi_out vhi_out vss 5f
Cwire_vmid vmid vss 5f
Cwire_pln pln vss 2f
Cwire_phn phn vss 2f
Cwire_sel sel_md vss 2f
.ends bias
