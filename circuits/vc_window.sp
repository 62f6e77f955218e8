.subckt vc_window vdd vss en vctrl ib vc_low vc_high

* vc_low is high while vctrl sits below vlo, vc_high while it sits above vhi. Both are low
* with en low.

* ENABLE
XMeip enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMein enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* THRESHOLDS
* vhi = 11/18 vdd (1.100 V at 1.8 V), vlo = 6/18 vdd (0.600 V), 5 uA.
* Eighteen equal units of one type and width, so both ratios hold over process and
* temperature and the thresholds move with vdd alone, as the varactor bias taps do.
* high_po at w 0.35: 0.96 kOhm + 0.995 kOhm/um, so l 19.14 gives 20.0 kOhm.
XRu1 vdd nu1 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRu2 nu1 nu2 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRu3 nu2 nu3 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRu4 nu3 nu4 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRu5 nu4 nu5 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRu6 nu5 nu6 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRu7 nu6 vhi vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRm1 vhi nm1 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRm2 nm1 nm2 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRm3 nm2 nm3 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRm4 nm3 nm4 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRm5 nm4 nsw vss sky130_fd_pr__res_high_po w=0.35 l=19.14
* Switch between the taps: with en low vhi rises to vdd and vlo falls to vss, each the side
* that reads inside the window, so neither flag pulses while the taps charge after en.
* Vgs only 1.1 V with its source at vlo, so 8 um keeps each tap within about 1 mV
XMdiv_en nsw en vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRl1 vlo nl1 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRl2 nl1 nl2 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRl3 nl2 nl3 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRl4 nl3 nl4 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRl5 nl4 nl5 vss sky130_fd_pr__res_high_po w=0.35 l=19.14
XRl6 nl5 vss vss sky130_fd_pr__res_high_po w=0.35 l=19.14
* 0.14 pF each: 11 to 12 ns with the taps' 80 to 86 kOhm, so kickback and supply steps
* faster than that leave the taps
XMcvhi vss vhi vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcvlo vss vlo vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIAS
* ib is cut at the pin with en low, so the bias block's output rises to its rail and carries
* nothing.
XMib_en ib en nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 uA at 2 uA/um, Vgs 0.70, gm/ID 13.8, vdsat 0.12 V (gmid_nfet_01v8, L 1.00)
XMref nb nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMoffn nb enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* One finger of XMref, 2 uA
XMnp pb nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 uA/um, |Vgs| 0.70, gm/ID 7 (gmid_pfet_01v8_lvt, L 1.00)
XMpd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffp pb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HIGH COMPARATOR
* NMOS pair, since 1.1 V leaves no room above a PMOS pair at 1.71 V.
* vctrl drives the diode side, whose drain moves little, so Miller adds little to its load.
* One finger of XMref, 2 uA
XMh_tail th nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 uA/um at balance, Vgs 0.62, gm/ID 18.5 (gmid_nfet_01v8, L 1.00). Area sets the offset:
* sigma 10.3 mV at W 1, L 0.5 (12 mismatch samples), 5.6 mV at W 2, L 1 (24 samples).
XMh1 dh1 vctrl th vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh2 o1h vhi th vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA/um, |Vgs| 0.63, gm/ID 8.5 (gmid_pfet_01v8_lvt, L 1.00): low gm against the pair's
* for offset; lvt keeps dh1 above the pair's 1.1 V inputs at 1.71 V
XMh3 dh1 dh1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh4 o1h dh1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Twice XMh4 at its Vgs carries the sink's 2 uA at balance, so no systematic offset
XMh5 o2h o1h vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* One finger of XMref, 2 uA
XMh6 o2h nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Off states with no path through the pair: pulling o1h low instead drew 93 uA from vdd
* through XMh3, XMh1 and XMh2 with vctrl and vhi high.
XMh_off1 o1h en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh_off2 o2h en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LOW COMPARATOR
* PMOS pair, since 0.6 V leaves no room under an NMOS pair. Both sit in one n-well on tl.
* One finger of XMpd, 2 uA
XMl_tail tl pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.25 uA/um at balance, |Vgs| 0.50, gm/ID 13 (gmid_pfet_01v8_lvt, L 1.00). lvt matches
* poorly: sigma 16.9 mV at W 1, L 0.5 (12 mismatch samples), 12.1 mV at W 2, L 1 and 9.3 mV
* at W 4, L 1 (24 samples each).
XMl1 dl1 vctrl tl tl sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2 o1l vlo tl tl sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA/um, Vgs 0.66, gm/ID 16 (gmid_nfet_01v8, L 1.00)
XMl3 dl1 dl1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl4 o1l dl1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Twice XMl4 at its Vgs carries the source's 2 uA at balance
XMl5 o2l o1l vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* One finger of XMpd, 2 uA
XMl6 o2l pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Off states with no path through the pair, as in the high comparator
XMl_off1 o1l enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl_off2 o2l enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP MASK
* Both flags stay low until XMk_src has charged the cap past the inverter, about 250 ns after
* en, while the taps, tails and both stages settle; each comparator otherwise starts from
* one side and pulsed its flag for up to 30 ns. It costs nothing once charged.
* One finger of XMpd, 2 uA
XMk_src nk pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk_rst nk enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MIM, since a MOS cap loses most of its value below threshold, where nk spends the wait;
* 0.45 pF
XCk nk vss sky130_fd_pr__cap_mim_m3_1 W=15 L=15
* Long channel: nk rises slowly through its threshold, so this bounds the crowbar current
XMk_ip mask nk vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMk_in mask nk vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUTS
* Least-size inverters square the 2 uA stages' edges. The NOR holds each output low while
* en is low or the mask is high.
* o2l is high for vc_low
XMl7p o3l o2l vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMl7n o3l o2l vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl8p1 nl8a o3l vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMl8p2 nl8b enb nl8a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMl8p3 vc_low mask nl8b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMl8n1 vc_low o3l vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl8n2 vc_low enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl8n3 vc_low mask vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* o2h is low for vc_high
XMh7p o3h o2h vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMh7n o3h o2h vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh8p o4h o3h vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMh8n o4h o3h vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh9p1 nh9a o4h vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMh9p2 nh9b enb nh9a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMh9p3 vc_high mask nh9b vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMh9n1 vc_high o4h vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh9n2 vc_high enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh9n3 vc_high mask vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
Cwire_vhi vhi vss 3f
Cwire_vlo vlo vss 3f
Cwire_nb nb vss 5f
Cwire_pb pb vss 3f
Cwire_o2h o2h vss 1f
Cwire_o2l o2l vss 1f
Cwire_mask mask vss 3f
.ends vc_window
