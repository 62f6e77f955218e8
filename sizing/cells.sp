* Kit cell delay against load
* Each cell input is driven by its own inv_2 from a 100 ps pulse, so input edges are real.

.param tper=4n

* SUPPLIES
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0.5n 100p 100p {tper/2-100p} {tper})
Vd dp 0 pulse(0 {vdd} 1.2n 100p 100p {tper-100p} {2*tper})

* INV_1
Xs_inv_1_2 in vss vss vdd vdd a_inv_1_2 sky130_fd_sc_hd__inv_2
X_inv_1_2 a_inv_1_2 vss vss vdd vdd y_inv_1_2 sky130_fd_sc_hd__inv_1
Cload_inv_1_2 y_inv_1_2 0 2f
Xs_inv_1_5 in vss vss vdd vdd a_inv_1_5 sky130_fd_sc_hd__inv_2
X_inv_1_5 a_inv_1_5 vss vss vdd vdd y_inv_1_5 sky130_fd_sc_hd__inv_1
Cload_inv_1_5 y_inv_1_5 0 5f
Xs_inv_1_10 in vss vss vdd vdd a_inv_1_10 sky130_fd_sc_hd__inv_2
X_inv_1_10 a_inv_1_10 vss vss vdd vdd y_inv_1_10 sky130_fd_sc_hd__inv_1
Cload_inv_1_10 y_inv_1_10 0 10f
Xs_inv_1_20 in vss vss vdd vdd a_inv_1_20 sky130_fd_sc_hd__inv_2
X_inv_1_20 a_inv_1_20 vss vss vdd vdd y_inv_1_20 sky130_fd_sc_hd__inv_1
Cload_inv_1_20 y_inv_1_20 0 20f
Xs_inv_1_50 in vss vss vdd vdd a_inv_1_50 sky130_fd_sc_hd__inv_2
X_inv_1_50 a_inv_1_50 vss vss vdd vdd y_inv_1_50 sky130_fd_sc_hd__inv_1
Cload_inv_1_50 y_inv_1_50 0 50f

* INV_2
Xs_inv_2_2 in vss vss vdd vdd a_inv_2_2 sky130_fd_sc_hd__inv_2
X_inv_2_2 a_inv_2_2 vss vss vdd vdd y_inv_2_2 sky130_fd_sc_hd__inv_2
Cload_inv_2_2 y_inv_2_2 0 2f
Xs_inv_2_5 in vss vss vdd vdd a_inv_2_5 sky130_fd_sc_hd__inv_2
X_inv_2_5 a_inv_2_5 vss vss vdd vdd y_inv_2_5 sky130_fd_sc_hd__inv_2
Cload_inv_2_5 y_inv_2_5 0 5f
Xs_inv_2_10 in vss vss vdd vdd a_inv_2_10 sky130_fd_sc_hd__inv_2
X_inv_2_10 a_inv_2_10 vss vss vdd vdd y_inv_2_10 sky130_fd_sc_hd__inv_2
Cload_inv_2_10 y_inv_2_10 0 10f
Xs_inv_2_20 in vss vss vdd vdd a_inv_2_20 sky130_fd_sc_hd__inv_2
X_inv_2_20 a_inv_2_20 vss vss vdd vdd y_inv_2_20 sky130_fd_sc_hd__inv_2
Cload_inv_2_20 y_inv_2_20 0 20f
Xs_inv_2_50 in vss vss vdd vdd a_inv_2_50 sky130_fd_sc_hd__inv_2
X_inv_2_50 a_inv_2_50 vss vss vdd vdd y_inv_2_50 sky130_fd_sc_hd__inv_2
Cload_inv_2_50 y_inv_2_50 0 50f

* INV_4
Xs_inv_4_2 in vss vss vdd vdd a_inv_4_2 sky130_fd_sc_hd__inv_2
X_inv_4_2 a_inv_4_2 vss vss vdd vdd y_inv_4_2 sky130_fd_sc_hd__inv_4
Cload_inv_4_2 y_inv_4_2 0 2f
Xs_inv_4_5 in vss vss vdd vdd a_inv_4_5 sky130_fd_sc_hd__inv_2
X_inv_4_5 a_inv_4_5 vss vss vdd vdd y_inv_4_5 sky130_fd_sc_hd__inv_4
Cload_inv_4_5 y_inv_4_5 0 5f
Xs_inv_4_10 in vss vss vdd vdd a_inv_4_10 sky130_fd_sc_hd__inv_2
X_inv_4_10 a_inv_4_10 vss vss vdd vdd y_inv_4_10 sky130_fd_sc_hd__inv_4
Cload_inv_4_10 y_inv_4_10 0 10f
Xs_inv_4_20 in vss vss vdd vdd a_inv_4_20 sky130_fd_sc_hd__inv_2
X_inv_4_20 a_inv_4_20 vss vss vdd vdd y_inv_4_20 sky130_fd_sc_hd__inv_4
Cload_inv_4_20 y_inv_4_20 0 20f
Xs_inv_4_50 in vss vss vdd vdd a_inv_4_50 sky130_fd_sc_hd__inv_2
X_inv_4_50 a_inv_4_50 vss vss vdd vdd y_inv_4_50 sky130_fd_sc_hd__inv_4
Cload_inv_4_50 y_inv_4_50 0 50f

