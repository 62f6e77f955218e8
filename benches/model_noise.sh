# The decks read the tank deck's results from the ngspice variables tank_c_B and tank_f_B_V
# (V written as 0p85), so they must run after it in the same process.

# KICK TRAIN
# 24 kicks of 50 fC, 6.382 cycles apart, so the phase steps by the golden section of a cycle
# and covers it evenly even when the period is a little off the target. They alternate in sign.
isf_target=2.5e9
isf_kicks=24
isf_current=5m
isf_charge=5e-14  # 5 mA over 8 ps flat and two 2 ps edges
isf_cycles=6.382
isf_first=5e-9
isf_reach=10e-12  # a crossing this close before a kick's centre is left out: the pulse starts 6 ps early

# ISF CIRCUIT
# The qvco bench's circuit without the dividers behind the taps and seq_det, which cost half
# the run's time and sit behind the taps' buffering.
lite_circuit() {
    circuit "$@" | sed -e '/^X\(di\|dq\|sd\) /d' -e '/^Cwire_d[iq]_/d' -e '/^Iib\(sd\|di\|dq\) /d'
}

# CIRCUITS
# Written in the run folder by the bench after enter_run.
noise_circuits() {
    {
        echo "QVCO impulse sensitivity"
        lite_circuit
        kick
        echo "* CHARGE KICKS"
        echo "Iisfa in ip pulse(0 0 1 2p 2p 8p 1)"
        echo "Iisfb ip in pulse(0 0 1 2p 2p 8p 1)"
        echo ".options method=trap"
        echo ".end"
    } > isf.cir

    # FROZEN CIRCUIT
    # The same circuit with every tank node held where the running cycle had it. nd carries half
    # the difference of the currents that the holds at ip and in take, which is the differential
    # noise current that a kick across the tank stands for.
    {
        echo "QVCO frozen points"
        lite_circuit
        echo "* HOLDS"
        echo "Vhp ip 0 0.9"
        echo "Vhn in 0 0.9"
        echo "Vhqp qp 0 0.9"
        echo "Vhqn qn 0 0.9"
        echo "Hd nd 0 poly(2) Vhp Vhn 0 0.5 -0.5"
        echo ".end"
    } > frozen.cir

    # PUMP NOISE CIRCUIT
    # Code 01 with up and dn both on, as in lock during the reset pulse, out held at vmid. The
    # bias input's ac value only serves .noise as its input.
    {
        echo "Pump noise with up and dn on"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo "Vdd vdd 0 {vdd}"
        echo "Vmid vmid 0 $vmid"
        echo "Xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1"
        echo "Iib vdd ib 20u ac 1"
        echo "Xcp vdd 0 hi lo hi lo hi lo vmid lo hi out ib cp"
        echo "Vout out 0 $vmid"
        echo "Hcp ncp 0 Vout 1"
        echo ".end"
    } > cpnoise.cir
}

# BAND AND VCTRL
# Band b's frequency at 0.85 V from its capacitance, on the line through bands 0 and 15; then
# vctrl where band 8's curve, shifted onto band b in 1/f^2, crosses the target.
isf_point_control() {
    local b i
    cat <<EOF
let isf_target = $isf_target
let y0 = 1 / (\$tank_f_0_0p85 ^ 2)
let y15 = 1 / (\$tank_f_15_0p85 ^ 2)
let c0 = \$tank_c_0
let c15 = \$tank_c_15
let isf_band = -1
let isf_err = 1e30
EOF
    for b in $(seq 0 15); do
        cat <<EOF
let yb = y0 + (\$tank_c_$b - c0) * (y15 - y0) / (c15 - c0)
if abs(1 / sqrt(yb) - isf_target) lt isf_err
  let isf_err = abs(1 / sqrt(yb) - isf_target)
  let isf_band = $b
  let isf_yb = yb
  let isf_cap = \$tank_c_$b
end
EOF
    done
    local volts=(0.4 0.625 0.85 1.075 1.3) names=(0p4 0p625 0p85 1p075 1p3)
    echo "let need = 1 / (isf_target ^ 2) - isf_yb"
    echo "let isf_v = -1"
    for i in 0 1 2 3 4; do
        echo "let g$i = 1 / (\$tank_f_8_${names[i]} ^ 2) - 1 / (\$tank_f_8_0p85 ^ 2)"
    done
    for i in 0 1 2 3; do
        cat <<EOF
if need le g$i and need ge g$((i + 1)) and isf_v lt 0
  let isf_v = ${volts[i]} + (need - g$i) / (g$((i + 1)) - g$i) * (${volts[i + 1]} - ${volts[i]})
end
EOF
    done
    cat <<'EOF'
if isf_v lt 0
  echo "isf error: band $&isf_band does not reach the target from 0.4 to 1.3 V"
  quit
end
set isf_b = "$&isf_band"
set isf_vc = "$&isf_v"
set isf_cb = "$&isf_cap"
echo "mb isf_point $isf_b $isf_vc"
EOF
}

