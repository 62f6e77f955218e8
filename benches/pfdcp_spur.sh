#!/usr/bin/env bash
set -euo pipefail

bench=pfdcp_spur
source benches/bench_common.sh
kvco=${PFDCP_KVCO_HZ_PER_V:-100e6}

[ -f "$root/benches/pfd_win.sp" ] || fail "no benches/pfd_win.sp"
[[ $kvco =~ ^[0-9.]+([eE][+-]?[0-9]+)?$ ]] || fail "bad Kvco '$kvco'"
enter_run
dir=$PWD

# SELF-TEST
# With PFDCP_SELFTEST=1 the chains are replaced by known ripples on vctrla, vctrlb and vctrlc
# (2 mV with a ramp, 0.5 mV beside 3 mV at 2 f_ref, and 1 mV), so the same reading and
# conversion run alone.
# Modes 2 and 3 move the largest ripple to the other chains, so each worst is taken from each side.
selftest=${PFDCP_SELFTEST:-0}
big='0.85 + 2m * sin(2 * pi * 100meg * time) - 0.1m * time / 10n'
small='0.85 + 0.5m * cos(2 * pi * 100meg * time) + 3m * sin(2 * pi * 200meg * time)'
mid='0.85 + 1m * sin(2 * pi * 100meg * time + 1)'
if [ "$selftest" = 1 ]; then
    chains="bselfa vctrla 0 v = $big
bselfb vctrlb 0 v = $small
bselfc vctrlc 0 v = $mid"
elif [ "$selftest" = 2 ]; then
    chains="bselfa vctrla 0 v = $small
bselfb vctrlb 0 v = $mid
bselfc vctrlc 0 v = $big"
elif [ "$selftest" = 3 ]; then
    chains="bselfa vctrla 0 v = $small
bselfb vctrlb 0 v = $big
bselfc vctrlc 0 v = $mid"
else
    chains=$(cat <<EOF
* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vmid vmid 0 0.85
rhi vdd hi 1k
rlo 0 lo 1k
iiba vdd iba 20u
iibb vdd ibb 20u
iibc vdd ibc 20u

* CLOCKS
vref refs 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rref refs ref 50
vfdiv fdivs 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rfdiv fdivs fdiv 50

* OWN MISMATCH
.ic v(outa)=0.85 v(outx)=0.85 v(outy)=0.85
xpfda vdd 0 ref fdiv upa upba dna dnba wina clr pfd
xcpa vdd 0 upa upba dna dnba hi lo vmid lo hi outa iba cp
xlfa outa vctrla 0 loop_filter
Cvar_loada vctrla 0 1.5p

* FIVE PERCENT BUDGET
* 5 uA more source while up is on, and 5 uA more sink while dn is on
xpfdb vdd 0 ref fdiv upx upbx dnx dnbx winx clr pfd
xcpb vdd 0 upx upbx dnx dnbx hi lo vmid lo hi outx ibb cp
xlfb outx vctrlb 0 loop_filter
Cvar_loadb vctrlb 0 1.5p
bmisb 0 outx i = 5u * 0.5 * (1 + tanh((v(upbx) - v(vdd) / 2) / -0.05))
xpfdc vdd 0 ref fdiv upy upby dny dnby winy clr pfd
xcpc vdd 0 upy upby dny dnby hi lo vmid lo hi outy ibc cp
xlfc outy vctrlc 0 loop_filter
Cvar_loadc vctrlc 0 1.5p
bmisc outy 0 i = 5u * 0.5 * (1 + tanh((v(dny) - v(vdd) / 2) / 0.05))

* LOGIC
vrst rsts 0 pwl(0 0 3n 0 3.1n {vdd})
rrst rsts rstb 1k
xclk ref 0 0 vdd vdd clkr sky130_fd_sc_hd__clkbuf_1
xsa clkr wina vdd 0 0 vdd vdd winqa sky130_fd_sc_hd__dfrtn_1
xsb clkr winx vdd 0 0 vdd vdd winqb sky130_fd_sc_hd__dfrtn_1
xsc clkr winy vdd 0 0 vdd vdd winqc sky130_fd_sc_hd__dfrtn_1
xtog clkr togb rstb 0 0 vdd vdd tog sky130_fd_sc_hd__dfrtn_1
xtogi tog 0 0 vdd vdd togb sky130_fd_sc_hd__inv_1
xcopy clkr tog rstb 0 0 vdd vdd togc sky130_fd_sc_hd__dfrtp_1
xclr tog togc 0 0 vdd vdd clr sky130_fd_sc_hd__xor2_1

EOF
)
fi