* BUF_1
Xs_buf_1_2 in vss vss vdd vdd a_buf_1_2 sky130_fd_sc_hd__inv_2
X_buf_1_2 a_buf_1_2 vss vss vdd vdd y_buf_1_2 sky130_fd_sc_hd__buf_1
Cload_buf_1_2 y_buf_1_2 0 2f
Xs_buf_1_5 in vss vss vdd vdd a_buf_1_5 sky130_fd_sc_hd__inv_2
X_buf_1_5 a_buf_1_5 vss vss vdd vdd y_buf_1_5 sky130_fd_sc_hd__buf_1
Cload_buf_1_5 y_buf_1_5 0 5f
Xs_buf_1_10 in vss vss vdd vdd a_buf_1_10 sky130_fd_sc_hd__inv_2
X_buf_1_10 a_buf_1_10 vss vss vdd vdd y_buf_1_10 sky130_fd_sc_hd__buf_1
Cload_buf_1_10 y_buf_1_10 0 10f
Xs_buf_1_20 in vss vss vdd vdd a_buf_1_20 sky130_fd_sc_hd__inv_2
X_buf_1_20 a_buf_1_20 vss vss vdd vdd y_buf_1_20 sky130_fd_sc_hd__buf_1
Cload_buf_1_20 y_buf_1_20 0 20f
Xs_buf_1_50 in vss vss vdd vdd a_buf_1_50 sky130_fd_sc_hd__inv_2
X_buf_1_50 a_buf_1_50 vss vss vdd vdd y_buf_1_50 sky130_fd_sc_hd__buf_1
Cload_buf_1_50 y_buf_1_50 0 50f

* BUF_2
Xs_buf_2_2 in vss vss vdd vdd a_buf_2_2 sky130_fd_sc_hd__inv_2
X_buf_2_2 a_buf_2_2 vss vss vdd vdd y_buf_2_2 sky130_fd_sc_hd__buf_2
Cload_buf_2_2 y_buf_2_2 0 2f
Xs_buf_2_5 in vss vss vdd vdd a_buf_2_5 sky130_fd_sc_hd__inv_2
X_buf_2_5 a_buf_2_5 vss vss vdd vdd y_buf_2_5 sky130_fd_sc_hd__buf_2
Cload_buf_2_5 y_buf_2_5 0 5f
Xs_buf_2_10 in vss vss vdd vdd a_buf_2_10 sky130_fd_sc_hd__inv_2
X_buf_2_10 a_buf_2_10 vss vss vdd vdd y_buf_2_10 sky130_fd_sc_hd__buf_2
Cload_buf_2_10 y_buf_2_10 0 10f
Xs_buf_2_20 in vss vss vdd vdd a_buf_2_20 sky130_fd_sc_hd__inv_2
X_buf_2_20 a_buf_2_20 vss vss vdd vdd y_buf_2_20 sky130_fd_sc_hd__buf_2
Cload_buf_2_20 y_buf_2_20 0 20f
Xs_buf_2_50 in vss vss vdd vdd a_buf_2_50 sky130_fd_sc_hd__inv_2
X_buf_2_50 a_buf_2_50 vss vss vdd vdd y_buf_2_50 sky130_fd_sc_hd__buf_2
Cload_buf_2_50 y_buf_2_50 0 50f

* NAND2_1
Xs_nand2_1_2 in vss vss vdd vdd a_nand2_1_2 sky130_fd_sc_hd__inv_2
X_nand2_1_2 a_nand2_1_2 vdd vss vss vdd vdd y_nand2_1_2 sky130_fd_sc_hd__nand2_1
Cload_nand2_1_2 y_nand2_1_2 0 2f
Xs_nand2_1_5 in vss vss vdd vdd a_nand2_1_5 sky130_fd_sc_hd__inv_2
X_nand2_1_5 a_nand2_1_5 vdd vss vss vdd vdd y_nand2_1_5 sky130_fd_sc_hd__nand2_1
Cload_nand2_1_5 y_nand2_1_5 0 5f
Xs_nand2_1_10 in vss vss vdd vdd a_nand2_1_10 sky130_fd_sc_hd__inv_2
X_nand2_1_10 a_nand2_1_10 vdd vss vss vdd vdd y_nand2_1_10 sky130_fd_sc_hd__nand2_1
Cload_nand2_1_10 y_nand2_1_10 0 10f
Xs_nand2_1_20 in vss vss vdd vdd a_nand2_1_20 sky130_fd_sc_hd__inv_2
X_nand2_1_20 a_nand2_1_20 vdd vss vss vdd vdd y_nand2_1_20 sky130_fd_sc_hd__nand2_1
Cload_nand2_1_20 y_nand2_1_20 0 20f
Xs_nand2_1_50 in vss vss vdd vdd a_nand2_1_50 sky130_fd_sc_hd__inv_2
X_nand2_1_50 a_nand2_1_50 vdd vss vss vdd vdd y_nand2_1_50 sky130_fd_sc_hd__nand2_1
Cload_nand2_1_50 y_nand2_1_50 0 50f

