# INTERFACE
# Source benches/qvco_circuit.sh and this file; after enter_run, `qvco_fit TARGET_HZ [settled]`
# writes qvco_fit.txt in the run folder, one line each but tune:
#   band N                 f(vmid) nearest the target, a tie to the lower frequency
#   tune V F               frequency at that band, rising in V (0.4, 0.85, 1.3 V and the bracket)
#   vctrl_v V              where f crosses the target, linear between tune rows, 0.4 to 1.3 V;
#                          with settled, then moved by (target - f_settled_hz) / kvco_hz_per_v
#   kvco_hz_per_v K        slope of the two tune rows around vctrl_v
#   cvar_f C               capacitance on vctrl at vctrl_v (op, then ac at 1 MHz)
# With settled, every run has the PLL's bias block in place of the 20 uA sources, and two lines
# come from one 39 ns run at the crossing of the tune rows (SETTLED below):
#   f_settled_hz F               frequency read over 25 to 35 ns
#   varactor_charge_settled_c Q  charge from the vctrl source into the QVCO since the operating
#                                point, mean over 37 to 39 ns
# With settled and a third argument, a list of the QVCO's inner nodes, qvco_fit.log also holds
#   fit_node NODE OP EARLY LATE  the node at the operating point, and its means over the whole
#                                cycles in 2 to 4 ns and in 37 to 39 ns of the same run
# Any failed run or reading voids the bench through fail.

# POINT
# One 6 ns run from the operating point at band $fit_b and vctrl $fit_v, read from 3 ns as the
# qvco bench does, with 50 points a cycle at the band's fast-corner frequency. Leaves
# f - target in $fit_df. The level is 0 on the differential tank voltage.
qvco_fit_run() {
    # From reset, as the qvco bench's runs (qvco_latched_op note). With fit_save set, the run
    # saves those vectors alone; a save before reset is lost.
    cat <<'EOF'
    reset
    option method=trap
    let b = $fit_b
EOF
    band_lines '$&b'
    cat <<'EOF'
    alter Vctrl dc = $fit_v
    let step = 1 / (50 * (3.0e9 - 35e6 * b))
EOF
    [ -z "${fit_save:-}" ] || echo "    save $fit_save"
    cat <<'EOF'
    tran $&step 6n 0 $&step
    let vdi = v(ip) - v(in)
    meas tran fit_t1 when vdi=0 rise=1 td=3n
    meas tran fit_t2 when vdi=0 rise=2 td=3n
    meas tran fit_tn when vdi=0 rise=last
    let fit_n = floor((fit_tn - fit_t1) / (fit_t2 - fit_t1) + 0.5)
    if fit_n lt 4
      echo "fit error: $&fit_n cycles from 3 ns at band $fit_b, vctrl $fit_v"
      quit
    end
    let df = fit_n / (fit_tn - fit_t1) - $fit_target
    set fit_df = "$&df"
    echo "fit_point $fit_b $fit_v $fit_df"
    destroy all
EOF
}

# Points already run at 0.4, 0.85 or 1.3 V in the chosen band are reused.
qvco_fit_row() {
    cat <<'EOF'
    let known = 0
    if abs($fit_v - 0.4) lt 1e-6
      set fit_df = "$fit_df_lo"
      let known = 1
    end
    if abs($fit_v - 0.85) lt 1e-6
      set fit_df = "$fit_df_mid"
      let known = 1
    end
    if abs($fit_v - 1.3) lt 1e-6
      set fit_df = "$fit_df_hi"
      let known = 1
    end
    if known eq 0
EOF
    qvco_fit_run
    cat <<'EOF'
      echo "fit_row $fit_v $fit_df"
    end
EOF
}

