* cml_div23 highest clock frequency at ratios 2 and 3, from a chirped cml_tap

* SUPPLIES
* Ramped from zero, as in the ratio bench.
Vdd vdd 0 pwl(0 0 1n {vdd})
Iib vdd ib pwl(0 0 1n 20u)
Iibt vdd ibt pwl(0 0 1n 20u)

* INPUT
* Core I's swing through the tank's impedance, into a tap as in the PLL. 2.5 GHz until 30 ns,
* then rising 50 MHz a ns to 10.5 GHz at 190 ns.
.param f0=2.5e9 thold=30e-9 slope=5e16
.csparam f0={f0} thold={thold} slope={slope}
* The cell starts to divide near 13 ns, once the 20 uA references have charged their mirrors'
* gates, so periods count from 20 ns.
.csparam tcheck=20e-9
Binp sp cm v = 0.4*sin(2*pi*(f0*time + 0.5*slope*(time-thold)*(time-thold)*u(time-thold)))
Binn sn cm v = -0.4*sin(2*pi*(f0*time + 0.5*slope*(time-thold)*(time-thold)*u(time-thold)))
Vcm cm 0 0.9
Rsp sp vip 100
Rsn sn vin 100
.include circuits/cml_tap.sp
Xtap vdd 0 vip vin ckp ckn ibt cml_tap
* From zero the tap's gate bias settles with a time constant of about 50 ns, so it starts at
* vbg's share of vdd (309.6 k of 375.8 k).
.ic v(xtap.vbg)={0.824*vdd} v(xtap.gp)={0.824*vdd} v(xtap.gn)={0.824*vdd}

* CELL
* p high, so modin alone sets the ratio.
Xdut vdd 0 ckp ckn modin vdd o1p o1n mod1 ib cml_div23

* LOADS AS IN THE MMD
.include circuits/cml2cmos.sp
Xcv vdd 0 o1p o1n c2 ib cml2cmos
Cwire_o1p o1p 0 5f
Cwire_o1n o1n 0 5f
Cwire_mod1 mod1 0 2f
Cwire_c2 c2 0 5f
Cck2 c2 0 15f ; cell 2's clock gates, 13.6 um

* MODIN
* Toggled on each falling edge of c2, where cell 2's modout changes in the MMD, but without cell
* 2's delay (mmd_fmax covers that path). The cell reads modin as its output falls, so each new
* value has two input periods less cml2cmos's delay to arrive. Every XSPICE delay is set here,
* since ngspice's default is 1 ns.
Aclk [c2] [dclk] adc_clock
.model adc_clock adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1e-12 fall_delay=1e-12)
Ainv dclk dclkb clock_inverter
.model clock_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
Atog nmodq dclkb null null modq nmodq toggle
.model toggle d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
Adac [modq] [modin] modin_driver
.model modin_driver dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1e-15 t_rise=50e-12 t_fall=50e-12)

.control
set num_threads=1
option klu
tran 4p 190n 0 2p

.endc
.include benches/cml_div23_fmax_check.inc
.control
rusage time
.endc
.end
