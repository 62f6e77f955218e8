#!/usr/bin/env bash
set -euo pipefail

bench=settle
source benches/bench_common.sh
source "$root/benches/qvco_circuit.sh"
source "$root/benches/qvco_fit.sh"
source "$root/benches/settle_pause.sh"
target=2.5e9

[ -x "$meas" ] || fail "$meas is missing (make meas)"
[ -f "$root/circuits/mmd.sp" ] || fail "circuits/mmd.sp is missing"
enter_run

# OSCILLATOR FIT
qvco_fit "$target"
number='^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$'
fit_value() {
    awk -v key="$1" -v number="$number" '
        $1 == key && NF == 2 && $2 ~ number { value = $2; found++ }
        END { if (found != 1) exit 1; print value }' qvco_fit.txt ||
        fail "qvco_fit.txt: no single numeric $1"
}
cvar=$(fit_value cvar_f)
vlock=$(fit_value vctrl_v)
stage_cpu "qvco_fit.sp"

# MMD FIT
# The MMD at ratio 25, clocked through a tap by core I's swing at the target as the mmd_ratio
# bench drives it, and loaded as fdiv is. Its delay runs from the tank crossing that ends a
# count to out at vdd/2, traced back a stage at a time: each hop takes the last crossing of the
# stage's clock before the stage's output edge, which holds while every stage is faster than
# half its clock period. The second edge is read: the clock's swing still grows at the first,
# which read 27 ps short at typical. A copy of the bench's dac_bridge chain gives that chain's
# own delay, and the d_buffer takes the rest.
half=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { print vdd / 2 }')
div_bias
cat > mmd_fit.sp <<EOF
MMD delay at ratio 25
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/mmd.sp

$(mmd_drive "$target")

* STAND-IN CHAIN
* As the settle deck from the d_buffer on, with the PFD's input buffer as its load
Vedge edge_src 0 pulse(0 {vdd} 5n 10p 10p 10n 20n)
Aedge [edge_src] [edge_d] edge_adc
.model edge_adc adc_bridge(in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12)
Adac [edge_d] [dac_out] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p)
Rchain dac_out chain_in 200
Xc1 chain_in 0 0 vdd vdd chain_b sky130_fd_sc_hd__inv_1
Xc2 chain_b 0 0 vdd vdd chain_out sky130_fd_sc_hd__inv_2
Xc3 chain_out 0 0 vdd vdd chain_k sky130_fd_sc_hd__buf_1
Cwire_chain chain_out 0 15f