* NOR2_1
Xs_nor2_1_2 in vss vss vdd vdd a_nor2_1_2 sky130_fd_sc_hd__inv_2
X_nor2_1_2 a_nor2_1_2 vss vss vss vdd vdd y_nor2_1_2 sky130_fd_sc_hd__nor2_1
Cload_nor2_1_2 y_nor2_1_2 0 2f
Xs_nor2_1_5 in vss vss vdd vdd a_nor2_1_5 sky130_fd_sc_hd__inv_2
X_nor2_1_5 a_nor2_1_5 vss vss vss vdd vdd y_nor2_1_5 sky130_fd_sc_hd__nor2_1
Cload_nor2_1_5 y_nor2_1_5 0 5f
Xs_nor2_1_10 in vss vss vdd vdd a_nor2_1_10 sky130_fd_sc_hd__inv_2
X_nor2_1_10 a_nor2_1_10 vss vss vss vdd vdd y_nor2_1_10 sky130_fd_sc_hd__nor2_1
Cload_nor2_1_10 y_nor2_1_10 0 10f
Xs_nor2_1_20 in vss vss vdd vdd a_nor2_1_20 sky130_fd_sc_hd__inv_2
X_nor2_1_20 a_nor2_1_20 vss vss vss vdd vdd y_nor2_1_20 sky130_fd_sc_hd__nor2_1
Cload_nor2_1_20 y_nor2_1_20 0 20f
Xs_nor2_1_50 in vss vss vdd vdd a_nor2_1_50 sky130_fd_sc_hd__inv_2
X_nor2_1_50 a_nor2_1_50 vss vss vss vdd vdd y_nor2_1_50 sky130_fd_sc_hd__nor2_1
Cload_nor2_1_50 y_nor2_1_50 0 50f

* DLYGATE4SD1_1
Xs_dlygate4sd1_1_2 in vss vss vdd vdd a_dlygate4sd1_1_2 sky130_fd_sc_hd__inv_2
X_dlygate4sd1_1_2 a_dlygate4sd1_1_2 vss vss vdd vdd y_dlygate4sd1_1_2 sky130_fd_sc_hd__dlygate4sd1_1
Cload_dlygate4sd1_1_2 y_dlygate4sd1_1_2 0 2f
Xs_dlygate4sd1_1_5 in vss vss vdd vdd a_dlygate4sd1_1_5 sky130_fd_sc_hd__inv_2
X_dlygate4sd1_1_5 a_dlygate4sd1_1_5 vss vss vdd vdd y_dlygate4sd1_1_5 sky130_fd_sc_hd__dlygate4sd1_1
Cload_dlygate4sd1_1_5 y_dlygate4sd1_1_5 0 5f
Xs_dlygate4sd1_1_10 in vss vss vdd vdd a_dlygate4sd1_1_10 sky130_fd_sc_hd__inv_2
X_dlygate4sd1_1_10 a_dlygate4sd1_1_10 vss vss vdd vdd y_dlygate4sd1_1_10 sky130_fd_sc_hd__dlygate4sd1_1
Cload_dlygate4sd1_1_10 y_dlygate4sd1_1_10 0 10f
Xs_dlygate4sd1_1_20 in vss vss vdd vdd a_dlygate4sd1_1_20 sky130_fd_sc_hd__inv_2
X_dlygate4sd1_1_20 a_dlygate4sd1_1_20 vss vss vdd vdd y_dlygate4sd1_1_20 sky130_fd_sc_hd__dlygate4sd1_1
Cload_dlygate4sd1_1_20 y_dlygate4sd1_1_20 0 20f
Xs_dlygate4sd1_1_50 in vss vss vdd vdd a_dlygate4sd1_1_50 sky130_fd_sc_hd__inv_2
X_dlygate4sd1_1_50 a_dlygate4sd1_1_50 vss vss vdd vdd y_dlygate4sd1_1_50 sky130_fd_sc_hd__dlygate4sd1_1
Cload_dlygate4sd1_1_50 y_dlygate4sd1_1_50 0 50f

* DLYGATE4SD3_1
Xs_dlygate4sd3_1_2 in vss vss vdd vdd a_dlygate4sd3_1_2 sky130_fd_sc_hd__inv_2
X_dlygate4sd3_1_2 a_dlygate4sd3_1_2 vss vss vdd vdd y_dlygate4sd3_1_2 sky130_fd_sc_hd__dlygate4sd3_1
Cload_dlygate4sd3_1_2 y_dlygate4sd3_1_2 0 2f
Xs_dlygate4sd3_1_5 in vss vss vdd vdd a_dlygate4sd3_1_5 sky130_fd_sc_hd__inv_2
X_dlygate4sd3_1_5 a_dlygate4sd3_1_5 vss vss vdd vdd y_dlygate4sd3_1_5 sky130_fd_sc_hd__dlygate4sd3_1
Cload_dlygate4sd3_1_5 y_dlygate4sd3_1_5 0 5f
Xs_dlygate4sd3_1_10 in vss vss vdd vdd a_dlygate4sd3_1_10 sky130_fd_sc_hd__inv_2
X_dlygate4sd3_1_10 a_dlygate4sd3_1_10 vss vss vdd vdd y_dlygate4sd3_1_10 sky130_fd_sc_hd__dlygate4sd3_1
Cload_dlygate4sd3_1_10 y_dlygate4sd3_1_10 0 10f
Xs_dlygate4sd3_1_20 in vss vss vdd vdd a_dlygate4sd3_1_20 sky130_fd_sc_hd__inv_2
X_dlygate4sd3_1_20 a_dlygate4sd3_1_20 vss vss vdd vdd y_dlygate4sd3_1_20 sky130_fd_sc_hd__dlygate4sd3_1
Cload_dlygate4sd3_1_20 y_dlygate4sd3_1_20 0 20f
Xs_dlygate4sd3_1_50 in vss vss vdd vdd a_dlygate4sd3_1_50 sky130_fd_sc_hd__inv_2
X_dlygate4sd3_1_50 a_dlygate4sd3_1_50 vss vss vdd vdd y_dlygate4sd3_1_50 sky130_fd_sc_hd__dlygate4sd3_1
Cload_dlygate4sd3_1_50 y_dlygate4sd3_1_50 0 50f

