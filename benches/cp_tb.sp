cp currents, mismatch, compliance, preset and power

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
vmid vmid 0 0.85
iibu vdd ibu 20u
iibd vdd ibd 20u
iibi vddi ibi 20u

* CONTROLS
* Static levels through 1 kOhm stand in for the PFD and the register outputs.
vhi hi0 0 {vdd}
rhi hi0 hi 1k
rlo 0 lo 1k
vc1 c1i 0 0
vc0 c0i 0 {vdd}
rc1 c1i code1 1k
rc0 c0i code0 1k

* PUMPS
* One pump holds up on, one holds dn on, one idles for the supply figure.
* vout sets out; eout2 copies it, so one sweep reads both currents.
vout outu 0 dc 0.85 pwl(0 0.85 1 0.85)
eout2 outd 0 outu 0 1
xcpu vdd 0 hi lo lo hi hi lo vmid code1 code0 outu ibu cp
xcpd vdd 0 lo hi hi lo hi lo vmid code1 code0 outd ibd cp
xcpi vddi 0 lo hi lo hi hi lo vmid code1 code0 outi ibi cp
vouti outi 0 0.85

* PRESET
* A fourth pump, off and presetting a loop filter with the varactors' 1.5 pF on vctrl
vpre prei 0 pwl(0 0 10n 0 10.1n {vdd})
rpre prei ppre 1k
iibp vdd ibp 20u
xcpp vdd 0 lo hi lo hi lo ppre vmid lo hi pout ibp cp
xlf pout vctrl 0 loop_filter
Cvar_load vctrl 0 1.5p
.ic v(pout)=0.4 v(vctrl)=0.4 v(xlf.n1)=0.4

* ENABLE AND OFF
* A fifth pump holds up on into 0.85 V and is enabled at 20 ns. A sixth has no ib, as with the
* bias block off, and must draw nothing.
vene ene0 0 pwl(0 0 20n 0 20.1n {vdd})
rene ene0 ene 1k
iibe vdd ibe 20u
* The current is read across 1 kOhm, since a source's branch current rings under trap.
xcpe vdd 0 hi lo lo hi ene lo vmid lo hi oute ibe cp
rsense oute sense 1k
voute sense 0 0.85
vddo vddo 0 {vdd}
xcpo vddo 0 lo hi lo hi hi lo vmid lo hi outo ibo cp
vouto outo 0 0.85

.control
set num_threads=1

* idle supply at code 01, ib included
op
let vddv = v(vdd)
set vddv = "$&vddv"
let cp_power_uw = (-i(vddi) + 20e-6) * v(vddi) * 1e6
echo "cp_power_uw = $&cp_power_uw"
let cp_off_uw = -i(vddo) * v(vddo) * 1e6
echo "cp_off_uw = $&cp_off_uw"
set worst = "0"

* currents per code at 0.4, 0.85 and 1.3 V; up sources into out, dn sinks
alter vc1 dc = 0
alter vc0 dc = 0
dc vout 0.4 1.3 0.45
let iu = i(vout) * 1e6
let id = -i(eout2) * 1e6
let mis = 200 * (iu - id) / (iu + id)
let cp_iup_ua_c0_0p4 = iu[0]
echo "cp_iup_ua_c0_0p4 = $&cp_iup_ua_c0_0p4"
let cp_iup_ua_c0_0p85 = iu[1]
echo "cp_iup_ua_c0_0p85 = $&cp_iup_ua_c0_0p85"
let cp_iup_ua_c0_1p3 = iu[2]
echo "cp_iup_ua_c0_1p3 = $&cp_iup_ua_c0_1p3"
let cp_idn_ua_c0_0p4 = id[0]
echo "cp_idn_ua_c0_0p4 = $&cp_idn_ua_c0_0p4"
let cp_idn_ua_c0_0p85 = id[1]
echo "cp_idn_ua_c0_0p85 = $&cp_idn_ua_c0_0p85"
let cp_idn_ua_c0_1p3 = id[2]
echo "cp_idn_ua_c0_1p3 = $&cp_idn_ua_c0_1p3"
let cp_mismatch_pct_c0_0p4 = mis[0]
echo "cp_mismatch_pct_c0_0p4 = $&cp_mismatch_pct_c0_0p4"
let cp_mismatch_pct_c0_0p85 = mis[1]
echo "cp_mismatch_pct_c0_0p85 = $&cp_mismatch_pct_c0_0p85"
let cp_mismatch_pct_c0_1p3 = mis[2]
echo "cp_mismatch_pct_c0_1p3 = $&cp_mismatch_pct_c0_1p3"
let wst = $worst
let k = 0
while k < 3
  if abs(mis[k]) > abs(wst)
    let wst = mis[k]
  end
  let k = k + 1
