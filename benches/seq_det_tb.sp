seq_det behind the I tap and the Q dummy tap, both quadrature orders
.include benches/tank_drive.sp
.include benches/div_clock_standin.sp
.param qphase=90

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_seq vdd_seq 0 {vdd}
Vbias vbias 0 {vdd}
Iib_i vbias ib_i 20u
Iib_q vbias ib_q 20u
Iib_seq vbias ib_seq 20u

* TANKS
xtank_i ti_p ti_n tank_drive amp=0.5 phase=0
xtank_q tq_p tq_n tank_drive amp=0.5 phase={qphase}

* TAPS AND LOADS
xtap_i vdd 0 ti_p ti_n ci_p ci_n ib_i cml_tap
xtap_q vdd 0 tq_p tq_n cq_p cq_n ib_q cml_tap
xdiv_i ci_p ci_n 0 div_clock_standin
xdiv_q cq_p cq_n 0 div_clock_standin
Cwire_ci_p ci_p 0 10f
Cwire_ci_n ci_n 0 10f
Cwire_cq_p cq_p 0 10f
Cwire_cq_n cq_n 0 10f
xseq vdd_seq 0 ci_p ci_n cq_p cq_n q_leads ib_seq seq_det
Cwire_q_leads q_leads 0 5f

.control
set num_threads=1
option method=trap

* Q LEADS
tran 4p 30n 0 4p
let pseq = -v(vdd_seq) * i(Vdd_seq)
meas tran lead_q find v(q_leads) at=30n
meas tran lead_min min v(q_leads) from=20n to=30n
meas tran lead_max max v(q_leads) from=20n to=30n
meas tran lead_sp find v(xseq.sp) at=30n
meas tran lead_sn find v(xseq.sn) at=30n
meas tran p_lead avg pseq from=20n to=30n
let seq_lead_v = lead_q
let seq_lead_ripple_mv = 1e3 * (lead_max - lead_min)
let seq_lead_margin_mv = 1e3 * (lead_sp - lead_sn)
let seq_power_mw = 1e3 * p_lead
echo "seq_lead_v = $&seq_lead_v"
echo "seq_lead_margin_mv = $&seq_lead_margin_mv"
echo "seq_lead_ripple_mv = $&seq_lead_ripple_mv"
echo "seq_power_mw = $&seq_power_mw"

* Q LAGS
alterparam qphase=-90
reset
tran 4p 30n 0 4p
meas tran lag_q find v(q_leads) at=30n
meas tran lag_min min v(q_leads) from=20n to=30n
meas tran lag_max max v(q_leads) from=20n to=30n
meas tran lag_sp find v(xseq.sp) at=30n
meas tran lag_sn find v(xseq.sn) at=30n
let seq_lag_v = lag_q
let seq_lag_ripple_mv = 1e3 * (lag_max - lag_min)
let seq_lag_margin_mv = 1e3 * (lag_sn - lag_sp)
echo "seq_lag_v = $&seq_lag_v"
echo "seq_lag_margin_mv = $&seq_lag_margin_mv"
echo "seq_lag_ripple_mv = $&seq_lag_ripple_mv"
rusage time
.endc
.end
