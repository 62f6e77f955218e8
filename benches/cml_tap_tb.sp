cml_tap and cml_buf on each tank, with the MMD clock load and seq_det behind the taps
.include benches/serializer_load.sp
.include benches/tank_drive.sp
.include benches/cin_probe.sp
.include benches/div_clock_standin.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_tap vdd_tap 0 {vdd}
Vbias vbias 0 {vdd}
Iib_bi vbias ib_bi 20u
Iib_bq vbias ib_bq 20u
Iib_ti vbias ib_ti 20u
Iib_tq vbias ib_tq 20u
Iib_seq vbias ib_seq 20u
Vswap_i swap_i 0 0
Vswap_q swap_q 0 0

* TANKS
xtank_i ti_p ti_n tank_drive amp=0.5 phase=0
xtank_q tq_p tq_n tank_drive amp=0.5 phase=90
xprobe_bi ti_p bi_p cin_probe
xprobe_ti ti_p ai_p cin_probe
xprobe_bq tq_p bq_p cin_probe
xprobe_tq tq_p aq_p cin_probe
Vsplit_bi ti_n bi_n 0
Vsplit_ti ti_n ai_n 0
Vsplit_bq tq_n bq_n 0
Vsplit_tq tq_n aq_n 0

* OUTPUT BUFFERS
xbuf_i vdd 0 bi_p bi_n oi_p oi_n swap_i ib_bi cml_buf
xbuf_q vdd 0 bq_p bq_n oq_p oq_n swap_q ib_bq cml_buf
xser_i oi_p oi_n 0 serializer_load
xser_q oq_p oq_n 0 serializer_load

* TAPS
xtap_i vdd_tap 0 ai_p ai_n ci_p ci_n ib_ti cml_tap
xtap_q vdd 0 aq_p aq_n cq_p cq_n ib_tq cml_tap
xdiv_i ci_p ci_n 0 div_clock_standin
xdiv_q cq_p cq_n 0 div_clock_standin
Cwire_ci_p ci_p 0 10f
Cwire_ci_n ci_n 0 10f
Cwire_cq_p cq_p 0 10f
Cwire_cq_n cq_n 0 10f
xseq vdd 0 ci_p ci_n cq_p cq_n q_leads ib_seq seq_det
Cwire_q_leads q_leads 0 5f

.control
set num_threads=1
option method=trap
tran 4p 14n 0 4p
let vtap = v(ci_p) - v(ci_n)
let vout_i = v(oi_p) - v(oi_n)
let vout_q = v(oq_p) - v(oq_n)
let ptap = -v(vdd_tap) * i(Vdd_tap)
meas tran cin_buf_i find v(xprobe_bi.cin) at=14n
meas tran cin_tap_i find v(xprobe_ti.cin) at=14n
meas tran cin_buf_q find v(xprobe_bq.cin) at=14n
meas tran cin_tap_q find v(xprobe_tq.cin) at=14n
meas tran gin_tap_i find v(xprobe_ti.gin) at=14n
meas tran tap_max max vtap from=10n to=14n
meas tran tap_min min vtap from=10n to=14n
meas tran tap_cm avg v(ci_p) from=10n to=14n
meas tran p_tap avg ptap from=10n to=14n
meas tran ti_rise when vout_i=0 rise=26
meas tran tq_rise when vout_q=0 rise=1 td=$&ti_rise
let tap_cin_ff = cin_tap_i
let buf_cin_ff = cin_buf_i
let tap_gin_us = gin_tap_i
let cin_diff_ff = cin_buf_i - cin_tap_i
let tank_diff_ff = cin_buf_i + cin_tap_i - cin_buf_q - cin_tap_q
let tap_swing_mv = 500 * (tap_max - tap_min)
let tap_cm_v = tap_cm
let tap_power_mw = 1e3 * p_tap
let out_q_lead_deg = 360 - 360 * 2.5e9 * (tq_rise - ti_rise)
echo "tap_cin_ff = $&tap_cin_ff"
echo "buf_cin_ff = $&buf_cin_ff"
echo "tap_gin_us = $&tap_gin_us"
echo "cin_diff_ff = $&cin_diff_ff"
echo "tank_diff_ff = $&tank_diff_ff"
echo "tap_swing_mv = $&tap_swing_mv"
echo "tap_cm_v = $&tap_cm_v"
echo "tap_power_mw = $&tap_power_mw"
echo "out_q_lead_deg = $&out_q_lead_deg"
rusage time
.endc
.end
