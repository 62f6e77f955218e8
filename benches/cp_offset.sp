cp and pfd aligned-edge charge with the output held

* SUPPLIES
vdd vdd 0 {vdd}
vmid vmid 0 0.85

* CLOCKS
* ref as the loop has it: 100 ps edges through 50 Ohm, crossing mid-rail at 2.5 ns + k x 10 ns.
* fdiv from a source with 100 ps edges through 200 Ohm and the MMD's inv_1, inv_2, as in the
* settle bench. The two fdiv sources sit 70 ps apart, so the skews read at the PFD's pins lie
* on either side of zero at every corner (-13 and +57 ps slow, -39 and +31 typical, -56 and
* +14 fast), inside the reset overlap where the charge is linear in the skew.
vref refs 0 pulse(0 {vdd} 2.45n 100p 100p 4.9n 10n)
vfdlo fdlo 0 pulse(0 {vdd} 2.29n 100p 100p 4.9n 10n)
vfdhi fdhi 0 pulse(0 {vdd} 2.36n 100p 100p 4.9n 10n)

* CHAINS
* One PFD and pump a case, each with its own input chain and tie cell, as in the loop:
* a at 0.4 V, b at 0.85 V, c at 1.3 V, each with fdiv early (lo) and late (hi).
.subckt cpo_chain vdd vss vmid refs fds out ib
xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1
rref refs ref 50
rfd fds fdm 200
xfd1 fdm vss vss vdd vdd fdmb sky130_fd_sc_hd__inv_1
xfd2 fdmb vss vss vdd vdd fdiv sky130_fd_sc_hd__inv_2
xpfd vdd vss ref fdiv up upb dn dnb win lo pfd
xwin win vss vss vdd vdd winb sky130_fd_sc_hd__inv_1
xcp vdd vss up upb dn dnb hi lo vmid lo hi out ib cp
Cwire_ref ref vss 10f
Cwire_fdiv fdiv vss 15f
.ends cpo_chain

iibal vdd ibal 20u
iibah vdd ibah 20u
iibbl vdd ibbl 20u
iibbh vdd ibbh 20u
iibcl vdd ibcl 20u
iibch vdd ibch 20u
xal vdd 0 vmid refs fdlo outal ibal cpo_chain
xah vdd 0 vmid refs fdhi outah ibah cpo_chain
xbl vdd 0 vmid refs fdlo outbl ibbl cpo_chain
xbh vdd 0 vmid refs fdhi outbh ibbh cpo_chain
xcl vdd 0 vmid refs fdlo outcl ibcl cpo_chain
xch vdd 0 vmid refs fdhi outch ibch cpo_chain
vhal outal 0 0.4
vhah outah 0 0.4
vhbl outbl 0 0.85
vhbh outbh 0 0.85
vhcl outcl 0 1.3
vhch outch 0 1.3

* PUMP CURRENTS
* Two more pumps hold up or dn on at 0.85 V: Icp, which the charge slope must match.
xtiu 0 0 vdd vdd hiu lou sky130_fd_sc_hd__conb_1
xtin 0 0 vdd vdd hin lon sky130_fd_sc_hd__conb_1
iibu vdd ibu 20u
iibn vdd ibn 20u
xcpu vdd 0 hiu lou lou hiu hiu lou vmid lou hiu outu ibu cp
xcpn vdd 0 lon hin hin lon hin lon vmid lon hin outn ibn cp
vhu outu 0 0.85
vhn outn 0 0.85

* KNOWN CHARGE
* 30 uA for 0.3 ns flat and two 0.1 ns ramps each cycle: +12 fC into a held node.
iknown 0 kn pulse(0 30u 3n 100p 100p 300p 10n)
vhk kn 0 0.85

* STEP CONTROL
* A 10 ps limit reads the charge within 0.1 fC of 2 ps runs at slow. The 200 ps limit read it
* 0.2 to 0.4 fC off, and breakpoints every 10 ps over the edges up to 0.3 fC off at twice the CPU.
.options trtol=1
.control
set num_threads=1
tran 1p 30n 0 10p
let vh = v(vdd)[0] / 2

* PIN SKEWS
* third rising edge, fdiv late positive
meas tran rref when v(xbl.ref)=$&vh rise=3
meas tran rlo when v(xbl.fdiv)=$&vh rise=3
meas tran rhi when v(xbh.fdiv)=$&vh rise=3
let skew_lo = (rlo - rref) * 1e12
let skew_hi = (rhi - rref) * 1e12
echo "offset_skew_lo_ps = $&skew_lo"
echo "offset_skew_hi_ps = $&skew_hi"

* CHARGE A CYCLE
* Positive into out (up). The third cycle is read; the second is kept for the settling check.
meas tran qal integ i(vhal) from=20n to=30n
meas tran qah integ i(vhah) from=20n to=30n
meas tran qbl integ i(vhbl) from=20n to=30n
meas tran qbh integ i(vhbh) from=20n to=30n
meas tran qcl integ i(vhcl) from=20n to=30n
meas tran qch integ i(vhch) from=20n to=30n
meas tran qbl2 integ i(vhbl) from=10n to=20n
meas tran qbh2 integ i(vhbh) from=10n to=20n
meas tran qk integ i(vhk) from=20n to=30n

* ALIGNED EDGES
* Each pair is read at zero skew along the line through its two points.
let span = skew_hi - skew_lo
let offset_fc_0p4 = (qal - skew_lo * (qah - qal) / span) * 1e15
let offset_fc_0p85 = (qbl - skew_lo * (qbh - qbl) / span) * 1e15
let offset_fc_1p3 = (qcl - skew_lo * (qch - qcl) / span) * 1e15
let second_fc = (qbl2 - skew_lo * (qbh2 - qbl2) / span) * 1e15
let offset_settle_fc = offset_fc_0p85 - second_fc
let offset_known_fc = qk * 1e15
let offset_slope_fc_ps = (qbh - qbl) / span * 1e15
let icp_ua = (i(vhu)[length(time) - 1] - i(vhn)[length(time) - 1]) / 2 * 1e6
let offset_slope_ratio = offset_slope_fc_ps * 1e3 / icp_ua
echo "offset_fc_0p4 = $&offset_fc_0p4"
echo "offset_fc_0p85 = $&offset_fc_0p85"
echo "offset_fc_1p3 = $&offset_fc_1p3"
echo "offset_settle_fc = $&offset_settle_fc"
echo "offset_known_fc = $&offset_known_fc"
echo "offset_icp_ua = $&icp_ua"
echo "offset_slope_fc_ps = $&offset_slope_fc_ps"
echo "offset_slope_ratio = $&offset_slope_ratio"
.endc
.end
