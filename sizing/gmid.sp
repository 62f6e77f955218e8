* gm/ID sweep of the core devices
* W = 2 um, one finger, so every length sits in the 1 to 3 um width bin.
* Cgg comes from the gate current of a 1 MHz ac run, because the model's own cgg leaves out the overlap capacitance.

.param vds=0.9
.param vgs=0.6

* SUPPLIES
Vdd vdd 0 {vdd}
Vdn dn 0 {vds}
Vdp vdd dp {vds}
Vgn gn 0 dc {vgs} ac 1
Vgp vdd gp dc {vgs} ac 1

* NFET 01V8
Vn1 gn gn1 0
Xn1 dn gn1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vn2 gn gn2 0
Xn2 dn gn2 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vn3 gn gn3 0
Xn3 dn gn3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vn4 gn gn4 0
Xn4 dn gn4 0 0 sky130_fd_pr__nfet_01v8 L=1.0 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PFET 01V8
Vp1 gp gp1 0
Xp1 dp gp1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vp2 gp gp2 0
Xp2 dp gp2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vp3 gp gp3 0
Xp3 dp gp3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vp4 gp gp4 0
Xp4 dp gp4 vdd vdd sky130_fd_pr__pfet_01v8 L=1.0 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NFET 01V8 LVT
Vnl1 gn gnl1 0
Xnl1 dn gnl1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vnl2 gn gnl2 0
Xnl2 dn gnl2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vnl3 gn gnl3 0
Xnl3 dn gnl3 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vnl4 gn gnl4 0
Xnl4 dn gnl4 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.0 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PFET 01V8 LVT
* The kit's shortest lvt PMOS is 0.35 um.
Vpl2 gp gpl2 0
Xpl2 dp gpl2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpl3 gp gpl3 0
Xpl3 dp gpl3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpl4 gp gpl4 0
Xpl4 dp gpl4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.0 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set width=256
let vstep = 0.05
let vg = 0.1
while vg < 1.8001
  alter Vgn dc = $&vg
  alter Vgp dc = $&vg
  op
  ac lin 1 1e6 1e6
  let q = @m.xn1.msky130_fd_pr__nfet_01v8[id]
  let g = @m.xn1.msky130_fd_pr__nfet_01v8[gm]
  let o = @m.xn1.msky130_fd_pr__nfet_01v8[gds]
  let c = abs(imag(i(vn1)))/(2*pi*1e6)
  let t = @m.xn1.msky130_fd_pr__nfet_01v8[vth]
  let s = @m.xn1.msky130_fd_pr__nfet_01v8[vdsat]
  echo ROW nfet_01v8 xn1 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xn2.msky130_fd_pr__nfet_01v8[id]
  let g = @m.xn2.msky130_fd_pr__nfet_01v8[gm]
  let o = @m.xn2.msky130_fd_pr__nfet_01v8[gds]
  let c = abs(imag(i(vn2)))/(2*pi*1e6)
  let t = @m.xn2.msky130_fd_pr__nfet_01v8[vth]
  let s = @m.xn2.msky130_fd_pr__nfet_01v8[vdsat]
  echo ROW nfet_01v8 xn2 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xn3.msky130_fd_pr__nfet_01v8[id]
  let g = @m.xn3.msky130_fd_pr__nfet_01v8[gm]
  let o = @m.xn3.msky130_fd_pr__nfet_01v8[gds]
  let c = abs(imag(i(vn3)))/(2*pi*1e6)
  let t = @m.xn3.msky130_fd_pr__nfet_01v8[vth]
  let s = @m.xn3.msky130_fd_pr__nfet_01v8[vdsat]
  echo ROW nfet_01v8 xn3 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xn4.msky130_fd_pr__nfet_01v8[id]
  let g = @m.xn4.msky130_fd_pr__nfet_01v8[gm]
  let o = @m.xn4.msky130_fd_pr__nfet_01v8[gds]
  let c = abs(imag(i(vn4)))/(2*pi*1e6)
  let t = @m.xn4.msky130_fd_pr__nfet_01v8[vth]
  let s = @m.xn4.msky130_fd_pr__nfet_01v8[vdsat]
  echo ROW nfet_01v8 xn4 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xp1.msky130_fd_pr__pfet_01v8[id]
  let g = @m.xp1.msky130_fd_pr__pfet_01v8[gm]
  let o = @m.xp1.msky130_fd_pr__pfet_01v8[gds]
  let c = abs(imag(i(vp1)))/(2*pi*1e6)
  let t = @m.xp1.msky130_fd_pr__pfet_01v8[vth]
  let s = @m.xp1.msky130_fd_pr__pfet_01v8[vdsat]
  echo ROW pfet_01v8 xp1 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xp2.msky130_fd_pr__pfet_01v8[id]
  let g = @m.xp2.msky130_fd_pr__pfet_01v8[gm]
  let o = @m.xp2.msky130_fd_pr__pfet_01v8[gds]
  let c = abs(imag(i(vp2)))/(2*pi*1e6)
  let t = @m.xp2.msky130_fd_pr__pfet_01v8[vth]
  let s = @m.xp2.msky130_fd_pr__pfet_01v8[vdsat]
  echo ROW pfet_01v8 xp2 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xp3.msky130_fd_pr__pfet_01v8[id]
  let g = @m.xp3.msky130_fd_pr__pfet_01v8[gm]
  let o = @m.xp3.msky130_fd_pr__pfet_01v8[gds]
  let c = abs(imag(i(vp3)))/(2*pi*1e6)
  let t = @m.xp3.msky130_fd_pr__pfet_01v8[vth]
  let s = @m.xp3.msky130_fd_pr__pfet_01v8[vdsat]
  echo ROW pfet_01v8 xp3 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xp4.msky130_fd_pr__pfet_01v8[id]
  let g = @m.xp4.msky130_fd_pr__pfet_01v8[gm]
  let o = @m.xp4.msky130_fd_pr__pfet_01v8[gds]
  let c = abs(imag(i(vp4)))/(2*pi*1e6)
  let t = @m.xp4.msky130_fd_pr__pfet_01v8[vth]
  let s = @m.xp4.msky130_fd_pr__pfet_01v8[vdsat]
  echo ROW pfet_01v8 xp4 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[id]
  let g = @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let o = @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let c = abs(imag(i(vnl1)))/(2*pi*1e6)
  let t = @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[vth]
  let s = @m.xnl1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo ROW nfet_01v8_lvt xnl1 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[id]
  let g = @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let o = @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[gds]
  let c = abs(imag(i(vnl2)))/(2*pi*1e6)
  let t = @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[vth]
  let s = @m.xnl2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo ROW nfet_01v8_lvt xnl2 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[id]
  let g = @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[gm]
  let o = @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[gds]
  let c = abs(imag(i(vnl3)))/(2*pi*1e6)
  let t = @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[vth]
  let s = @m.xnl3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo ROW nfet_01v8_lvt xnl3 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[id]
  let g = @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[gm]
  let o = @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[gds]
  let c = abs(imag(i(vnl4)))/(2*pi*1e6)
  let t = @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[vth]
  let s = @m.xnl4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo ROW nfet_01v8_lvt xnl4 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[id]
  let g = @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[gm]
  let o = @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[gds]
  let c = abs(imag(i(vpl2)))/(2*pi*1e6)
  let t = @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[vth]
  let s = @m.xpl2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo ROW pfet_01v8_lvt xpl2 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[id]
  let g = @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[gm]
  let o = @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[gds]
  let c = abs(imag(i(vpl3)))/(2*pi*1e6)
  let t = @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[vth]
  let s = @m.xpl3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo ROW pfet_01v8_lvt xpl3 $&vg $&q $&g $&o $&c $&t $&s
  let q = @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[id]
  let g = @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[gm]
  let o = @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[gds]
  let c = abs(imag(i(vpl4)))/(2*pi*1e6)
  let t = @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[vth]
  let s = @m.xpl4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo ROW pfet_01v8_lvt xpl4 $&vg $&q $&g $&o $&c $&t $&s
  let vg = vg + vstep
end
echo DONE gmid
.endc
.end
