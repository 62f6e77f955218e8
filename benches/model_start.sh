# START-UP
# Source after benches/qvco_circuit.sh, benches/model_noise.sh and benches/qvco_track.sh. After enter_run,
# `start_circuit` writes start.cir and quad.cir, `start_control` prints the control lines of
# the model bench's start deck, and `start_reading` reads start.log into start.txt.
#
# Two runs, each read every segment as Q's mean lag after I over 16 cycles:
#   start  qvco_start's in-phase start, the slowest of its three at every corner: the bias
#          block from its enable through a logic buffer, 20 fC kicks 20 ns after it with Q's
#          1 ps (0.9 degree) after I's; it stops once three readings fall towards quadrature
#          and the last is within start_from
#   quad   the QVCO running from its operating point with the bias block on, kicked to full
#          swing with Q 10 ps (9 degrees) late of quadrature, read every sixth of the start's
#          last time constant; it stops once three readings fall at rates within 10%, which
#          is the rate of small errors
# Band 8 and vctrl at vmid, as the sequencer holds them in START. At slow the error falls
# ever slower as it nears quadrature, and at fast ever faster, so the start is bounded by the
# last start reading's time plus the time its error takes to fall to 1 degree at the slower of
# the two runs' rates, and one time constant more for a settled lag off quadrature
# (benches/model_start.awk).
start_band=8
start_t_en=1.1e-9
start_t_kick=21.1e-9
start_nudge=1e-12
start_quad_lag=110e-12
# Step and circuit: note "The model bench's start-up deck"
start_step=14p
start_seg=10e-9
start_from=30
start_tol=1
# 1.5 us of start at most, and 20 quad segments of 3 to 30 ns
start_seg_max=150
start_quad_max=20

# CIRCUITS
# The ISF deck's QVCO: every load on the tanks, without the dividers and seq_det behind the
# taps. Their bias outputs end in receiver diodes, as in the bias deck.
start_bias() {
    cat <<EOF
* BIAS BLOCK
* Its cp and c2c outputs see about a receiver diode's 0.8 V.
Xbias vdd 0 en 0 0 bias_vpre ibq bias_cp ibbi ibbq ibti ibtq ibsd ibdi bias_c2c ibdq bias
Rbias_cp bias_cp 0 40k
Rbias_c2c bias_c2c 0 40k
Xrx_sd ibsd ibsd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=1 ad=1.62 as=1.62 pd=11.78 ps=11.78
Xrx_di ibdi ibdi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=1 ad=1.62 as=1.62 pd=11.78 ps=11.78
Xrx_dq ibdq ibdq 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=1 ad=1.62 as=1.62 pd=11.78 ps=11.78
EOF
}

start_circuit() {
    {
        echo "QVCO start-up from enable"
        lite_circuit 0
        start_bias
        cat <<EOF
Ven_src en_src 0 pulse(0 {vdd} 1n 200p 200p 1 2)
Ren en_src en_in 50
Xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* KICKS
Iki in ip pulse(0 1m $start_t_kick 10p 10p 10p 1)
Ikq qn qp pulse(0 1m $(awk -v k="$start_t_kick" -v n="$start_nudge" 'BEGIN { printf "%.6e", k + n }') 10p 10p 10p 1)
.end
EOF
    } > start.cir
    {
        echo "QVCO settling on quadrature"
        lite_circuit 0
        start_bias
        cat <<EOF
Ven en 0 {vdd}

* KICKS
* The qvco bench's, with Q 10 ps late
Iki in ip pulse(0 15m 0 10p 10p 60p 1)
Ikq qn qp pulse(0 15m $start_quad_lag 10p 10p 60p 1)
.end
EOF
    } > quad.cir
}

# READING
# Q's mean lag after I over the 16 I cycles from 9 ns before the run's end, each cycle's lag
# taken within 180 degrees of the first's; leaves st_t, the mean time of their I edges, and
# st_e, the lag less 90 or 270 degrees.
start_lag_lines() {
    cat <<'EOF'
    let st_end = time[length(time) - 1]
    let vci = v(clk_i_p) - v(clk_i_n)
    let vcq = v(clk_q_p) - v(clk_q_n)
EOF
    lag_lines st
    cat <<'EOF'
    let st_e = st_lag - 90
    if st_lag gt 180
      let st_e = st_lag - 270
    end
EOF
}

