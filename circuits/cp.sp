.subckt cp vdd vss up upb dn dnb en preset vpre code1 code0 out ib

* CONTROL INVERTERS
xienb en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xiprb preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1
xic0b code0 vss vss vdd vdd code0b sky130_fd_sc_hd__inv_1
xic1b code1 vss vss vdd vdd code1b sky130_fd_sc_hd__inv_1

* BIAS INPUT
* ib is 20 uA; gmid_nfet_01v8 L=1.00 Vgs=0.75 gives 3.56 uA/um, so W=5.6
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
* ib present: ibdead low. With the bias block off, the weak pull-up wins and every branch shuts.
xmdet ibdead ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3.6 uA at ib's 0.75 V, nothing below 0.3 V
xmdetp ibdead vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 uA pull-up
xiok ibdead vss vss vdd vdd ibok sky130_fd_sc_hd__inv_1
xmibp pbo ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ half of ib
* gmid_pfet_01v8_lvt L=1.00 Vgs=0.55 gives 0.52 uA/um, so W=19 for 10 uA and tails with 0.14 V Vdsat
xmpbo pbo pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=19 nf=2 ad=2.755 as=5.51 pd=19.58 ps=39.16
xmpbk pbo ibok vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tails off without ib

* REFERENCE CURRENT
* Half of vdd across three R1-sized resistors gives 25 uA = vdd/(2 x 3 R1), so Icp R1 is a fixed share of vdd.
xmdivk dtop ibdead vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 3 mV drop at 9 uA, 0.2% of vset
xrdt dtop vset vss sky130_fd_pr__res_high_po w=0.35 l=99.3 $ 100 kOhm, 9 uA; only the ratio counts
xrdb vset vss vss sky130_fd_pr__res_high_po w=0.35 l=99.3 $ 100 kOhm
xrr1 vr vra vss sky130_fd_pr__res_high_po w=1.41 l=50.82 $ 12 kOhm, the loop filter's R1
xrr2 vra vrb vss sky130_fd_pr__res_high_po w=1.41 l=50.82 $ 12 kOhm
xrr3 vrb vss vss sky130_fd_pr__res_high_po w=1.41 l=50.82 $ 12 kOhm
* same unit as the pump's sources, at their mid-range Vsd of 0.9 V
xmref vr pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=90 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32

* REFERENCE AMPLIFIER
* NMOS pair at 0.9 V in, output at pbias; vr on the diode side is the non-inverting input
xmit ita ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 10 uA tail, half of ib
xmia ia vr ita vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA at 1.25 uA/um: gmid_nfet_01v8 L=1.00 between Vgs=0.65 and 0.70, gm/ID 15
xmib2 pbias vset ita vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmia
xmila ia ia vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA/um: gmid_pfet_01v8_lvt L=1.00 near Vgs=0.65, gm/ID 8
xmilb pbias ia vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmila
xmpk pbias ibok vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sources off without ib

* NMOS BIAS
* The diode sets nbias roughly and the replica pair trims it, so the sinks match the sources at out.
xmcopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=90 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32 $ one unit, 25 uA
xmnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=21 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16 $ 1.5 units: xmcopy's unit and half the trim pair's unit
xmnk nbias ibdead vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks off without ib
xcnb vss nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 0.7 pF on nbias against switching kicks