.control
set noaskquit
option method=trap
$(mmd_delay_tran)
let vtank = v(vip) - v(vin)
let vck = v(ckp) - v(ckn)
let vo1 = v(xmmd.o1p) - v(xmmd.o1n)
meas tran t_out when v(out)=$half rise=2
meas tran t_mod4 when v(xmmd.mod4)=$half cross=last to=\$&t_out
meas tran t_c4 when v(xmmd.c4)=$half cross=last to=\$&t_mod4
meas tran t_c3 when v(xmmd.c3)=$half cross=last to=\$&t_c4
meas tran t_c2 when v(xmmd.c2)=$half cross=last to=\$&t_c3
meas tran t_o1 when vo1=0 cross=last to=\$&t_c2
meas tran t_ck when vck=0 cross=last to=\$&t_o1
meas tran t_tank when vtank=0 cross=last to=\$&t_ck
meas tran t_dac when v(dac_out)=$half rise=1
meas tran t_chain when v(chain_out)=$half rise=1
let mmd_s = t_out - t_tank
let chain_s = t_chain - t_dac + 50p
echo "mmd_fit_s \$&mmd_s"
echo "chain_s \$&chain_s"
.endc
.end
EOF
run_deck mmd_fit.sp
read -r mmd_total mmd_delay < <(awk -v number="$number" '
    $1 == "mmd_fit_s" && $2 ~ number { total = $2; n++ }
    $1 == "chain_s" && $2 ~ number { chain = $2; m++ }
    END {
        if (n != 1 || m != 1 || chain <= 0 || total - chain <= 0) exit 1
        printf "%.6e %.6e\n", total, total - chain
    }' mmd_fit.log) || fail "mmd_fit.log: no MMD delay above the chain's"
stage_cpu "mmd_fit.sp"
echo "fit decks: qvco_fit.sp band $(fit_value band), vctrl_v $vlock V, cvar_f $cvar F; mmd_fit.sp delay $mmd_total s"

# OSCILLATOR TABLE
# The divided clock runs at f/25. vctrl starts voff above the fit's lock point, where the
# table is read as d_osc reads it.
lag=1e-9
voff=0.05
read -r cntl freq vstart fstart < <(awk -v number="$number" -v voff="$voff" -v lock="$vlock" '
    $1 == "tune" {
        if (NF != 3 || $2 !~ number || $3 !~ number) { bad = 1; exit }
        n++; v[n] = $2 + 0; f[n] = $3 + 0
        if (n > 1 && v[n] <= v[n - 1]) { bad = 1; exit }
    }
    function at(x,   i) {
        for (i = 1; i < n - 1 && x >= v[i + 1]; i++) ;
        return f[i] + (x - v[i]) * (f[i + 1] - f[i]) / (v[i + 1] - v[i])
    }
    END {
        if (bad || n < 2) exit 1
        for (i = 1; i <= n; i++) {
            cntl = cntl (i > 1 ? " " : "") v[i]
            freq = freq (i > 1 ? " " : "") sprintf("%.9e", f[i] / 25)
        }
        printf "%s|%s|%.6f|%.9e\n", cntl, freq, lock + voff, at(lock + voff) / 25
    }' qvco_fit.txt | tr ' |' '_ ') || fail "qvco_fit.txt: need two or more rising tune rows"
cntl=${cntl//_/ }
freq=${freq//_/ }

# d_osc rises when its phase reaches half a cycle: this start puts fdiv lag late on the
# reference's crossing at 2.5 ns, through the MMD's whole delay.
init_phase=$(awk -v f="$fstart" -v lag="$lag" -v delay="$mmd_total" 'BEGIN {
    phase = 0.5 - f * (2.5e-9 + lag - delay)
    phase -= int(phase)
    if (phase < 0) phase += 1
    printf "%.6f", 360 * phase
}')

# RUN LENGTH
# 12 us cost 2200 to 2400 CPU s a corner. The run pauses every 100 ns from 2.1 us on, reads the
# phase error of the cycles behind it, and ends once the last 2 windows of 100 cycles lie within
# the tolerance, so the figure has the drift's two windows after it; otherwise it ends at 8 us.
# Pauses fall a quarter cycle before a reference edge. A figure with less than 2 us of run
# after it is only a lower bound, since the error may leave the window after the run.
run_us=8
window=100
tol_ps=20
first_pause=2.1075u
pause_every=0.1u

# STEP CONTROL
# XSPICE holds trtol at 1. A looser reltol or chgtol moved the phase error 2 to 3 times further
# from a reltol 2e-4 run than this deck is (note "Settle bench CPU time", What was tried). The
# ref source and the d_osc edges are breakpoints, so the 1 ns limit only lengthens the quiet
# steps between edges.
max_step=1n

# BIAS PORTS
# Every ib output but the pump's feeds a diode like its receiver's, so the
# instance follows the cell's own port list.
bias_ports=$(awk '
    /^\+/ && going { sub(/^\+/, ""); line = line " " $0; next }
    going { exit }
    tolower($1) == ".subckt" && $2 == "bias" { line = $0; going = 1 }
    END { n = split(line, word); for (i = 3; i <= n; i++) printf "%s ", word[i] }' "$SIGNOFF_NETLIST")
[ -n "$bias_ports" ] || fail "no bias subcircuit in the netlist"
bias_instance="Xbias"
bias_loads=""
bias_wires=""
for port in $bias_ports; do
    case $port in
    vdd | vss | vpre | ib_cp) bias_instance+=" $port" ;;
    en) bias_instance+=" hi" ;;
    preset_sel1 | preset_sel0) bias_instance+=" lo" ;;
    ib_*)
        bias_instance+=" $port"
        bias_loads+="Xload_$port $port $port vss vss sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=1 ad=1.62 as=1.62 pd=11.78 ps=11.78"$'\n'
        bias_wires+="Cwire_$port $port vss 20f"$'\n'
        ;;
    *) fail "bias port $port has no connection" ;;
    esac
done
bias_instance+=" bias"

# DECK
cat > settle.sp <<EOF
Settling from a 1 ns phase step with vctrl off its lock point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND TIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1

* REFERENCE
Vref ref_src 0 pulse(0 {vdd} 2.45n 100p 100p 4.9n 10n)
Rref ref_src ref 50