end
set worst = "$&wst"

alter vc1 dc = 0
alter vc0 dc = $vddv
dc vout 0.4 1.3 0.45
let iu = i(vout) * 1e6
let id = -i(eout2) * 1e6
let mis = 200 * (iu - id) / (iu + id)
let cp_iup_ua_c1_0p4 = iu[0]
echo "cp_iup_ua_c1_0p4 = $&cp_iup_ua_c1_0p4"
let cp_iup_ua_c1_0p85 = iu[1]
echo "cp_iup_ua_c1_0p85 = $&cp_iup_ua_c1_0p85"
let cp_iup_ua_c1_1p3 = iu[2]
echo "cp_iup_ua_c1_1p3 = $&cp_iup_ua_c1_1p3"
let cp_idn_ua_c1_0p4 = id[0]
echo "cp_idn_ua_c1_0p4 = $&cp_idn_ua_c1_0p4"
let cp_idn_ua_c1_0p85 = id[1]
echo "cp_idn_ua_c1_0p85 = $&cp_idn_ua_c1_0p85"
let cp_idn_ua_c1_1p3 = id[2]
echo "cp_idn_ua_c1_1p3 = $&cp_idn_ua_c1_1p3"
let cp_mismatch_pct_c1_0p4 = mis[0]
echo "cp_mismatch_pct_c1_0p4 = $&cp_mismatch_pct_c1_0p4"
let cp_mismatch_pct_c1_0p85 = mis[1]
echo "cp_mismatch_pct_c1_0p85 = $&cp_mismatch_pct_c1_0p85"
let cp_mismatch_pct_c1_1p3 = mis[2]
echo "cp_mismatch_pct_c1_1p3 = $&cp_mismatch_pct_c1_1p3"
let wst = $worst
let k = 0
while k < 3
  if abs(mis[k]) > abs(wst)
    let wst = mis[k]
  end
  let k = k + 1
end
set worst = "$&wst"

alter vc1 dc = $vddv
alter vc0 dc = 0
dc vout 0.4 1.3 0.45
let iu = i(vout) * 1e6
let id = -i(eout2) * 1e6
let mis = 200 * (iu - id) / (iu + id)
let cp_iup_ua_c2_0p4 = iu[0]
echo "cp_iup_ua_c2_0p4 = $&cp_iup_ua_c2_0p4"
let cp_iup_ua_c2_0p85 = iu[1]
echo "cp_iup_ua_c2_0p85 = $&cp_iup_ua_c2_0p85"
let cp_iup_ua_c2_1p3 = iu[2]
echo "cp_iup_ua_c2_1p3 = $&cp_iup_ua_c2_1p3"
let cp_idn_ua_c2_0p4 = id[0]
echo "cp_idn_ua_c2_0p4 = $&cp_idn_ua_c2_0p4"
let cp_idn_ua_c2_0p85 = id[1]
echo "cp_idn_ua_c2_0p85 = $&cp_idn_ua_c2_0p85"
let cp_idn_ua_c2_1p3 = id[2]
echo "cp_idn_ua_c2_1p3 = $&cp_idn_ua_c2_1p3"
let cp_mismatch_pct_c2_0p4 = mis[0]
echo "cp_mismatch_pct_c2_0p4 = $&cp_mismatch_pct_c2_0p4"
let cp_mismatch_pct_c2_0p85 = mis[1]
echo "cp_mismatch_pct_c2_0p85 = $&cp_mismatch_pct_c2_0p85"
let cp_mismatch_pct_c2_1p3 = mis[2]
echo "cp_mismatch_pct_c2_1p3 = $&cp_mismatch_pct_c2_1p3"
let wst = $worst
let k = 0
while k < 3
  if abs(mis[k]) > abs(wst)
    let wst = mis[k]
  end
  let k = k + 1
end
set worst = "$&wst"