# SPUR DECK
# Three chains run side by side: the pump as drawn, and the pump with a 5% (5 uA) mismatch
# of either sign. ref and fdiv are aligned, as in lock at ratio 25. The last of eight
# cycles is read, less the straight line through its ends (net charge per cycle).
cat > "$dir/spur.sp" <<EOF
pfdcp reference spur in lock
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

$chains

* KNOWN ANSWER
* 1 mV at f_ref, 0.5 mV at 2 f_ref and a ramp of 0.3 mV a cycle: the reading must be 1 mV.
bknown kv 0 v = 0.85 + 1m * sin(2 * pi * 100meg * time + 0.7) + 0.5m * sin(2 * pi * 200meg * time) + 0.3m * time / 10n

* As the window deck: trtol 1 and a 100 ps step limit
.options trtol=1
.control
set num_threads=1
tran 10p 80n 0 100p
linearize v(vctrla) v(vctrlb) v(vctrlc) v(kv)
let t = time[7000,7999] - time[7000]
let ph = 2 * pi * t / 10n

let x = v(kv)[7000,8000]
let xd = x[0,999] - (x[0] + (x[1000] - x[0]) * t / 10n)
let ca = 2 * mean(xd * cos(ph))
let sa = 2 * mean(xd * sin(ph))
let known_v1_mv = sqrt(ca * ca + sa * sa) * 1e3
echo "known_v1_mv = \$&known_v1_mv"

let x = v(vctrla)[7000,8000]
let xd = x[0,999] - (x[0] + (x[1000] - x[0]) * t / 10n)
let ca = 2 * mean(xd * cos(ph))
let sa = 2 * mean(xd * sin(ph))
let v1a = sqrt(ca * ca + sa * sa)
let pfdcp_ripple_uv = v1a * 1e6
let pfdcp_drift_uv = (x[1000] - x[0]) * 1e6
echo "pfdcp_ripple_uv = \$&pfdcp_ripple_uv"
echo "pfdcp_drift_uv = \$&pfdcp_drift_uv"

let x = v(vctrlb)[7000,8000]
let xd = x[0,999] - (x[0] + (x[1000] - x[0]) * t / 10n)
let ca = 2 * mean(xd * cos(ph))
let sa = 2 * mean(xd * sin(ph))
let v1b = sqrt(ca * ca + sa * sa)
let pfdcp_ripple_mis5up_uv = v1b * 1e6
let pfdcp_drift_mis5up_uv = (x[1000] - x[0]) * 1e6
echo "pfdcp_ripple_mis5up_uv = \$&pfdcp_ripple_mis5up_uv"
echo "pfdcp_drift_mis5up_uv = \$&pfdcp_drift_mis5up_uv"

let x = v(vctrlc)[7000,8000]
let xd = x[0,999] - (x[0] + (x[1000] - x[0]) * t / 10n)
let ca = 2 * mean(xd * cos(ph))
let sa = 2 * mean(xd * sin(ph))
let v1c = sqrt(ca * ca + sa * sa)
let pfdcp_ripple_mis5dn_uv = v1c * 1e6
let pfdcp_drift_mis5dn_uv = (x[1000] - x[0]) * 1e6
echo "pfdcp_ripple_mis5dn_uv = \$&pfdcp_ripple_mis5dn_uv"
echo "pfdcp_drift_mis5dn_uv = \$&pfdcp_drift_mis5dn_uv"
.endc
.end
EOF