# IMPULSE SENSITIVITY
# One transient from the qvco bench's start, 200 points a cycle. The differential tank voltage
# goes to isf_wave.txt, whose crossings the bench turns into records.
isf_control() {
    local per gap tda tdb span tstop step from k node
    read -r per gap tda tdb span tstop step from < <(awk -v f="$isf_target" -v n="$isf_kicks" \
        -v cycles="$isf_cycles" -v first="$isf_first" 'BEGIN {
            per = 1 / f
            gap = cycles * per
            printf "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e\n", per, gap, first - 6e-12, first - 6e-12 + gap,
                2 * gap, first + (n - 1) * gap + 6 * per, per / 200, first - 2.5 * per
        }')
    isf_point_control
    cat <<EOF
source isf.cir
reset
option method=trap
alter @Iisfa[pulse] = [ 0 $isf_current $tda 2p 2p 8p $span ]
alter @Iisfb[pulse] = [ 0 $isf_current $tdb 2p 2p 8p $span ]
echo "mb isf_train $isf_first $gap $isf_kicks $isf_charge $isf_reach"
EOF
    band_lines '$isf_b'
    cat <<EOF
alter Vctrl dc = \$isf_vc
save ip in qp qn
tran $step $tstop 0 $step
let vdi = v(ip) - v(in)
wrdata isf_wave.txt vdi
EOF

    # FROZEN POINTS
    # Eight points of the last whole cycle before the first kick, from its rising crossing
    cat <<EOF
let fz_t0 = -1
let fz_t1 = -1
meas tran fz_t0 when vdi=0 rise=1 td=$from
meas tran fz_t1 when vdi=0 rise=2 td=$from
EOF
    cat <<'EOF'
if fz_t0 lt 0 or fz_t1 le fz_t0
  echo "isf error: no whole cycle before the first kick"
  quit
end
let fz_vpk = -1
meas tran fz_vpk max vdi from=$&fz_t0 to=$&fz_t1
if fz_vpk le 0
  echo "isf error: no swing in the frozen cycle"
  quit
end
echo "mb isf_tank $isf_cb $&fz_vpk"
EOF
    for k in 0 1 2 3 4 5 6 7; do
        echo "let tk = fz_t0 + $k * (fz_t1 - fz_t0) / 8"
        for node in ip in qp qn; do
            cat <<EOF
let fz_v = -99
meas tran fz_v find v($node) at=\$&tk
if fz_v lt -9
  echo "isf error: no value of $node at point $k"
  quit
end
set fz_${node}_$k = "\$&fz_v"
EOF
        done
    done
    echo "destroy all"
    echo "remcirc"

    # SOURCES
    # White at the target frequency with the coil's loss in, read from a sweep of two points,
    # since one point leaves no integrated plot for setplot to step back over. Flicker is
    # 10 kHz less 100 MHz with the coil silent: across held nodes its resistance would pass
    # 4kT/R at low frequency, far above the devices.
    echo "source frozen.cir"
    band_lines '$isf_b'
    echo 'alter Vctrl dc = $isf_vc'
    echo "echo \"mb vco_noise_freq 1e4 1e8 $isf_target\""
    for k in 0 1 2 3 4 5 6 7; do
        cat <<EOF
alter Vhp dc = \$fz_ip_$k
alter Vhn dc = \$fz_in_$k
alter Vhqp dc = \$fz_qp_$k
alter Vhqn dc = \$fz_qn_$k
alter @r.xli.r1[noisy] = 1
alter @r.xli.r2[noisy] = 1
noise v(nd) Vctrl lin 2 $isf_target 2.6e9
setplot previous
let white = onoise_spectrum[0] ^ 2
set fz_white = "\$&white"
destroy all
alter @r.xli.r1[noisy] = 0
alter @r.xli.r2[noisy] = 0
noise v(nd) Vctrl dec 1 1e4 1e8
setplot previous
let last = length(onoise_spectrum) - 1
let low = onoise_spectrum[0] ^ 2
let mid = onoise_spectrum[\$&last] ^ 2
let phase = 2 * pi * $k / 8
echo "mb vco_noise \$&phase \$fz_white \$&low \$&mid"
destroy all
EOF
    done
    echo "remcirc"
}

# PUMP NOISE
pump_noise_control() {
    cat <<'EOF'
source cpnoise.cir
noise v(ncp) Iib dec 2 1e4 1e10
setplot previous
let k = 0
while k lt length(onoise_spectrum)
  let fk = real(frequency[$&k])
  let nk = onoise_spectrum[$&k] ^ 2
  echo "mb cp_noise $&fk $&nk"
  let k = k + 1
end
destroy all
remcirc
EOF
}

# CROSSINGS
# `isf_records WAVE` prints the rising zero crossings of wrdata's two columns as records, each
# linear between the points around it.
isf_records() {
    [ -s "$1" ] || fail "$1 is missing or empty"
    awk '
        NF != 2 || $1 !~ /^[-+0-9.eE]+$/ || $2 !~ /^[-+0-9.eE]+$/ { bad = 1; exit }
        NR > 1 && last < 0 && $2 >= 0 { printf "mb isf_cross %.12e\n", time + (0 - last) * ($1 - time) / ($2 - last) }
        { time = $1; last = $2 }
        END { if (bad) { print "isf_records: line " NR " is not two numbers" > "/dev/stderr"; exit 1 } }
    ' "$1"
}
