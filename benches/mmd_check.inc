* The including deck sets tin, first and count and names the nodes clkdiv and q3 to q0.
* The register loads on each rising edge of clkdiv and the MMD uses that value from the next
* edge on, so period j (edge j to j+1) must last 16 + the register at edge j, in input periods.
* Each measure starts from a sentinel of -1 because a failed measure keeps its old value.
.control
let errors = 0
let periods = 0
let previous = 0
let j = first
while j lt first + count
  let ta = -1
  let tb = -1
  let jn = j + 1
  meas tran ta when v(clkdiv)=0.9 rise=$&j
  meas tran tb when v(clkdiv)=0.9 rise=$&jn
  if ta lt 0 or tb lt 0
    echo "period $&j missing"
    let errors = errors + 1
  else
    let tsample = ta - 0.3n
    let b3 = -1
    let b2 = -1
    let b1 = -1
    let b0 = -1
    meas tran b3 find v(q3) at=$&tsample
    meas tran b2 find v(q2) at=$&tsample
    meas tran b1 find v(q1) at=$&tsample
    meas tran b0 find v(q0) at=$&tsample
    let expected = 16 + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
    let seen = (tb - ta)/tin
    let step = previous*100 + expected
    let played = 1
    if previous gt 0
      let played = (step eq 2228) + (step eq 2822) + (step eq 2821) + (step eq 2129) + (step eq 2916) + (step eq 1631) + (step eq 3122)
    end
    echo "period $&j expected $&expected seen $&seen"
    if b3 lt 0 or b2 lt 0 or b1 lt 0 or b0 lt 0
      echo "period $&j register unread"
      let errors = errors + 1
    else
      if abs(seen - expected) gt 0.25 or played lt 1
        echo "period $&j wrong"
        let errors = errors + 1
      else
        let periods = periods + 1
      end
    end
    let previous = expected
  end
  let j = j + 1
end
echo "mmd_errors = $&errors"
echo "mmd_periods = $&periods"
rusage time
.endc
