#!/usr/bin/env bash
set -euo pipefail

bench=model
source benches/bench_common.sh
fit=$root/build/bin/rqs_fit
model=$root/build/model/rqs_model
model_runs="check loop coldstart drift"
vmid=0.85

[ -x "$fit" ] || fail "$fit is missing (make fit)"
for file in benches/qvco_circuit.sh benches/qvco_fit.sh benches/qvco_drift.sh benches/model_decks.sh benches/model_noise.sh \
        benches/qvco_track.sh benches/model_start.sh benches/model_start.awk benches/serializer_load.sp circuits/mmd.sp; do
    [ -f "$root/$file" ] || fail "$file is missing"
done
source "$root/benches/qvco_circuit.sh"
source "$root/benches/qvco_fit.sh"
source "$root/benches/qvco_drift.sh"
source "$root/benches/model_decks.sh"
source "$root/benches/model_noise.sh"
source "$root/benches/qvco_track.sh"
source "$root/benches/model_start.sh"
enter_run
half=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { print vdd / 2 }')

# TANK
# The QVCO with every load of the qvco bench and a differential probe across core I's tank.
# Each band's small-signal capacitance at 0.85 V comes from the tank's admittance at two
# frequencies. The 6 ns transient points of the shared QVCO fit then fit the running tank: band
# 8's tuning curve, and bands 0 and 15 for the inductance, the fixed capacitance and the bank's
# scale of the curve. Band 12 checks the fit.
curve_points="8:0.4 8:0.625 8:0.85 8:1.075 8:1.3"
fit_points="0:0.85 0:1.3 15:0.85 15:1.3"
check_points="12:0.4 12:1.3"
{
    echo "QVCO tank"
    circuit
    kick
    echo "* TANK PROBE"
    echo "Iprobe in ip dc 0 ac 1"
    echo ".options method=trap"
    echo ".end"
} > tank.cir

tank_control() {
    echo "source tank.cir"
    echo "alter @Vctrl[acmag] = 0"

    # SMALL-SIGNAL TANK
    # Y = G + jwC + 1/(jwL) at 2.2 and 2.8 GHz gives C and L. ac lin takes three points, since
    # two give one.
    echo "foreach b $(seq -s ' ' 0 15)"
    band_lines '$b'
    cat <<'EOF'
  ac lin 3 2.2e9 2.8e9
  let yt = 1 / (v(ip) - v(in))
  let w0 = 2 * pi * real(frequency[0])
  let w1 = 2 * pi * real(frequency[2])
  let ct = (w1 * imag(yt[2]) - w0 * imag(yt[0])) / (w1 * w1 - w0 * w0)
  let lt = 1 / (w0 * w0 * ct - w0 * imag(yt[0]))
  echo "mb cap $b $&ct $&lt"
  set tank_c_$b = "$&ct"
  destroy all
end
EOF

    # RUNNING TANK
    # Each point starts from a fresh circuit: at fast the operating point after an oscillating
    # run failed gmin and source stepping, and one had not finished as a transient op when the
    # bench timed out. qvco_fit_run resets the circuit itself, and each run saves the tank
    # voltage alone.
    echo "set fit_target = 0"
    local point
    for point in $curve_points $fit_points $check_points; do
        echo "set fit_b = ${point%%:*}"
        echo "set fit_v = ${point##*:}"
        fit_save="ip in" qvco_fit_run
        echo 'echo "mb tran $fit_b $fit_v $fit_df"'
        echo "set tank_f_${point%%:*}_$(tr . p <<< "${point##*:}") = \"\$fit_df\""
    done

    echo "remcirc"
}

# FILTER
# In band 8 near the lock point
filter_points="0.4 0.85 1.3"
filter_deck 8

# PUMP
pump_deck "$vmid" "0 1 2 3"

# BIAS
# The PLL's bias block with a receiver diode on every current output, enabled at 10 ns, and the
# vctrl window on ib_c2c as in the PLL. The three presets at the pump's preset node and the
# window's taps are read at operating points with en high; the start is the last time any
# receiver's current is more than 2% off its final value. The channel current is read, since a
# probe's current rings under trap (note "Trap probe ringing"). The divider's CTAT reference takes
# up to about 1 us, so the run goes to 1.5 us and fails past 1.2 us, inside the sequencer's 3 us
# bias wait.
bias_ports=$(subckt_ports bias "$SIGNOFF_NETLIST")
[ -n "$bias_ports" ] || fail "no bias subcircuit in the netlist"
receivers=""
{
    echo "Bias block from enable"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo "Vdd vdd 0 {vdd}"
    echo "Ven en_src 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})"
    echo "Xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1"
    echo "Cwire_vpre vpre 0 20f"
    echo "Vsel1 sel1_src 0 dc 0"
    echo "Vsel0 sel0_src 0 dc 0"
    echo "Xsel1 sel1_src 0 0 vdd vdd preset_sel1 sky130_fd_sc_hd__buf_1"
    echo "Xsel0 sel0_src 0 0 vdd vdd preset_sel0 sky130_fd_sc_hd__buf_1"
    line="Xbias"
    for port in $bias_ports; do
        case $port in
        vdd | en | vpre | preset_sel1 | preset_sel0) line+=" $port" ;;
        vss) line+=" 0" ;;
        ib_c2c)
            line+=" $port"
            echo "Xwin vdd 0 en vctrl $port vc_low vc_high vc_window"
            echo "Vctrl vctrl 0 0.85"
            echo "Cwire_$port $port 0 20f"
            ;;
        ib_*)
            line+=" $port"
            receivers+=" ${port#ib_}"
            echo "Xrx_${port#ib_} $port $port 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=1 ad=1.62 as=1.62 pd=11.78 ps=11.78"
            echo "Cwire_$port $port 0 20f"
            ;;
        *) fail "bias port $port has no connection" ;;
        esac
    done
    echo "$line bias"
    echo ".options method=trap"
    echo ".end"
} > bias.cir