alter vc1 dc = $vddv
alter vc0 dc = $vddv
dc vout 0.4 1.3 0.45
let iu = i(vout) * 1e6
let id = -i(eout2) * 1e6
let mis = 200 * (iu - id) / (iu + id)
let cp_iup_ua_c3_0p4 = iu[0]
echo "cp_iup_ua_c3_0p4 = $&cp_iup_ua_c3_0p4"
let cp_iup_ua_c3_0p85 = iu[1]
echo "cp_iup_ua_c3_0p85 = $&cp_iup_ua_c3_0p85"
let cp_iup_ua_c3_1p3 = iu[2]
echo "cp_iup_ua_c3_1p3 = $&cp_iup_ua_c3_1p3"
let cp_idn_ua_c3_0p4 = id[0]
echo "cp_idn_ua_c3_0p4 = $&cp_idn_ua_c3_0p4"
let cp_idn_ua_c3_0p85 = id[1]
echo "cp_idn_ua_c3_0p85 = $&cp_idn_ua_c3_0p85"
let cp_idn_ua_c3_1p3 = id[2]
echo "cp_idn_ua_c3_1p3 = $&cp_idn_ua_c3_1p3"
let cp_mismatch_pct_c3_0p4 = mis[0]
echo "cp_mismatch_pct_c3_0p4 = $&cp_mismatch_pct_c3_0p4"
let cp_mismatch_pct_c3_0p85 = mis[1]
echo "cp_mismatch_pct_c3_0p85 = $&cp_mismatch_pct_c3_0p85"
let cp_mismatch_pct_c3_1p3 = mis[2]
echo "cp_mismatch_pct_c3_1p3 = $&cp_mismatch_pct_c3_1p3"
let wst = $worst
let k = 0
while k < 3
  if abs(mis[k]) > abs(wst)
    let wst = mis[k]
  end
  let k = k + 1
end
set worst = "$&wst"
echo "cp_mismatch_pct_worst = $worst"

* compliance at code 01: widest range around 0.85 V where both currents hold within 5%
* A ramp of out at 0.1 V/us stands in for a DC sweep. With the HSPICE compatibility that
* sign-off sets, every point of the sweep needed gmin stepping, 7 s a point; the ramp moves
* well under 0.1 uA through out's capacitance. Samples every 0.1 us are 0.01 V apart.
alter vc1 dc = 0
alter vc0 dc = $vddv
alter @vout[pwl] = [ 0 0.1 0.2u 0.1 16.2u 1.7 ]
tran 0.1u 16.2u
linearize v(outu) i(vout) i(eout2)
let vaxis = v(outu)[2,162]
let iu = i(vout)[2,162]
let id = i(eout2)[2,162]
let du = abs(iu / iu[75] - 1)
let dd = abs(id / id[75] - 1)
let dev = du
let m = 0
while m < length(du)
  if dd[m] > du[m]
    let dev[m] = dd[m]
  end
  let m = m + 1
end

* known answer first: |v - 0.85| / 10 reaches 5% at 0.35 and 1.35 V
let kdev = abs(vaxis - 0.85) / 10
let klo = vaxis[0]
let m = 75
while m > 0
  if kdev[m - 1] > 0.0500001
    let klo = vaxis[m]
    break
  end
  let m = m - 1
end
let khi = vaxis[length(vaxis) - 1]
let m = 75
while m < length(kdev) - 1
  if kdev[m + 1] > 0.0500001
    let khi = vaxis[m]
    break
  end
  let m = m + 1
end
echo "known_compliance_lo_v = $&klo"
echo "known_compliance_hi_v = $&khi"

let clo = vaxis[0]
let m = 75
while m > 0
  if dev[m - 1] > 0.05
    let clo = vaxis[m]
    break
  end
  let m = m - 1
end
let chi = vaxis[length(vaxis) - 1]
let m = 75
while m < length(dev) - 1
  if dev[m + 1] > 0.05
    let chi = vaxis[m]
    break
  end
  let m = m + 1
end
echo "cp_compliance_lo_v = $&clo"
echo "cp_compliance_hi_v = $&chi"

* preset from 0.4 V: out within 5 mV of vmid, then C1's node within 5 mV; enable
alter @vout[pwl] = [ 0 0.85 1 0.85 ]
tran 1n 12u
let eo = abs(v(pout) - v(vmid))
let e1 = abs(v(xlf.n1) - v(vmid))
meas tran tout when eo=5m fall=last
meas tran tc1 when e1=5m fall=last
let cp_preset_out_ns = (tout - 10e-9) * 1e9
let cp_preset_c1_us = (tc1 - 10e-9) * 1e6
echo "cp_preset_out_ns = $&cp_preset_out_ns"
echo "cp_preset_c1_us = $&cp_preset_c1_us"

* enable: the up current within 1% of its final value
let ie = v(oute) - v(sense)
let ee = abs(ie / ie[length(ie) - 1] - 1)
meas tran ten when ee=0.01 fall=last
let cp_enable_ns = (ten - 20e-9) * 1e9
echo "cp_enable_ns = $&cp_enable_ns"
rusage time
.endc
.end
