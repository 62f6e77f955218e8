* bias: output currents, vmid at preset_sel 0, power and start-up

* SUPPLIES
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}

* ENABLE
* DC value high for the operating point; the transient starts with en low and raises it at 10 ns.
Ven enin 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
Xen enin 0 0 vdl vdl en sky130_fd_sc_hd__buf_1

* BIAS
Xbias vdd 0 en 0 0 vpre ib_vco ib_cp ib_buf_i ib_buf_q ib_tap_i ib_tap_q ib_seq ib_div ib_c2c ib_dummy bias

* RECEIVER DIODES
* As in each receiver: cp at L 1, W 5.6; the CML blocks and the oscillator at L 0.5, W 2
Vm_vco ib_vco d_vco 0
XMl_vco d_vco d_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_cp ib_cp d_cp 0
XMl_cp d_cp d_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
Vm_buf_i ib_buf_i d_buf_i 0
XMl_buf_i d_buf_i d_buf_i 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_buf_q ib_buf_q d_buf_q 0
XMl_buf_q d_buf_q d_buf_q 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_tap_i ib_tap_i d_tap_i 0
XMl_tap_i d_tap_i d_tap_i 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_tap_q ib_tap_q d_tap_q 0
XMl_tap_q d_tap_q d_tap_q 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_seq ib_seq d_seq 0
XMl_seq d_seq d_seq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_div ib_div d_div 0
XMl_div d_div d_div 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_c2c ib_c2c d_c2c 0
XMl_c2c d_c2c d_c2c 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_dummy ib_dummy d_dummy 0
XMl_dummy d_dummy d_dummy 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRESET SWITCH AND LOOP FILTER
* Closed 320 ns after en, as the sequencer does after its bias wait. Standard-threshold
* devices barely conduct at mid-rail at slow and -40 C, so the switch uses lvt devices.
Vpre pre 0 dc {vdd} pwl(0 0 330n 0 330.1n {vdd})
Vpreb preb 0 dc 0 pwl(0 {vdd} 330n {vdd} 330.1n 0)
XMsw_n vpre pre lf_in 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsw_p vpre preb lf_in vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
R1 lf_in c1 12k
C1 c1 0 120p
C2 lf_in 0 2p
R3 lf_in vctrl 2k
C3 vctrl 0 2p
Rleak lf_in 0 1g
Itest vpre 0 dc 0
.ic v(c1)=0 v(lf_in)=0 v(vctrl)=0

.control
set width=200

* OPERATING POINT
op
foreach out vco cp buf_i buf_q tap_i tap_q seq div c2c dummy
  let iout = i(vm_$out)*1e6
  echo "ib_{$out}_ua = $&iout"
end
* Spread over the eight beta-multiplier outputs, max and min taken one output at a time; div
* and dummy carry the CTAT share and are printed above.
let imax = i(vm_vco)*1e6
let imin = imax
let isum = 0
foreach out vco cp buf_i buf_q tap_i tap_q seq c2c
  let iout = i(vm_$out)*1e6
  let isum = isum + iout
  if iout gt imax
    let imax = iout
  end
  if iout lt imin
    let imin = iout
  end
end
let ib_spread_pct = (imax - imin)/(isum/8)*100
echo "ib_spread_pct = $&ib_spread_pct"
let vmid_v = v(vpre)
let power_uw = -i(vdd)*v(vdd)*1e6
echo "vmid_v = $&vmid_v"
echo "power_uw = $&power_uw"

* OUTPUT IMPEDANCE OF VMID
* 20 uA sunk and then sourced at vpre, through the vmid select switch
alter Itest dc = 20u
op
let vsink = v(vpre)
set vsink = "$&vsink"
alter Itest dc = -20u
op
let vsource = v(vpre)
let vmid_rout_ohm = (vsource - $vsink)/40u
echo "vmid_rout_ohm = $&vmid_rout_ohm"
alter Itest dc = 0

* DISABLED
alter Ven dc = 0
op
let ib_off_na = 0
foreach out vco cp buf_i buf_q tap_i tap_q seq div c2c dummy
  let ib_off_na = ib_off_na + i(vm_$out)*1e9
end
let power_off_uw = -i(vdd)*v(vdd)*1e6
echo "ib_off_na = $&ib_off_na"
echo "power_off_uw = $&power_off_uw"

* START-UP AND PRESET
* Start-up is read from the diodes' channel currents: i(vm_...) also carries the
* junction capacitors' current, which rings by 10% under trap after the en edge.
save all
foreach out vco cp buf_i buf_q tap_i tap_q seq div c2c dummy
  save @m.xml_{$out}.msky130_fd_pr__nfet_01v8[id]
end
tran 0.5n 12u 0 1n
let t_en = 10.05n
let t_pre = 330.05n
let settle = 0
foreach out vco cp buf_i buf_q tap_i tap_q seq div c2c dummy
  let current = @m.xml_{$out}.msky130_fd_pr__nfet_01v8[id]
  let final = current[length(current) - 1]
  let late = (abs(current - final) gt 0.02*abs(final)) * time
  let last = vecmax(late)
  * An output that never started counts as never settled.
  if final lt 10u
    let last = time[length(time) - 1]
  end
  if last gt settle
    let settle = last
  end
end
let bias_start_ns = (settle - t_en)*1e9
echo "bias_start_ns = $&bias_start_ns"

* The window stops 5 ns short of the preset edge, whose gate charge kicks vmid.
meas tran vmid_preset find v(vpre) at=325n
let late = (abs(v(vpre) - vmid_preset) gt 5m) * (time lt 325n) * time
let vmid_start_ns = (vecmax(late) - t_en)*1e9
echo "vmid_start_ns = $&vmid_start_ns"

let vfinal = v(vpre)[length(time) - 1]
let late = (abs(v(vctrl) - vfinal) gt 5m) * time
let vctrl_settle_ns = (vecmax(late) - t_pre)*1e9
let late = (abs(v(c1) - vfinal) gt 0.01*vfinal) * time
let c1_settle_ns = (vecmax(late) - t_pre)*1e9
meas tran vctrl_at_1us find v(vctrl) at=1.33u
let vctrl_err_1us_mv = (vfinal - vctrl_at_1us)*1e3
echo "vctrl_settle_ns = $&vctrl_settle_ns"
echo "c1_settle_ns = $&c1_settle_ns"
echo "vctrl_err_1us_mv = $&vctrl_err_1us_mv"
rusage time
.endc

.end
