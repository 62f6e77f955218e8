* MMD ratio sequence at 2.9 GHz, loaded from a register clocked by the MMD's own output 3 ns late;
* the tap and the MMD on the bias block, as pll wires them

* SUPPLIES
* From the operating point, so the bias block's start-up, which bias_dc times, is not judged here.
* vddm feeds the MMD alone, for its power.
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* BIAS
* preset_sel 00; every output but the tap's and the MMD's into its receiver's diode
Xbias vdd 0 vdd 0 0 vpre ib_vco ib_cp ib_buf_i ib_buf_q ib_tap_i ib_tap_q ib_seq ib_div ib_c2c
+ ib_dummy bias
XMl_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMl_buf_i ib_buf_i ib_buf_i 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_buf_q ib_buf_q ib_buf_q 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_tap_q ib_tap_q ib_tap_q 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_seq ib_seq ib_seq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl_dummy ib_dummy ib_dummy 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Bias lines, as in pll
Cwire_ib_div ib_div 0 20f
Cwire_ib_tap_i ib_tap_i 0 20f

* INPUT
* Core I's swing through the tank's impedance, into the tap that feeds the MMD in the PLL.
Vinp sp cm sin(0 0.4 2.9e9)
Vinn sn cm sin(0 -0.4 2.9e9)
Vcm cm 0 0.9
Rsp sp vip 100
Rsn sn vin 100
Xtap vdd 0 vip vin ckp ckn ib_tap_i cml_tap
Cwire_ckp ckp 0 8f
Cwire_ckn ckn 0 8f

* MMD
.include circuits/mmd.sp
Vm_div ib_div ib_mmd 0
X1 vddm 0 ckp ckn r3 r2 r1 r0 clkdiv ib_mmd mmd

* CLOCK LOAD
Xpfd clkdiv vdd vdd 0 0 vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1
Cwire_clkdiv clkdiv 0 30f

.include benches/mmd_register.inc

.control
set num_threads=1
option klu
* clkdiv's 12th rise, the last that the check reads, comes near 98 ns from the operating point.
tran 6.9p 115n 0 6.9p
let tin = 1/2.9e9
let first = 3
let count = 9

* MMD CURRENT AND POWER
meas tran idiv avg i(vm_div) from=40n to=110n
let ib_div_ua = idiv*1e6
echo "ib_div_ua = $&ib_div_ua"
meas tran imdd avg i(vddm) from=40n to=110n
meas tran vmdd avg v(vddm) from=40n to=110n
let power = -1000*imdd*vmdd
echo "mmd_power_mw = $&power"

* RETIMING MARGIN
* Time from the register's change (clkdiv + 3 ns) to the load edge on o4, least over the periods.
let margin = 1000
let k = first
while k lt first + count
  let te = -1
  let tl = -1
  meas tran te when v(clkdiv)=0.9 rise=$&k
  if te gt 0
    meas tran tl when v(x1.o4)=0.9 rise=1 td=$&te
  end
  if te lt 0 or tl lt 0
    let margin = -1
  else
    let slack = (tl - te - 3n)*1e9
    if slack lt margin
      let margin = slack
    end
  end
  let k = k + 1
end
echo "retime_margin_ns = $&margin"
.endc
.include benches/mmd_check.inc
.end
