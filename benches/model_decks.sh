# Block decks of the model's parameters, sourced by the model and loop benches after
# bench_common.sh and enter_run. Each *_deck function writes its circuit file in the run folder
# and each *_control function prints the control lines that run it and echo its "mb" records;
# the caller puts the controls of one or more decks in one ngspice process.
# `half` must hold vdd / 2.

# PUMP
# `pump_deck VOUT CODES`: code c's up current from a pump holding up on into VOUT, and its dn
# current from one holding dn on, each with its own 20 uA bias as the cp_tb bench feeds it.
pump_deck() {
    local vout=$1 codes=$2 code bits
    {
        echo "Pump currents by code"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo "Vdd vdd 0 {vdd}"
        echo "Vmid vmid 0 $vout"
        echo "Xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1"
        for code in $codes; do
            bits="$( ((code & 2)) && echo hi || echo lo) $( ((code & 1)) && echo hi || echo lo)"
            echo "Iibu$code vdd ibu$code 20u"
            echo "Xcpu$code vdd 0 hi lo lo hi hi lo vmid $bits outu$code ibu$code cp"
            echo "Vu$code outu$code 0 $vout"
            echo "Iibd$code vdd ibd$code 20u"
            echo "Xcpd$code vdd 0 lo hi hi lo hi lo vmid $bits outd$code ibd$code cp"
            echo "Vd$code outd$code 0 $vout"
        done
        echo ".end"
    } > pump.cir
    pump_codes=$codes
}

pump_control() {
    local code
    echo "source pump.cir"
    echo "op"
    for code in $pump_codes; do
        echo "let iu = i(Vu$code)"
        echo "let id = -i(Vd$code)"
        echo 'echo "mb icp '"$code"' $&iu $&id"'
    done
    echo "destroy all"
    echo "remcirc"
}

# PFD
# `pfd_deck VOUT`: ref from 100 ps edges through 50 Ohm, fdiv through 200 Ohm and the MMD's inv_1
# and inv_2 as in the settle bench, into the PFD and the pump at code 01 with out held at VOUT.
# Edges 1 and 2 settle the chain. At typical edge 3 reaches the PFD's pins about 40 ps early and
# edge 4 about 80 ps late, and the charge of each cycle against its measured skew gives the
# aligned-edge charge. Edge 3's up switch is on for the reset alone. Edge 5 comes 4 ns late,
# past the window.
pfd_deck() {
    local vout=$1 fdiv_shifts="-0.1 -0.1 -0.16 -0.04 4" fdiv_pwl
    fdiv_pwl=$(awk -v shifts="$fdiv_shifts" 'BEGIN {
        n = split(shifts, d, " ")
        printf "0 0"
        for (i = 1; i <= n; i++) {
            t = 2.45 + 10 * (i - 1) + d[i]
            printf " %gn 0 %gn {vdd} %gn {vdd} %gn 0", t, t + 0.1, t + 4.9, t + 5
        }
    }')
    cat > pfd.cir <<DECK
PFD reset, aligned-edge charge and window
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Vmid vmid 0 $vout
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
Vout out 0 $vout
Xwin win 0 0 vdd vdd winb sky130_fd_sc_hd__inv_1
Cwire_ref ref 0 10f
Cwire_fdiv fdiv 0 15f
.options method=trap
.end
DECK
}

pfd_control() {
    echo "source pfd.cir"
    echo "tran 5p 50n 0 20p"
    echo "meas tran reset_w trig v(upb) val=$half fall=1 td=21n targ v(upb) val=$half rise=1 td=21n"
    echo 'echo "mb pfd_reset_s $&reset_w"'
    local cycle
    for cycle in 3 4; do
        cat <<CONTROL
meas tran t_ref when v(ref)=$half rise=$cycle
meas tran t_fdiv when v(fdiv)=$half rise=$cycle
meas tran charge integ i(Vout) from=$((cycle * 10 - 10))n to=$((cycle * 10))n
let skew = t_fdiv - t_ref
echo "mb pfd_skew_charge \$&skew \$&charge"
CONTROL
    done
    cat <<CONTROL
meas tran win_t trig v(xpfd.wx) val=$half rise=1 td=41n targ v(xpfd.wset) val=$half rise=1 td=41n
echo "mb win_threshold_s \$&win_t"
destroy all
remcirc
CONTROL
}

# MMD
# The delay runs from the tank crossing that ends a count to the second rising edge of out,
# traced back a stage at a time: each hop takes the last crossing of its stage's input before
# the edge found so far. The first edge comes while the clock's swing still grows. The caller
# has circuits/mmd.sp at hand.
mmd_deck() {
    {
        echo "MMD delay"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $root/circuits/mmd.sp"
        mmd_drive 2.5e9
        echo ".options method=trap"
        echo ".end"
    } > mmd.cir
}

mmd_control() {
    echo "source mmd.cir"
    cat <<CONTROL
$(mmd_delay_tran)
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
CONTROL
}