# WINDOW DECK
if [ "$selftest" = 0 ]; then
{
    echo "pfdcp lock window cases"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    tail -n +2 "$root/benches/pfd_win.sp"
} > "$dir/win.sp"
fi

# RUNS
ngspice -b spur.sp > spur.log 2>&1 || fail "ngspice failed on spur.sp (see $dir/spur.log)"
logs=spur.log
if [ "$selftest" = 0 ]; then
    ngspice -b win.sp > win.log 2>&1 || fail "ngspice failed on win.sp (see $dir/win.log)"
    logs="spur.log win.log"
fi
for log in $logs; do
    if grep -qiE "^(error|.*fatal)|simulation interrupted|no such vector|measure .* failed" "$log"; then
        fail "$log reports an error"
    fi
done

figure() {
    local value
    value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || fail "no figure $1 in $2"
    echo "$value"
}

# SPUR
# Narrowband FM: a ripple of V1 at f_ref gives sidebands of Kvco V1 / (2 f_ref).
known=$(figure known_v1_mv spur.log)
ripple=$(figure pfdcp_ripple_uv spur.log)
drift=$(figure pfdcp_drift_uv spur.log)
ripple_up=$(figure pfdcp_ripple_mis5up_uv spur.log)
drift_up=$(figure pfdcp_drift_mis5up_uv spur.log)
ripple_dn=$(figure pfdcp_ripple_mis5dn_uv spur.log)
drift_dn=$(figure pfdcp_drift_mis5dn_uv spur.log)
awk -v k="$known" 'BEGIN { exit !(k > 0.99 && k < 1.01) }' ||
    fail "known answer reads $known mV, not 1 mV"

spur_awk='function spur(kv, v1) { return 20 * log(kv * v1 / (2 * 100e6)) / log(10) }'
awk "$spur_awk"' BEGIN { s = spur(100e6, 1e-3); exit !(s > -66.03 && s < -66.01) }' ||
    fail "spur conversion fails its known answer (-66.02 dBc for 1 mV at 100 MHz/V)"

awk -v kv="$kvco" -v v1="$ripple" -v vu="$ripple_up" -v vd="$ripple_dn" \
    -v d="$drift" -v du="$drift_up" -v dd="$drift_dn" "$spur_awk"' BEGIN {
    own = spur(kv, v1 * 1e-6)
    up = spur(kv, vu * 1e-6)
    dn = spur(kv, vd * 1e-6)
    mis = (up > dn ? up : dn)
    printf "pfdcp_kvco_mhz_v = %.4g\n", kv / 1e6
    printf "pfdcp_ripple_uv = %.5g\n", v1
    printf "pfdcp_ripple_mis5up_uv = %.5g\n", vu
    printf "pfdcp_ripple_mis5dn_uv = %.5g\n", vd
    printf "pfdcp_drift_uv = %.5g\n", d
    printf "pfdcp_drift_mis5up_uv = %.5g\n", du
    printf "pfdcp_drift_mis5dn_uv = %.5g\n", dd
    printf "ref_spur_own_dbc = %.2f\n", own
    printf "ref_spur_mis5_dbc = %.2f\n", mis
    printf "ref_spur_dbc = %.2f\n", (own > mis ? own : mis)
}'

# WINDOW
[ "$selftest" != 0 ] && exit 0
for name in pfd_reset_ps pfd_window_ps pfd_clear_ps win_up_0p5 win_up_2 win_up_5 win_dn_0p5 win_dn_2 win_dn_5 \
    win_up_3_cycles win_dn_3_cycles win_aligned_high; do
    value=$(figure "$name" win.log)
    echo "$name = $value"
done
