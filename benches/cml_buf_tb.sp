cml_buf on a tank drive with the serializer load
.include benches/serializer_load.sp
.include benches/tank_drive.sp
.include benches/cin_probe.sp
.param tank_amp=0.5

* SUPPLIES
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Iib vbias ib 20u
Vswap swap 0 0

* TANK
xtank tp tn tank_drive amp={tank_amp}
xprobep tp inp cin_probe
xproben tn inn cin_probe

* BUFFER AND LOAD
xbuf vdd 0 inp inn outp outn swap ib cml_buf
xser outp outn 0 serializer_load

.control
set num_threads=1
option method=trap

* SWAP LOW
tran 4p 14n 0 4p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran cin_p0 find v(xprobep.cin) at=14n
meas tran cin_n0 find v(xproben.cin) at=14n
meas tran in_amp find v(xprobep.amp) at=14n
meas tran gin_p0 find v(xprobep.gin) at=14n
meas tran out_max0 max vout from=10n to=14n
meas tran out_min0 min vout from=10n to=14n
let pdd = -v(vdd) * i(Vdd)
meas tran pdd0 avg pdd from=10n to=14n
meas tran tin0 when vin=0 rise=26
meas tran tout0 when vout=0 rise=1 td=$&tin0
meas tran tfall0 when vout=0 fall=1 td=$&tout0
meas tran tnext0 when vout=0 rise=1 td=$&tfall0
let buf_cin_ff = cin_p0
let buf_cin_mismatch_ff = cin_p0 - cin_n0
let buf_gin_us = gin_p0
let in_amp_mv = in_amp
let buf_swing_mv = 500 * (out_max0 - out_min0)
let buf_power_mw = 1e3 * pdd0
let buf_delay_ps = 1e12 * (tout0 - tin0)
let buf_duty_pct = 100 * (tfall0 - tout0) / (tnext0 - tout0)
echo "buf_cin_ff = $&buf_cin_ff"
echo "buf_cin_mismatch_ff = $&buf_cin_mismatch_ff"
echo "buf_gin_us = $&buf_gin_us"
echo "in_amp_mv = $&in_amp_mv"
echo "buf_swing_mv = $&buf_swing_mv"
echo "buf_power_mw = $&buf_power_mw"
echo "buf_delay_ps = $&buf_delay_ps"
echo "buf_duty_pct = $&buf_duty_pct"
set cin_low = $&cin_p0
set delay_low = $&buf_delay_ps
let vhigh = v(vdd)[0]

* SWAP HIGH
alter Vswap dc=$&vhigh
tran 4p 14n 0 4p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran cin_p1 find v(xprobep.cin) at=14n
meas tran out_max1 max vout from=10n to=14n
meas tran out_min1 min vout from=10n to=14n
let pdd = -v(vdd) * i(Vdd)
meas tran pdd1 avg pdd from=10n to=14n
meas tran tin1 when vin=0 rise=26
meas tran tout1 when vout=0 rise=1 td=$&tin1
let buf_cin_swap_ff = cin_p1 - $cin_low
let buf_swing_swap_mv = 500 * (out_max1 - out_min1)
let buf_power_swap_mw = 1e3 * pdd1
let swap_shift_deg = 360 * 2.5e9 * (tout1 - tin1 - 1e-12 * $delay_low)
echo "buf_cin_swap_ff = $&buf_cin_swap_ff"
echo "buf_swing_swap_mv = $&buf_swing_swap_mv"
echo "buf_power_swap_mw = $&buf_power_swap_mw"
echo "swap_shift_deg = $&swap_shift_deg"

* HALF SWING
alterparam tank_amp=0.25
reset
alter Vswap dc=0
tran 4p 14n 0 4p
let vout = v(outp) - v(outn)
meas tran cin_half find v(xprobep.cin) at=14n
meas tran amp_half find v(xprobep.amp) at=14n
meas tran out_max2 max vout from=10n to=14n
meas tran out_min2 min vout from=10n to=14n
let half_in_amp_mv = amp_half
let buf_cin_half_in_ff = cin_half
let buf_swing_half_in_mv = 500 * (out_max2 - out_min2)
echo "half_in_amp_mv = $&half_in_amp_mv"
echo "buf_cin_half_in_ff = $&buf_cin_half_in_ff"
echo "buf_swing_half_in_mv = $&buf_swing_half_in_mv"
rusage time
.endc
.end
