#!/usr/bin/env bash
set -euo pipefail

bench=model
source benches/bench_common.sh
fit=$root/build/bin/rqs_fit
model=$root/build/model/rqs_model
model_runs="check loop coldstart"
vmid=0.85

[ -x "$fit" ] || fail "$fit is missing (make fit)"
for file in benches/qvco_circuit.sh benches/qvco_fit.sh benches/serializer_load.sp circuits/mmd.sp; do
    [ -f "$root/$file" ] || fail "$file is missing"
done
source "$root/benches/qvco_circuit.sh"
source "$root/benches/qvco_fit.sh"
enter_run
half=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { print vdd / 2 }')

# PLAN VALUES
# Not built in transistors yet: the Kvco presets, the lock window, and the start-up, whose
# 450 ns qvco_start run alone takes over twice this bench's CPU budget.
preset_plan="0.4 1.3"
window_plan="0.6 1.1"
start_plan=1e-6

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
  destroy all
end
EOF

    # RUNNING TANK
    # Each point starts from a fresh circuit: at fast the operating point after an oscillating
    # run failed gmin and source stepping, and one had not finished as a transient op when the
    # bench timed out.
    echo "set fit_target = 0"
    local point
    for point in $curve_points $fit_points $check_points; do
        echo "reset"
        echo "set fit_b = ${point%%:*}"
        echo "set fit_v = ${point##*:}"
        qvco_fit_run
        echo 'echo "mb tran $fit_b $fit_v $fit_df"'
    done

    echo "remcirc"
}

# FILTER
# The filter with the QVCO's varactors on vctrl, in band 8 near the lock point. The tank's
# loads take no DC current, so the QVCO and its coils alone set the varactors' bias. Port 1 is
# in, port 2 vctrl, each driven in turn.
filter_points="0.4 0.85 1.3"
{
    echo "Loop filter with the varactors"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo "Vddq vddq 0 {vdd}"
    echo "Iibq vddq ibq 20u"
    echo "Vctrl vctrl 0 $vmid ac 0"
    echo "Vlf lf_in 0 $vmid ac 0"
    echo "Vb3 band3 0 {vdd}"
    echo "Vb2 band2 0 0"
    echo "Vb1 band1 0 0"
    echo "Vb0 band0 0 0"
    echo "Xvco vddq 0 vctrl band3 band2 band1 band0 ip in xi qp qn xq ibq qvco"
    echo "Xli ip in xi coil"
    echo "Xlq qp qn xq coil"
    echo "Xlf lf_in vctrl 0 loop_filter"
    echo ".end"
} > filter.cir

filter_control() {
    echo "source filter.cir"
    echo "foreach vc $filter_points"
    echo "  alter Vctrl dc = \$vc"
    echo "  alter Vlf dc = \$vc"
    local record driven idle
    for record in "y1 Vlf Vctrl" "y2 Vctrl Vlf"; do
        read -r record driven idle <<< "$record"
        cat <<EOF
  alter @$driven[acmag] = 1
  alter @$idle[acmag] = 0
  ac dec 10 10k 20meg
  let ya = -i(Vlf)
  let yb = -i(Vctrl)
  let k = 0
  while k < length(frequency)
    let fk = real(frequency[\$&k])
    let ar = real(ya[\$&k])
    let ai = imag(ya[\$&k])
    let br = real(yb[\$&k])
    let bi = imag(yb[\$&k])
    echo "mb $record \$vc \$&fk \$&ar \$&ai \$&br \$&bi"
    let k = k + 1
  end
  destroy all
EOF
    done
    echo "end"
    echo "remcirc"
}

