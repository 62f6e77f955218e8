# Slow and cold: the QVCO leaves quadrature and the pump loses its dn current

Design review DR22 asks for each block's shortest bench at the corners' crossings: slow
transistors at -40 °C, and fast transistors at 125 °C with 1.71 V. We ran the QVCO's bands and the
pump this way, once, outside CI (`signoff sim ... --corner slow --at temp=-40` and
`--corner fast --at temp=125 --at vdd=1.71`, schematic, scratch configurations rq-me-ysc,
rq-me-yfh, rq-me-cpsc, rq-me-cpfh and rq-me-cptb).

| Bench and figure | slow, -40 °C, 1.71 V | fast, 125 °C, 1.71 V | Row |
|---|---|---|---|
| qvco, band_low | 2.190 GHz | 2.305 GHz | ≤ 2.45, met |
| qvco, band_high | 2.780 GHz | 2.827 GHz | ≥ 2.56, met |
| qvco, band_overlap | 0.592 | 0.740 | ≥ 0.3334, met |
| qvco, quadrature error with no mismatch | 0.05° | -0.22° | |
| qvco, least one-sided band margin | -12.4 MHz | +1.6 MHz | |
| cp_offset at 0.4 / 0.85 / 1.3 V | +2.85 / +1.28 / +36.2 fC | +0.66 / +0.05 / -0.64 fC | ±0.3 fC, missed but 0.85 V at fast and hot |
| cp_tb, up and dn at 1.3 V, code 01 | 81.8 / 58.4 µA | not run | |
| cp_tb, compliance | 0.13 to 1.10 V | not run | |

The pump fails at the slow and cold crossing. At 1.3 V its dn current falls by a third at codes 00
to 10 (43.9, 58.4 and 72.9 µA against 61.6, 81.8 and 102.0 µA up), and its upper
compliance falls to 1.10 V, where slow at 125 °C had 1.36 V. The lock window lets vctrl reach 1.1 V
and the plan's gain count presets it to 1.3 V, so at this crossing the loop gain at the high lock points
drops and the pump's static offset grows to 36 fC a cycle. The cause, the replica amplifier's
PMOS pair, and a proposed fix are in "Why the dn current falls at slow and cold" below. Not fixed;
listed under crossings.

The QVCO's start and quadrature, the loop, and passives at one corner against transistors at the
other were run afterwards (the next sections).

## Start, loop and quadrature at the crossings

We ran the rest of DR22 on this tree (schematic, `signoff sim` of one bench at one corner, scratch
configurations under build/cross/ that include benches/sweeps.toml and add a doubled time-out, the
two corners of the next section and, where named, a scratch bench or the pump's scratch copy; run
folders build/signoff/NAME.sim.BENCH/).

| qvco_start figure | slow, -40 °C, 1.71 V (rq-cr-start-sc) | fast, 125 °C, 1.71 V (rq-cr-start-fh) | Row |
|---|---|---|---|
| inphase: start to within 1° of its own final lag, from enable | 1029 ns | 126.7 ns | |
| qlag: start | 973.6 ns | 48.7 ns | |
| qlead: start | 1026 ns | 48.4 ns | |
| final lag, inphase / qlag / qlead | 289.30° / 70.74° / 70.75° | 90.00° / 90.00° / 270.00° | |
| order reached, seq_det's q_leads | Q, I; 1 / I, Q; 0 / I, Q; 0 | I, Q; 0 / I, Q; 0 / Q, I; 1 | |
| run, inphase / qlag / qlead | 1200 / 1140 / 1200 ns | 240 / 180 / 180 ns | |
| tail current at the kick, of its running value | 0.57% | 83.6% | |
| QVCO supply current at the run's end | 5.68 mA | 12.15 mA | |
| start_us | not printed: the bench fails ("inphase: Q's lag 289.298 degrees is not near quadrature") | 0.127 µs | ≤ 1.5, missed at slow and cold, met at fast and hot |
| q_leads_agreement | not printed | 1 | ≥ 1 |
| cpu_s | 1920.6 | 342.5 | |

