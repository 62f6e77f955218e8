.subckt pfd vdd vss ref fdiv up upb dn dnb win clr

* INPUT BUFFERS
* ref comes with 100 ps edges through 50 Ohm and fdiv from a CMOS gate. Clock to Q grows with the
* clock's slew, so unbuffered flip-flops read the slower ref edge late, a static offset of about
* -12 ps at slow (note "Reference edge rate read as a static offset"). Equal buffers give both
* flip-flops the same edge.
xbref ref vss vss vdd vdd refk sky130_fd_sc_hd__buf_1 $ 85 ps rise at 5 fF (delay_cells buf_1)
xbfdiv fdiv vss vss vdd vdd fdivk sky130_fd_sc_hd__buf_1 $ as xbref

* FLIP-FLOPS
xffu refk vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1 $ 0.21 ns clock to Q (delay_cells dfrtp_1, 5 fF)
xffd fdivk vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1 $ as xffu

* RESET PATH
* The flip-flops' own reset-to-Q and the drivers keep both outputs up about 0.5 ns at typical
* (0.65 ns slow), long enough for the pump's currents to settle, so only a short buffer is added.
* Each ps of overlap costs the pump's up/dn mismatch times that ps.
xrstn qu qd vss vss vdd vdd rstn sky130_fd_sc_hd__nand2_1
xrstd rstn vss vss vdd vdd rstb sky130_fd_sc_hd__buf_1 $ 58 ps typical, 74 slow (delay_cells buf_1, 2 fF)

* SWITCH DRIVERS
* Each pair of switch gates overlaps: the PMOS gates are both low, and the NMOS gates both high,
* while they cross, so the pump's sources never float. Up and dn use the same gates and taps, and
* the pump turns each NMOS gate with one more inverter than its PMOS twin, so both pairs see the
* same cell edges and the same overlap (about 50 ps each edge at typical).
* The overlap must stay short: in it the current splits between out and dump, and the split
* follows any offset of dump from out.
xupd1 qu vss vss vdd vdd qu1 sky130_fd_sc_hd__inv_1
xupd2 qu1 vss vss vdd vdd qu2 sky130_fd_sc_hd__inv_1
xupd3 qu2 vss vss vdd vdd qu3 sky130_fd_sc_hd__inv_1
xupbo qu qu2 vss vss vdd vdd upb sky130_fd_sc_hd__nor2_2 $ out switch on at once, off two delays late
xupo qu1 qu3 vss vss vdd vdd up sky130_fd_sc_hd__nor2_2 $ dump switch off three delays late, on one late
xdnd1 qd vss vss vdd vdd qd1 sky130_fd_sc_hd__inv_1
xdnd2 qd1 vss vss vdd vdd qd2 sky130_fd_sc_hd__inv_1
xdnd3 qd2 vss vss vdd vdd qd3 sky130_fd_sc_hd__inv_1
xdnbo qd qd2 vss vss vdd vdd dnb sky130_fd_sc_hd__nor2_2 $ as xupbo: out switch
xdno qd1 qd3 vss vss vdd vdd dn sky130_fd_sc_hd__nor2_2 $ as xupo: dump switch

* WINDOW DETECTOR
* x is high while exactly one output is up, so the reset overlap never counts.
* Its rising edge charges xwc through xwr, and its falling edge empties xwc at once.
* A MOS capacitor, inverted over the whole ramp, leaves only the resistor's corner (+19% slow, -16% fast)
* in the threshold. xhigh_po is not used: its voltage-dependent body expression let the ramp node
* settle at 13 V in one slow-corner operating point.
xwx qu qd vss vss vdd vdd wx sky130_fd_sc_hd__xor2_1
xwxb wx vss vss vdd vdd wxb sky130_fd_sc_hd__inv_1
xwp wtop wxb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.6 kOhm, a twentieth of xwr
xwr wtop wramp vss sky130_fd_pr__res_high_po w=1.41 l=36.1 $ 8.6 kOhm
xwn wramp wxb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties xwc in 0.1 ns
xwc vdd wramp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.21 pF at 8.2 fF/um2
xwt1 wramp vss vss vdd vdd wrampb sky130_fd_sc_hd__inv_1
xwt2 wrampb vss vss vdd vdd wset sky130_fd_sc_hd__inv_1

* CLEAR PULSE
* The logic samples win on clk_ref's falling edge and raises clr on that same edge until the
* next rising edge. Only the rising edge of clr clears, by a pulse of about 0.45 ns
* (delay_cells clkdlybuf4s50_1 at 2 fF: 0.38 ns typical, 0.49 slow, 0.29 fast, plus an inv_1).
* A set still held by wset after the pulse takes win back. A set comes 1.1 to 1.7 ns after its
* error starts and lasts until the error ends, and errors within 5 ns of the reference edge end by
* the falling edge, so no error can hide behind the clear. The pulse outlasts wset of an error
* that ends just after the sample, so such an error is not read twice.
xclrd clr vss vss vdd vdd clrd sky130_fd_sc_hd__clkdlybuf4s50_1
xclri clrd vss vss vdd vdd clrdb sky130_fd_sc_hd__inv_1
xclrp clr clrdb vss vss vdd vdd clrpb sky130_fd_sc_hd__nand2_1

* WINDOW LATCH
* Reset wins while clrpb is low, then a set still held by wset takes it back.
xwl wset wq clrpb vss vss vdd vdd wqn sky130_fd_sc_hd__o21ai_1
xwlq wqn vss vss vdd vdd wq sky130_fd_sc_hd__inv_1
xwlo wqn vss vss vdd vdd win sky130_fd_sc_hd__inv_2 $ drives the logic's sampling flop and wire

* WIRE LOADS
Cwire_up up vss 4f
Cwire_upb upb vss 4f
Cwire_dn dn vss 4f
Cwire_dnb dnb vss 4f
Cwire_win win vss 10f
Cwire_rstb rstb vss 2f
.ends pfd
