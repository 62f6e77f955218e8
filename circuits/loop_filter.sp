.subckt loop_filter in vctrl vss

* ZERO BRANCH
* R1 is of the pump's reference resistor type, so Icp x R1 tracks corner and temperature.
xr1 in n1 vss sky130_fd_pr__res_high_po w=1.41 l=50.82
* PMOS in its own nwell, gate on n1: accumulation from 0.4 to 1.3 V, where an NMOS would fall out of
* inversion. The hvt well holds accumulation best at 0.4 V (0.91 of its value at 0.85 V at slow,
* against 0.85 for pfet_01v8). 7.66 fF/um2 at 0.85 V at typical, so 15700 um2 gives 120 pF at vmid.
xc1a vss n1 vss vss sky130_fd_pr__pfet_01v8_hvt L=9.8 W=400 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
xc1b vss n1 vss vss sky130_fd_pr__pfet_01v8_hvt L=9.8 W=400 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
xc1c vss n1 vss vss sky130_fd_pr__pfet_01v8_hvt L=9.8 W=400 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
xc1d vss n1 vss vss sky130_fd_pr__pfet_01v8_hvt L=9.8 W=400 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38

* RIPPLE CAPACITOR
xc2a vss in sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2b vss in sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* THIRD POLE
xr3 in vctrl vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xc3 vss vctrl sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* WIRE LOADS
Cwire_in in vss 10f
Cwire_vctrl vctrl vss 20f
.ends loop_filter