At slow and -40 °C the QVCO does not reach quadrature. All three starts leave in phase at about 500
ns and settle on Q 70.7° after I or 70.7° ahead of it, 19.3° from quadrature with no mismatch;
seq_det reads the side that each reached. The qlead kick did not set its order, since the tail
carries 0.6% of its current at the kick. The bias block at this crossing gives 13.49 µA at each
output against 20.0 µA at slow (bias_dc, rq-cr-bias-sc; bias_start_ns 86.4, vmid 0.806 V), and the
QVCO draws 5.68 mA.

The bias block's lower current is not the cause. A scratch bench (build/cross/qvco_lowbias.sh: the
qvco bench's circuit and quadrature kick on ideal references, band 8 at vmid, Q's lag read in 60 ns
segments as qvco_start reads it, 900 ns) leaves quadrature at this crossing with either current:

| Q's lag after the quadrature kick | 60 ns | 300 ns | 600 ns | 900 ns | QVCO supply |
|---|---|---|---|---|---|
| slow, -40 °C, 13.49 µA references (rq-cr-lf13-sc, 372 CPU s) | 89.10° | 87.89° | 84.50° | 78.26°, still 1.4° a segment | 5.69 mA |
| slow, -40 °C, 20 µA references (rq-cr-lb20-sc, 375 CPU s) | 85.83° | 72.77° | 48.54° | 41.52°, still 0.6° a segment | 7.90 mA |
| slow, 125 °C, 20 µA (rq-cr-lf20-sh, 341 CPU s) | 87.63° | 89.32° | 89.91° | 90.01°, steady | 8.65 mA |
| ss_rclow, 20 µA (rq-cr-lf20-sl, 351 CPU s) | 90.76° | 90.02° | 90.01° | 90.02°, steady | 8.57 mA |
| ff_rchigh, 20 µA (rq-cr-lf20-fr, 351 CPU s) | 89.70° | 90.00° | 90.00° | 90.00°, steady | 9.01 mA |

The same bench settles on 90° at slow and at both passive corners below, ff_rchigh at -40 °C among
them, so it takes slow transistors and cold together. At this crossing quadrature is not a stable
state of the QVCO at band 8: from 90° the lag runs toward in phase, faster on the nominal 20 µA than
on the bias block's 13.5 µA; qvco_start reached 70.7° from near in phase on 13.5 µA, and this run
moves toward it from 90°. The qvco bench reads its quadrature over 20 to 30 ns after the same kick,
too soon to see a drift of this speed, so its no-mismatch figures in this note (0.05°, and 0.054°
again in rq-cr-qvco-sc at band 6, QVCO power 13.54 mW) are readings of the kicked state, not of a
settled one. Cause not found. More current makes it worse, which the coupling's swing limit (note
"The thesis's coupling pair pulls the cores in phase unless its gate is held low") does not explain.
Not fixed.

