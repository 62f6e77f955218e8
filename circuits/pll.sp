.subckt pll vdd vss ref en cp_en preset preset_sel1 preset_sel0 band3 band2 band1 band0 r3 r2 r1 r0
+ code1 code0 clr swap_q clk_i_p clk_i_n clk_q_p clk_q_n fdiv win q_leads vc_low vc_high vctrl
.include mmd.sp

* BIAS
* cml2cmos mirrors the diode of the MMD's first stage, so ib_c2c biases the vctrl window.
Xbias vdd vss en preset_sel1 preset_sel0 vpre ib_vco ib_cp ib_buf_i ib_buf_q ib_tap_i ib_tap_q
+ ib_seq ib_div ib_c2c ib_dummy bias

* OSCILLATOR
Xvco vdd vss vctrl band3 band2 band1 band0 ip in xi qp qn xq ib_vco qvco
Xcoil_i ip in xi coil
Xcoil_q qp qn xq coil

* OUTPUT BUFFERS
* I's polarity is fixed, so both cores see the same buffer.
Xbuf_i vdd vss ip in clk_i_p clk_i_n vss ib_buf_i cml_buf
Xbuf_q vdd vss qp qn clk_q_p clk_q_n swap_q ib_buf_q cml_buf

* TAPS AND SEQUENCE DETECTOR
Xtap_i vdd vss ip in tap_ip tap_in ib_tap_i cml_tap
Xtap_q vdd vss qp qn tap_qp tap_qn ib_tap_q cml_tap
Xseq vdd vss tap_ip tap_in tap_qp tap_qn q_leads ib_seq seq_det

* DIVIDER AND ITS DUMMY
* The dummy is a whole first stage held at divide by two, the state the real one spends all
* but one cycle of each output period in, so the Q tap sees the same clock input.
Xmmd vdd vss tap_ip tap_in r3 r2 r1 r0 fdiv ib_div mmd
Xdummy vdd vss tap_qp tap_qn vss vss dummy_p dummy_n dummy_mod ib_dummy cml_div23

* PFD, PUMP AND FILTER
Xpfd vdd vss ref fdiv up upb dn dnb win clr pfd
Xcp vdd vss up upb dn dnb cp_en preset vpre code1 code0 icp ib_cp cp
Xlf icp vctrl vss loop_filter

* VCTRL WINDOW
* On with the bias, so its 1.4 mV of channel charge lands before the band search.
Xwin vdd vss en vctrl ib_c2c vc_low vc_high vc_window

* WIRE LOADS
* Tank nodes to the coil, buffer and tap, equal on both cores
Cwire_ip ip vss 5f
Cwire_in in vss 5f
Cwire_qp qp vss 5f
Cwire_qn qn vss 5f
* Taps to the divider and seq_det, about 60 um each, equal on both taps
Cwire_tap_ip tap_ip vss 8f
Cwire_tap_in tap_in vss 8f
Cwire_tap_qp tap_qp vss 8f
Cwire_tap_qn tap_qn vss 8f
* Dummy outputs, as the MMD's first stage outputs
Cwire_dummy_p dummy_p vss 5f
Cwire_dummy_n dummy_n vss 5f
* Loop nodes
Cwire_ref ref vss 10f
Cwire_fdiv fdiv vss 15f
Cwire_icp icp vss 5f
* vctrl gains about 5 fF for the route to the window
Cwire_vctrl vctrl vss 15f
Cwire_vpre vpre vss 20f
* Preset select and window flags, to and from the logic
Cwire_preset_sel1 preset_sel1 vss 10f
Cwire_preset_sel0 preset_sel0 vss 10f
Cwire_vc_low vc_low vss 10f
Cwire_vc_high vc_high vss 10f
* Ratio bits from the logic
Cwire_r3 r3 vss 10f
Cwire_r2 r2 vss 10f
Cwire_r1 r1 vss 10f
Cwire_r0 r0 vss 10f
* Bias lines, about 150 um each
Cwire_ib_vco ib_vco vss 20f
Cwire_ib_cp ib_cp vss 20f
Cwire_ib_div ib_div vss 20f
Cwire_ib_dummy ib_dummy vss 20f
Cwire_ib_buf_i ib_buf_i vss 20f
Cwire_ib_buf_q ib_buf_q vss 20f
Cwire_ib_tap_i ib_tap_i vss 20f
Cwire_ib_tap_q ib_tap_q vss 20f
Cwire_ib_seq ib_seq vss 20f
Cwire_ib_c2c ib_c2c vss 20f
.ends pll
