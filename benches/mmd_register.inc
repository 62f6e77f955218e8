* The including deck names the divider output clkdiv; this drives r3 to r0 through 1k each.
* RATIO REGISTER
* An eight-stage ring a bit, shifted on each rising edge of clkdiv and 3 ns late, plays
* 22 28 22 28 21 29 16 31. Bits from stage 0 to 7:
* bit 3: 0 1 0 1 0 1 0 1, bit 2: 1 1 1 1 1 1 0 1, bit 1: 1 0 1 0 0 0 0 1, bit 0: 0 0 0 0 1 1 0 1
Aclk [clkdiv] [dclk] adc_clock
.model adc_clock adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1e-12 fall_delay=1e-12)
.model dff0 d_dff(clk_delay=3e-9 set_delay=1e-9 reset_delay=1e-9 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dff1 d_dff(clk_delay=3e-9 set_delay=1e-9 reset_delay=1e-9 ic=1 rise_delay=1e-12 fall_delay=1e-12)
A30 b31 dclk null null b30 nb30 dff0
A31 b32 dclk null null b31 nb31 dff1
A32 b33 dclk null null b32 nb32 dff0
A33 b34 dclk null null b33 nb33 dff1
A34 b35 dclk null null b34 nb34 dff0
A35 b36 dclk null null b35 nb35 dff1
A36 b37 dclk null null b36 nb36 dff0
A37 b30 dclk null null b37 nb37 dff1
A20 b21 dclk null null b20 nb20 dff1
A21 b22 dclk null null b21 nb21 dff1
A22 b23 dclk null null b22 nb22 dff1
A23 b24 dclk null null b23 nb23 dff1
A24 b25 dclk null null b24 nb24 dff1
A25 b26 dclk null null b25 nb25 dff1
A26 b27 dclk null null b26 nb26 dff0
A27 b20 dclk null null b27 nb27 dff1
A10 b11 dclk null null b10 nb10 dff1
A11 b12 dclk null null b11 nb11 dff0
A12 b13 dclk null null b12 nb12 dff1
A13 b14 dclk null null b13 nb13 dff0
A14 b15 dclk null null b14 nb14 dff0
A15 b16 dclk null null b15 nb15 dff0
A16 b17 dclk null null b16 nb16 dff0
A17 b10 dclk null null b17 nb17 dff1
A00 b01 dclk null null b00 nb00 dff0
A01 b02 dclk null null b01 nb01 dff0
A02 b03 dclk null null b02 nb02 dff0
A03 b04 dclk null null b03 nb03 dff0
A04 b05 dclk null null b04 nb04 dff1
A05 b06 dclk null null b05 nb05 dff1
A06 b07 dclk null null b06 nb06 dff0
A07 b00 dclk null null b07 nb07 dff1

* REGISTER DRIVERS
Adac [b30 b20 b10 b00] [q3 q2 q1 q0] dac_register
.model dac_register dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1e-15 t_rise=100e-12 t_fall=100e-12)
Rr3 q3 r3 1k
Rr2 q2 r2 1k
Rr1 q1 r1 1k
Rr0 q0 r0 1k
