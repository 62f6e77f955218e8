vc_window: thresholds, hysteresis, input capacitance, kickback and power

* SUPPLIES
* Vdd feeds the cell alone, Vdl the logic around it, Vbias the stand-in bias output.
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vbias vbias 0 {vdd}
Rh1 vdl vhalf 1meg
Rh2 vhalf 0 1meg

* BIAS OUTPUT
* A copy of the bias block's output: lvt L 1, W 10 at 20 uA, so ib rises to its rail and
* carries nothing when the cell cuts it.
Iref nref 0 20u
XMbref nref nref vbias vbias sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbout ibo nref vbias vbias sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vam_ib ibo ib 0
Cwire_ib ib 0 20f

* ENABLE
* en low to 0.5 us, high to 54 us, low after; high in the operating point.
Ven enin 0 dc {vdd} pwl(0 0 0.5u 0 0.5001u {vdd} 54u {vdd} 54.0001u 0)
Xen enin 0 0 vdl vdl en sky130_fd_sc_hd__buf_1
Cwire_en en 0 10f

* VCTRL
* 0.85 V while en rises, 0.3 V, a ramp to 1.5 V and back at 50 mV/us, then 0.3 and 1.5 V with
* en low. R3 and the 3 pF of C3 and varactors as at the filter's output; the copy carries no
* cell, so vctrl minus vcopy is the cell's kickback and load.
Vs vs 0 dc 0.85 pwl(0 0.85 2u 0.85 3u 0.3 4u 0.3 28u 1.5 29u 1.5 53u 0.3 55u 0.3 56u 1.5 58u 1.5)
R3 vs vrc 2k
C3 vrc 0 3p
Vam vrc vctrl 0
R3c vs vcopy 2k
C3c vcopy 0 3p

* CELL
Xwin vdd 0 en vctrl ib vc_low vc_high vc_window

* SYNCHRONISER LOADS
* The logic's first flop of each line, clock held low, and 10 fF of wire
Xq_low 0 vc_low 0 0 vdl vdl q_low sky130_fd_sc_hd__dfxtp_1
Xq_high 0 vc_high 0 0 vdl vdl q_high sky130_fd_sc_hd__dfxtp_1
Cwire_low vc_low 0 10f
Cwire_high vc_high 0 10f

.control
set num_threads=1
option method=trap

* INPUT CAPACITANCE AND DC CURRENT
* Through the ammeter at the pin, from 1 MHz ac at five vctrl levels; the worst is kept and
* the least must stay positive.
let cin_max = -1e9
let cin_min = 1e9
let idc_max = 0
foreach vin 0.4 0.6 0.85 1.1 1.3
  alter Vs dc = $vin
  alter Vs ac = 1
  op
  let idc = abs(i(Vam)) * 1e12
  if idc gt idc_max
    let idc_max = idc
  end
  ac lin 1 1meg 1meg
  let cin = imag(i(Vam) / v(vctrl)) / (2 * pi * 1e6) * 1e15
  echo "cin at $vin V: $&cin fF"
  if cin gt cin_max
    let cin_max = cin
  end
  if cin lt cin_min
    let cin_min = cin
  end
end
let vc_cin_ff = cin_max
let vc_cin_min_ff = cin_min
let vc_in_dc_pa = idc_max
echo "vc_cin_ff = $&vc_cin_ff"
echo "vc_cin_min_ff = $&vc_cin_min_ff"
echo "vc_in_dc_pa = $&vc_in_dc_pa"
alter Vs dc = 0.85
alter Vs ac = 0

* RAMP
tran 1n 58u 0 5n
let vddv = mean(v(vdd))

* Thresholds: vctrl at each output's crossing of half vdd
meas tran t_low_fall when v(vc_low)=v(vhalf) fall=1 td=4u
meas tran t_high_rise when v(vc_high)=v(vhalf) rise=1 td=4u
meas tran t_high_fall when v(vc_high)=v(vhalf) fall=1 td=29u
meas tran t_low_rise when v(vc_low)=v(vhalf) rise=1 td=29u
meas tran v_low_fall find v(vctrl) at=t_low_fall
meas tran v_high_rise find v(vctrl) at=t_high_rise
meas tran v_high_fall find v(vctrl) at=t_high_fall
meas tran v_low_rise find v(vctrl) at=t_low_rise
let vc_low_fall_v = v_low_fall
let vc_high_rise_v = v_high_rise
let vc_high_fall_v = v_high_fall
let vc_low_rise_v = v_low_rise
* Up-ramp crossing less down-ramp crossing; the comparator's delay reads as hysteresis here
let vc_low_hyst_mv = 1e3 * (vc_low_fall_v - vc_low_rise_v)
let vc_high_hyst_mv = 1e3 * (vc_high_rise_v - vc_high_fall_v)
let vc_low_frac = (vc_low_fall_v + vc_low_rise_v) / 2 / vddv
let vc_high_frac = (vc_high_rise_v + vc_high_fall_v) / 2 / vddv
let vc_window_v = (vc_high_rise_v + vc_high_fall_v - vc_low_fall_v - vc_low_rise_v) / 2
echo "vc_low_fall_v = $&vc_low_fall_v"
echo "vc_low_rise_v = $&vc_low_rise_v"
echo "vc_high_rise_v = $&vc_high_rise_v"
echo "vc_high_fall_v = $&vc_high_fall_v"
echo "vc_low_hyst_mv = $&vc_low_hyst_mv"
echo "vc_high_hyst_mv = $&vc_high_hyst_mv"
echo "vc_low_frac = $&vc_low_frac"
echo "vc_high_frac = $&vc_high_frac"
echo "vc_window_v = $&vc_window_v"