* OSCILLATOR AND MMD
* d_osc integrates the divided phase from vctrl and queues each edge at its
* exact time, so the 2.5 GHz cycles are never simulated and the step shrinks
* at every edge. The MMD delay is a digital buffer.
Aosc vctrl osc_d osc
.model osc d_osc(cntl_array=[$cntl] freq_array=[$freq] duty_cycle=0.5
+ init_phase=$init_phase rise_delay=1e-12 fall_delay=1e-12)
Ammd osc_d mmd_d mmd
.model mmd d_buffer(rise_delay=$mmd_delay fall_delay=$mmd_delay input_load=1e-15)
Amdac [mmd_d] [mmd_src] mmd_dac
.model mmd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p)
Rmmd mmd_src mmd_out 200
Xmmd_inv1 mmd_out vss vss vdd vdd mmd_outb sky130_fd_sc_hd__inv_1
Xmmd_inv2 mmd_outb vss vss vdd vdd fdiv sky130_fd_sc_hd__inv_2
Cvar_load vctrl vss $cvar

* PFD, PUMP, FILTER, BIAS
* Pump code 01 is the 100 uA default.
Xpfd vdd vss ref fdiv up upb dn dnb win lo pfd
Xcp vdd vss up upb dn dnb hi lo vpre lo hi icp ib_cp cp
Xlf icp vctrl vss loop_filter
$bias_instance

* LOADS
* The oscillator, buffers and MMD are behavioural, so diodes take their bias,
* and an inverter stands for the logic's flip-flop on win.
${bias_loads}Xload_win win vss vss vdd vdd win_b sky130_fd_sc_hd__inv_1

* WIRE LOADS
Cwire_ref ref vss 10f
Cwire_fdiv fdiv vss 15f
Cwire_icp icp vss 5f
Cwire_vctrl vctrl vss 10f
Cwire_vpre vpre vss 20f
Cwire_ib_cp ib_cp vss 20f
${bias_wires}
* START
* The nodesets start the PFD idle, so the first cycle pumps only the step.
.ic v(vctrl)=$vstart v(icp)=$vstart
.nodeset v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd}

.control
set noaskquit
save ref fdiv vctrl vpre up dn
option klu
$(paused_tran 10p ${run_us}u "$max_step" "$half" "${tol_ps}p" 10n $((2 * window)) "$first_pause" "$pause_every")
rusage traniter accept rejected
meas tran up_start find v(up) at=1n
meas tran dn_start find v(dn) at=1n
meas tran vmid_start find v(vpre) at=1n
wrdata ref.txt v(ref)
wrdata fdiv.txt v(fdiv)
wrdata vctrl.txt v(vctrl)
echo "check up_start \$&up_start"
echo "check dn_start \$&dn_start"
echo "check vmid_start \$&vmid_start"
.endc
.end
EOF

# RUN
# The progress lines of a batch run are dropped from the log.
ngspice -b settle.sp 2>&1 | tr '\r' '\n' | grep -v "Reference value" > settle.log ||
    fail "ngspice failed (settle.log)"
! grep -E "Error|failed|[Ss]ingular|aborted|too small" settle.log || fail "errors in settle.log"
check() {
    awk -v key="$1" -v low="$2" -v high="$3" '
        $1 == "check" && $2 == key { value = $3; found = 1 }
        END {
            if (!found) { print "no " key " in settle.log" > "/dev/stderr"; exit 1 }
            if (!(value >= low && value <= high)) { print key " = " value > "/dev/stderr"; exit 1 }
        }' settle.log || fail "start state out of range"
}
check up_start -0.1 0.2
check dn_start -0.1 0.2
check vmid_start 0.75 0.95
stage_cpu "settle.sp"

# MEASURE
level=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { print vdd / 2 }')
"$meas" crossings ref.txt --level "$level" > ref_edges.txt
"$meas" crossings fdiv.txt --level "$level" > fdiv_edges.txt
awk -f "$root/benches/phase_error.awk" ref_edges.txt fdiv_edges.txt > phase_error.txt
"$meas" settle phase_error.txt --window "$window" --tol "$tol_ps" > settle.txt || fail "no settle figure"
cat settle.txt
# A figure without two windows of cycles behind it is a lower bound.
end_us=$(awk '{ t = $1 } END { printf "%.4f", t * 1e6 }' ref.txt)
echo "settle: the run ends at $end_us us" >&2
awk -v cycles=$((2 * window)) -v end="$end_us" '
    FNR == NR && $1 == "settle_time_us" { t = $3; n++ }
    FNR != NR && $1 * 1e6 >= t - 1e-6 { after++ }
    END {
        if (n != 1) exit 1
        if (after < cycles)
            printf "settle: %s us has %d of %d cycles after it in the %s us run, so it is a lower bound\n", t, after, cycles, end > "/dev/stderr"
    }' settle.txt phase_error.txt || fail "no single settle_time_us"
stage_cpu "the measures"