bias_control() {
    echo "source bias.cir"
    echo "op"
    echo "let vm = v(vpre)"
    echo 'echo "mb vmid_v $&vm"'
    echo "let vl = v(xwin.vlo)"
    echo "let vh = v(xwin.vhi)"
    echo 'echo "mb vc_window_v $&vl $&vh"'
    echo "alter Vsel0 dc = $SIGNOFF_VDD"
    echo "op"
    echo "let vl = v(vpre)"
    echo 'set preset_low = "$&vl"'
    echo "alter Vsel0 dc = 0"
    echo "alter Vsel1 dc = $SIGNOFF_VDD"
    echo "op"
    echo "let vh = v(vpre)"
    echo 'echo "mb preset_v $preset_low $&vh"'
    echo "alter Vsel1 dc = 0"
    echo "destroy all"
    local rx
    for rx in $receivers; do
        echo "save @m.xrx_$rx.msky130_fd_pr__nfet_01v8[id]"
    done
    echo "tran 0.2n 1.5u 0 1n"
    echo "let settle = 0"
    echo "foreach rx$receivers"
    cat <<'EOF'
  let id = @m.xrx_{$rx}.msky130_fd_pr__nfet_01v8[id]
  let final = id[length(id) - 1]
  if final lt 5u
    echo "bias error: receiver $rx draws $&final A"
  end
  let off = (abs(id - final) gt 0.02 * abs(final)) * time
  if vecmax(off) gt settle
    let settle = vecmax(off)
  end
end
if settle gt 1.2u
  echo "bias error: still settling at $&settle s"
end
let bias_start = settle - 10.05n
echo "mb bias_start_s $&bias_start"
destroy all
remcirc
EOF
}

# PFD
pfd_deck "$vmid"

# MMD
div_bias
mmd_deck

# NOISE
# The QVCO's impulse sensitivity and its sources at frozen points of the cycle, and the pump's
# .noise (benches/model_noise.sh). The reference's phase noise is a plan value.
noise_circuits
ref_plan="-135 -150"

