* The including deck runs the transient and sets f0, thold and slope (the chirp) and tcheck by
* .csparam, since linearize starts a plot of its own.
.control
* RISING EDGES OF THE OUTPUT
* Found on a uniform 4 ps grid instead of by measures, so that a cell that stops dividing ends
* the list rather than failing a measure. An edge counts only once the output has been 0.1 V
* below zero, so ripple about zero makes none. mark is 1 below -0.1 V and 2 at a rising zero.
linearize v(o1p) v(o1n)
let out = v(o1p) - v(o1n)
let grid = time
let samples = length(out)
let before = out[0,samples-2]
let after = out[1,samples-1]
let mark = (after lt -0.1) + 2*(before lt 0)*(after ge 0)
let edges = vector(2000)
let nedges = 0
let armed = 0
let i = 0
while i lt samples - 1
  if mark[i]
    if mark[i] eq 1
      let armed = 1
    else
      if armed and nedges lt 2000
        let edges[nedges] = grid[i] - before[i]*(grid[i+1] - grid[i])/(after[i] - before[i])
        let nedges = nedges + 1
        let armed = 0
      end
    end
  end
  let i = i + 1
end

* PERIODS AGAINST THE CHIRP
* The input cycles in a period come from the chirp's phase at its two edges. The delay from the
* source to the edge, under 0.2 ns, moves a count by 0.012 at most. Ratios must alternate 2 and 3
* from tcheck on.
let fmax = 0
let reached = 0
let periods2 = 0
let periods3 = 0
let previous = 0
let j = 0
while j lt nedges - 1
  let ta = edges[j]
  let tb = edges[j+1]
  if ta ge tcheck and reached eq 0
    let pa = f0*ta + 0.5*slope*(ta - thold)*(ta - thold)*((ta - thold) gt 0)
    let pb = f0*tb + 0.5*slope*(tb - thold)*(tb - thold)*((tb - thold) gt 0)
    let seen = pb - pa
    let ratio = floor(seen + 0.5)
    let fstart = (f0 + slope*(ta - thold)*((ta - thold) gt 0))/1e9
    echo "period $&j at $&fstart GHz seen $&seen"
    if abs(seen - ratio) gt 0.25 or ratio lt 2 or ratio gt 3 or ratio eq previous
      let reached = 1
      let fmax = f0 + slope*(ta - thold)*((ta - thold) gt 0)
    else
      let periods2 = periods2 + (ratio eq 2)
      let periods3 = periods3 + (ratio eq 3)
      let fmax = f0 + slope*(tb - thold)*((tb - thold) gt 0)
    end
    let previous = ratio
  end
  let j = j + 1
end
if reached eq 0 and periods2 + periods3 eq 0
  echo "Error: cml_div23 gave $&nedges output edges and no period to check"
else
  if reached eq 0
    echo "no wrong period to the end of the chirp: fmax_ghz is a lower bound"
  end
  let fmax_ghz = fmax/1e9
  echo "fmax_ghz = $&fmax_ghz"
  echo "fmax_periods2 = $&periods2"
  echo "fmax_periods3 = $&periods3"
  echo "fmax_reached = $&reached"
end
.endc
