pll_mash in d_cosim, four wrapper modes of 30 clk_div cycles each
.param vdd=1.8

* CLOCK
* Rising edges at 5 ns + k x 10 ns, 100 ps edges through 50 ohm
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Cload_clk clk 0 20f

* RESET AND MODE
* A segment every 400 ns: mode set at +0.5 ns, rst_n low from +1 to +3 ns,
* so the edge at +5 ns is the wrapper's preload edge.
Vrst rst 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd}
+ 401n {vdd} 401.1n 0 403n 0 403.1n {vdd}
+ 801n {vdd} 801.1n 0 803n 0 803.1n {vdd}
+ 1201n {vdd} 1201.1n 0 1203n 0 1203.1n {vdd})
Vmode1 mode1 0 PWL(0 0 800.5n 0 800.6n {vdd})
Vmode0 mode0 0 PWL(0 0 400.5n 0 400.6n {vdd} 800.5n {vdd} 800.6n 0 1200.5n 0 1200.6n {vdd})

* MASH
abits [clk rst mode1 mode0] [clk_d rst_d mode1_d mode0_d] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
amash [clk_d rst_d mode1_d mode0_d] [ratio3_d ratio2_d ratio1_d ratio0_d] mash
.model mash d_cosim simulation="ivlng" sim_args=["build/cosim/pll_mash_cosim.vvp"] delay=1n
adac [ratio3_d ratio2_d ratio1_d ratio0_d] [ratio3 ratio2 ratio1 ratio0] tovolts
.model tovolts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* READOUT
* MMD ratio from the bridge outputs, read mid-cycle at 10 ns + k x 10 ns
Bmmd mmd 0 V = 16 + 8*u(v(ratio3)-{vdd/2}) + 4*u(v(ratio2)-{vdd/2}) + 2*u(v(ratio1)-{vdd/2}) + u(v(ratio0)-{vdd/2})

.options interp
.control
set num_threads=1
tran 10n 1600n 0 50p
let mmd_at = v(mmd)
let segment = 0
while segment < 4
  set line = ""
  let k = 0
  while k < 30
    let index = 40 * segment + 1 + k
    let value = mmd_at[index]
    set line = "$line $&value"
    let k = k + 1
  end
  if segment = 0
    echo "seq_off =$line"
  end
  if segment = 1
    echo "seq_frac =$line"
  end
  if segment = 2
    echo "seq_spread =$line"
  end
  if segment = 3
    echo "seq_preload =$line"
  end
  let segment = segment + 1
end
.endc
.end