# PUMP
# Code c's up current from a pump holding up on into 0.85 V, and its dn current from one holding
# dn on, each with its own 20 uA bias as the cp_tb bench feeds it.
{
    echo "Pump currents by code"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo "Vdd vdd 0 {vdd}"
    echo "Vmid vmid 0 $vmid"
    echo "Xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1"
    for code in 0 1 2 3; do
        bits="$( ((code & 2)) && echo hi || echo lo) $( ((code & 1)) && echo hi || echo lo)"
        echo "Iibu$code vdd ibu$code 20u"
        echo "Xcpu$code vdd 0 hi lo lo hi hi lo vmid $bits outu$code ibu$code cp"
        echo "Vu$code outu$code 0 $vmid"
        echo "Iibd$code vdd ibd$code 20u"
        echo "Xcpd$code vdd 0 lo hi hi lo hi lo vmid $bits outd$code ibd$code cp"
        echo "Vd$code outd$code 0 $vmid"
    done
    echo ".end"
} > pump.cir

pump_control() {
    echo "source pump.cir"
    echo "op"
    for code in 0 1 2 3; do
        echo "let iu = i(Vu$code)"
        echo "let id = -i(Vd$code)"
        echo 'echo "mb icp '"$code"' $&iu $&id"'
    done
    echo "destroy all"
    echo "remcirc"
}

# BIAS
# The PLL's bias block with a receiver diode on every current output, enabled at 10 ns. vmid
# is read at the operating point with en high; the start is the last time any receiver's current
# is more than 2% off its final value. The channel current is read, since a probe's current
# rings under trap (note "Trap probe ringing").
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
    echo "Cwire_vmid vmid 0 20f"
    line="Xbias"
    for port in $bias_ports; do
        case $port in
        vdd | en | vmid) line+=" $port" ;;
        vss) line+=" 0" ;;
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
    echo "let vm = v(vmid)"
    echo 'echo "mb vmid_v $&vm"'
    echo "destroy all"
    local rx
    for rx in $receivers; do
        echo "save @m.xrx_$rx.msky130_fd_pr__nfet_01v8[id]"
    done
    echo "tran 0.2n 300n 0 1n"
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
if settle gt 200n
  echo "bias error: still settling at $&settle s"
end
let bias_start = settle - 10.05n
echo "mb bias_start_s $&bias_start"
destroy all
remcirc
EOF
}

# PFD
# ref from 100 ps edges through 50 Ohm, fdiv through 200 Ohm and the MMD's inv_1 and inv_2 as in
# the settle bench, into the PFD and the pump at code 01 with out held at 0.85 V. Edges 1 and 2
# settle the chain. At typical edge 3 reaches the PFD's pins about 40 ps early and edge 4 about
# 80 ps late, and the charge of each cycle against its measured skew gives the aligned-edge
# charge. Edge 3's up switch is on for the reset alone. Edge 5 comes 4 ns late, past the window.
fdiv_shifts="-0.1 -0.1 -0.16 -0.04 4"
fdiv_pwl=$(awk -v shifts="$fdiv_shifts" 'BEGIN {
    n = split(shifts, d, " ")
    printf "0 0"
    for (i = 1; i <= n; i++) {
        t = 2.45 + 10 * (i - 1) + d[i]
        printf " %gn 0 %gn {vdd} %gn {vdd} %gn 0", t, t + 0.1, t + 4.9, t + 5
    }
}')
cat > pfd.cir <<EOF
PFD reset, aligned-edge charge and window
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Vmid vmid 0 $vmid
Xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
Iib vdd ib 20u
Vref ref_src 0 pulse(0 {vdd} 2.45n 100p 100p 4.9n 10n)
Rref ref_src ref 50
Vfdiv fdiv_src 0 pwl($fdiv_pwl)
Rfdiv fdiv_src fdiv_in 200
Xfdiv1 fdiv_in 0 0 vdd vdd fdiv_b sky130_fd_sc_hd__inv_1
Xfdiv2 fdiv_b 0 0 vdd vdd fdiv sky130_fd_sc_hd__inv_2
Xpfd vdd 0 ref fdiv up upb dn dnb win lo pfd
Xcp vdd 0 up upb dn dnb hi lo vmid lo hi out ib cp
Vout out 0 $vmid
Xwin win 0 0 vdd vdd winb sky130_fd_sc_hd__inv_1
Cwire_ref ref 0 10f
Cwire_fdiv fdiv 0 15f
.options method=trap
.end
EOF

