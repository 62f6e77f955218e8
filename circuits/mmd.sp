.subckt mmd vdd vss ckp ckn r3 r2 r1 r0 out ib

* 2/3 CHAIN
* Cell 1 is CML, cells 2 to 4 are TSPC. The last cell's modin is tied high. ib is the MMD's one
* reference: cml_div23 holds the diode and cml2cmos mirrors from its gate.
Xd1 vdd vss ckp ckn mod2 p0 o1p o1n mod1 ib cml_div23
Xcv vdd vss o1p o1n c2 ib cml2cmos
Xd2 vdd vss c2 mod3 p1 c3 mod2 tspc_div23
Xd3 vdd vss c3 mod4 p2 c4 mod3 tspc_div23
Xd4 vdd vss c4 vdd p3 o4 mod4 tspc_div23

* RATIO RETIMING
* The four bits load together on the rising edge of the last cell's output (o4), 4 input periods
* before the next rising edge of out. Every cell has read its bit of this cycle by then, and none
* reads again until 8 input periods after that edge. The logic's new ratio, due 3 ns after out
* rises, meets this edge at ratio 16 for input periods above 0.27 ns (3.7 GHz).
Xf0 o4 r0 vss vss vdd vdd p0 sky130_fd_sc_hd__dfxtp_1 ; about 0.3 ns clock to Q at ss (delay_cells dfrtp_1 5 fF, the nearest row)
Xf1 o4 r1 vss vss vdd vdd p1 sky130_fd_sc_hd__dfxtp_1
Xf2 o4 r2 vss vss vdd vdd p2 sky130_fd_sc_hd__dfxtp_1
Xf3 o4 r3 vss vss vdd vdd p3 sky130_fd_sc_hd__dfxtp_1

* OUTPUT
* out is the last cell's modout, high for 8 input periods of each cycle.
Xob mod4 vss vss vdd vdd out sky130_fd_sc_hd__buf_2 ; delay_cells buf_2 50 fF: 303 ps rise at ss

* ESTIMATED WIRE LOADS
Cwire_o1p o1p vss 5f
Cwire_o1n o1n vss 5f
Cwire_mod1 mod1 vss 2f
Cwire_c2 c2 vss 5f
Cwire_c3 c3 vss 5f
Cwire_c4 c4 vss 5f
Cwire_o4 o4 vss 10f
Cwire_mod2 mod2 vss 5f
Cwire_mod3 mod3 vss 3f
Cwire_mod4 mod4 vss 3f
Cwire_p0 p0 vss 5f
Cwire_p1 p1 vss 5f
Cwire_p2 p2 vss 5f
Cwire_p3 p3 vss 5f

.ends mmd