| loop figure | slow, -40 °C, 1.71 V (rq-cr-loop-sc) | fast, 125 °C, 1.71 V (rq-cr-loop-fh) | Row |
|---|---|---|---|
| band, C1's start | 7, 0.784 V | 7, 0.864 V (the fit deck's 0.825 V and the bench's 39 mV for the step's frequency error) | |
| retunes | 1 | not printed | |
| open-loop offset, slope at the stop | +0.79 MHz, +155.6 MHz/µs | -0.32 MHz, -68.8 MHz/µs (rqs_meas on the run's clk_window.txt and tank_window.txt, as the bench reads them) | |
| step as placed | 483.7 ps | not printed | |
| first charge | 27.5 fC | 67.9 fC (the bench's formula on the run's records) | |
| correction after 1 / 5 / 10 cycles | 9.5 / 73.9 / 198.9 ps | -2.2 / -0.7 / +4.0 ps | |
| drift_share_pct | 157.1% | 3443% | ≤ 10, missed |
| count_ok, lock | 1, 0 | 1, 0 | lock ≥ 1, missed |
| model_error_pct | 59.7% | not measured: the model stops ("step: band 7 does not reach 2491082950 Hz") | ≤ 20, missed at slow and cold |
| power_mw | 27.9 mW | 57.4 mW (supply_a of the run's log times 1.71 V) | ≤ 50 at typical only |
| cpu_s | 574.3 | 546.4 | |

Neither crossing locks by the row. At slow and cold the oscillator drifts at 156 MHz/µs through the
judged cycles, against 3 MHz/µs at slow (design review DR23), and the correction reads 199 ps
against 75.7 ps at slow (the earlier tree's loop run rq-me-g-loop-slow), most of it drift. At fast and hot it drifts
the other way at 69 MHz/µs, the correction stays within ±4 ps, and the bench stops in the model
step: the stepped-vctrl deck's table for band 7 spans 2.4788 to 2.4899 GHz over 0.765 to 0.885 V, 8
to 12 MHz under the fit deck's own figures, so the model finds no vctrl for fvco (2.4911 GHz). The
57.4 mW at fast and hot is over the 50 mW of the power row, which judges typical only. The bias
block's outputs follow temperature more than process, and the locked corners pair slow with hot and
fast with cold, where the two cancel:

| bias_dc figure | slow, -40 °C, 1.71 V | slow | fast | fast, 125 °C, 1.71 V |
|---|---|---|---|---|
| output current, each of ten | 13.49 µA | 20.0 µA | 20.6 µA | 29.95 µA |
| power | 489 µW | 0.76 mW | 0.86 mW | 1156 µW |
| bias_start_ns | 86.4 | | | 43.1 |
| vmid | 0.806 V | | | 0.809 V |

(rq-cr-bias-sc and rq-cr-bias-fh, schematic; slow and fast from the block table under Results.) At
the crossings every block on the bias runs at two thirds or one and a half times its current.

Quadrature with mismatch: `signoff sim` takes `--samples 3`, so we ran qvco_mismatch with seeds 1 to
3 at each crossing without editing the bench (rq-cr-mm-sc, rq-cr-mm-fh; ideal 20 µA references, as
the bench has).

| qvco_mismatch, seed | slow, -40 °C, 1.71 V | fast, 125 °C, 1.71 V |
|---|---|---|
| 1 | fails: windows read -45.6°, -57.8°, -68.6°, not a settling run | -69.16°, q_leads 0 |
| 2 | fails: 13.6°, 18.0°, 22.3°, not a settling run | fails: 14.0°, 21.5°, 29.1°, not a settling run |
| 3 | fails: "Q has 2 rising crossings in I's cycle 22, need 1" | fails: -55.8°, -66.3°, -76.7°, not a settling run |
| cpu_s | 81.5 / 73.4 / 84.2 | 72.7 / 67.9 / 76.2 |

Five of six samples still move by 4 to 12° each 24 ns window at the bench's 144 ns end, and the one
read is -69°; at typical the row's 20 samples settle (3σ of 38.7°, pending list, tree of f480d35).
Three samples give no 3σ, and the quadrature row is not judged from them. At slow and cold the
unsettled samples fit the drift of the nominal QVCO above. The qvco bench's no-mismatch figures stay
0.05° / -0.22° (first table), readings over 20 to 30 ns.

The pump at fast, 125 °C and 1.71 V, left out before (cp_tb, rq-cr-cp-fh): up / dn at 1.3 V, code
01, 97.2 / 97.7 µA; worst mismatch over codes 00 to 11 and 0.4 to 1.3 V -1.64%; compliance 0.22 to
1.37 V; power 575 µW.

## Passives against transistors

Two scratch corners in the same configurations: ss_rclow (ss, 1.71 V, 125 °C, res and cap low) and
ff_rchigh (ff, 1.89 V, -40 °C, res and cap high). Schematic throughout.

| Bench and figure | ss_rclow | ff_rchigh | Row |
|---|---|---|---|
| qvco, band_low | 2.340 GHz | 2.138 GHz | ≤ 2.45, met |
| qvco, band_high | 2.869 GHz | 2.694 GHz | ≥ 2.56, met |
| qvco, band_overlap | 0.695 | 0.601 | ≥ 0.3334, met |
| qvco, quadrature error with no mismatch (20 to 30 ns reading) | 0.30° | 0.29° | |
| qvco, least one-sided band margin | -3.4 MHz | -15.7 MHz | |
| qvco, quad band, power, Kvco | 10, 14.7 mW, 79 to 107 MHz/V | 3, 17.0 mW, 72 to 117 MHz/V | |
| cp_offset at 0.4 / 0.85 / 1.3 V | +1.25 / +0.31 / +0.81 fC | +1.14 / +0.30 / -1.14 fC | ±0.3 fC, missed |
| cp_offset, known pulse, slope ratio | 12.0 fC, 1.20 | 12.0 fC, 1.22 | met |
| cp_tb, up and dn at 1.3 V, code 01 | 101.2 / 101.1 µA | 90.8 / 91.0 µA | |
| cp_tb, worst mismatch, codes 00 to 11 | -0.57% | +0.39% | |
| cp_tb, compliance | 0.22 to 1.33 V | 0.13 to 1.45 V | |
| loop | not measured: the bench fails in its MMD delay deck | lock 0: drift share 107.6%, correction 168.6 ps at cycle 10, model error 67.7% | lock ≥ 1, missed |
| loop, band, offset slope, first charge, power | | 4, +90.4 MHz/µs, 35.8 fC, 36.9 mW | |

Runs: rq-cr-qvco-sl and -fr (137 and 163 CPU s), rq-cr-cpo-sl and -fr, rq-cr-cp-sl and -fr,
rq-cr-loop-sl (97 CPU s to the failure) and rq-cr-loop-fr (458 CPU s).

The passives move the bands but every band row holds. The offset deck reads near the locked corners
of the same transistors (slow +1.14 / +0.26 / +0.43 fC, fast +1.12 / +0.03 / -1.35 fC, block table
under Results): over its rows at 0.4 and 1.3 V, and at 0.85 V by 0.01 fC at ss_rclow. The loop at
ss_rclow never reached its transistor run. Its MMD delay deck runs 26.5 ns and needs the divider's
second output edge; at this corner the first comes at 29.5 ns and the second at 39.5 ns (the same
deck run for 60 ns as a scratch deck, build/cross/mmd_probe.sp, rq-cr-mmdp-sl). The divider itself
divides: mmd_ratio at ss_rclow reads 0 wrong periods of 9 (rq-cr-mmd-sl, 3.06 mW). The bench's
window is the failure, and the loop at this corner stays unmeasured until the bench waits for the
edge.

## Why the dn current falls at slow and cold

A scratch deck (build/cross/cp_probe.sp, made by build/cross/gen_probe.sh from the device list of
circuits/cp.sp) holds one pump with up on and one with dn on at code 01 and prints every device's
operating point at out = 1.3 and 0.85 V (cp_probe, rq-cr-probe-sc at slow and -40 °C, rq-cr-probe-sh
at slow, schematic). The dn pump:

| Figure | slow, -40 °C, out 0.85 V | slow, -40 °C, out 1.3 V | slow, 125 °C, out 1.3 V |
|---|---|---|---|
| trim tail xmrt: current, Vsd | 19.9 µA, 224 mV | 0.17 µA, 1 mV | 16.3 µA, 139 mV |
| trim pair xmro: current, Vsg, Vth | 10.0 µA, 0.636 V, 0.718 V | 0.17 µA, 0.409 V, 0.665 V | 8.5 µA, 0.271 V, 0.361 V |
| vrep against out | +1 mV | +303 mV | +7 mV |
| xmnd (1.5 units): current | 31.9 µA | 22.1 µA | 28.6 µA |
| nbias | 0.749 V | 0.725 V | 0.669 V |
| dn current (sinks xmnu0 + xmnu1) | 83.9 µA | 58.4 µA | 76.2 µA |
| up current | 83.4 µA | 81.8 µA | 76.0 µA |

The replica amplifier's PMOS pair leaves conduction, and its tail xmrt leaves saturation. With out
at 1.3 V the pair's common source can rise no higher than vdd, so it has 0.41 V of Vsg, against a
threshold of 0.665 V for pfet_01v8_lvt at ss and -40 °C (0.361 V at 125 °C). The pair carries 0.17
µA, xmrt sits at 1 mV, and the trim loop opens with vrep 0.3 V above out. xmnd is 1.5 units because
the pair's out side adds half a unit to xmcopy's one; without it, nbias falls to the level of one
unit in 1.5 and the sinks to about two thirds (58.4 µA at 1.3 V against 83.9 µA at 0.85 V; cp_tb
reads 0.71 of up at codes 00 to 10). The up sources stay in saturation at 1.3 V (xmpu0 215 mV over
Vdsat). At 125 °C the same tail is already 22 mV into triode at 1.3 V, and the trim still holds. The
dump buffer's top cascode xmtcb is out of saturation at both temperatures and both levels in this
static deck, where the idle current has nowhere to go but dump; it does not set the dn current.

Proposed fix: a second input pair for high out, as the dump buffer has. An NMOS pair (nfet_01v8,
L=1, W=8, nf=2, as xmna; gates out and vrep) on a tail copied from ib (nfet_01v8, L=1, W=2.8, 10 µA,
as xmit); the vrep side's drain into a pfet_01v8_lvt diode (L=1, W=38, nf=2, as xmtfa) mirrored 1:1
into nbias, the out side's drain to vdd. vrep above out then pulls nbias up through either pair. At
1.3 V and slow, -40 °C, the NMOS tail sits at 0.48 V, 0.35 V above its Vdsat (20 µA tail,
rq-cr-fix-sc's probe). We tried it in a scratch copy of the pump (build/cross/cp_fix_b.sp, and
cp_fix.sp with a 20 µA tail, W=5.6), bound to the cell through a scratch configuration; cp.sp is not
edited. cp_tb on each, schematic:

| cp_tb figure | typical | slow | fast | slow, -40 °C |
|---|---|---|---|---|
| dn at 1.3 V, code 01 (up 96.3 / 76.0 / 121.3 / 81.8 µA), this tree | 96.4 µA | 76.2 µA | 121.5 µA | 58.4 µA |
| the same, 10 µA tail | 96.8 µA | 76.8 µA | 121.8 µA | 81.0 µA |
| the same, 20 µA tail | 97.1 µA | 77.0 µA | 122.0 µA | 82.3 µA |
| worst mismatch, codes 00 to 11, this tree | -0.40% | -0.57% | +0.38% | +33.5% |
| the same, 10 µA tail | -0.70% | -1.25% | -0.48% | +1.08% |
| the same, 20 µA tail | -0.93% | -1.62% | -0.63% | -0.91% |
| compliance, this tree | 0.16 to 1.39 V | 0.19 to 1.36 V | 0.14 to 1.43 V | 0.13 to 1.10 V |
| the same, 10 µA tail | 0.17 to 1.47 V | 0.19 to 1.39 V | 0.15 to 1.52 V | 0.13 to 1.37 V |
| the same, 20 µA tail | 0.17 to 1.48 V | 0.19 to 1.39 V | 0.15 to 1.56 V | 0.13 to 1.44 V |
| power, this tree / 10 µA tail | 596 / 617 µW | 491 / 511 µW | 726 / 750 µW | 506 / 525 µW |

Runs: rq-cr-cpb-ty, -sl, -fa and -sc (this tree), rq-cr-fixb-* (10 µA), rq-cr-fixtb-* (20 µA).

Either tail restores the dn current at slow and cold and carries the compliance past 1.3 V at every
corner. The cost is at mid range, where both pairs add current to nbias and the loop settles with
vrep below out (49 mV at 0.85 V with the 20 µA tail, in rq-cr-fix-sc's probe), so the worst mismatch
roughly doubles. We propose the 10 µA tail: 1.25% at worst, against 33.5% now. With it, cp_offset at
slow and -40 °C reads +2.85 / +1.26 / +2.14 fC at 0.4 / 0.85 / 1.3 V against +2.85 / +1.28 / +36.2
fC in the first table (rq-cr-fixbo-sc, schematic): the 1.3 V charge comes back to the size of the
other points, still over the ±0.3 fC rows as at the locked corners. The offset deck at the locked
corners and the loop were not run with it.

## Not run

- The loop at ss_rclow: its bench fails in the MMD delay deck before the transistor run (above).
- The model's half of the loop at fast, 125 °C and 1.71 V; the transistor figures there come from
  the run's own files, since the bench stops before printing.
- qvco_mismatch beyond seeds 1 to 3 at each crossing; five of the six failed, so there is no 3σ.
- qvco_start at the passive corners; their QVCO settles on 90° in the scratch bench above.
- The QVCO at slow and -40 °C in other bands than 8 (scratch bench) and 6 (qvco); why quadrature is
  not stable there.
- The proposed pump fix in cp_offset at the locked corners, pfdcp, settle, model and loop; only
  cp_tb at four corners and cp_offset at slow and -40 °C ran with it.
- Anything on an extracted layout: every figure here is from the schematic.
