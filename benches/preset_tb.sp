gain presets: levels, output resistance and a preset step onto the loop filter

* SUPPLIES
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Xtie 0 0 vdl vdl hi lo sky130_fd_sc_hd__conb_1

* CONTROLS
* Through kit buffers, as from the logic's flops. DC values for the operating points; the
* transient raises en at 10 ns and steps preset_sel 0, 1, 2, 0 at the count windows' pace
* (10 settling and 160 counting cycles, and one to register the count).
Ven en_src 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
Xen en_src 0 0 vdl vdl en sky130_fd_sc_hd__buf_1
Vsel0 sel0_src 0 dc 0 pwl(0 0 1u 0 1.0001u {vdd} 2.71u {vdd} 2.7101u 0)
Vsel1 sel1_src 0 dc 0 pwl(0 0 2.71u 0 2.7101u {vdd} 4.42u {vdd} 4.4201u 0)
Xsel0 sel0_src 0 0 vdl vdl preset_sel0 sky130_fd_sc_hd__buf_1
Xsel1 sel1_src 0 0 vdl vdl preset_sel1 sky130_fd_sc_hd__buf_1
Vpre pre_src 0 dc {vdd}
Xpre pre_src 0 0 vdl vdl preset sky130_fd_sc_hd__buf_1

* BIAS
Xbias vdd 0 en preset_sel1 preset_sel0 vpre ib_vco ib_cp ib_buf_i ib_buf_q ib_tap_i ib_tap_q
+ ib_seq ib_div ib_c2c ib_dummy bias

* RECEIVER DIODES
* As in each receiver; the pump takes ib_cp and a second pump ib_dummy.
XMl_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_buf_i ib_buf_i ib_buf_i 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_buf_q ib_buf_q ib_buf_q 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_tap_i ib_tap_i ib_tap_i 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_tap_q ib_tap_q ib_tap_q 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_seq ib_seq ib_seq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUMP AND FILTER
* The pump is off (en low) and presets the loop filter, with the varactors' 1.5 pF on vctrl.
Xcp vdd 0 lo hi lo hi lo preset vpre lo hi out ib_cp cp
Xlf out vctrl 0 loop_filter
Cvar_load vctrl 0 1.5p
Itest out 0 dc 0
.ic v(out)=0.85 v(vctrl)=0.85 v(xlf.n1)=0.85

* OFF LEAKAGE
* A second pump, off with its preset open, holds out at the lock window's ends from vhold.
Xcpo vdd 0 lo hi lo hi lo lo vpre lo hi outo ib_dummy cp
Vhold outo 0 dc 0.4

* WIRE LOADS
Cwire_vpre vpre 0 20f
Cwire_out out 0 5f
Cwire_vctrl vctrl 0 10f

.control
set num_threads=1
set width=200
op
let vddv = v(vdd)
set vdd_s = "$&vddv"

* LEVELS AND OUTPUT RESISTANCE
* The resistance is read at the pump's out, through both switches, from 20 uA sunk and sourced.
foreach sel 0 1 2
  if $sel eq 1
    alter Vsel0 dc = $vdd_s
  end
  if $sel eq 2
    alter Vsel0 dc = 0
    alter Vsel1 dc = $vdd_s
  end
  alter Itest dc = 0
  op
  let level = v(out)
  set level_$sel = "$&level"
  alter Itest dc = 20u
  op
  let vsink = v(out)
  set vsink = "$&vsink"
  alter Itest dc = -20u
  op
  let rout = (v(out) - $vsink)/40u
  set rout_$sel = "$&rout"
end
alter Itest dc = 0
alter Vsel1 dc = 0
let preset_mid_v = $level_0
let preset_low_v = $level_1
let preset_high_v = $level_2
let preset_low_frac = preset_low_v / $vdd_s
let preset_high_frac = preset_high_v / $vdd_s
let preset_span_frac = (preset_high_v - preset_low_v) / $vdd_s
let preset_mid_rout_ohm = $rout_0
let preset_low_rout_ohm = $rout_1
let preset_high_rout_ohm = $rout_2
echo "preset_mid_v = $&preset_mid_v"
echo "preset_low_v = $&preset_low_v"
echo "preset_high_v = $&preset_high_v"
echo "preset_low_frac = $&preset_low_frac"
echo "preset_high_frac = $&preset_high_frac"
echo "preset_span_frac = $&preset_span_frac"
echo "preset_mid_rout_ohm = $&preset_mid_rout_ohm"
echo "preset_low_rout_ohm = $&preset_low_rout_ohm"
echo "preset_high_rout_ohm = $&preset_high_rout_ohm"

* Off pump's out current at 0.4 and 1.3 V, vpre at vmid
dc Vhold 0.4 1.3 0.9
let ileak = abs(i(vhold))*1e9
let preset_off_leak_na = vecmax(ileak)
echo "preset_off_leak_na = $&preset_off_leak_na"
destroy all

* PRESET STEPS
* Each count window is read as the mean of vctrl from 10 cycles after the step to the end of
* its 160 cycles, against the operating point's level.
tran 1n 5u 0 2n uic
meas tran mean_low avg v(vctrl) from=1.1u to=2.7u
meas tran mean_high avg v(vctrl) from=2.81u to=4.41u
meas tran c1_close find v(xlf.n1) at=4.52u
meas tran vctrl_close find v(vctrl) at=4.52u
let preset_low_err_mv = (mean_low - $level_1)*1e3
let preset_high_err_mv = (mean_high - $level_2)*1e3
let preset_span_err_pct = ((mean_high - mean_low)/($level_2 - $level_1) - 1)*100
let c1_close_off_mv = (c1_close - $level_0)*1e3
let vctrl_close_off_mv = (vctrl_close - $level_0)*1e3
echo "preset_low_err_mv = $&preset_low_err_mv"
echo "preset_high_err_mv = $&preset_high_err_mv"
echo "preset_span_err_pct = $&preset_span_err_pct"
echo "c1_close_off_mv = $&c1_close_off_mv"
echo "vctrl_close_off_mv = $&vctrl_close_off_mv"
* Time from each step until vctrl stays within 5 mV of its level
let late = (abs(v(vctrl) - $level_1) gt 5m) * (time gt 1u) * (time lt 2.71u) * time
let preset_low_settle_ns = (vecmax(late) - 1u)*1e9
let late = (abs(v(vctrl) - $level_2) gt 5m) * (time gt 2.71u) * (time lt 4.42u) * time
let preset_high_settle_ns = (vecmax(late) - 2.71u)*1e9
echo "preset_low_settle_ns = $&preset_low_settle_ns"
echo "preset_high_settle_ns = $&preset_high_settle_ns"
wrdata preset_steps.txt v(vctrl) v(vpre) v(xlf.n1) v(xbias.vlo_out) v(xbias.vhi_out)
rusage time
.endc

.end