pfd_control() {
    echo "source pfd.cir"
    echo "tran 5p 50n 0 20p"
    echo "meas tran reset_w trig v(upb) val=$half fall=1 td=21n targ v(upb) val=$half rise=1 td=21n"
    echo 'echo "mb pfd_reset_s $&reset_w"'
    local cycle
    for cycle in 3 4; do
        cat <<EOF
meas tran t_ref when v(ref)=$half rise=$cycle
meas tran t_fdiv when v(fdiv)=$half rise=$cycle
meas tran charge integ i(Vout) from=$((cycle * 10 - 10))n to=$((cycle * 10))n
let skew = t_fdiv - t_ref
echo "mb pfd_skew_charge \$&skew \$&charge"
EOF
    done
    cat <<EOF
meas tran win_t trig v(xpfd.wx) val=$half rise=1 td=41n targ v(xpfd.wset) val=$half rise=1 td=41n
echo "mb win_threshold_s \$&win_t"
destroy all
remcirc
EOF
}

# MMD
# The delay runs from the tank crossing that ends a count to the second rising edge of out,
# traced back a stage at a time: each hop takes the last crossing of its stage's input before
# the edge found so far. The first edge comes while the clock's swing still grows.
{
    echo "MMD delay"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/circuits/mmd.sp"
    mmd_drive 2.5e9
    echo ".options method=trap"
    echo ".end"
} > mmd.cir

mmd_control() {
    echo "source mmd.cir"
    cat <<EOF
tran 8p 26.5n 0 8p
let d_o1 = v(xmmd.o1p) - v(xmmd.o1n)
let d_ck = v(ckp) - v(ckn)
let d_tank = v(vip) - v(vin)
meas tran hop when v(out)=$half rise=2
let t_out = hop
foreach node xmmd.mod4 xmmd.c4 xmmd.c3 xmmd.c2
  meas tran hop when v(\$node)=$half cross=last to=\$&hop
end
foreach wave d_o1 d_ck d_tank
  meas tran hop when \$wave=0 cross=last to=\$&hop
end
let delay = t_out - hop
echo "mb mmd_delay_s \$&delay"
destroy all
remcirc
EOF
}

# BLOCK DECKS
# One ngspice process builds each circuit in turn.
{
    echo "Model bench block decks"
    echo ".control"
    echo "set noaskquit"
    pump_control
    bias_control
    pfd_control
    mmd_control
    filter_control
    tank_control
    echo ".endc"
    echo ".end"
} > model.sp

# ngspice's warnings go to their own file: in one log they broke into the middle of a record.
ngspice -b model.sp > model.log 2> model.err || fail "model.sp: ngspice exit $?"
if cat model.log model.err | grep -v "Dynamic gmin stepping failed" |
        grep -i -E "error|failed|singular|abort|timestep too small"; then
    fail "model.sp: see model.log and model.err"
fi

# PARAMETER FILE
{
    echo "mb corner ${SIGNOFF_CORNER:?}"
    echo "mb fref_hz 100e6"
    echo "mb temp_c ${SIGNOFF_TEMP:?}"
    echo "mb vdd_v $SIGNOFF_VDD"
    echo "mb preset_plan_v $preset_plan"
    echo "mb vc_window_plan_v $window_plan"
    echo "mb vco_start_plan_s $start_plan"
    grep "^mb " model.log || fail "model.log: no records"
} > records.txt
"$fit" params records.txt model_params.txt > fit.txt || { cat fit.txt; fail "rqs_fit: see records.txt"; }
cat fit.txt

# MODEL
[ -x "$model" ] || fail "$model is missing (make model); model_params.txt is written"
for run in $model_runs; do
    "$model" "$run" model_params.txt > "model_$run.txt" || fail "rqs_model $run failed"
    grep -E '^[a-z][a-z0-9_]* = [-+]?[0-9.]+([eE][-+]?[0-9]+)?$' "model_$run.txt" ||
        fail "rqs_model $run printed no figure"
done