* Edges over the run: vc_low rises at 2.5 us, falls and rises on the ramp and falls with en;
* vc_high rises and falls on the ramp. More means chatter.
let blow = v(vc_low) gt v(vhalf)
let bhigh = v(vc_high) gt v(vhalf)
let n = length(blow)
let dlow = blow[1,n-1] - blow[0,n-2]
let dhigh = bhigh[1,n-1] - bhigh[0,n-2]
let vc_low_edges = mean(abs(dlow)) * length(dlow)
let vc_high_edges = mean(abs(dhigh)) * length(dhigh)
echo "vc_low_edges = $&vc_low_edges"
echo "vc_high_edges = $&vc_high_edges"

* Levels: both low inside the window, each high beyond its side, both low with en low
meas tran mid_low find v(vc_low) at=1.9u
meas tran mid_high find v(vc_high) at=1.9u
meas tran below_low find v(vc_low) at=3.9u
meas tran above_high find v(vc_high) at=28.9u
meas tran off_low find v(vc_low) at=54.9u
meas tran off_high find v(vc_high) at=57.9u
let vc_mid_out_v = max(mid_low, mid_high)
let vc_on_out_v = min(below_low, above_high)
let vc_off_out_v = max(off_low, off_high)
echo "vc_mid_out_v = $&vc_mid_out_v"
echo "vc_on_out_v = $&vc_on_out_v"
echo "vc_off_out_v = $&vc_off_out_v"
* Flags on the wrong side of half vdd, as counts for the rows
let vc_wrong_flags = (mid_low gt vddv / 2) + (mid_high gt vddv / 2) + (below_low lt vddv / 2)
let vc_wrong_flags = vc_wrong_flags + (above_high lt vddv / 2) + (off_low gt vddv / 2)
let vc_wrong_flags = vc_wrong_flags + (off_high gt vddv / 2)
echo "vc_wrong_flags = $&vc_wrong_flags"

* Start-up mask: en's rise at 0.5 us to the mask's release
meas tran t_en when v(en)=v(vhalf) rise=1
meas tran t_mask when v(xwin.mask)=v(vhalf) fall=1 td=0.4u
let vc_mask_ns = (t_mask - t_en) * 1e9
echo "vc_mask_ns = $&vc_mask_ns"

* Kickback: vctrl against its unloaded copy, over the ramp (in uV) and over both en edges
let dkick = abs(v(vctrl) - v(vcopy)) * 1e3
meas tran kick_ramp max dkick from=4u to=53u
meas tran kick_en_on max dkick from=0.4u to=2u
meas tran kick_en_off max dkick from=53.9u to=55u
let vc_kick_uv = kick_ramp * 1e3
let vc_kick_en_mv = max(kick_en_on, kick_en_off)
echo "vc_kick_uv = $&vc_kick_uv"
echo "vc_kick_en_mv = $&vc_kick_en_mv"

* Reference taps: the largest move from their value at 4 us over the ramp
meas tran vlo0 find v(xwin.vlo) at=4u
meas tran vhi0 find v(xwin.vhi) at=4u
let dtap = max(abs(v(xwin.vlo) - vlo0), abs(v(xwin.vhi) - vhi0)) * 1e3
meas tran tap_move max dtap from=4u to=53u
let vc_tap_move_mv = tap_move
echo "vc_tap_move_mv = $&vc_tap_move_mv"

* Power: the cell's supply and the bias current that it takes
let pcell = (-i(Vdd) + i(Vam_ib)) * vddv
meas tran p_on avg pcell from=4u to=53u
meas tran p_off avg pcell from=56.5u to=58u
let vc_power_uw = p_on * 1e6
let vc_power_off_nw = p_off * 1e9
echo "vc_power_uw = $&vc_power_uw"
echo "vc_power_off_nw = $&vc_power_off_nw"
rusage time
.endc
.end
