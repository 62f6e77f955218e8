* MMD highest input frequency with ratios 21 and 29 alternating, from a chirped input

* SUPPLIES
* Ramped from zero, as in the ratio bench.
Vdd vdd 0 pwl(0 0 1n {vdd})
Iib vdd ib pwl(0 0 1n 20u)
Iibt vdd ibt pwl(0 0 1n 20u)

* INPUT
* 2.9 GHz until 60 ns, then rising 20 MHz a ns to 4.7 GHz at 150 ns.
Binp sp cm v = 0.4*sin(2*pi*(2.9e9*time + 1e16*(time-60e-9)*(time-60e-9)*u(time-60e-9)))
Binn sn cm v = -0.4*sin(2*pi*(2.9e9*time + 1e16*(time-60e-9)*(time-60e-9)*u(time-60e-9)))
Vcm cm 0 0.9
Rsp sp vip 100
Rsn sn vin 100
Xtap vdd 0 vip vin ckp ckn ibt cml_tap

* MMD
.include circuits/mmd.sp
X1 vdd 0 ckp ckn r3 r2 r1 r0 clkdiv ib mmd

* CLOCK LOAD
Xpfd clkdiv vdd vdd 0 0 vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1
Cwire_clkdiv clkdiv 0 30f

* RATIO REGISTER
* Bit 3 toggles on each rising edge of clkdiv, 3 ns late, so the ratio alternates 21 and 29.
Aclk [clkdiv] [dclk] adc_clock
.model adc_clock adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1e-12 fall_delay=1e-12)
.model dff0 d_dff(clk_delay=3e-9 set_delay=1e-9 reset_delay=1e-9 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dff1 d_dff(clk_delay=3e-9 set_delay=1e-9 reset_delay=1e-9 ic=1 rise_delay=1e-12 fall_delay=1e-12)
A30 b31 dclk null null b30 nb30 dff0
A31 b30 dclk null null b31 nb31 dff1
Adac [b30] [q3] dac_register
.model dac_register dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1e-15 t_rise=100e-12 t_fall=100e-12)
Rr3 q3 r3 1k
Vq2 q2 0 pwl(0 0 1n {vdd})
Rr2 q2 r2 1k
Rr1 0 r1 1k
Vq0 q0 0 pwl(0 0 1n {vdd})
Rr0 q0 r0 1k

.control
set num_threads=1
option klu
tran 4.2p 150n 0 4.2p

* RISING EDGES OF CLKDIV
* Found on the uniform grid instead of by measures, so that a clock that stops at high frequency
* ends the list rather than failing a measure.
linearize v(clkdiv) v(q3)
let clock = v(clkdiv)
let bit = v(q3)
let grid = time
let samples = length(clock)
let edges = vector(64)
let nedges = 0
let i = 1
while i lt samples
  let up = (clock[i-1] lt 0.9) and (clock[i] ge 0.9)
  if up and nedges lt 64
    let edges[nedges] = grid[i-1] + (0.9 - clock[i-1])*(grid[i] - grid[i-1])/(clock[i] - clock[i-1])
    let nedges = nedges + 1
  end
  let i = i + 1
end

* PERIODS AGAINST THE CHIRP
* The input cycles in a period come from the chirp's phase, taken 1 ns (the input to clkdiv delay)
* before each edge; 0.5 ns of error in that delay moves the count by less than 0.1.
let f0 = 2.9e9
let tramp = 60n
let slope = 2e16
let latency = 1n
let dt = grid[1] - grid[0]
let fmax = 0
let reached = 0
let checked = 0
let previous = 0
let j = 2
while j lt nedges - 1
  let ta = edges[j] - latency
  let tb = edges[j+1] - latency
  let pa = f0*ta + 0.5*slope*(ta - tramp)*(ta - tramp)*((ta - tramp) gt 0)
  let pb = f0*tb + 0.5*slope*(tb - tramp)*(tb - tramp)*((tb - tramp) gt 0)
  let index = floor((edges[j] - 0.3n - grid[0])/dt)
  let expected = 21 + 8*(bit[index] gt 0.9)
  let seen = pb - pa
  let fstart = (f0 + slope*(ta - tramp)*((ta - tramp) gt 0))/1e9
  echo "period $&j at $&fstart GHz expected $&expected seen $&seen"
  if reached eq 0
    if abs(seen - expected) gt 0.25 or expected eq previous
      let reached = 1
      let fmax = f0 + slope*(ta - tramp)*((ta - tramp) gt 0)
    else
      let checked = checked + 1
      let fmax = f0 + slope*(tb - tramp)*((tb - tramp) gt 0)
    end
  end
  let previous = expected
  let j = j + 1
end
let fmax_ghz = fmax/1e9
echo "mmd_fmax_ghz = $&fmax_ghz"
echo "mmd_fmax_periods = $&checked"
echo "mmd_fmax_reached = $&reached"
rusage time
.endc
.end