* REPLICA
* one source and one sink, each with a quarter-size switch on, so the drops match code 01
xmrp rps pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=90 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32 $ one unit
xmrps vrep vss rps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the 4-unit main switch
xmrns vrep vdd rns vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the 4-unit main switch
xmrn rns nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ one unit
* dominant pole of the trim loop
xcrep vss vrep sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* REPLICA AMPLIFIER
* The pair's out side feeds nbias: vrep above out means the sink is weak, and nbias rises.
* vrep settles off out by the trim current over the pair's gm. With a fixed 5 uA tail the trim
* grew with the corner's Icp and vrep sat up to 54 mV off out (pump mismatch -1% at slow, 1.3 V).
* The tail is now one unit, so xmnd's share follows Icp and the trim stays small.
xmrt rt pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=90 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32 $ one unit, so the tail scales with Icp as xmcopy does
xmro nbias out rt vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=104 nf=8 ad=15.08 as=18.85 pd=108.32 ps=135.4 $ 12.5 uA at 0.12 uA/um, under gmid_pfet_01v8_lvt L=0.50 Vgs=0.35 (0.19): low Vsg for out up to 1.3 V
xmrr rrd vrep rt vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=104 nf=8 ad=15.08 as=18.85 pd=108.32 ps=135.4 $ as xmro
* xmrr's drain at nbias's level, so both sides see the same drain voltage
xmrrd rrd rrd vss vss sky130_fd_pr__nfet_01v8 L=2 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half a unit, as xmnd's density

* SOURCES
* unit 25 uA: gmid_pfet_01v8_lvt L=1.00 Vgs=0.55 (0.52 uA/um, gm/ID 11, Vdsat 0.14 V) at twice L for output
* resistance, so the source keeps 0.2 V of headroom at out = 1.3 V and vdd = 1.71 V
xmpu0 ps pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=270 nf=18 ad=39.15 as=43.5 pd=275.22 ps=305.8 $ three units, always on
xmpu1 ps pg0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=90 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32 $ one unit, code0
xmpu2 ps pg1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=180 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06 $ two units, code1
* unit 25 uA: gmid_nfet_01v8 L=1.00 Vgs=0.75 (3.56 uA/um, Vdsat 0.16 V) at twice L
xmnu0 ns nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=42 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ three units, always on
xmnu1 ns ng0 vss vss sky130_fd_pr__nfet_01v8 L=2 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ one unit, code0
xmnu2 ns ng1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ two units, code1

* CODE SWITCHES
* code 00 to 11 gives 75, 100, 125, 150 uA
xmpg0n pbias code0 pg0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ code switches are static: minimum size
xmpg0p pbias code0b pg0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg0k pg0 code0 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg1n pbias code1 pg1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg1p pbias code1b pg1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpg1k pg1 code1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmng0n nbias code0 ng0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmng0p nbias code0b ng0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmng0k ng0 code0b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmng1n nbias code1 ng1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmng1p nbias code1b ng1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmng1k ng1 code1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STEERING SWITCHES
* en low holds both currents in dump while the bias keeps running, so the pump delivers its
* current within a few ns of en. Each out switch gate goes through or2 and each dump switch gate
* through and2, and the NMOS gates through one more inverter, so the up and dn pairs turn on the
* same cell edges and the PFD's equal overlaps pass through.
* The NMOS out switch conducts only above ns + 0.5 V, near the top of its gate swing. Behind an
* inv_2, whose rise is slower than its fall, dn delivered about 1 fC a cycle less than up with
* aligned edges. Its inverter is drawn here with a stronger, ratioed rise.
xgpo upb enb vss vss vdd vdd gupo sky130_fd_sc_hd__or2_2
xgpd up en vss vss vdd vdd gupd sky130_fd_sc_hd__and2_2
xgno dnb enb vss vss vdd vdd gdnob sky130_fd_sc_hd__or2_2
xgnd dn en vss vss vdd vdd gdndb sky130_fd_sc_hd__and2_2
xmgnoin gdno gdnob vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ twice inv_2's NMOS
xmgnoip gdno gdnob vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=5.4 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ twice the NMOS: charge at 0.85 V within 0.3 fC, slow to fast
xgndi gdndb vss vss vdd vdd gdnd sky130_fd_sc_hd__inv_2
xmsuo out gupo ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.5 kOhm at out = 1.3 V: 0.08 V of the 0.41 V headroom at 150 uA
xmsud dump gupd ps vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xmsuo
xmsdo out gdno ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 kOhm at out = 0.4 V
xmsdd dump gdnd ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmsdo

