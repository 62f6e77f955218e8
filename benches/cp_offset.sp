cp and pfd aligned-edge charge with the output held

* SUPPLIES
vdd vdd 0 {vdd}
vmid vmid 0 0.85

* CLOCKS
* ref as the loop has it: 100 ps edges through 50 Ohm, crossing mid-rail at 2.5 ns + k x 10 ns.
* fdiv from a source with 100 ps edges through 200 Ohm and the MMD's inv_1, inv_2, as in the
* settle bench. tdf is set by the calibration run so that fdiv crosses with ref at the PFD.
.param tdf = 2.3n
vref refs 0 pulse(0 {vdd} 2.45n 100p 100p 4.9n 10n)
vfdal fdal 0 pulse(0 {vdd} {tdf} 100p 100p 4.9n 10n)
vfdlt fdlt 0 pulse(0 {vdd} {tdf + 20p} 100p 100p 4.9n 10n)
vfdel fdel 0 pulse(0 {vdd} {tdf - 20p} 100p 100p 4.9n 10n)

* CHAINS
* One PFD and pump a case, with its own input chains: a at 0.4 V, b at 0.85 V, c at 1.3 V,
* aligned; d at 0.85 V with fdiv 20 ps late, e with fdiv 20 ps early.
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

iiba vdd iba 20u
iibb vdd ibb 20u
iibc vdd ibc 20u
iibd vdd ibd 20u
iibe vdd ibe 20u
xa vdd 0 vmid refs fdal outa iba cpo_chain
xb vdd 0 vmid refs fdal outb ibb cpo_chain
xc vdd 0 vmid refs fdal outc ibc cpo_chain
xd vdd 0 vmid refs fdlt outd ibd cpo_chain
xe vdd 0 vmid refs fdel oute ibe cpo_chain
vha outa 0 0.4
vhb outb 0 0.85
vhc outc 0 1.3
vhd outd 0 0.85
vhe oute 0 0.85

* PUMP CURRENTS
* Two more pumps hold up or dn on at 0.85 V: Icp, the slope's own answer. Each pump and chain has
* its own tie cell, as in the loop.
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

.options trtol=1

.control
set num_threads=1
* cycles skipped, then averaged; the charge settles to 0.02 fC in two
set nskip = 2
set navg = 2

* CALIBRATION
* One edge; fdiv's source moves by the skew read at the PFD's pins.
tran 10p 5n 0 200p
let vh = v(vdd)[0] / 2
set vh = "$&vh"
meas tran tsrc when v(fdal)=$vh rise=1
meas tran tra when v(xb.ref)=$vh rise=1
meas tran tfa when v(xb.fdiv)=$vh rise=1
let tdf_new = tsrc - 50p - (tfa - tra)
let cal_ps = (tfa - tra) * 1e12
echo "offset_cal_skew_ps = $&cal_ps"
alterparam tdf = $&tdf_new
reset

* CHARGE
let tend = ($nskip + $navg) * 10n
let t0 = $nskip * 10n
let tmid = ($nskip + $navg / 2) * 10n
set tend = "$&tend"
set t0 = "$&t0"
set tmid = "$&tmid"
tran 10p $tend 0 200p
let icp = (i(vhu)[0] - i(vhn)[0]) / 2
set icp = "$&icp"
let icp_ua = icp * 1e6
echo "offset_icp_ua = $&icp_ua"
meas tran qa integ i(vha) from=$t0 to=$tend
meas tran qb integ i(vhb) from=$t0 to=$tend
meas tran qc integ i(vhc) from=$t0 to=$tend
meas tran qd integ i(vhd) from=$t0 to=$tend
meas tran qe integ i(vhe) from=$t0 to=$tend
meas tran qk integ i(vhk) from=$t0 to=$tend
meas tran qa1 integ i(vha) from=$t0 to=$tmid
meas tran qa2 integ i(vha) from=$tmid to=$tend
meas tran qb1 integ i(vhb) from=$t0 to=$tmid
meas tran qb2 integ i(vhb) from=$tmid to=$tend
meas tran qc1 integ i(vhc) from=$t0 to=$tmid
meas tran qc2 integ i(vhc) from=$tmid to=$tend
meas tran qbsecond integ i(vhb) from=10n to=20n

* skews at the PFD's pins in the last cycle, fdiv late positive
let nlast = $nskip + $navg
set nlast = "$&nlast"
meas tran rb when v(xb.ref)=$vh rise=$nlast
meas tran fb when v(xb.fdiv)=$vh rise=$nlast
meas tran rd when v(xd.ref)=$vh rise=$nlast
meas tran fd when v(xd.fdiv)=$vh rise=$nlast
meas tran re when v(xe.ref)=$vh rise=$nlast
meas tran fe when v(xe.fdiv)=$vh rise=$nlast
let skew_b_ps = (fb - rb) * 1e12
let skew_d_ps = (fd - rd) * 1e12
let skew_e_ps = (fe - re) * 1e12
echo "offset_skew_ps = $&skew_b_ps"
echo "offset_skew_late_ps = $&skew_d_ps"
echo "offset_skew_early_ps = $&skew_e_ps"

* charge a cycle, positive into out (up)
let offset_known_fc = qk / $navg * 1e15
let offset_fc_0p4 = qa / $navg * 1e15
let offset_fc_0p85 = qb / $navg * 1e15
let offset_fc_1p3 = qc / $navg * 1e15
let late_fc = qd / $navg * 1e15
let early_fc = qe / $navg * 1e15
let offset_slope_fc_ps = (late_fc - early_fc) / (skew_d_ps - skew_e_ps)
let offset_slope_ratio = offset_slope_fc_ps / ($icp * 1e3)
let halves_a = (qa2 - qa1) / ($navg / 2) * 1e15
let halves_b = (qb2 - qb1) / ($navg / 2) * 1e15
let halves_c = (qc2 - qc1) / ($navg / 2) * 1e15
let second200 = qbsecond * 1e15
set second200 = "$&second200"
echo "offset_known_fc = $&offset_known_fc"
echo "offset_fc_0p4 = $&offset_fc_0p4"
echo "offset_fc_0p85 = $&offset_fc_0p85"
echo "offset_fc_1p3 = $&offset_fc_1p3"
echo "offset_late_fc = $&late_fc"
echo "offset_early_fc = $&early_fc"
echo "offset_slope_fc_ps = $&offset_slope_fc_ps"
echo "offset_slope_ratio = $&offset_slope_ratio"
echo "offset_halves_fc_0p4 = $&halves_a"
echo "offset_halves_fc_0p85 = $&halves_b"
echo "offset_halves_fc_1p3 = $&halves_c"

* STEP CHECK
* The second cycle at 0.85 V again with a 20 ps limit. The first, from the operating point, is not
* compared: at slow it read 0.02 fC at 200 ps against 1.05 fC at 20 ps.
tran 10p 20n 0 20p
meas tran qbstep integ i(vhb) from=10n to=20n
let second20 = qbstep * 1e15
let offset_step_check_fc = second20 - $second200
echo "offset_second_cycle_fc = $second200"
echo "offset_step_check_fc = $&offset_step_check_fc"
.endc
.end
