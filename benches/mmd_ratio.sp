* MMD ratio sequence at 2.9 GHz, loaded from a register clocked by the MMD's own output 3 ns late

* SUPPLIES
* Supplies and references ramp up from zero, because at the fast corner the operating point does
* not converge with the divider's clock at rest.
Vdd vdd 0 pwl(0 0 1n {vdd})
Vddm vddm 0 pwl(0 0 1n {vdd})
Iib vddm ib pwl(0 0 1n 20u)
Iibt vdd ibt pwl(0 0 1n 20u)

* INPUT
* Core I's swing through the tank's impedance, into the tap that feeds the MMD in the PLL.
Vinp sp cm sin(0 0.4 2.9e9)
Vinn sn cm sin(0 -0.4 2.9e9)
Vcm cm 0 0.9
Rsp sp vip 100
Rsn sn vin 100
Xtap vdd 0 vip vin ckp ckn ibt cml_tap

* MMD
.include circuits/mmd.sp
X1 vddm 0 ckp ckn r3 r2 r1 r0 clkdiv ib mmd

* CLOCK LOAD
Xpfd clkdiv vdd vdd 0 0 vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1
Cwire_clkdiv clkdiv 0 30f

.include benches/mmd_register.inc

.control
set num_threads=1
option klu
tran 6.9p 145n 0 6.9p
let tin = 1/2.9e9
let first = 3
let count = 9

* POWER
meas tran imdd avg i(vddm) from=60n to=140n
meas tran vmdd avg v(vddm) from=60n to=140n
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