* CLKDLYBUF4S50_1
Xs_clkdlybuf4s50_1_2 in vss vss vdd vdd a_clkdlybuf4s50_1_2 sky130_fd_sc_hd__inv_2
X_clkdlybuf4s50_1_2 a_clkdlybuf4s50_1_2 vss vss vdd vdd y_clkdlybuf4s50_1_2 sky130_fd_sc_hd__clkdlybuf4s50_1
Cload_clkdlybuf4s50_1_2 y_clkdlybuf4s50_1_2 0 2f
Xs_clkdlybuf4s50_1_5 in vss vss vdd vdd a_clkdlybuf4s50_1_5 sky130_fd_sc_hd__inv_2
X_clkdlybuf4s50_1_5 a_clkdlybuf4s50_1_5 vss vss vdd vdd y_clkdlybuf4s50_1_5 sky130_fd_sc_hd__clkdlybuf4s50_1
Cload_clkdlybuf4s50_1_5 y_clkdlybuf4s50_1_5 0 5f
Xs_clkdlybuf4s50_1_10 in vss vss vdd vdd a_clkdlybuf4s50_1_10 sky130_fd_sc_hd__inv_2
X_clkdlybuf4s50_1_10 a_clkdlybuf4s50_1_10 vss vss vdd vdd y_clkdlybuf4s50_1_10 sky130_fd_sc_hd__clkdlybuf4s50_1
Cload_clkdlybuf4s50_1_10 y_clkdlybuf4s50_1_10 0 10f
Xs_clkdlybuf4s50_1_20 in vss vss vdd vdd a_clkdlybuf4s50_1_20 sky130_fd_sc_hd__inv_2
X_clkdlybuf4s50_1_20 a_clkdlybuf4s50_1_20 vss vss vdd vdd y_clkdlybuf4s50_1_20 sky130_fd_sc_hd__clkdlybuf4s50_1
Cload_clkdlybuf4s50_1_20 y_clkdlybuf4s50_1_20 0 20f
Xs_clkdlybuf4s50_1_50 in vss vss vdd vdd a_clkdlybuf4s50_1_50 sky130_fd_sc_hd__inv_2
X_clkdlybuf4s50_1_50 a_clkdlybuf4s50_1_50 vss vss vdd vdd y_clkdlybuf4s50_1_50 sky130_fd_sc_hd__clkdlybuf4s50_1
Cload_clkdlybuf4s50_1_50 y_clkdlybuf4s50_1_50 0 50f

* DFRTP_1 CLOCK TO Q
Xs_dfrtp_1_2 in vss vss vdd vdd a_dfrtp_1_2 sky130_fd_sc_hd__inv_2
Xsd_dfrtp_1_2 dp vss vss vdd vdd d_dfrtp_1_2 sky130_fd_sc_hd__inv_2
X_dfrtp_1_2 a_dfrtp_1_2 d_dfrtp_1_2 vdd vss vss vdd vdd y_dfrtp_1_2 sky130_fd_sc_hd__dfrtp_1
Cload_dfrtp_1_2 y_dfrtp_1_2 0 2f
Xs_dfrtp_1_5 in vss vss vdd vdd a_dfrtp_1_5 sky130_fd_sc_hd__inv_2
Xsd_dfrtp_1_5 dp vss vss vdd vdd d_dfrtp_1_5 sky130_fd_sc_hd__inv_2
X_dfrtp_1_5 a_dfrtp_1_5 d_dfrtp_1_5 vdd vss vss vdd vdd y_dfrtp_1_5 sky130_fd_sc_hd__dfrtp_1
Cload_dfrtp_1_5 y_dfrtp_1_5 0 5f
Xs_dfrtp_1_10 in vss vss vdd vdd a_dfrtp_1_10 sky130_fd_sc_hd__inv_2
Xsd_dfrtp_1_10 dp vss vss vdd vdd d_dfrtp_1_10 sky130_fd_sc_hd__inv_2
X_dfrtp_1_10 a_dfrtp_1_10 d_dfrtp_1_10 vdd vss vss vdd vdd y_dfrtp_1_10 sky130_fd_sc_hd__dfrtp_1
Cload_dfrtp_1_10 y_dfrtp_1_10 0 10f
Xs_dfrtp_1_20 in vss vss vdd vdd a_dfrtp_1_20 sky130_fd_sc_hd__inv_2
Xsd_dfrtp_1_20 dp vss vss vdd vdd d_dfrtp_1_20 sky130_fd_sc_hd__inv_2
X_dfrtp_1_20 a_dfrtp_1_20 d_dfrtp_1_20 vdd vss vss vdd vdd y_dfrtp_1_20 sky130_fd_sc_hd__dfrtp_1
Cload_dfrtp_1_20 y_dfrtp_1_20 0 20f
Xs_dfrtp_1_50 in vss vss vdd vdd a_dfrtp_1_50 sky130_fd_sc_hd__inv_2
Xsd_dfrtp_1_50 dp vss vss vdd vdd d_dfrtp_1_50 sky130_fd_sc_hd__inv_2
X_dfrtp_1_50 a_dfrtp_1_50 d_dfrtp_1_50 vdd vss vss vdd vdd y_dfrtp_1_50 sky130_fd_sc_hd__dfrtp_1
Cload_dfrtp_1_50 y_dfrtp_1_50 0 50f

