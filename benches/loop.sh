#!/usr/bin/env bash
set -euo pipefail

bench=loop
source benches/bench_common.sh
mash=$root/build/cosim/pll_mash_cosim.vvp

fit=$root/build/bin/rqs_fit
model=$root/build/model/rqs_model

[ -x "$meas" ] || fail "$meas is missing (make meas)"
[ -x "$fit" ] || fail "$fit is missing (make fit)"
[ -x "$model" ] || fail "$model is missing (make model)"
[ -f "$mash" ] || fail "$mash is missing (make cosim)"
for file in circuits/pll.sp circuits/mmd.sp benches/serializer_load.sp benches/loop_ratios.awk \
        benches/loop_node_ic.awk benches/qvco_circuit.sh benches/qvco_fit.sh benches/model_decks.sh; do
    [ -f "$root/$file" ] || fail "$file is missing"
done
source "$root/benches/qvco_circuit.sh"
source "$root/benches/qvco_fit.sh"
source "$root/benches/model_decks.sh"
enter_run
# The MASH's compiled RTL is read from the run folder: ngspice lowercases the path in the
# model card, which lost a checkout whose path holds capitals.
cp "$mash" pll_mash_cosim.vvp

calc() {
    awk "BEGIN { printf \"%.9g\", ($1) }"
}

# PLAN
# The MASH wrapper's loop preload sits at ramp index 1128 (depth 1128 x 1321 below 25). The
# judged cycles take indices 1128 to 1137, so lock is at their mean word times fref.
preload_index=1128
fref=100e6
cycles=10
step_ps=500
nbar=$(calc "25 - (1 + 1321 * ($preload_index + ($cycles - 1) / 2)) / 2^24")
fvco=$(calc "$nbar * $fref")
vdd=$SIGNOFF_VDD
half=$(calc "$vdd / 2")

# The MMD loads the ratio that the MASH gives after divider edge j into the cycle that starts
# at edge j + latency.
latency=1

# Ratio bits reach the MMD pins 2.5 ns (d_cosim) + 0.05 ns (bridge) + a kit buffer after the
# divider edge, inside the 3 ns that the logic is allowed. They are read 5 ns after the edge.
mash_delay=2.5n
ratio_read=5e-9

# Open loop until the MASH leaves reset at the first falling divider edge after arm (ns). The
# run then stops, places the reference and the pump enable from the divider edges so far, and
# goes on for the judged cycles. A start more than retune_hz off fvco, or with vctrl more than
# retune_v off C1, is run again.
arm=30
limit=$(calc "$arm + 150")
retune_hz=1e6
retune_v=2e-3
attempts=4

# STEP
# ngspice cuts trtol to 1 for a deck with XSPICE devices, which held the step near 7 ps with one
# try in six rejected. With trtol 7 the step runs at its limit. Trap's phase error lowers the
# tank's f by (2 pi f h)^2 / 12 of itself, 4.6 MHz more at 12 ps than at the fit's 7.26 ps in
# band 7, so C1 starts that much higher along Kvco (note "The loop bench overruns its CPU budget").
step_max=12e-12

# BAND AND START
# The QVCO's own decks at this corner give the band, the vctrl where f crosses fvco (C1's
# start), Kvco, the varactors' load on vctrl and the charge that they take from vctrl as the
# oscillator starts. That charge comes from the filter's vctrl side (C2, C3, wires and the
# varactors) before R1 can move it, so vctrl and the pump node start shift_v below C1. The
# start and the charge are read settled, with the bias block, where this bench reads f and
# the imbalance.

# The slow nodes of the QVCO: the coupling gates, the varactor and bank biases, the varactors'
# gates and the bank's plates. The fit's settled run reads each at its operating point and over
# 2 to 4 and 37 to 39 ns; this run starts each at its operating point plus the settling between
# those windows (START below).
qvco_nodes="gci gcq vbh vbm vbl vbk"
for core in i q; do
    for side in p n; do
        qvco_nodes+=" g$core${side}l g$core${side}m g$core${side}h"
        for bit in 0 1 2 3; do qvco_nodes+=" s$core$bit$side"; done
    done