# `start_run CIRCUIT TAG SEG FIRST MAX RULE` runs CIRCUIT in segments of SEG, reads from the
# segment that ends after FIRST on, echoes "TAG_read T ERR" and stops once the lines of RULE
# set st_done; st_e1, st_t1, st_e2 and st_t2 hold the two readings before. Ends with "TAG_end
# T DONE".
start_run() {
    local cir=$1 tag=$2 seg=$3 first=$4 max=$5 rule=$6
    cat <<EOF
source $cir
option method=trap
let b = $start_band
EOF
    band_lines '$&b'
    cat <<EOF
save clk_i_p clk_i_n clk_q_p clk_q_n
let st_stop = $seg * $max
stop when time > $seg
tran $start_step \$&st_stop 0 $start_step
let st_seg = 1
let st_n = 0
let st_e1 = 0
let st_e2 = 0
let st_t1 = 0
let st_t2 = 0
let st_done = 0
let st_end = 0
while st_seg le $max
  let st_now = time[length(time) - 1]
  if st_now gt $first
EOF
    start_lag_lines
    cat <<EOF
    echo "${tag}_read \$&st_t \$&st_e"
    let st_n = st_n + 1
EOF
    "$rule"
    cat <<EOF
    let st_e2 = st_e1
    let st_t2 = st_t1
    let st_e1 = st_e
    let st_t1 = st_t
  end
  if st_done eq 1
    break
  end
  if st_seg eq $max
    break
  end
  let st_seg = st_seg + 1
  let st_next = $seg * st_seg
  delete all
  stop when time > \$&st_next
  resume
end
echo "${tag}_end \$&st_end \$&st_done"
destroy all
remcirc
EOF
}

# Three readings on one side of quadrature that fall, the last within start_from and over
# start_tol. The quad run's segment is a sixth of the last time constant, 3 to 30 ns.
start_start_rule() {
    cat <<EOF
    if st_n ge 3
      if st_e * st_e1 gt 0 and st_e1 * st_e2 gt 0
        if abs(st_e) lt abs(st_e1) and abs(st_e1) lt abs(st_e2)
          if abs(st_e) le $start_from and abs(st_e) gt $start_tol
            let st_done = 1
            let st_q = (st_t - st_t1) / ln(abs(st_e1 / st_e)) / 6
            if st_q lt 3n
              let st_q = 3n
            end
            if st_q gt 30n
              let st_q = 30n
            end
            set quad_seg = "\$&st_q"
          end
        end
      end
    end
EOF
}

# Three readings on one side of quadrature that fall, the last two rates within 10% of each
# other, and an error still over 1 degree
start_quad_rule() {
    cat <<'EOF'
    if st_n ge 3
      if st_e * st_e1 gt 0 and st_e1 * st_e2 gt 0
        if abs(st_e) lt abs(st_e1) and abs(st_e1) lt abs(st_e2) and abs(st_e) gt 1
          let st_tau1 = (st_t1 - st_t2) / ln(abs(st_e2 / st_e1))
          let st_tau2 = (st_t - st_t1) / ln(abs(st_e1 / st_e))
          if abs(st_tau2 - st_tau1) le 0.1 * st_tau2
            let st_done = 1
          end
        end
      end
    end
EOF
}

# The start reads from 60 ns, once its swing has grown; the quad run from 12 ns, so that its
# first 16 cycles begin 3 ns after the kick, as the qvco bench reads. A start that never
# settles leaves quad_seg unset, and the quad run then stops the deck.
start_control() {
    start_run start.cir start "$start_seg" 59n "$start_seg_max" start_start_rule
    start_run quad.cir quad '$quad_seg' 11.9n "$start_quad_max" start_quad_rule
}

# READING
# ngspice's progress lines end in a carriage return, and an echo may follow one on its line.
start_reading() {
    tr '\r' '\n' < start.log |
        awk -v t0="$start_t_en" -v tol="$start_tol" -v from="$start_from" \
            -f "$root/benches/model_start.awk" > start.txt ||
        fail "start.log: no start (see start.txt)"
}