# FILTER
# `filter_deck BAND`: the filter with the QVCO's varactors on vctrl in BAND. The tank's loads
# take no DC current, so the QVCO and its coils alone set the varactors' bias. Port 1 is in,
# port 2 vctrl, each driven in turn; `filter_control POINTS` sweeps each vctrl in POINTS.
filter_deck() {
    local band=$1 bit v
    {
        echo "Loop filter with the varactors"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo "Vddq vddq 0 {vdd}"
        echo "Iibq vddq ibq 20u"
        echo "Vctrl vctrl 0 0.85 ac 0"
        echo "Vlf lf_in 0 0.85 ac 0"
        for bit in 3 2 1 0; do
            v=$(( (band >> bit) & 1 ))
            echo "Vb$bit band$bit 0 $([ "$v" -eq 1 ] && echo '{vdd}' || echo 0)"
        done
        echo "Xvco vddq 0 vctrl band3 band2 band1 band0 ip in xi qp qn xq ibq qvco"
        echo "Xli ip in xi coil"
        echo "Xlq qp qn xq coil"
        echo "Xlf lf_in vctrl 0 loop_filter"
        echo ".end"
    } > filter.cir
}

filter_control() {
    local points=$1 record driven idle
    echo "source filter.cir"
    echo "foreach vc $points"
    echo "  alter Vctrl dc = \$vc"
    echo "  alter Vlf dc = \$vc"
    for record in "y1 Vlf Vctrl" "y2 Vctrl Vlf"; do
        read -r record driven idle <<< "$record"
        cat <<CONTROL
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
CONTROL
    done
    echo "end"
    echo "remcirc"
}

# OSCILLATOR GAIN OVER THE STEP
# `kvco_deck BAND V0`: the QVCO fit's settled circuit (bias block, buffers, loads, taps, the
# loop's 2 mA kick) in BAND, vctrl at V0 to 30 ns, then V0 + kvco_dv, V0 - kvco_dv and
# V0 + kvco_dv for 20 ns each. The varactors' gates follow a step in vctrl by about a sixth for
# longer than the judged cycles, which the tuning rows, each from a fresh operating point, do not
# see (note "Model agreement with the transistor loop"). Each window reads 4 to 20 ns after its
# step; the first and third bracket the second, which takes out the circuit's own linear drift.
# The ramps take 1 ns: a 100 ps ramp of 120 mV stopped the slow corner's run. The caller has
# sourced qvco_circuit.sh. A third argument sets the step, 8 ps unless given: the loop bench
# runs the deck at its own step, so that trap's frequency error is the loop deck's.
kvco_dv=0.06
kvco_deck() {
    local band=$1 v0=$2 vmid=$2 lo hi
    kvco_step=${3:-8p}
    lo=$(awk -v v="$v0" -v d="$kvco_dv" 'BEGIN { printf "%.6f", v - d }')
    hi=$(awk -v v="$v0" -v d="$kvco_dv" 'BEGIN { printf "%.6f", v + d }')
    {
        echo "Oscillator gain over a step"
        circuit 0 | awk -v band="$band" -v pwl="0 $v0 30n $v0 31n $hi 50n $hi 51n $lo 70n $lo 71n $hi" '
            $1 == "Vctrl" { print "Vctrl vctrl 0 pwl(" pwl ")"; next }
            $1 ~ /^Vb[0-3]$/ { bit = substr($1, 3) + 0
                if (int(band / 2 ^ bit) % 2) { print $1, $2, $3, "{vdd}"; next } }
            { print }'
        echo "Ven en 0 {vdd}"
        echo "Xbias vdd 0 en 0 0 bias_vpre ibq bias_cp ibbi ibbq ibti ibtq ibsd ibdi bias_c2c ibdq bias"
        echo "Rbias_cp bias_cp 0 40k"
        echo "Rbias_c2c bias_c2c 0 40k"
        echo "Iki in ip pulse(0 2m 0 10p 10p 80p 1)"
        echo "Ikq qn qp pulse(0 2m 100p 10p 10p 80p 1)"
        echo ".options method=trap"
        echo ".end"
    } > kvco.cir
    kvco_levels="$hi $lo $hi"
}

kvco_control() {
    local window=0 level from to
    echo "source kvco.cir"
    echo "tran $kvco_step 90n 0 $kvco_step"
    echo "let vdi = v(ip) - v(in)"
    for level in $kvco_levels; do
        from=$((34 + 20 * window))
        to=$((from + 16))
        cat <<CONTROL
meas tran t_first when vdi=0 rise=1 td=${from}n
meas tran t_second when vdi=0 rise=2 td=${from}n
meas tran t_last when vdi=0 rise=last to=${to}n
let cycles = floor((t_last - t_first) / (t_second - t_first) + 0.5)
let f_window = cycles / (t_last - t_first)
let t_mid = (t_first + t_last) / 2
echo "mb kvco_step \$&t_mid $level \$&f_window"
CONTROL
        window=$((window + 1))
    done
    echo "destroy all"
    echo "remcirc"
}
