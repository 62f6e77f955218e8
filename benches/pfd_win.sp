pfd window flag read by a clk_ref flip-flop, with the pump and filter as load

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vmid vmid 0 0.85
iib vdd ib 20u
rhi vdd hi 1k
rlo 0 lo 1k

* CLOCKS
* ref crosses mid-rail at 10 ns + k x 10 ns. fdiv is 2 ns wide and carries one case a cycle:
* k=4 up 0.5, k=6 up 2, k=8 up 5, k=10 dn 0.5, k=12 dn 2, k=14 dn 5, k=16-19 up 3, k=21-24 dn 3,
* every other cycle aligned. Up-leading means fdiv is late.
vref refs 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
rref refs ref 50
vfdiv fdivs 0 pwl(0 0
+ 9.95n 0 10.05n {vdd} 11.95n {vdd} 12.05n 0
+ 19.95n 0 20.05n {vdd} 21.95n {vdd} 22.05n 0
+ 29.95n 0 30.05n {vdd} 31.95n {vdd} 32.05n 0
+ 40.45n 0 40.55n {vdd} 42.45n {vdd} 42.55n 0
+ 49.95n 0 50.05n {vdd} 51.95n {vdd} 52.05n 0
+ 61.95n 0 62.05n {vdd} 63.95n {vdd} 64.05n 0
+ 69.95n 0 70.05n {vdd} 71.95n {vdd} 72.05n 0
+ 84.95n 0 85.05n {vdd} 86.95n {vdd} 87.05n 0
+ 89.95n 0 90.05n {vdd} 91.95n {vdd} 92.05n 0
+ 99.45n 0 99.55n {vdd} 101.45n {vdd} 101.55n 0
+ 109.95n 0 110.05n {vdd} 111.95n {vdd} 112.05n 0
+ 117.95n 0 118.05n {vdd} 119.95n {vdd} 120.05n 0
+ 129.95n 0 130.05n {vdd} 131.95n {vdd} 132.05n 0
+ 134.95n 0 135.05n {vdd} 136.95n {vdd} 137.05n 0
+ 149.95n 0 150.05n {vdd} 151.95n {vdd} 152.05n 0
+ 162.95n 0 163.05n {vdd} 164.95n {vdd} 165.05n 0
+ 172.95n 0 173.05n {vdd} 174.95n {vdd} 175.05n 0
+ 182.95n 0 183.05n {vdd} 184.95n {vdd} 185.05n 0
+ 192.95n 0 193.05n {vdd} 194.95n {vdd} 195.05n 0
+ 199.95n 0 200.05n {vdd} 201.95n {vdd} 202.05n 0
+ 206.95n 0 207.05n {vdd} 208.95n {vdd} 209.05n 0
+ 216.95n 0 217.05n {vdd} 218.95n {vdd} 219.05n 0
+ 226.95n 0 227.05n {vdd} 228.95n {vdd} 229.05n 0
+ 236.95n 0 237.05n {vdd} 238.95n {vdd} 239.05n 0
+ 249.95n 0 250.05n {vdd} 251.95n {vdd} 252.05n 0)
rfdiv fdivs fdiv 50

* PFD, PUMP AND FILTER
xpfd vdd 0 ref fdiv up upb dn dnb win clr pfd
xcp vdd 0 up upb dn dnb hi lo vmid lo hi out ib cp
xlf out vctrl 0 loop_filter
Cvar_load vctrl 0 1.5p
.ic v(out)=0.85 v(vctrl)=0.85 v(xlf.n1)=0.85

* LOGIC
* The lock detector samples win on clk_ref's falling edge and raises clr on that edge
* until the next rising edge (a falling-edge toggle and a rising-edge copy, XORed).
vrst rsts 0 pwl(0 0 3n 0 3.1n {vdd})
rrst rsts rstb 1k
xclk ref 0 0 vdd vdd clkr sky130_fd_sc_hd__clkbuf_1
xsample clkr win vdd 0 0 vdd vdd winq sky130_fd_sc_hd__dfrtn_1
xtog clkr togb rstb 0 0 vdd vdd tog sky130_fd_sc_hd__dfrtn_1
xtogi tog 0 0 vdd vdd togb sky130_fd_sc_hd__inv_1
xcopy clkr tog rstb 0 0 vdd vdd togc sky130_fd_sc_hd__dfrtp_1
xclr tog togc 0 0 vdd vdd clr sky130_fd_sc_hd__xor2_1

