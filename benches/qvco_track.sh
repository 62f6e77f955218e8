# PHASE TRACKING
# Source after benches/qvco_circuit.sh. `track_lines SEG FROM MIN MAX TOL MODE` prints control
# lines that go after `stop when time > SEG` and a paused tran. The run resumes one segment of SEG
# seconds at a time. From segment FROM on, it reads Q's mean lag after I over the 16 I cycles
# that start 9 ns before the segment's end, each cycle's lag taken within 180 degrees of the
# first's so that a lag near 0 does not average to nonsense (each lag and period is a trig-targ
# difference: ngspice keeps an absolute meas time to about 1 ps), and it pauses for good once the
# lag is steady, at segment MIN at the earliest and MAX at the latest. Steady is a step within TOL degrees from
# the reading before, or steps that shrink by at least 20% and then, with MODE remainder, an
# Aitken remainder within TOL, with MODE estimate, an Aitken estimate within TOL of the one a
# segment before, and with MODE band, the same and the lag within 0.5 degree of that estimate
# (the step rule then needs TOL / 5). A lag further than 45 degrees from 90 or 270 is never
# steady, since near in phase the cores drift apart as slowly as they settle; a mismatch sample
# may settle 30 degrees from quadrature. Leaves trk_end (time of the last sample), trk_seg (segments run),
# trk_lag, trk_steady, and trk_final (the estimate, or the last lag when its step was within
# the step rule); echoes "track SEGMENT LAG".
track_lines() {
    local seg=$1 from=$2 min=$3 max=$4 tol=$5 mode=$6
    [ "$mode" = remainder ] || [ "$mode" = estimate ] || [ "$mode" = band ] ||
        fail "track_lines: mode '$mode'"
    local small=$tol
    [ "$mode" = band ] && small=$(awk -v t="$tol" 'BEGIN { print t / 5 }')
    cat <<EOF
  let trk_seg = 1
  let trk_n = 0
  let trk_prev = 1e9
  let trk_dprev = 0
  let trk_lag = 0
  let trk_steady = 0
  let trk_est = 1e9
  let trk_estprev = 1e9
  let trk_rem = 1e9
  let trk_final = 1e9
  while trk_seg le $max
    let trk_end = time[length(time) - 1]
    if trk_seg ge $from
      let vci = v(clk_i_p) - v(clk_i_n)
      let vcq = v(clk_q_p) - v(clk_q_n)
$(lag_lines trk)
      let trk_n = trk_n + 1
      let trk_step = trk_lag - trk_prev
      let trk_err = trk_lag - 90
      if trk_lag gt 180
        let trk_err = trk_lag - 270
      end
      echo "track \$&trk_seg \$&trk_lag"
      if trk_n ge 3
        let trk_ratio = trk_step / (trk_dprev + 1e-30)
        let trk_estprev = trk_est
        let trk_est = 1e9
        let trk_rem = 1e9
        if trk_ratio gt 0
          if trk_ratio le 0.8
            let trk_rem = trk_step * trk_ratio / (1 - trk_ratio)
            let trk_est = trk_lag + trk_rem
          end
        end
      end
      if trk_seg ge $min
        if abs(trk_err) lt 45
          if abs(trk_step) le $small
            let trk_steady = 1
            let trk_final = trk_lag
          end
          if trk_est lt 1e8
            if trk_estprev lt 1e8
              let trk_near = 1
              $( [ "$mode" = band ] && echo 'if abs(trk_lag - trk_est) gt 0.5' )
              $( [ "$mode" = band ] && echo '  let trk_near = 0' )
              $( [ "$mode" = band ] && echo 'end' )
              if $( [ "$mode" = remainder ] && echo 'abs(trk_rem)' || echo 'abs(trk_est - trk_estprev)' ) le $tol
                if trk_near eq 1
                  let trk_steady = 1
                  let trk_final = trk_est
                end
              end
            end
          end
        end
      end
      let trk_dprev = trk_step
      let trk_prev = trk_lag
    end
    if trk_steady eq 1
      break
    end
    if trk_seg eq $max
      break
    end
    let trk_seg = trk_seg + 1
    let trk_next = $seg * trk_seg
    delete all
    stop when time > \$&trk_next
    resume
  end
EOF
}

# LAG READING
# `lag_lines P` prints the lines that read Q's mean lag after I over the 16 I cycles that start
# 9 ns before P_end, with vci and vcq set. Leaves P_lag, in 0 to 360 degrees, and P_t, the mean
# time of the 16 I edges.
lag_lines() {
    sed "s/@/$1/g" <<'EOF'
      let @_a = @_end - 9n
      let @_sum = 0
      let @_tsum = 0
      let @_k = 1
      while @_k le 16
        let @_k1 = @_k + 1
        meas tran @_i when vci=0 rise=$&@_k td=$&@_a
        meas tran @_per trig vci val=0 rise=$&@_k td=$&@_a targ vci val=0 rise=$&@_k1 td=$&@_a
        meas tran @_d trig vci val=0 rise=$&@_k td=$&@_a targ vcq val=0 rise=1 td=$&@_i
        let @_one = 360 * @_d / @_per
        if @_k eq 1
          let @_first = @_one
        end
        if @_one - @_first gt 180
          let @_one = @_one - 360
        end
        if @_first - @_one gt 180
          let @_one = @_one + 360
        end
        let @_sum = @_sum + @_one
        let @_tsum = @_tsum + @_i
        let @_k = @_k + 1
      end
      let @_lag = @_sum / 16
      if @_lag ge 360
        let @_lag = @_lag - 360
      end
      if @_lag lt 0
        let @_lag = @_lag + 360
      end
      let @_t = @_tsum / 16
EOF
}
