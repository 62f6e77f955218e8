# PAUSED TRANSIENT
# `paused_tran TSTEP TSTOP TMAX LEVEL TOL PERIOD CYCLES FIRST EVERY` prints the control lines of
# a transient that pauses at FIRST and then every EVERY seconds, reads the phase error of each
# reference cycle that the pause has completed, and ends once CYCLES cycles in a row lie within
# +-TOL seconds, or at TSTOP. The error is the rising crossing of LEVEL by v(fdiv) nearest the
# one by v(ref), as benches/phase_error.awk pairs them, for errors under half of PERIOD.
# Only the run's length comes from here: the bench measures the figure from the written data.
#
# ngspice sets a breakpoint for a `stop when time` given before the run, and a resume moves the
# steps after it in the last digit, so a paused run follows the same deck a few ps apart.
# A pause never comes between a reference edge and its divided edge when PAUSE is a quarter
# PERIOD before a reference edge. A failed meas keeps its old value, so each is checked.
paused_tran() {
    local tstep=$1 tstop=$2 tmax=$3 level=$4 tol=$5 period=$6 cycles=$7 first=$8 every=$9
    cat <<CONTROL
let pause_at = $first
let pause_now = 0
let pause_td = 0
let pause_in = 0
let pause_read = 0
let pause_bad = 0
stop when time > $first
tran $tstep $tstop 0 $tmax
let pause_now = time[length(time) - 1]
while pause_now lt $tstop
  while pause_td + 1.2 * $period lt pause_now
    if pause_bad ne 0
      break
    end
    let pause_ref = -1
    meas tran pause_ref when v(ref)=$level rise=1 td=\$&pause_td
    if pause_ref lt 0
      let pause_bad = 1
      break
    end
    let pause_div_td = pause_ref - $period / 2
    if pause_div_td lt 0
      let pause_div_td = 0
    end
    let pause_err = 1
    meas tran pause_err trig v(ref) val=$level rise=1 td=\$&pause_td targ v(fdiv) val=$level rise=1 td=\$&pause_div_td
    if pause_err ge 1
      let pause_bad = 1
      break
    end
    if abs(pause_err) le $tol
      let pause_in = pause_in + 1
    else
      let pause_in = 0
    end
    let pause_read = pause_read + 1
    let pause_td = pause_ref + $period / 2
  end
  if pause_bad ne 0
    let pause_in = 0
  end
  if pause_in ge $cycles
    break
  end
  let pause_at = pause_at + $every
  delete all
  stop when time > \$&pause_at
  let pause_was = pause_now
  resume
  let pause_now = time[length(time) - 1]
  if pause_now le pause_was
    break
  end
end
echo "paused run: ends at \$&pause_now s, \$&pause_read cycles read, the last \$&pause_in within tolerance"
CONTROL
}