* DUMP BUFFER
* A folded cascode with both input pairs, out on the left and dump on the right. dump must follow
* out within a millivolt: an offset moves ps and ns (about 150 fF) between idle and active, which
* costs C times the offset each cycle. Every device pair sees equal drain voltages, so the offset
* left is the idle up/dn difference over the pairs' gm.
* PMOS pair for out below about 1.1 V, into the bottom folding nodes
xmbt bt pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=38 nf=2 ad=5.51 as=11.02 pd=38.58 ps=77.16 $ 20 uA tail, twice the pbo diode
xmba bfa out bt vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 10 uA at 0.125 uA/um: gmid_pfet_01v8_lvt L=1.00 near Vgs=0.45, gm/ID 15
xmbb bfb dump bt vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ as xmba
* NMOS pair for out above about 0.7 V, into the top folding nodes
xmnt nt ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 20 uA tail, a copy of xmib
xmna bta out nt vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA at 1.25 uA/um: gmid_nfet_01v8 L=1.00 near Vgs=0.67, gm/ID 15
xmnb btb dump nt vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xmna
* bottom sources: 20 uA each, the PMOS pair's half and 10 uA for the branch
xmbfa bfa ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ a copy of xmib, Vdsat 0.16 V
xmbfb bfb ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ as xmbfa
xmbca bla bcn bfa vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ 10 to 20 uA at 0.6 to 1.2 uA/um: gmid_nfet_01v8 L=0.50 near Vgs=0.65, gm/gds 145
xmbcb dump bcn bfb vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32 $ as xmbca
* top mirror, cascoded, its input at bla
xmtfa bta bla vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=38 nf=2 ad=5.51 as=11.02 pd=38.58 ps=77.16 $ 10 to 30 uA: gmid_pfet_01v8_lvt L=1.00 Vgs=0.55 gives 20 uA, Vdsat 0.14 V
xmtfb btb bla vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=38 nf=2 ad=5.51 as=11.02 pd=38.58 ps=77.16 $ as xmtfa
xmtca bla bcp bta vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1 uA/um at 20 uA: gmid_pfet_01v8_lvt L=0.50 near Vgs=0.5, gm/gds 27
xmtcb dump bcp btb vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as xmtca
* cascode biases: bcn about 0.9 V, bcp about vdd - 0.7 V
xmbnb bcn pbo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=9.5 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ 5 uA, half of the pbo diode
xmbnd bcn bcn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA/um at twice L, about 10 at L=1.00: gmid_nfet_01v8 Vgs=0.87
xmbpb bcp ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 5 uA, a quarter of xmib
xmbpd bcp bcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2 uA/um at twice L, about 4 at L=1.00: gmid_pfet_01v8_lvt Vgs=0.75

* The steering order leaves dump with one current for 50 to 100 ps at each edge, far faster
* than the buffer; 1 pF holds it within 10 mV of out over an edge.
xcdump vss dump vss vss sky130_fd_pr__pfet_01v8 L=4 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ 0.95 pF in accumulation from 0.4 to 1.3 V

* PRESET
* vpre is the bias block's selected preset, 0.38 to 1.37 V over the corners. Below about 0.7 V
* the NMOS carries it, above about 1 V the PMOS alone, so the PMOS is three times the NMOS.
xmpsn out preset vpre vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ Vgs 1.3 V at the low preset
xmpsp out presetb vpre vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 nf=12 ad=8.7 as=10.15 pd=61.16 ps=71.34 $ lvt, since a standard PMOS barely conducts at 0.85 V and slow; 70.9 uA/um at Vsg 1.3 V (gmid_pfet_01v8_lvt, L 0.35)

* WIRE LOADS
Cwire_out out vss 20f
Cwire_ps ps vss 10f
Cwire_ns ns vss 10f
Cwire_dump dump vss 10f
.ends cp