done
for node in $qvco_nodes; do
    awk -v node="$node" 'tolower($1) == ".subckt" && $2 == "qvco" { inside = 1; next }
        tolower($1) == ".ends" { inside = 0 }
        inside { for (i = 2; i <= NF; i++) if ($i == node) found = 1 }
        END { exit !found }' "$SIGNOFF_NETLIST" || fail "the qvco subcircuit has no node $node"
done
qvco_fit "$fvco" settled "$qvco_nodes"
number='^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$'
fit_value() {
    awk -v key="$1" -v number="$number" '$1 == key && NF == 2 && $2 ~ number { value = $2; found++ }
        END { if (found != 1) exit 1; print value }' qvco_fit.txt ||
        fail "qvco_fit.txt: no single numeric $1"
}
band=$(fit_value band)
vstart=$(fit_value vctrl_v)
kvco=$(fit_value kvco_hz_per_v)
cvar=$(fit_value cvar_f)
charge=$(fit_value varactor_charge_settled_c)
f_settled=$(fit_value f_settled_hz)
awk -v b="$band" 'BEGIN { exit !(b == int(b) && b >= 0 && b < 16) }' || fail "band $band"
stage_cpu "the fit deck"
node_ic=$(awk -v nodes="$qvco_nodes" -v inst=xpll.xvco -f "$root/benches/loop_node_ic.awk" qvco_fit.log) ||
    fail "qvco_fit.log: not one numeric fit_node line for each slow node"
awk -v v="$vstart" -v k="$kvco" -v c="$cvar" 'BEGIN { exit !(v >= 0.4 && v <= 1.3 && k > 1e6 && c > 0) }' ||
    fail "fit: vctrl $vstart V, Kvco $kvco Hz/V, cvar $cvar F"
band_pins=$(awk -v b="$band" 'BEGIN {
    for (i = 3; i >= 0; i--) printf "%s ", int(b / 2^i) % 2 ? "hi" : "lo" }')
echo "loop: fit deck qvco_fit.sp at ${SIGNOFF_CORNER:-no corner}: band $band, vctrl $vstart V," \
    "Kvco $kvco Hz/V, cvar $cvar F, charge $charge C, f settled $f_settled Hz" >&2

# FILTER
# Capacitance at the start voltage on each side of R1: C2 on the pump node and C3 on vctrl at
# 1 GHz, where C1 behind R1 adds under 2 fF, and C1 from the whole at 1 kHz.
cat > filter.sp <<EOF
Loop filter capacitance at the start voltage
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Xlf in vc 0 loop_filter
Vin in 0 $vstart ac 1
Vvc vc 0 $vstart ac 1
.control
set noaskquit
op
ac lin 1 1e9 1e9
let c_in = -imag(i(Vin)) / (2 * pi * 1e9)
let c_vc = -imag(i(Vvc)) / (2 * pi * 1e9)
echo "c_in = \$&c_in"
echo "c_vc = \$&c_vc"
ac lin 1 1e3 1e3
let c_all = -imag(i(Vin) + i(Vvc)) / (2 * pi * 1e3)
echo "c_all = \$&c_all"
.endc
.end
EOF
run_deck filter.sp
filter_value() {
    awk -v key="$1" -v number="$number" '$1 == key && $2 == "=" && $3 ~ number && $3 > 0 { value = $3; found++ }
        END { if (found != 1) exit 1; print value }' filter.log || fail "filter.log: no $1"
}
c_in=$(filter_value c_in)
c_vc=$(filter_value c_vc)
c_one=$(calc "$(filter_value c_all) - $c_in - $c_vc")
awk -v a="$c_in" -v b="$c_vc" -v c="$c_one" 'BEGIN { exit !(c > 10 * (a + b)) }' ||
    fail "filter: C1 $c_one F against $c_in F and $c_vc F"
shift_v=$(calc "-($charge) / ($c_in + $c_vc + $cvar)")
stage_cpu "the filter deck"

# WARP
# The fit's step (qvco_fit_run) is 50 points a cycle at its band's fast-corner frequency. The
# loop and its model decks run at vctrl moved up for the loop deck's step, so that the gain deck
# brackets the loop's own vctrl: at the fit's vctrl the loop's sat 40 mV up at typical, near the
# top of the gain deck's 60 mV, where the model's band ran flat (model_error_pct 57%).
step_fit=$(calc "1 / (50 * (3.0e9 - 35e6 * $band))")
warp_hz=$(calc "$fvco * (2 * 3.14159265358979 * $fvco)^2 * ($step_max^2 - $step_fit^2) / 12")
vstart=$(calc "$vstart + $warp_hz / $kvco")
echo "loop: step $step_max s against the fit's $step_fit s, C1 starts $(calc "$warp_hz / $kvco") V up for $warp_hz Hz" >&2

