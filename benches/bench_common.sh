# Sourced by every command bench from the project root, with bench set to its name.
root=$PWD
meas=$root/build/bin/rqs_meas

fail() {
    echo "$bench: $*" >&2
    exit 1
}

# SIGN-OFF INPUTS AND RUN FOLDER
# From here on the bench prints its CPU time as it exits, whether it passed or failed.
enter_run() {
    [ -f "${SIGNOFF_HEADER:-}" ] || fail "no header"
    [ -f "${SIGNOFF_NETLIST:-}" ] || fail "no netlist"
    [ -n "${SIGNOFF_VDD:-}" ] || fail "no SIGNOFF_VDD"
    [ -d "${SIGNOFF_DIR:-}" ] || fail "no run folder"
    cd "$SIGNOFF_DIR"
    cat > .spiceinit <<'INIT'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
INIT
    trap print_cpu EXIT
}

# CPU BY STAGE
# `stage_cpu STAGE` notes on stderr the CPU so far, from the bench's own shell as print_cpu
# reads it.
stage_cpu() {
    times > cpu_stage.txt
    awk -v bench="$bench" -v stage="$1" 'NR == 2 {
        split($1, user, /[ms]/)
        split($2, kernel, /[ms]/)
        printf "%s: cpu %.1f s after %s\n", bench, 60 * (user[1] + kernel[1]) + user[2] + kernel[2], stage
    }' cpu_stage.txt >&2
}

# DECKS
# Any error, failed measure or missing output voids the bench. A failed dynamic gmin step is
# only a note: ngspice goes on to true gmin or source stepping, and reports an error if those
# fail too.
run_deck() {
    local deck=$1 log=${1%.sp}.log
    ngspice -b "$deck" > "$log" 2>&1 || fail "$deck: ngspice exit $?"
    if grep -v "Dynamic gmin stepping failed" "$log" |
            grep -i -E "error|failed|singular|abort|timestep too small"; then
        fail "$deck: see $log"
    fi
}

# CPU TIME
# times counts this shell and its children only in the bench's own shell, never in a pipe or $(...).
print_cpu() {
    times > cpu_times.txt
    awk 'NR == 2 {
        split($1, user, /[ms]/)
        split($2, kernel, /[ms]/)
        printf "cpu_s = %.1f\n", 60 * (user[1] + kernel[1]) + user[2] + kernel[2]
    }' cpu_times.txt
}

# DIVIDER BIAS
# `div_bias` sets div_ib to the current that the bias block's ib_div gives at this corner into the
# MMD's reference diode, from an operating point with every other output in its receiver's diode.
# That output carries a CTAT share, so it is not the other outputs' 20 uA. It runs in the bench's
# own shell, so that its CPU is counted.
div_bias() {
    cat > div_bias.sp <<DECK
Divider bias
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd 0 0 vpre ib_vco ib_cp ib_buf_i ib_buf_q ib_tap_i ib_tap_q ib_seq ib_divm ib_c2c
+ ib_dummy bias
Vm_div ib_divm ib_div 0
XMl_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMl_buf_i ib_buf_i ib_buf_i 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_buf_q ib_buf_q ib_buf_q 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_tap_i ib_tap_i ib_tap_i 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_tap_q ib_tap_q ib_tap_q 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_seq ib_seq ib_seq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_dummy ib_dummy ib_dummy 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
op
let div_ib = i(vm_div)
echo "div_ib = \$&div_ib"
.endc
.end
DECK
    run_deck div_bias.sp
    div_ib=$(awk '$1 == "div_ib" && $2 == "=" { print $3 }' div_bias.log)
    awk -v i="$div_ib" 'BEGIN { exit !(i > 5e-6 && i < 60e-6) }' || fail "div_bias.log: ib_div '$div_ib'"
}

# MMD DRIVE
# `mmd_drive FREQ` prints the MMD at ratio 25, clocked through a tap by core I's swing at FREQ as
# the mmd_ratio bench drives it, with out loaded by the PFD's input buffer. The supplies ramp
# from zero, since the fast corner's operating point fails with the clock at rest, and the tap's
# and the first stage's clock couplings start at their bias (0.82 and 2/3 of vdd), or they take
# over 40 ns to settle. The MMD takes div_ib, as from the bias block (div_bias first). The caller
# includes circuits/mmd.sp.
mmd_drive() {
    local freq=$1 vbg vck
    [ -n "${div_ib:-}" ] || fail "mmd_drive: no div_ib; run div_bias first"
    vbg=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", 0.82 * vdd }')
    vck=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { printf "%.4f", vdd * 2 / 3 }')
    cat <<DRIVE
Vdd vdd 0 pwl(0 0 0.2n {vdd})
Iib vdd ib pwl(0 0 0.2n $div_ib)
Iibt vdd ibt pwl(0 0 0.2n 20u)
Xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
.ic v(xtap.vbg)=$vbg v(xtap.gp)=$vbg v(xtap.gn)=$vbg
.ic v(xmmd.xd1.vck)=$vck v(xmmd.xd1.gp)=$vck v(xmmd.xd1.gn)=$vck
Vinp sp cm sin(0 0.4 $freq)
Vinn sn cm sin(0 -0.4 $freq)
Vcm cm 0 0.9
Rsp sp vip 100
Rsn sn vin 100
Xtap vdd 0 vip vin ckp ckn ibt cml_tap
Xmmd vdd 0 ckp ckn hi lo lo hi out ib mmd
Xload out 0 0 vdd vdd outk sky130_fd_sc_hd__buf_1
Cwire_out out 0 15f
DRIVE
}

# MMD DELAY RUN
# `mmd_delay_tran` prints the run in which the MMD's delay is read at out's second rising edge,
# with $half at vdd / 2. The first edge's time depends on the state that the divider starts in and
# on its start-up (19.0 ns at slow on the extracted first cell, 29.5 ns at ss with low passives),
# so the run may go to 50 ns, but it stops at the second rise: out starts at 0 V with the supply
# ramp, so that is the third stop below. The reads all lie before it, and the stops do not move
# them (note "The MMD delay decks ended before the divider's second edge at slow").
mmd_delay_tran() {
    cat <<RUN
stop when v(out) > $half
tran 8p 50n 0 8p
delete all
stop when v(out) < $half
resume
delete all
stop when v(out) > $half
resume
delete all
RUN
}

# SUBCIRCUIT PORTS
# `subckt_ports NAME FILE` prints NAME's port list from FILE, continuation lines included.
subckt_ports() {
    awk -v name="$1" '
        /^\+/ && going { sub(/^\+/, ""); line = line " " $0; next }
        going { exit }
        tolower($1) == ".subckt" && $2 == name { line = $0; going = 1 }
        END { n = split(line, word); for (i = 3; i <= n; i++) printf "%s ", word[i] }' "$2"
}
