loop_filter impedance and C1 against vctrl

.param vbias=0.85

* TRANSIMPEDANCE
* 1 GOhm sets the DC point and is invisible above 1 kHz.
vb bias 0 dc {vbias}
rb bias in 1g
iin 0 in dc 0 ac 1
xlf in vctrl 0 loop_filter
Cvar_load vctrl 0 1.5p

* IDEAL NETWORK
rbi bias ini 1g
iini 0 ini dc 0 ac 1
ri1 ini ni1 12k
ci1 ni1 0 120p
ci2 ini 0 2p
ri3 ini vi 2k
ci3 vi 0 0.5p
cvi vi 0 1.5p

* C1 AND R1 AT A BIAS
vc inc 0 dc {vbias} ac 1
xlfc inc vcc 0 loop_filter
Cvar_loadc vcc 0 1.5p

* KNOWN ANSWER
* The same reading on a 12 kOhm, 120 pF branch must give those values back.
vk ink 0 dc {vbias} ac 1
rk1 ink nk1 12k
ck1 nk1 0 120p
ck2 ink 0 2p
rk3 ink vk3 2k
ck3 vk3 0 0.5p
ckv vk3 0 1.5p

.control
set num_threads=1

* impedance 0.1 to 20 MHz
ac dec 40 100k 20meg
let zt = vm(vctrl)
let zdev = 100 * abs(vm(vctrl) / vm(vi) - 1)
meas ac za find zt at=100k
meas ac zb find zt at=1meg
meas ac zc find zt at=10meg
meas ac zd find zt at=19.9meg
meas ac zdmax max zdev from=100k to=19.9meg
let z0p1_kohm = za / 1000
let z1_kohm = zb / 1000
let z10_kohm = zc / 1000
let z20_kohm = zd / 1000
let zdev_pct_max = zdmax
echo "z0p1_kohm = $&z0p1_kohm"
echo "z1_kohm = $&z1_kohm"
echo "z10_kohm = $&z10_kohm"
echo "z20_kohm = $&z20_kohm"
echo "zdev_pct_max = $&zdev_pct_max"

* C1 and R1 from the branch impedance at 100 kHz
* C2, C3, the wires and the varactors' 1.5 pF (4.03 pF) are taken off first.
alter vc dc = 0.4
alter vk dc = 0.4
ac lin 1 100k 100k
let w = 2 * pi * 1e5
let zb = 1 / (-i(vc) - j(w * 4.03e-12))
let c1 = -1e12 / (w * imag(zb))
let r1 = real(zb) / 1000
let zk = 1 / (-i(vk) - j(w * 4.0e-12))
let kc1 = -1e12 / (w * imag(zk))
let kr1 = real(zk) / 1000
echo "c1_pf_0p4 = $&c1"
set c1low = "$&c1"
echo "r1_kohm_0p4 = $&r1"
echo "known_c1_pf_0p4 = $&kc1"
echo "known_r1_kohm_0p4 = $&kr1"

alter vc dc = 0.85
alter vk dc = 0.85
ac lin 1 100k 100k
let w = 2 * pi * 1e5
let zb = 1 / (-i(vc) - j(w * 4.03e-12))
let c1 = -1e12 / (w * imag(zb))
let r1 = real(zb) / 1000
let zk = 1 / (-i(vk) - j(w * 4.0e-12))
let kc1 = -1e12 / (w * imag(zk))
let kr1 = real(zk) / 1000
echo "c1_pf_0p85 = $&c1"
set c1mid = "$&c1"
echo "r1_kohm_0p85 = $&r1"
echo "known_c1_pf_0p85 = $&kc1"
echo "known_r1_kohm_0p85 = $&kr1"

alter vc dc = 1.3
alter vk dc = 1.3
ac lin 1 100k 100k
let w = 2 * pi * 1e5
let zb = 1 / (-i(vc) - j(w * 4.03e-12))
let c1 = -1e12 / (w * imag(zb))
let r1 = real(zb) / 1000
let zk = 1 / (-i(vk) - j(w * 4.0e-12))
let kc1 = -1e12 / (w * imag(zk))
let kr1 = real(zk) / 1000
echo "c1_pf_1p3 = $&c1"
echo "r1_kohm_1p3 = $&r1"
echo "known_c1_pf_1p3 = $&kc1"
echo "known_r1_kohm_1p3 = $&kr1"
let c1_low_ratio = $c1low / $c1mid
echo "c1_low_ratio = $&c1_low_ratio"
rusage time
.endc
.end