# MODEL PARAMETERS
# The model bench's block decks for what a step run reads: the pump at code 01, the PFD and the
# MMD, with out held at the start vctrl, the filter with the varactors of the chosen band at the
# start, and the band's gain from steps of vctrl, which the varactors' gates follow by only a
# sixth over the judged cycles (note "Model agreement with the transistor loop"), at the loop
# deck's step. The model's step file comes from these alone, before the long run, so a deck that
# fails stops the bench early.
pump_deck "$vstart" 1
pfd_deck "$vstart"
div_bias
mmd_deck
filter_deck "$band"
kvco_deck "$band" "$vstart" "$step_max"
{
    echo "Model decks of the loop bench"
    echo ".control"
    echo "set noaskquit"
    pump_control
    pfd_control
    mmd_control
    filter_control "$vstart"
    kvco_control
    echo ".endc"
    echo ".end"
} > model_decks.sp
ngspice -b model_decks.sp > model_decks.log 2> model_decks.err || fail "model_decks.sp: ngspice exit $?"
if cat model_decks.log model_decks.err | grep -v "Dynamic gmin stepping failed" |
        grep -i -E "error|failed|singular|abort|timestep too small"; then
    fail "model_decks.sp: see model_decks.log and model_decks.err"
fi
{
    echo "mb corner ${SIGNOFF_CORNER:?}"
    echo "mb fref_hz $fref"
    echo "mb temp_c ${SIGNOFF_TEMP:?}"
    echo "mb vdd_v $vdd"
    echo "mb tune_band $band"
    awk '$1 == "tune" && NF == 3 { print "mb tune", $2, $3 }' qvco_fit.txt
    grep "^mb " model_decks.log || fail "model_decks.log: no records"
} > model_records.txt
"$fit" step model_records.txt model_step.params > model_fit.txt ||
    fail "rqs_fit step: $(cat model_fit.txt) (model_records.txt)"
stage_cpu "the model decks"