Vss vss 0 0

* MEASURES
* Names give the output edge.
* The shaper inverts, so a cell input rises on the pulse's falling edge (cycle 2 at 6.5 ns).
.meas tran inv_1_2_fall trig v(a_inv_1_2) val={vdd/2} rise=2 targ v(y_inv_1_2) val={vdd/2} fall=2
.meas tran inv_1_2_rise trig v(a_inv_1_2) val={vdd/2} fall=2 targ v(y_inv_1_2) val={vdd/2} rise=2
.meas tran inv_1_5_fall trig v(a_inv_1_5) val={vdd/2} rise=2 targ v(y_inv_1_5) val={vdd/2} fall=2
.meas tran inv_1_5_rise trig v(a_inv_1_5) val={vdd/2} fall=2 targ v(y_inv_1_5) val={vdd/2} rise=2
.meas tran inv_1_10_fall trig v(a_inv_1_10) val={vdd/2} rise=2 targ v(y_inv_1_10) val={vdd/2} fall=2
.meas tran inv_1_10_rise trig v(a_inv_1_10) val={vdd/2} fall=2 targ v(y_inv_1_10) val={vdd/2} rise=2
.meas tran inv_1_20_fall trig v(a_inv_1_20) val={vdd/2} rise=2 targ v(y_inv_1_20) val={vdd/2} fall=2
.meas tran inv_1_20_rise trig v(a_inv_1_20) val={vdd/2} fall=2 targ v(y_inv_1_20) val={vdd/2} rise=2
.meas tran inv_1_50_fall trig v(a_inv_1_50) val={vdd/2} rise=2 targ v(y_inv_1_50) val={vdd/2} fall=2
.meas tran inv_1_50_rise trig v(a_inv_1_50) val={vdd/2} fall=2 targ v(y_inv_1_50) val={vdd/2} rise=2
.meas tran inv_2_2_fall trig v(a_inv_2_2) val={vdd/2} rise=2 targ v(y_inv_2_2) val={vdd/2} fall=2
.meas tran inv_2_2_rise trig v(a_inv_2_2) val={vdd/2} fall=2 targ v(y_inv_2_2) val={vdd/2} rise=2
.meas tran inv_2_5_fall trig v(a_inv_2_5) val={vdd/2} rise=2 targ v(y_inv_2_5) val={vdd/2} fall=2
.meas tran inv_2_5_rise trig v(a_inv_2_5) val={vdd/2} fall=2 targ v(y_inv_2_5) val={vdd/2} rise=2
.meas tran inv_2_10_fall trig v(a_inv_2_10) val={vdd/2} rise=2 targ v(y_inv_2_10) val={vdd/2} fall=2
.meas tran inv_2_10_rise trig v(a_inv_2_10) val={vdd/2} fall=2 targ v(y_inv_2_10) val={vdd/2} rise=2
.meas tran inv_2_20_fall trig v(a_inv_2_20) val={vdd/2} rise=2 targ v(y_inv_2_20) val={vdd/2} fall=2
.meas tran inv_2_20_rise trig v(a_inv_2_20) val={vdd/2} fall=2 targ v(y_inv_2_20) val={vdd/2} rise=2
.meas tran inv_2_50_fall trig v(a_inv_2_50) val={vdd/2} rise=2 targ v(y_inv_2_50) val={vdd/2} fall=2
.meas tran inv_2_50_rise trig v(a_inv_2_50) val={vdd/2} fall=2 targ v(y_inv_2_50) val={vdd/2} rise=2
.meas tran inv_4_2_fall trig v(a_inv_4_2) val={vdd/2} rise=2 targ v(y_inv_4_2) val={vdd/2} fall=2
.meas tran inv_4_2_rise trig v(a_inv_4_2) val={vdd/2} fall=2 targ v(y_inv_4_2) val={vdd/2} rise=2
.meas tran inv_4_5_fall trig v(a_inv_4_5) val={vdd/2} rise=2 targ v(y_inv_4_5) val={vdd/2} fall=2
.meas tran inv_4_5_rise trig v(a_inv_4_5) val={vdd/2} fall=2 targ v(y_inv_4_5) val={vdd/2} rise=2
.meas tran inv_4_10_fall trig v(a_inv_4_10) val={vdd/2} rise=2 targ v(y_inv_4_10) val={vdd/2} fall=2
.meas tran inv_4_10_rise trig v(a_inv_4_10) val={vdd/2} fall=2 targ v(y_inv_4_10) val={vdd/2} rise=2
.meas tran inv_4_20_fall trig v(a_inv_4_20) val={vdd/2} rise=2 targ v(y_inv_4_20) val={vdd/2} fall=2
.meas tran inv_4_20_rise trig v(a_inv_4_20) val={vdd/2} fall=2 targ v(y_inv_4_20) val={vdd/2} rise=2
.meas tran inv_4_50_fall trig v(a_inv_4_50) val={vdd/2} rise=2 targ v(y_inv_4_50) val={vdd/2} fall=2
.meas tran inv_4_50_rise trig v(a_inv_4_50) val={vdd/2} fall=2 targ v(y_inv_4_50) val={vdd/2} rise=2
.meas tran buf_1_2_rise trig v(a_buf_1_2) val={vdd/2} rise=2 targ v(y_buf_1_2) val={vdd/2} rise=2
.meas tran buf_1_2_fall trig v(a_buf_1_2) val={vdd/2} fall=2 targ v(y_buf_1_2) val={vdd/2} fall=2
.meas tran buf_1_5_rise trig v(a_buf_1_5) val={vdd/2} rise=2 targ v(y_buf_1_5) val={vdd/2} rise=2
.meas tran buf_1_5_fall trig v(a_buf_1_5) val={vdd/2} fall=2 targ v(y_buf_1_5) val={vdd/2} fall=2
.meas tran buf_1_10_rise trig v(a_buf_1_10) val={vdd/2} rise=2 targ v(y_buf_1_10) val={vdd/2} rise=2
.meas tran buf_1_10_fall trig v(a_buf_1_10) val={vdd/2} fall=2 targ v(y_buf_1_10) val={vdd/2} fall=2
.meas tran buf_1_20_rise trig v(a_buf_1_20) val={vdd/2} rise=2 targ v(y_buf_1_20) val={vdd/2} rise=2
.meas tran buf_1_20_fall trig v(a_buf_1_20) val={vdd/2} fall=2 targ v(y_buf_1_20) val={vdd/2} fall=2
.meas tran buf_1_50_rise trig v(a_buf_1_50) val={vdd/2} rise=2 targ v(y_buf_1_50) val={vdd/2} rise=2
.meas tran buf_1_50_fall trig v(a_buf_1_50) val={vdd/2} fall=2 targ v(y_buf_1_50) val={vdd/2} fall=2
.meas tran buf_2_2_rise trig v(a_buf_2_2) val={vdd/2} rise=2 targ v(y_buf_2_2) val={vdd/2} rise=2
.meas tran buf_2_2_fall trig v(a_buf_2_2) val={vdd/2} fall=2 targ v(y_buf_2_2) val={vdd/2} fall=2
.meas tran buf_2_5_rise trig v(a_buf_2_5) val={vdd/2} rise=2 targ v(y_buf_2_5) val={vdd/2} rise=2
.meas tran buf_2_5_fall trig v(a_buf_2_5) val={vdd/2} fall=2 targ v(y_buf_2_5) val={vdd/2} fall=2
.meas tran buf_2_10_rise trig v(a_buf_2_10) val={vdd/2} rise=2 targ v(y_buf_2_10) val={vdd/2} rise=2
.meas tran buf_2_10_fall trig v(a_buf_2_10) val={vdd/2} fall=2 targ v(y_buf_2_10) val={vdd/2} fall=2
.meas tran buf_2_20_rise trig v(a_buf_2_20) val={vdd/2} rise=2 targ v(y_buf_2_20) val={vdd/2} rise=2
.meas tran buf_2_20_fall trig v(a_buf_2_20) val={vdd/2} fall=2 targ v(y_buf_2_20) val={vdd/2} fall=2
.meas tran buf_2_50_rise trig v(a_buf_2_50) val={vdd/2} rise=2 targ v(y_buf_2_50) val={vdd/2} rise=2
.meas tran buf_2_50_fall trig v(a_buf_2_50) val={vdd/2} fall=2 targ v(y_buf_2_50) val={vdd/2} fall=2
.meas tran nand2_1_2_fall trig v(a_nand2_1_2) val={vdd/2} rise=2 targ v(y_nand2_1_2) val={vdd/2} fall=2
.meas tran nand2_1_2_rise trig v(a_nand2_1_2) val={vdd/2} fall=2 targ v(y_nand2_1_2) val={vdd/2} rise=2
.meas tran nand2_1_5_fall trig v(a_nand2_1_5) val={vdd/2} rise=2 targ v(y_nand2_1_5) val={vdd/2} fall=2
.meas tran nand2_1_5_rise trig v(a_nand2_1_5) val={vdd/2} fall=2 targ v(y_nand2_1_5) val={vdd/2} rise=2
.meas tran nand2_1_10_fall trig v(a_nand2_1_10) val={vdd/2} rise=2 targ v(y_nand2_1_10) val={vdd/2} fall=2
.meas tran nand2_1_10_rise trig v(a_nand2_1_10) val={vdd/2} fall=2 targ v(y_nand2_1_10) val={vdd/2} rise=2
.meas tran nand2_1_20_fall trig v(a_nand2_1_20) val={vdd/2} rise=2 targ v(y_nand2_1_20) val={vdd/2} fall=2
.meas tran nand2_1_20_rise trig v(a_nand2_1_20) val={vdd/2} fall=2 targ v(y_nand2_1_20) val={vdd/2} rise=2
.meas tran nand2_1_50_fall trig v(a_nand2_1_50) val={vdd/2} rise=2 targ v(y_nand2_1_50) val={vdd/2} fall=2
.meas tran nand2_1_50_rise trig v(a_nand2_1_50) val={vdd/2} fall=2 targ v(y_nand2_1_50) val={vdd/2} rise=2
.meas tran nor2_1_2_fall trig v(a_nor2_1_2) val={vdd/2} rise=2 targ v(y_nor2_1_2) val={vdd/2} fall=2
.meas tran nor2_1_2_rise trig v(a_nor2_1_2) val={vdd/2} fall=2 targ v(y_nor2_1_2) val={vdd/2} rise=2
.meas tran nor2_1_5_fall trig v(a_nor2_1_5) val={vdd/2} rise=2 targ v(y_nor2_1_5) val={vdd/2} fall=2
.meas tran nor2_1_5_rise trig v(a_nor2_1_5) val={vdd/2} fall=2 targ v(y_nor2_1_5) val={vdd/2} rise=2
.meas tran nor2_1_10_fall trig v(a_nor2_1_10) val={vdd/2} rise=2 targ v(y_nor2_1_10) val={vdd/2} fall=2
.meas tran nor2_1_10_rise trig v(a_nor2_1_10) val={vdd/2} fall=2 targ v(y_nor2_1_10) val={vdd/2} rise=2
.meas tran nor2_1_20_fall trig v(a_nor2_1_20) val={vdd/2} rise=2 targ v(y_nor2_1_20) val={vdd/2} fall=2
.meas tran nor2_1_20_rise trig v(a_nor2_1_20) val={vdd/2} fall=2 targ v(y_nor2_1_20) val={vdd/2} rise=2
.meas tran nor2_1_50_fall trig v(a_nor2_1_50) val={vdd/2} rise=2 targ v(y_nor2_1_50) val={vdd/2} fall=2
.meas tran nor2_1_50_rise trig v(a_nor2_1_50) val={vdd/2} fall=2 targ v(y_nor2_1_50) val={vdd/2} rise=2
.meas tran dlygate4sd1_1_2_rise trig v(a_dlygate4sd1_1_2) val={vdd/2} rise=2 targ v(y_dlygate4sd1_1_2) val={vdd/2} rise=2
.meas tran dlygate4sd1_1_2_fall trig v(a_dlygate4sd1_1_2) val={vdd/2} fall=2 targ v(y_dlygate4sd1_1_2) val={vdd/2} fall=2
.meas tran dlygate4sd1_1_5_rise trig v(a_dlygate4sd1_1_5) val={vdd/2} rise=2 targ v(y_dlygate4sd1_1_5) val={vdd/2} rise=2
.meas tran dlygate4sd1_1_5_fall trig v(a_dlygate4sd1_1_5) val={vdd/2} fall=2 targ v(y_dlygate4sd1_1_5) val={vdd/2} fall=2
.meas tran dlygate4sd1_1_10_rise trig v(a_dlygate4sd1_1_10) val={vdd/2} rise=2 targ v(y_dlygate4sd1_1_10) val={vdd/2} rise=2
.meas tran dlygate4sd1_1_10_fall trig v(a_dlygate4sd1_1_10) val={vdd/2} fall=2 targ v(y_dlygate4sd1_1_10) val={vdd/2} fall=2
.meas tran dlygate4sd1_1_20_rise trig v(a_dlygate4sd1_1_20) val={vdd/2} rise=2 targ v(y_dlygate4sd1_1_20) val={vdd/2} rise=2
.meas tran dlygate4sd1_1_20_fall trig v(a_dlygate4sd1_1_20) val={vdd/2} fall=2 targ v(y_dlygate4sd1_1_20) val={vdd/2} fall=2
.meas tran dlygate4sd1_1_50_rise trig v(a_dlygate4sd1_1_50) val={vdd/2} rise=2 targ v(y_dlygate4sd1_1_50) val={vdd/2} rise=2
.meas tran dlygate4sd1_1_50_fall trig v(a_dlygate4sd1_1_50) val={vdd/2} fall=2 targ v(y_dlygate4sd1_1_50) val={vdd/2} fall=2
.meas tran dlygate4sd3_1_2_rise trig v(a_dlygate4sd3_1_2) val={vdd/2} rise=2 targ v(y_dlygate4sd3_1_2) val={vdd/2} rise=2
.meas tran dlygate4sd3_1_2_fall trig v(a_dlygate4sd3_1_2) val={vdd/2} fall=2 targ v(y_dlygate4sd3_1_2) val={vdd/2} fall=2
.meas tran dlygate4sd3_1_5_rise trig v(a_dlygate4sd3_1_5) val={vdd/2} rise=2 targ v(y_dlygate4sd3_1_5) val={vdd/2} rise=2
.meas tran dlygate4sd3_1_5_fall trig v(a_dlygate4sd3_1_5) val={vdd/2} fall=2 targ v(y_dlygate4sd3_1_5) val={vdd/2} fall=2
.meas tran dlygate4sd3_1_10_rise trig v(a_dlygate4sd3_1_10) val={vdd/2} rise=2 targ v(y_dlygate4sd3_1_10) val={vdd/2} rise=2
.meas tran dlygate4sd3_1_10_fall trig v(a_dlygate4sd3_1_10) val={vdd/2} fall=2 targ v(y_dlygate4sd3_1_10) val={vdd/2} fall=2
.meas tran dlygate4sd3_1_20_rise trig v(a_dlygate4sd3_1_20) val={vdd/2} rise=2 targ v(y_dlygate4sd3_1_20) val={vdd/2} rise=2
.meas tran dlygate4sd3_1_20_fall trig v(a_dlygate4sd3_1_20) val={vdd/2} fall=2 targ v(y_dlygate4sd3_1_20) val={vdd/2} fall=2
.meas tran dlygate4sd3_1_50_rise trig v(a_dlygate4sd3_1_50) val={vdd/2} rise=2 targ v(y_dlygate4sd3_1_50) val={vdd/2} rise=2
.meas tran dlygate4sd3_1_50_fall trig v(a_dlygate4sd3_1_50) val={vdd/2} fall=2 targ v(y_dlygate4sd3_1_50) val={vdd/2} fall=2
.meas tran clkdlybuf4s50_1_2_rise trig v(a_clkdlybuf4s50_1_2) val={vdd/2} rise=2 targ v(y_clkdlybuf4s50_1_2) val={vdd/2} rise=2
.meas tran clkdlybuf4s50_1_2_fall trig v(a_clkdlybuf4s50_1_2) val={vdd/2} fall=2 targ v(y_clkdlybuf4s50_1_2) val={vdd/2} fall=2
.meas tran clkdlybuf4s50_1_5_rise trig v(a_clkdlybuf4s50_1_5) val={vdd/2} rise=2 targ v(y_clkdlybuf4s50_1_5) val={vdd/2} rise=2
.meas tran clkdlybuf4s50_1_5_fall trig v(a_clkdlybuf4s50_1_5) val={vdd/2} fall=2 targ v(y_clkdlybuf4s50_1_5) val={vdd/2} fall=2
.meas tran clkdlybuf4s50_1_10_rise trig v(a_clkdlybuf4s50_1_10) val={vdd/2} rise=2 targ v(y_clkdlybuf4s50_1_10) val={vdd/2} rise=2
.meas tran clkdlybuf4s50_1_10_fall trig v(a_clkdlybuf4s50_1_10) val={vdd/2} fall=2 targ v(y_clkdlybuf4s50_1_10) val={vdd/2} fall=2
.meas tran clkdlybuf4s50_1_20_rise trig v(a_clkdlybuf4s50_1_20) val={vdd/2} rise=2 targ v(y_clkdlybuf4s50_1_20) val={vdd/2} rise=2
.meas tran clkdlybuf4s50_1_20_fall trig v(a_clkdlybuf4s50_1_20) val={vdd/2} fall=2 targ v(y_clkdlybuf4s50_1_20) val={vdd/2} fall=2
.meas tran clkdlybuf4s50_1_50_rise trig v(a_clkdlybuf4s50_1_50) val={vdd/2} rise=2 targ v(y_clkdlybuf4s50_1_50) val={vdd/2} rise=2
.meas tran clkdlybuf4s50_1_50_fall trig v(a_clkdlybuf4s50_1_50) val={vdd/2} fall=2 targ v(y_clkdlybuf4s50_1_50) val={vdd/2} fall=2
.meas tran dfrtp_1_2_rise trig v(a_dfrtp_1_2) val={vdd/2} rise=2 targ v(y_dfrtp_1_2) val={vdd/2} rise=1 td=5n
.meas tran dfrtp_1_2_fall trig v(a_dfrtp_1_2) val={vdd/2} rise=3 targ v(y_dfrtp_1_2) val={vdd/2} fall=1 td=9n
.meas tran dfrtp_1_5_rise trig v(a_dfrtp_1_5) val={vdd/2} rise=2 targ v(y_dfrtp_1_5) val={vdd/2} rise=1 td=5n
.meas tran dfrtp_1_5_fall trig v(a_dfrtp_1_5) val={vdd/2} rise=3 targ v(y_dfrtp_1_5) val={vdd/2} fall=1 td=9n
.meas tran dfrtp_1_10_rise trig v(a_dfrtp_1_10) val={vdd/2} rise=2 targ v(y_dfrtp_1_10) val={vdd/2} rise=1 td=5n
.meas tran dfrtp_1_10_fall trig v(a_dfrtp_1_10) val={vdd/2} rise=3 targ v(y_dfrtp_1_10) val={vdd/2} fall=1 td=9n
.meas tran dfrtp_1_20_rise trig v(a_dfrtp_1_20) val={vdd/2} rise=2 targ v(y_dfrtp_1_20) val={vdd/2} rise=1 td=5n
.meas tran dfrtp_1_20_fall trig v(a_dfrtp_1_20) val={vdd/2} rise=3 targ v(y_dfrtp_1_20) val={vdd/2} fall=1 td=9n
.meas tran dfrtp_1_50_rise trig v(a_dfrtp_1_50) val={vdd/2} rise=2 targ v(y_dfrtp_1_50) val={vdd/2} rise=1 td=5n
.meas tran dfrtp_1_50_fall trig v(a_dfrtp_1_50) val={vdd/2} rise=3 targ v(y_dfrtp_1_50) val={vdd/2} fall=1 td=9n

.option method=trap
.tran 10p 12n
.end