# START
# The QVCO from the bias block's enable, near in phase, until its bound on the time to
# quadrature within 1 degree holds (benches/model_start.sh).
start_circuit

# BLOCK DECKS
# Three ngspice processes, each building its circuits in turn: the small blocks, the tank with
# the impulse sensitivity (which reads the tank's results), and the start. ngspice's warnings go
# to their own file: in one log they broke into the middle of a record.
model_deck() {
    local deck=$1.sp
    ngspice -b "$deck" > "$1.log" 2> "$1.err" || fail "$deck: ngspice exit $?"
    if cat "$1.log" "$1.err" | grep -v "Dynamic gmin stepping failed" |
            grep -i -E "error|failed|singular|abort|timestep too small"; then
        fail "$deck: see $1.log and $1.err"
    fi
}
control_deck() {
    echo "$1"
    echo ".control"
    echo "set noaskquit"
    shift
    local part
    for part in "$@"; do
        $part
    done
    echo ".endc"
    echo ".end"
}
filter_points_control() {
    filter_control "$filter_points"
}
control_deck "Model bench small blocks" pump_control bias_control pfd_control mmd_control \
    filter_points_control pump_noise_control > blocks.sp
control_deck "Model bench tank and impulse sensitivity" tank_control isf_control > tank.sp
model_deck blocks
stage_cpu "the small block decks"
model_deck tank
stage_cpu "the tank and impulse sensitivity decks"
control_deck "Model bench start-up" start_control > start.sp
model_deck start
stage_cpu "the start deck"
start_reading
cat start.txt
start_s=$(awk '$1 == "vco_start_ns" && $2 == "=" { printf "%.6e", $3 * 1e-9 }' start.txt)
[ -n "$start_s" ] || fail "start.txt: no vco_start_ns"
cat blocks.log tank.log > model.log

# PARAMETER FILE
{
    echo "mb corner ${SIGNOFF_CORNER:?}"
    echo "mb fref_hz 100e6"
    echo "mb temp_c ${SIGNOFF_TEMP:?}"
    echo "mb vdd_v $SIGNOFF_VDD"
    echo "mb vco_start_s $start_s"
    echo "mb ref_pn_plan_dbc_hz $ref_plan"
    grep "^mb " model.log || fail "model.log: no records"
    isf_records isf_wave.txt
} > records.txt
"$fit" params records.txt model_params.txt > fit.txt || { cat fit.txt; fail "rqs_fit: see records.txt"; }
cat fit.txt
stage_cpu "the fit"

# DRIFT
# Band 8 at vmid on the bias block, from this corner to -40 C at 1.89 V and to 125 C at 1.71 V.
# The crossed ends drift further, and the qvco bench judges them in margin_with_drift_mhz.
qvco_drift_at 8 "$vmid"
qvco_drift_params >> model_params.txt
stage_cpu "the drift deck"

# MODEL
[ -x "$model" ] || fail "$model is missing (make model); model_params.txt is written"
for run in $model_runs; do
    "$model" "$run" model_params.txt > "model_$run.txt" || fail "rqs_model $run failed"
    grep -E '^[a-z][a-z0-9_]* = [-+]?[0-9.]+([eE][-+]?[0-9]+)?$' "model_$run.txt" ||
        fail "rqs_model $run printed no figure"
done
stage_cpu "the model runs"

# JITTER
# An estimate from simulated sensitivities and device noise, since ngspice's devices are silent
# in transient. phase_noise.txt holds the spectrum by source.
echo "jitter: estimate from the QVCO's impulse sensitivity and .noise of the QVCO and pump"
"$model" jitter model_params.txt --spectrum phase_noise.txt > model_jitter.txt || fail "rqs_model jitter failed"
grep -E '^[a-z][a-z0-9_]* = [-+]?[0-9.]+([eE][-+]?[0-9]+)?$' model_jitter.txt || fail "rqs_model jitter printed no figure"