* A 100 ps step limit with trtol 1 reads every figure of the 10 ps limit within 2% at a third
* of the CPU time (note "pfdcp bench CPU time").
.options trtol=1
.control
set num_threads=1
tran 10p 262n 0 100p
let vh = v(vdd)[0] / 2

* on-time of the up output switch in an aligned cycle, the reset pulse the pump sees
meas tran rw trig v(upb) val=$&vh fall=1 td=29n targ v(upb) val=$&vh rise=1 td=29n
let pfd_reset_ps = rw * 1e12
echo "pfd_reset_ps = $&pfd_reset_ps"

* window threshold: the 5 ns case's one-sided pulse to the set it makes
meas tran tw trig v(xpfd.wx) val=$&vh rise=1 td=79n targ v(xpfd.wset) val=$&vh rise=1 td=79n
let pfd_window_ps = tw * 1e12
echo "pfd_window_ps = $&pfd_window_ps"

* clear pulse of an aligned cycle
meas tran tc trig v(xpfd.clrpb) val=$&vh fall=1 td=52n targ v(xpfd.clrpb) val=$&vh rise=1 td=52n
let pfd_clear_ps = tc * 1e12
echo "pfd_clear_ps = $&pfd_clear_ps"

* each case is read 9 ns after its reference edge, after the falling-edge sample
meas tran q4 find v(winq) at=49n
meas tran q5 find v(winq) at=59n
meas tran q6 find v(winq) at=69n
meas tran q7 find v(winq) at=79n
meas tran q8 find v(winq) at=89n
meas tran q9 find v(winq) at=99n
meas tran q10 find v(winq) at=109n
meas tran q11 find v(winq) at=119n
meas tran q12 find v(winq) at=129n
meas tran q13 find v(winq) at=139n
meas tran q14 find v(winq) at=149n
meas tran q15 find v(winq) at=159n
meas tran q16 find v(winq) at=169n
meas tran q17 find v(winq) at=179n
meas tran q18 find v(winq) at=189n
meas tran q19 find v(winq) at=199n
meas tran q20 find v(winq) at=209n
meas tran q21 find v(winq) at=219n
meas tran q22 find v(winq) at=229n
meas tran q23 find v(winq) at=239n
meas tran q24 find v(winq) at=249n
meas tran q25 find v(winq) at=259n

let win_up_0p5 = q4 gt vh
let win_up_2 = q6 gt vh
let win_up_5 = q8 gt vh
let win_dn_0p5 = q10 gt vh
let win_dn_2 = q12 gt vh
let win_dn_5 = q14 gt vh
let win_up_3_cycles = (q16 gt vh) + (q17 gt vh) + (q18 gt vh) + (q19 gt vh)
let win_dn_3_cycles = (q21 gt vh) + (q22 gt vh) + (q23 gt vh) + (q24 gt vh)
let win_aligned_high = (q5 gt vh) + (q7 gt vh) + (q9 gt vh) + (q11 gt vh) + (q13 gt vh) + (q15 gt vh) + (q20 gt vh) + (q25 gt vh)
echo "win_up_0p5 = $&win_up_0p5"
echo "win_up_2 = $&win_up_2"
echo "win_up_5 = $&win_up_5"
echo "win_dn_0p5 = $&win_dn_0p5"
echo "win_dn_2 = $&win_dn_2"
echo "win_dn_5 = $&win_dn_5"
echo "win_up_3_cycles = $&win_up_3_cycles"
echo "win_dn_3_cycles = $&win_dn_3_cycles"
echo "win_aligned_high = $&win_aligned_high"
.endc
.end
