#!/usr/bin/env bash
set -euo pipefail

bench=settle
source benches/bench_common.sh
fit=$root/tests/cases/settle/fit_${SIGNOFF_CORNER}.txt

[ -x "$meas" ] || fail "$meas is missing (make meas)"
[ -f "$fit" ] || fail "$fit is missing"
enter_run

# OSCILLATOR FIT
number='^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$'
fit_value() {
    awk -v key="$1" -v number="$number" '
        $1 == key && NF == 2 && $2 ~ number { value = $2; found++ }
        END { if (found != 1) exit 1; print value }' "$fit" ||
        fail "$fit: no single numeric $1"
}
cvar=$(fit_value cvar_f)
mmd_delay=$(fit_value mmd_delay_s)

# The divided clock runs at f/25. vctrl starts voff above the point where f
# crosses 2.5 GHz, read off the table as d_osc reads it.
lag=1e-9
voff=0.05
read -r cntl freq vstart fstart < <(awk -v number="$number" -v voff="$voff" '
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
        for (i = 1; i < n; i++)
            if ((f[i] - 2.5e9) * (f[i + 1] - 2.5e9) <= 0 && f[i] != f[i + 1]) {
                lock = v[i] + (2.5e9 - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i])
                found = 1
                break
            }
        if (!found) exit 1
        for (i = 1; i <= n; i++) {
            cntl = cntl (i > 1 ? " " : "") v[i]
            freq = freq (i > 1 ? " " : "") sprintf("%.9e", f[i] / 25)
        }
        printf "%s|%s|%.6f|%.9e\n", cntl, freq, lock + voff, at(lock + voff) / 25
    }' "$fit" | tr ' |' '_ ') || fail "$fit: need two or more rising tune rows that span 2.5 GHz"
cntl=${cntl//_/ }
freq=${freq//_/ }

# d_osc rises when its phase reaches half a cycle: this start puts the divided
# edge lag late on the reference edge at 2.5 ns.
init_phase=$(awk -v f="$fstart" -v lag="$lag" -v delay="$mmd_delay" 'BEGIN {
    phase = 0.5 - f * (2.5e-9 + lag - delay)
    phase -= int(phase)
    if (phase < 0) phase += 1
    printf "%.6f", 360 * phase
}')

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
    vdd | vss | vmid | ib_cp) bias_instance+=" $port" ;;
    en) bias_instance+=" hi" ;;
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
Xcp vdd vss up upb dn dnb hi lo vmid lo hi icp ib_cp cp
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
Cwire_vmid vmid vss 20f
Cwire_ib_cp ib_cp vss 20f
${bias_wires}
* START
* The nodesets start the PFD idle, so the first cycle pumps only the step.
.ic v(vctrl)=$vstart v(icp)=$vstart
.nodeset v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd}

.control
set noaskquit
save ref fdiv vctrl vmid up dn
tran 10p 12u 0 200p
meas tran up_start find v(up) at=1n
meas tran dn_start find v(dn) at=1n
meas tran vmid_start find v(vmid) at=1n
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

# MEASURE
level=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { print vdd / 2 }')
"$meas" crossings ref.txt --level "$level" > ref_edges.txt
"$meas" crossings fdiv.txt --level "$level" > fdiv_edges.txt
awk -f "$root/benches/phase_error.awk" ref_edges.txt fdiv_edges.txt > phase_error.txt
"$meas" settle phase_error.txt --window 100 --tol 20