# DECK
write_deck() {
    cat > loop.sp <<EOF
Loop bench, closed on transistors with the MASH in d_cosim
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/pll.sp
.include $root/benches/serializer_load.sp

* SUPPLIES
* The IP alone runs from vdd, so i(Vdd) is its supply current. Bench logic runs from vdl.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdl vdl 0 {vdd}
Xtie vss vss vdl vdl hi lo sky130_fd_sc_hd__conb_1

* IP
* en high, preset low at vmid, band $band, pump code 01 (100 uA), clr low, swap_q low
Xpll vdd vss ref hi cp_en lo lo lo $band_pins r3 r2 r1 r0 lo hi lo lo
+ clk_i_p clk_i_n clk_q_p clk_q_n fdiv win q_leads vc_low vc_high vctrl pll

* REFERENCE
* Runs from 0.2 ns, ahead of the first divider edge, so the PFD pairs each divider edge with
* the reference edge before it. The stop moves it to lead the first judged divider edge.
Vref ref_src 0 pulse(0 $vdd 0.2n 100p 100p 4.9n 10n)
Rref ref_src ref 50

* PUMP ENABLE
* Off in the open-loop part; the stop sets its edge.
Vcp_en cp_en_src 0 pulse(0 $vdd 1u 100p 100p 1u 2u)
Rcp_en cp_en_src cp_en_in 50
Xcp_en cp_en_in vss vss vdl vdl cp_en sky130_fd_sc_hd__buf_2

* LOADS
Xser_i clk_i_p clk_i_n vss serializer_load
Xser_q clk_q_p clk_q_n vss serializer_load
Xclk_div fdiv vss vss vdl vdl clk_div sky130_fd_sc_hd__clkbuf_4
Xwin_ff ref win hi vss vss vdl vdl win_q sky130_fd_sc_hd__dfrtp_1
Xq_leads q_leads vss vss vdl vdl q_leads_b sky130_fd_sc_hd__inv_1
Xvc_low_ff ref vc_low vss vss vdl vdl vc_low_q sky130_fd_sc_hd__dfxtp_1
Xvc_high_ff ref vc_high vss vss vdl vdl vc_high_q sky130_fd_sc_hd__dfxtp_1

* MASH
* rst_n rises on the first falling clk_div edge after arm, so the next rising edge preloads.
Varm arm 0 pwl(0 0 ${arm}n 0 $(calc "$arm + 0.1")n $vdd)
Ain [clk_div arm] [d_clk d_arm] to_bits
Ainv d_clk d_clk_b inverter
Arst d_arm d_clk_b null null d_rst_n d_rst_nb flop
Ahigh d_high high
Amash [d_clk d_rst_n d_high d_high] [d_r3 d_r2 d_r1 d_r0] mash
Aout [d_r3 d_r2 d_r1 d_r0 d_rst_n] [rb3 rb2 rb1 rb0 mash_run] to_volts
Xr3 rb3 vss vss vdl vdl r3 sky130_fd_sc_hd__buf_2
Xr2 rb2 vss vss vdl vdl r2 sky130_fd_sc_hd__buf_2
Xr1 rb1 vss vss vdl vdl r1 sky130_fd_sc_hd__buf_2
Xr0 rb0 vss vss vdl vdl r0 sky130_fd_sc_hd__buf_2
.model to_bits adc_bridge(in_low=$half in_high=$half rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model high d_pullup(load=1e-15)
.model mash d_cosim simulation="ivlng" sim_args=["pll_mash_cosim.vvp"] delay=$mash_delay
.model to_volts dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=100p t_fall=100p)

* START
* C1 starts at vstart, and vctrl and the pump node start varactor_shift_v below it. The charge
* that the varactors move onto vctrl as the oscillator starts then leaves the filter balanced,
* as in lock. Q's tank is kicked a quarter cycle after I's, so the cores start in quadrature
* (I, Q, Ib, Qb). The kicks are zero from 0.2 ns on.
.ic v(xpll.xlf.n1)=$vstart v(vctrl)=$(calc "$vstart - $shift_v") v(xpll.icp)=$(calc "$vstart - $shift_v")
* The QVCO's slow nodes start where the fit's own run had them at 37 to 39 ns, less the jump
* that the start puts on them (note "The loop bench's oscillator drifts through the judged
* cycles").
$node_ic
Ikick_i xpll.in xpll.ip pulse(0 2m 0 10p 10p 80p 1)
Ikick_q xpll.qn xpll.qp pulse(0 2m 100p 10p 10p 80p 1)
* The PFD's reset is held low for the operating point, so both flip-flops start cleared. A
* nodeset on up and dn alone let one operating point at fast start with dn set, and every divider
* edge then paired with the reference edge after it.
.ic v(xpll.xpfd.rstb)=0

* KLU finds this operating point at every corner since the CML bias resistors moved to
* res_high_po, and the bench took about a fifth less CPU with it at slow, with the same figures
* (note "The loop bench overruns its CPU budget"). It once lost the point at fast (note "Loop
* bench operating point failed at fast with KLU"). Its transient can abort in the first steps,
* which the first step decides (RUN below).
.options method=trap $solver
.control
set noaskquit
set xtrtol=7
save v(ref) v(fdiv) v(clk_i_p) v(clk_i_n) v(r3) v(r2) v(r1) v(r0) v(vctrl) v(xpll.icp)
+ v(xpll.xlf.n1) v(xpll.up) v(xpll.dn) v(q_leads) v(mash_run) vdd#branch v(xpll.ip) v(xpll.in)

* OPEN LOOP
stop when v(mash_run) > $half
tran $tstep ${limit}n 0 $step_max
let t_stop = time[length(time) - 1]
meas tran t_last when v(fdiv)=$half rise=last
let t_from = t_last - 12e-9
meas tran t_prev when v(fdiv)=$half rise=1 td=\$&t_from
let f_est = 25 / (t_last - t_prev)
let t_from = t_stop - 2e-9
meas tran vctrl_stop avg v(vctrl) from=\$&t_from to=\$&t_stop
meas tran n1_stop avg v(xpll.xlf.n1) from=\$&t_from to=\$&t_stop
let imbalance = vctrl_stop - n1_stop
echo "t_stop = \$&t_stop"
echo "f_est = \$&f_est"
echo "imbalance = \$&imbalance"
if (abs(f_est - $fvco) gt $retune_hz) or (abs(imbalance) gt $retune_v)
  echo "retune = 1"
  quit
end

* PLACEMENT
* The cycles up to the first judged edge still divide by 25, so the last divider period
* predicts it. The reference leads it by the step, with one edge before it.
let ref0 = t_last + $((1 + latency)) * (t_last - t_prev) - ${step_ps}e-12
let ref_td = ref0 - 10.05e-9
let pump_on = ref0 - 3e-9
let t_end = ref0 + $(calc "$cycles * 10 + 1.5")e-9
echo "ref0 = \$&ref0"
echo "pump_on = \$&pump_on"
if ref_td lt t_stop
  echo "placement = 0"
  quit
end
alter @vref[pulse] = [ 0 $vdd \$&ref_td 100p 100p 4.9n 10n ]
alter @vcp_en[pulse] = [ 0 $vdd \$&pump_on 100p 100p 1u 2u ]
delete all
stop when time > \$&t_end
resume

* JUDGED CYCLES
set wr_singlescale
wrdata ref.txt v(ref)
wrdata fdiv.txt v(fdiv)
wrdata clk.txt v(clk_i_p)-v(clk_i_n)
wrdata tank.txt v(xpll.ip)-v(xpll.in)
wrdata ratio.txt v(r3) v(r2) v(r1) v(r0)
wrdata pump.txt v(xpll.up) v(xpll.dn) v(xpll.icp) v(xpll.xlf.n1) v(vctrl)
* vctrl carries the varactors' ripple, 23 mV peak to peak at fast, so the first charge takes
* means over three VCO cycles in place of values at an instant.
let t_before = pump_on - 0.1e-9
let t_after = ref0 + 9.5e-9
let t_before_from = t_before - $(calc "3 / $fvco")
let t_after_from = t_after - $(calc "3 / $fvco")
let t_ref_before = ref0 - 0.05e-9
let t_power_end = ref0 + $(calc "$cycles * 10")e-9
meas tran up_on find v(xpll.up) at=\$&pump_on
meas tran dn_on find v(xpll.dn) at=\$&pump_on
meas tran up_ref find v(xpll.up) at=\$&t_ref_before
meas tran dn_ref find v(xpll.dn) at=\$&t_ref_before
meas tran icp_before avg v(xpll.icp) from=\$&t_before_from to=\$&t_before
meas tran icp_after avg v(xpll.icp) from=\$&t_after_from to=\$&t_after
meas tran n1_before avg v(xpll.xlf.n1) from=\$&t_before_from to=\$&t_before
meas tran n1_after avg v(xpll.xlf.n1) from=\$&t_after_from to=\$&t_after
meas tran vctrl_before avg v(vctrl) from=\$&t_before_from to=\$&t_before
meas tran vctrl_after avg v(vctrl) from=\$&t_after_from to=\$&t_after
meas tran supply_a avg i(vdd) from=\$&ref0 to=\$&t_power_end
meas tran q_leads_v find v(q_leads) at=\$&t_power_end
.endc
.end
EOF
}

log_value() {
    awk -v key="$1" '$1 == key && $2 == "=" && $3 ~ /^[-+0-9.]/ { value = $3; found++ }
        END { if (found != 1) exit 1; print value }' loop.log || fail "no $1 in loop.log"
}

# RUN
# A start off fvco moves C1 along kvco, then along the secant of the last two tries. The
# imbalance at the stop is what is left after about 0.55 time constants of R1 with C2, C3 and
# the varactors, so the shift moves by 1.7 times it.
#
# KLU keeps the pivot order of its first step, and from some first steps Newton then fails in the
# first picosecond (note "The loop bench's first step aborted at fast with KLU"). The first step
# is a hundredth of the print step, so KLU runs first at a 5 ps print step, and a run that aborts
# runs again at 8 ps and then with the default solver. At 8 ps first, KLU aborted at fast in its
# first steps and at typical at 140 ns, after 300 CPU s; at 5 ps first it aborts at slow in its
# first steps. A KLU run with no operating point goes to the default solver at once.
retunes=0
solver=klu
tsteps=(5p 8p)
try=0
while :; do
    tstep=${tsteps[try]}
    write_deck
    status=0
    ngspice -b loop.sp > loop.log 2>&1 || status=$?
    if [ "$solver" = klu ] && { ! grep -q "^Initial Transient Solution" loop.log ||
        grep -q "Timestep too small" loop.log; }; then
        cp loop.log "loop.klu_$tstep.log"
        stage_cpu "the KLU try at $tstep"
        if grep -q "^Initial Transient Solution" loop.log && [ $((try + 1)) -lt ${#tsteps[@]} ]; then
            try=$((try + 1))
            echo "loop: KLU aborted the transient (loop.klu_$tstep.log), KLU runs again at print step ${tsteps[try]}" >&2
        else
            try=0
            solver=sparse
            echo "loop: KLU lost the operating point or the transient (loop.klu_$tstep.log), the default solver runs" >&2
        fi
        continue
    fi
    [ "$status" -eq 0 ] || fail "ngspice failed (loop.log)"
    cp loop.log "loop.$retunes.log"
    stage_cpu "loop try $retunes"
    ! grep -i -E "error|failed!|singular|aborted|too small|unable to open|mismatched|non-existent" loop.log ||
        fail "errors in loop.log"
    f_est=$(log_value f_est)
    v_est=$(log_value vctrl_stop)
    imbalance=$(log_value imbalance)
    grep -q "^retune = 1" loop.log || break
    retunes=$((retunes + 1))
    [ "$retunes" -lt "$attempts" ] ||
        fail "vctrl $vstart V, shift $shift_v V still give $f_est Hz, imbalance $imbalance V after $retunes retunes"
    if [ -n "${f_last:-}" ]; then
        kvco=$(calc "($f_est - $f_last) / ($v_est - $v_last)")
    fi
    awk -v k="$kvco" 'BEGIN { exit !(k > 1e6) }' || fail "band $band does not tune up (Kvco $kvco Hz/V)"
    v_last=$v_est
    f_last=$f_est
    vstart=$(calc "$v_est + ($fvco - $f_est) / $kvco")
    shift_v=$(calc "$shift_v + 1.7 * $imbalance")
    awk -v v="$vstart" 'BEGIN { exit !(v >= 0.4 && v <= 1.3) }' ||
        fail "band $band needs vctrl $vstart V for $fvco Hz, outside 0.4 to 1.3 V"
done
! grep -q "^placement = 0" loop.log || fail "no room to place the reference after the stop"
t_stop=$(log_value t_stop)
t_last=$(log_value t_last)
ref0=$(log_value ref0)
pump_on=$(log_value pump_on)

# PFD
# Idle when the pump comes on and just before the first judged reference edge
for name in up_on dn_on up_ref dn_ref; do
    value=$(log_value "$name")
    awk -v v="$value" -v vdd="$vdd" 'BEGIN { exit !(v < 0.1 * vdd) }' ||
        fail "PFD not idle ($name = $value V)"
done

# EDGES
"$meas" crossings ref.txt --level "$half" > ref_all.txt
"$meas" crossings fdiv.txt --level "$half" > fdiv_all.txt
awk 'NR == FNR { first_ref = $1; nextfile } FNR == 1 { exit !(first_ref < $1) }' ref_all.txt fdiv_all.txt ||
    fail "a divider edge came before the first reference edge"
awk -v t="$(calc "$t_stop - 12e-9")" '$1 > t' fdiv_all.txt > rise.txt
preload=$(awk -v t="$t_stop" '$1 > t { print NR; exit }' rise.txt)
[ -n "$preload" ] || fail "no preload edge"
awk -v n="$((preload - 1))" -v t="$t_last" 'NR == n { d = $1 - t; exit !(d < 1e-12 && d > -1e-12) }
    END { if (NR < n) exit 1 }' rise.txt || fail "the stop's last divider edge is not the one before the preload"
first=$((preload + latency))
last=$((first + cycles))
[ "$(wc -l < rise.txt)" -ge "$last" ] || fail "the run ends before divider edge $last"
sed -n "${first},${last}p" rise.txt > div.txt
awk -v t="$(calc "$ref0 - 1e-9")" '$1 > t' ref_all.txt | head -n $((cycles + 1)) > ref_judged.txt
[ "$(wc -l < ref_judged.txt)" -eq $((cycles + 1)) ] || fail "too few reference edges"

# RATIOS
# Ratio of the cycle from judged edge k to k + 1, read from the pins after edge preload + k
awk -v vdd="$vdd" -v delay="$ratio_read" -f "$root/benches/loop_ratios.awk" \
    <(sed -n "${preload},$((preload + cycles - 1))p" rise.txt) ratio.txt > ratios.txt 2> ratios.err ||
    fail "ratios: $(cat ratios.err)"
awk 'NR > 1 && ($1 + last == 50) && ($1 == 22 || $1 == 28) { found = 1 } { last = $1 }
    END { exit !found }' ratios.txt || fail "the judged ratios never switch between 22 and 28 (ratios.txt)"

# OFFSET
# VCO frequency over the last 10 ns of the open-loop part, against fvco, and the drift that the
# constant offset leaves in, from a parabola through every crossing of the tank's own voltage in
# the same window. The buffer's crossings scatter about three times as much at this step.
window() {
    awk -v a="$(calc "$t_stop - 10e-9")" -v b="$t_stop" '$1 ~ /^[-+0-9.]/ && $1 >= a && $1 <= b' "$1"
}
window clk.txt > clk_window.txt
window tank.txt > tank_window.txt
f_open=$("$meas" freq clk_window.txt --level 0 | awk '$1 == "freq_hz" { print $3 }')
slope=$("$meas" drift tank_window.txt --level 0 | awk '$1 == "slope_hz_s" { print $3 }')
[ -n "$f_open" ] && [ -n "$slope" ] || fail "no open-loop frequency"
offset_hz=$(calc "$f_open - $fvco")

# STEP
# The step is the first judged error as placed, and it must be within 20 ps of the plan.
step_meas_ps=$(paste ref_judged.txt div.txt | awk 'NR == 1 { printf "%.4f", ($2 - $1) * 1e12 }')
awk -v s="$step_meas_ps" -v p="$step_ps" 'BEGIN { exit !(s - p < 20 && p - s < 20) }' ||
    fail "first judged error is $step_meas_ps ps, planned $step_ps ps"

# FIRST CHARGE
# Charge on the filter from just before the pump comes on to the end of cycle 0: C2 on the
# pump node, C1 behind R1, and C3 with the varactors on vctrl, as measured at the start.
first_charge=$(calc "$c_in * ($(log_value icp_after) - $(log_value icp_before)) \
    + $c_one * ($(log_value n1_after) - $(log_value n1_before)) \
    + ($c_vc + $cvar) * ($(log_value vctrl_after) - $(log_value vctrl_before))")

# CORRECTION
"$meas" correction --ref ref_judged.txt --div div.txt --mash ratios.txt --step "$step_meas_ps" \
    --offset-hz "$offset_hz" --fvco "$fvco" --cycles "$cycles" --first-charge "$first_charge" \
    --slope-hz-s "$slope" > correction.txt || fail "correction failed"

# MODEL
# The same step, as measured, at fvco in the chosen band at code 01, from this run's step file
"$model" step model_step.params --step-ps "$step_meas_ps" --cycles "$cycles" --band "$band" \
    --fvco "$fvco" --code 1 > model_step.txt || fail "rqs_model step failed"
for file in correction model_step; do
    awk -v n="$cycles" '$1 ~ /^correction_ps_[0-9]+$/ && $2 == "=" { k = substr($1, 15) + 0; c[k] = $3; got++ }
        END { if (got != n) exit 1; for (k = 1; k <= n; k++) { if (!(k in c)) exit 1; print c[k] } }' \
        "$file.txt" > "$file.column" || fail "$file.txt: not $cycles corrections"
done
"$meas" compare correction.column model_step.column > compare.txt || fail "compare failed"

# FIGURES
supply=$(log_value supply_a)
echo "band = $band"
echo "vctrl_v = $(calc "$vstart")"
echo "varactor_shift_v = $(calc "$shift_v")"
echo "imbalance_mv = $(calc "$imbalance * 1e3")"
echo "retunes = $retunes"
echo "offset_mhz = $(calc "$offset_hz / 1e6")"
echo "offset_slope_mhz_us = $(calc "$slope / 1e12")"
echo "step_ps = $step_meas_ps"
echo "first_charge_fc = $(calc "$first_charge * 1e15")"
cat correction.txt
cat compare.txt
echo "power_mw = $(calc "-($supply) * $vdd * 1e3")"
echo "q_leads = $(calc "$(log_value q_leads_v) > $half ? 1 : 0")"