qvco_fit() {
    # circuit() starts Vctrl at vmid; every run here sets its own vctrl.
    local target=${1:-} mode=${2:-} nodes=${3:-} vmid=0.85
    awk -v t="$target" 'BEGIN { exit !(t ~ /^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ && t > 1e9 && t < 5e9) }' ||
        fail "qvco_fit: target '$target' is not a frequency in Hz"
    [ -z "$mode" ] || [ "$mode" = settled ] || fail "qvco_fit: second argument '$mode' is not settled"
    [ -z "$nodes" ] || [ "$mode" = settled ] || fail "qvco_fit: nodes are read in the settled run only"
    {
        echo "QVCO fit at $target Hz"
        if [ "$mode" = settled ]; then
            # The PLL's bias block feeds the receivers, as in the loop bench; its cp and c2c
            # outputs see about a receiver diode's 0.8 V.
            circuit 0
            cat <<'EOF'
* BIAS BLOCK
Ven en 0 {vdd}
Xbias vdd 0 en 0 0 bias_vpre ibq bias_cp ibbi ibbq ibti ibtq ibsd ibdi bias_c2c ibdq bias
Rbias_cp bias_cp 0 40k
Rbias_c2c bias_c2c 0 40k

EOF
        else
            circuit
        fi
        kick
        echo ".control"
        echo "set noaskquit"
        echo "option method=trap"
        echo "set fit_target = $target"

        # BAND
        # f falls as the band rises, about 30 MHz a band at 0.85 V. From band 7 the search steps
        # by the offset over that spacing, then between the nearest bands on either side, until
        # it holds the band just above the target in frequency and the one below it, and keeps
        # the nearer, a tie to the lower frequency. Band 15 above the target or band 0 below it
        # ends the search on that band. fit_above -1 and fit_below 16 stand for no band yet, so
        # one clamp to the bands between them serves every step.
        cat <<'EOF'
set fit_v = 0.85
set fit_above = -1
set fit_below = 16
set fit_b = 7
set fit_search = 1
let walk = 0
while $fit_search > 0
EOF
        qvco_fit_run
        cat <<'EOF'
  let walk = walk + 1
  let df = $fit_df
  if df gt 0
    set fit_above = "$fit_b"
    set fit_df_above = "$fit_df"
  else
    set fit_below = "$fit_b"
    set fit_df_below = "$fit_df"
  end
  let a = $fit_above
  let w = $fit_below
  let gap = w - a
  if gap eq 1 or w eq 0 or a eq 15
    set fit_search = 0
  else
    if walk ge 16
      echo "fit error: band search did not end after $&walk runs"
      quit
    end
    if w gt 15
      let da = $fit_df_above
      let n = a + floor(da / 30e6 + 0.5)
    else
      if a lt 0
        let db = $fit_df_below
        let n = w + floor(db / 30e6 + 0.5)
      else
        let da = $fit_df_above
        let db = $fit_df_below
        let n = a + floor(gap * da / (da - db) + 0.5)
      end
    end
    if n lt a + 1
      let n = a + 1
    end
    if n gt w - 1
      let n = w - 1
    end
    set fit_b = "$&n"
  end
end
if $fit_below gt 15
  set fit_band = "$fit_above"
  set fit_df_mid = "$fit_df_above"
else
  set fit_band = "$fit_below"
  set fit_df_mid = "$fit_df_below"
  if $fit_above ge 0
    let da = $fit_df_above
    let db = $fit_df_below
    if da lt -db
      set fit_band = "$fit_above"
      set fit_df_mid = "$fit_df_above"
    end
  end
end
echo "fit_band $fit_band"
echo "fit_row 0.85 $fit_df_mid"
EOF

        # TUNE
        # 0.4 and 1.3 V place the crossing roughly; the rows around it come from a 50 mV grid,
        # and the bracket walks along the grid until it holds the target.
        cat <<'EOF'
set fit_b = "$fit_band"
set fit_v = 0.4
EOF
        qvco_fit_run
        cat <<'EOF'
set fit_df_lo = "$fit_df"
echo "fit_row 0.4 $fit_df_lo"
set fit_v = 1.3
EOF
        qvco_fit_run
        cat <<'EOF'
set fit_df_hi = "$fit_df"
echo "fit_row 1.3 $fit_df_hi"
let dl = $fit_df_lo
let dm = $fit_df_mid
let dh = $fit_df_hi
if dl gt 0 or dh lt 0
  echo "fit error: the target is outside band $fit_band from 0.4 to 1.3 V"
  quit
end
if dm ge 0
  if dm eq dl
    let v0 = 0.4
  else
    let v0 = 0.4 - 0.45 * dl / (dm - dl)
  end
else
  let v0 = 0.85 - 0.45 * dm / (dh - dm)
end
let k = floor((v0 - 0.4) / 0.05)
if k lt 0
  let k = 0
end
if k gt 17
  let k = 17
end
let vk = 0.4 + 0.05 * k
set fit_v = "$&vk"
EOF
        qvco_fit_row
        cat <<'EOF'
set fit_vl = "$fit_v"
set fit_dfl = "$fit_df"
let vk = 0.4 + 0.05 * (k + 1)
set fit_v = "$&vk"
EOF
        qvco_fit_row
        cat <<'EOF'
set fit_vu = "$fit_v"
set fit_dfu = "$fit_df"
let walk = 0
let dfl = $fit_dfl
let dfu = $fit_dfu
while dfl gt 0 or dfu lt 0
  let walk = walk + 1
  if walk gt 6
    echo "fit error: no bracket around the target in band $fit_band"
    quit
  end
  if dfl gt 0
    let k = k - 1
    set fit_vu = "$fit_vl"
    set fit_dfu = "$fit_dfl"
    let vk = 0.4 + 0.05 * k
    set fit_v = "$&vk"
EOF
        qvco_fit_row
        cat <<'EOF'
    set fit_vl = "$fit_v"
    set fit_dfl = "$fit_df"
  else
    let k = k + 1
    set fit_vl = "$fit_vu"
    set fit_dfl = "$fit_dfu"
    let vk = 0.4 + 0.05 * (k + 1)
    set fit_v = "$&vk"
EOF
        qvco_fit_row
        cat <<'EOF'
    set fit_vu = "$fit_v"
    set fit_dfu = "$fit_df"
  end
  let dfl = $fit_dfl
  let dfu = $fit_dfu
end
if dfu eq dfl
  let vc = $fit_vl
else
  let vc = $fit_vl - ($fit_vu - $fit_vl) * dfl / (dfu - dfl)
end
set fit_vc = "$&vc"
echo "fit_vctrl $fit_vc"
EOF

        # LOAD ON VCTRL
        # As the qvco bench reads cvar_pf
        cat <<'EOF'
reset
let b = $fit_band
EOF
        band_lines '$&b'
        cat <<'EOF'
alter Vctrl dc = $fit_vc
op
ac lin 1 1e6 1e6
let cvar = -imag(i(Vctrl)) / (2 * pi * 1e6)
echo "fit_cvar $&cvar"
EOF
        # SETTLED
        # The loop bench reads f from its divider edges near 25 and 35 ns, 25 cycles apart, and
        # vctrl against C1 over the 2 ns before its stop near 38 ns; this run reads both there.
        # The oscillator is still climbing over the fit's 3 to 6 ns. The kick is the loop bench's,
        # 2 mA for 80 ps, since the nodes' jump at the start follows it.
        if [ "$mode" = settled ]; then
            cat <<'EOF'
destroy all
reset
option method=trap
alter @iki[pulse] = [ 0 2m 0 10p 10p 80p 1 ]
alter @ikq[pulse] = [ 0 2m 100p 10p 10p 80p 1 ]
let b = $fit_band
EOF
            band_lines '$&b'
            cat <<'EOF'
alter Vctrl dc = $fit_vc
let step = 1 / (50 * (3.0e9 - 35e6 * b))
tran $&step 39n 0 $&step
let vdi = v(ip) - v(in)
meas tran fit_s1 when vdi=0 rise=1 td=25n
meas tran fit_s2 when vdi=0 rise=2 td=25n
let fit_sk = floor((35e-9 - fit_s1) / (fit_s2 - fit_s1)) + 1
meas tran fit_sn when vdi=0 rise=$&fit_sk td=25n
let fit_n = fit_sk - 1
if fit_n lt 20
  echo "fit error: $&fit_n cycles from 25 ns in the settled run"
  quit
end
let df = fit_n / (fit_sn - fit_s1) - $fit_target
echo "fit_settled $fit_vc $&df"
let q = integ(-i(Vctrl))
meas tran fit_qs avg q from=37n to=39n
echo "fit_charge_settled $&fit_qs"
EOF
            if [ -n "$nodes" ]; then
                cat <<EOF
meas tran fit_e1 when vdi=0 rise=1 td=2n
meas tran fit_e2 when vdi=0 rise=last to=4n
meas tran fit_l1 when vdi=0 rise=1 td=37n
meas tran fit_l2 when vdi=0 rise=last to=39n
foreach node $nodes
  meas tran fit_ne avg v(xvco.\$node) from=\$&fit_e1 to=\$&fit_e2
  meas tran fit_nl avg v(xvco.\$node) from=\$&fit_l1 to=\$&fit_l2
  let fit_no = v(xvco.\$node)[0]
  echo "fit_node \$node \$&fit_no \$&fit_ne \$&fit_nl"
end
EOF
            fi
        fi
        cat <<'EOF'
echo "fit_done"
.endc
.end
EOF
    } > qvco_fit.sp
    run_deck qvco_fit.sp
    grep -q "^fit_done" qvco_fit.log || fail "qvco_fit.log: the fit did not finish"

    # FIT FILE
    awk -v target="$target" -v settled="$([ "$mode" = settled ] && echo 1 || echo 0)" \
        -f "$root/benches/qvco_fit.awk" qvco_fit.log > qvco_fit.txt ||
        fail "qvco_fit.log: no fit"
}
