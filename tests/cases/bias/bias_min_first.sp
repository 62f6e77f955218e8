.subckt bias vdd vss en preset_sel1 preset_sel0 vmid ib_vco ib_cp ib_buf_i ib_buf_q ib_tap_i ib_tap_q ib_seq ib_div ib_c2c ib_dummy
Vmid vmid vss 0.85
I_ib_vco vdd ib_vco 18u
I_ib_cp vdd ib_cp 20u
I_ib_buf_i vdd ib_buf_i 20u
I_ib_buf_q vdd ib_buf_q 20u
I_ib_tap_i vdd ib_tap_i 20u
I_ib_tap_q vdd ib_tap_q 20u
I_ib_seq vdd ib_seq dc 20u pwl(0 0 200n 0 210n 20u)
I_ib_div vdd ib_div 27u
I_ib_c2c vdd ib_c2c 22u
I_ib_dummy vdd ib_dummy 27u
.ends bias
