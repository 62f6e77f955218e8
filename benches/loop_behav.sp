Loop closed on behavioural blocks

* PARAMETERS
.param vdd=1.8 fref=100e6 ndiv=25 f0={ndiv*fref}
.param kvco=100e6 v0=0.85 icp=100e-6
.param r1=12k c1=120p c2=2p r3=2k c3={0.5p+1.5p}
.param sharp=35
.param lead0=1 voff=0 amod=0 fmod=1e6

* The edges are tanh of a cosine of the phase, 100 ps from 10% to 90%.
* Phases are in ns of lead on a 100 MHz clock, so 1 V is 1 ns.

* REFERENCE
Bthr thr 0 V={amod*sin(2*pi*fmod*time)}
Bref ref 0 V={vdd/2*(1-tanh(sharp*cos(2*pi*fref*(time+v(thr)*1e-9))))}

* OSCILLATOR AND DIVIDER
* Cphi integrates the frequency offset of the oscillator as divided-clock
* lead: 1 A of current is a relative offset of 1, into 1 nF.
Bphi 0 phd I={kvco*(v(vctrl)-v0)/f0}
Cphi phd 0 1n ic={lead0}
Rphi phd 0 1e15
Bdiv div 0 V={vdd/2*(1-tanh(sharp*cos(2*pi*fref*(time+v(phd)*1e-9))))}

* PFD
Aadc [ref div] [dref ddiv] adc1
Ahigh dhigh high1
Aup dhigh dref null drst dup dupn dff1
Adn dhigh ddiv null drst ddn ddnn dff1
Arst [dup ddn] drst and1
Adac [dup ddn] [up dn] dac1
.model adc1 adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
.model high1 d_pullup(load=1e-12)
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model and1 d_and(rise_delay=200e-12 fall_delay=200e-12)
.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50e-12 t_fall=50e-12)

* PUMP
Bcp 0 cp I={icp*(v(up)-v(dn))}

* LOOP FILTER
* C3 holds the 0.5 pF MIM and the 1.5 pF that the varactors put on vctrl.
R1 cp n1 {r1}
C1 n1 0 {c1} ic={v0+voff}
C2 cp 0 {c2} ic={v0+voff}
R3 cp vctrl {r3}
C3 vctrl 0 {c3} ic={v0+voff}
Rdc cp 0 1e15

* LINEAR MODEL, CLOSED
* The pump's mean current is icp times the phase error in cycles.
Vthl thl 0 dc 0 ac 1
Bpl 0 cpl I={icp*fref*1e-9*(v(thl)-v(phl))}
R1l cpl n1l {r1}
C1l n1l 0 {c1} ic={v0+voff}
C2l cpl 0 {c2} ic={v0+voff}
R3l cpl vctrll {r3}
C3l vctrll 0 {c3} ic={v0+voff}
Rdcl cpl 0 1e12
Bphl 0 phl I={kvco*(v(vctrll)-v0)/f0}
Cphl phl 0 1n ic={lead0}
Rphl phl 0 1e12

* LINEAR MODEL, OPEN
Vtho tho 0 dc 0 ac 1
Bpo 0 cpo I={icp*fref*1e-9*v(tho)}
R1o cpo n1o {r1}
C1o n1o 0 {c1}
C2o cpo 0 {c2}
R3o cpo vctrlo {r3}
C3o vctrlo 0 {c3}
Rdco cpo 0 1e12
Bpho 0 pho I={kvco*v(vctrlo)/f0}
Cpho pho 0 1n
Rpho pho 0 1e12

* PROBES
Berr err 0 V={abs(v(phd)-v(thr))}
Berrl errl 0 V={abs(v(phl))}
Bsin ps 0 V={v(phd)*sin(2*pi*fmod*time)}
Bcos pc 0 V={v(phd)*cos(2*pi*fmod*time)}

.control
set num_threads=1
set noaskquit
let tmax = 5e-12

* HAND EQUATIONS
ac dec 400 10k 100Meg
meas ac crossover_hz when vdb(pho)=0
meas ac phase_at_crossover find vp(pho) at=crossover_hz
meas ac peaking_db max vdb(phl)
meas ac bandwidth_hz when vdb(phl)=-3 fall=1
let linear_crossover_mhz = crossover_hz/1e6
let linear_phase_margin_deg = 180 + phase_at_crossover*180/pi
let linear_bandwidth_mhz = bandwidth_hz/1e6
let linear_peaking_db = peaking_db
print linear_crossover_mhz linear_phase_margin_deg linear_bandwidth_mhz linear_peaking_db

* STEP RESPONSE
* The sampled loop and the linear model start together from a 1 ns lead.
save phd phl vctrl err errl
tran 10p 12u 0 $&tmax uic
meas tran step_settle_s when v(err)=0.02 cross=last
meas tran step_settle_linear_s when v(errl)=0.02 cross=last
meas tran step_end_ps avg v(phd) from=11u to=12u
let step_settle_us = step_settle_s*1e6
let step_settle_linear_us = step_settle_linear_s*1e6
let step_end_ps = step_end_ps*1e3
print step_settle_us step_settle_linear_us step_end_ps
wrdata build/loop_behav/step.txt v(phd) v(phl) v(vctrl)

* STEP WITH VCTRL OFF
* A 1 ns lag with vctrl 50 mV high is the slower of the two sign pairs.
alterparam lead0=-1
alterparam voff=0.05
reset
save phd phl vctrl err errl
tran 10p 12u 0 $&tmax uic
meas tran offset_settle_s when v(err)=0.02 cross=last
meas tran offset_settle_linear_s when v(errl)=0.02 cross=last
let offset_settle_us = offset_settle_s*1e6
let offset_settle_linear_us = offset_settle_linear_s*1e6
print offset_settle_us offset_settle_linear_us
wrdata build/loop_behav/step_offset.txt v(phd) v(phl) v(vctrl)

* CLOSED-LOOP TRANSFER
* The reference phase swings 0.1 ns at fmod, and H is the first Fourier term
* of the divided phase over two cycles of fmod after 6 us of settling.
alterparam lead0=0
alterparam voff=0
alterparam amod=0.1
foreach fm 0.22e6 0.5e6 0.73e6 1.05e6 1.5e6
  alterparam fmod=$fm
  reset
  let tstop = 6e-6 + 2/$fm
  set tstop = "$&tstop"
  save ps pc
  tran 10p $tstop 0 $&tmax uic
  meas tran sin_part integ v(ps) from=6e-6 to=$tstop
  meas tran cos_part integ v(pc) from=6e-6 to=$tstop
  let a = sin_part*$fm/0.1
  let b = cos_part*$fm/0.1
  let d = (1 - a)^2 + b^2
  let gr = (a*(1 - a) - b^2)/d
  let gi = b/d
  let fmod_mhz = $fm/1e6
  let h_db = 10*log10(a^2 + b^2)
  let g_db = 10*log10(gr^2 + gi^2)
  let g_deg = atan(gi/gr)*180/pi - 180
  print fmod_mhz h_db g_db g_deg
  setplot ac1
  meas ac h_db_linear find vdb(phl) at=$fm
  meas ac g_db_linear find vdb(pho) at=$fm
  meas ac g_rad_linear find vp(pho) at=$fm
  let g_deg_linear = g_rad_linear*180/pi
  print g_deg_linear
end
.endc
.end
