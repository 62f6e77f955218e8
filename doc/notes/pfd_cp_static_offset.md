# Aligned-edge charge of the PFD and pump

With ref and fdiv aligned, the PFD and pump put a net charge into the filter each cycle, and the
loop answers with a static phase offset. The plan's budget is +-0.3 fC a cycle at 100 uA, about
+-3 ps, at every corner and vctrl 0.4 to 1.3 V (architecture, Budgets; design review DR15). The
cp_offset deck measures it: six PFD and pump chains as the loop has them (ref with 100 ps edges
through 50 Ohm, fdiv through 200 Ohm and the MMD's inv_1, inv_2, a tie cell each), the output
held at 0.4, 0.85 and 1.3 V, two chains a voltage with fdiv's source 70 ps apart. The third cycle
is read at a 10 ps step limit, and each voltage's charge is taken at zero skew at the PFD's pins
along the line through its two chains. Two held pumps give Icp, which the charge slope must
match, and a known 12 fC pulse into a held node is read by the same lines. The revisions below
up to the third used the deck's earlier form (one calibrated chain a voltage, 200 ps limit).

## First revision

The first pump gated the up and dn pairs through different cells (or2 against and2), so the up
overlaps lasted about 50 ps and the dn overlaps about 210 ps, and its dump buffer, a PMOS pair,
let dump sit +16 to -37 mV from out at slow. At typical the charge was +11.6, -0.36 and -4.2 fC
at 0.4, 0.85 and 1.3 V (scratch deck spo_q, schematic). Equal cells for both pairs, an NMOS pair
beside the PMOS pair in the buffer and a shorter reset brought it to +0.70, -0.19 and -1.36 fC
(spo_u). Those decks drove fdiv from a source through 50 Ohm and had no PFD input buffers, so
they read differently from cp_offset.

## Second revision

Three causes remained. We found them with cp_offset and a DC deck of the pump alone (scratch
dcdump: the pump idle, a pump with up on and one with dn on, output at 0.4, 0.85 and 1.3 V).

1. **dump off out.** Each buffer pair had its mirror's input at one drain voltage and dump at
   another, so it read (dump - diode node) over its gain: +6.9 and -7.7 mV at 0.4 and 1.3 V at
   typical, up to +9.7 mV at fast. ps and ns carry about 150 fF between them, and the charge
   followed +0.42 fC + 146 fF x (dump - out) at typical within 0.01 fC at all three voltages.
   Fix: a folded cascode with both input pairs, cascoded bottom sources and a cascoded top mirror,
   so every device pair sees equal drains. What is left is the idle up/dn difference over the
   pairs' gm.
2. **Replica loop off out.** The trim pair had a fixed 5 uA tail, while the current that it must
   trim into xmnd follows the corner's Icp; vrep sat -54 mV from out at slow 1.3 V, and the pump
   read -0.98% mismatch there (-0.5 fC over the reset overlap). Doubling the pair's gm did not
   help, since the trim grew with it. Fix: the tail is one pump unit from pbias, xmnd is 1.5
   units, and xmrr's drain sits on a diode at xmnd's density.
3. **Up and dn out switches open and close at unequal times.** Not fixed. The NMOS gate goes
   through one more inverter than the PMOS gate, that inverter rises slower than it falls, and each
   switch conducts only near the far end of its gate swing (PMOS below about 0.3 V, NMOS above
   ns + 0.9 V). At slow (0.85 V, scratch deck cpo, schematic) the up switch crossed mid-rail 69 ps
   before dn when turning on and 16 ps before when turning off: +3.9 fC in the turn-on edge and
   -2.4 fC in the turn-off edge. At typical the two edges were +2.6 and -2.1 fC.

DC deck (dcdump, schematic, code 01): dump - out, pump mismatch and vrep - out, before / after.

| Corner | vctrl | dump - out mV | mismatch % | vrep - out mV |
|---|---|---|---|---|
| typical | 0.4 | +6.90 / +1.17 | +0.35 / +0.02 | +35.7 / +5.7 |
| typical | 0.85 | +1.29 / -0.09 | -0.18 / -0.16 | -7.7 / -3.5 |
| typical | 1.3 | -7.66 / -0.73 | -0.50 / -0.10 | -32.8 / +10.4 |
| slow | 0.4 | +4.14 / +0.44 | -0.07 / -0.19 | +18.0 / +8.2 |
| slow | 0.85 | +0.07 / -0.56 | -0.46 / -0.35 | -23.9 / -1.5 |
| slow | 1.3 | -9.37 / -1.87 | -0.98 / -0.21 | -54.0 / +7.2 |
| fast | 0.4 | +9.71 / +2.24 | +0.78 / +0.22 | +53.8 / +4.5 |
| fast | 0.85 | +2.91 / +0.67 | +0.12 / +0.06 | +4.9 / -5.3 |
| fast | 1.3 | -6.72 / -0.46 | -0.30 / -0.10 | -26.6 / -0.4 |

cp_offset (schematic), charge a cycle into out in fC, positive is up; slope from fdiv 20 ps late
and early, against Icp from two pumps held on:

| Corner | 0.4 V | 0.85 V | 1.3 V | slope fC/ps | slope / Icp | CPU s |
|---|---|---|---|---|---|---|
| typical, before (scratch cpo) | +1.32 | +0.61 | -0.69 | 0.129 | 1.31 | 460 |
| typical, after | +1.17 | +0.88 | +0.79 | 0.107 | 1.09 | 211 |
| slow, before | +2.10 | +1.50 | -0.12 | 0.108 | 1.37 | 183 |
| slow, after | +1.68 | +1.45 | +1.34 | 0.107 | 1.37 | 217 |
| fast, before | +1.93 | +0.84 | -0.07 | 0.162 | 1.31 | 188 |
| fast, after | +0.65 | +0.64 | +0.73 | 0.161 | 1.31 | 229 |

The typical before row is the scratch deck cpo (calibrated at 20 ps, 12 cycles skipped and 16
averaged), not cp_offset itself. The voltage dependence is gone: the three voltages now lie within
0.4 fC of each other at every corner. The rest is cause 3, +0.6 to +1.2 fC at typical and fast
and +1.3 to +1.7 fC at slow (about 14 ps at 0.85 V), which is the slow-corner offset left in the
note "Reference edge rate read as a static offset". All three corners stay outside +-0.3 fC, so
the deck's rows fail. These figures are uncertain by 0.2 to 0.4 fC at the deck's 200 ps step
(note "Offset deck reads the charge only to a few tenths of a fC"), and so is the slope: the 9 to
37% above Icp is not settled.

## Tried for cause 3 and dropped

All on the scratch deck cpo (200 ps step, calibrated at 20 ps), schematic, charge at 0.85 V.

| Change | typical | slow |
|---|---|---|
| circuit of the second revision | +0.51 | +1.48 |
| two inv_2 in parallel on each NMOS gate | +0.96 | |
| inv_1 beside a nand2_1 with tied inputs on each NMOS gate (equal rise and fall) | | +1.69 |
| nfet_01v8_lvt out and dump switches (threshold nearer mid-swing) | | +1.61 |
| NMOS switches W = 8, as the PMOS ones (equal gate charge; a tie cell each) | | +2.67 |

Each moved both edges, and the turn-on edge, where the charge is most sensitive (about 0.15 fC/ps
at slow), moved the wrong way. A trim that scales with gate delay cannot serve all three corners,
since slow needs about three times the correction of typical. The next step is a gate drive where
both switches of the out pair turn on and off at the same fraction of their swing, measured at a
20 ps step.

## Other benches, before / after

cp_tb (schematic, code 01 mismatch, compliance where both currents hold within 5%):

| Corner | cp_power_uw | mismatch worst % | compliance V | preset out ns | enable ns | CPU s |
|---|---|---|---|---|---|---|
| typical | 513 / 596 | -0.67 / -0.40 | 0.19-1.48 / 0.17-1.39 | 491 / 491 | 1.32 / 1.28 | 568 / 1399 |
| slow | 420 / 491 | -1.29 / -0.57 | 0.21-1.40 / 0.20-1.36 | 1489 / 1489 | 4.59 / 3.07 | 530 / 1458 |
| fast | 630 / not run | +0.93 / - | 0.17-1.57 / - | 11 / - | 0.83 / - | 733 / - |

The before figures for compliance, preset and enable at typical and slow are those of the first
revision's runs, whose pump is the one at the start of the second revision. The compliance top fell by
90 mV at typical and 40 mV at slow (DC deck at slow: 0.20 to 1.36 V against 0.21 to 1.40 V): the
trim pair's tail is now a pump unit at L = 2 and runs out of headroom sooner. It still covers 0.4
to 1.3 V. cp_tb took 2.5 times its CPU at typical.

pfdcp (schematic; its window deck is pfd_win's):

| Corner | ref_spur_dbc | pfd_reset_ps | pfdcp_drift_uv | win_* (0p5, 2, 5, 3_cycles, aligned_high) | CPU s |
|---|---|---|---|---|---|
| typical | -85.63 / -86.20 | 479 / 479 | -6.8 / -13.1 | 0, 1, 1, 4, 0 both | 608 / 700 |
| slow | -85.62 / -85.87 | 649 / 649 | -36.1 / -39.7 | 0, 1, 1, 4, 0 both | 533 / 655 |
| fast | -84.90 / -85.96 | 371 / 371 | +11.5 / +1.7 | 0, 1, 1, 4, 0 both | 531 / 594 |

The win figures are the same for up and dn. pfd_window_ps and pfd_clear_ps did not move (1383,
1741 and 1087 ps; 426, 558 and 331 ps). The pfd_win bench, the same window deck alone, read the same
figures before and after at typical (200 / 288 CPU s) and slow (195 / 333 CPU s)
and fast (270 / 284 CPU s).

## Third revision

We put a 0 V source in series with each out switch's drain (scratch deck sw: one chain, output
held at 0.85 V, 2 ps step, schematic) and read both switch currents. Both pairs switch make
before break, so the current enters out when the dump switch opens and leaves when the out switch
opens, and the gate edge of whichever switch moves while both conduct couples into ps or ns and
leaves through out. At typical the up and dn currents crossed half their plateau 34 and 38 ps
apart (dn late) at the two edges, so their widths matched within 4 ps, and still up delivered
1.2 fC more. Against a square pulse of the same width, up's turn-off edge gave +1.3 fC and dn's
-0.1 fC, and the turn-on edges -1.8 and -1.3 fC. The unequal turn-on and turn-off skews of the
second revision are the mid-rail crossings of the gates, not of the currents.

Fix: the inverter on the NMOS out switch's gate is drawn in the pump with 2.7 um NMOS and 5.4 um
PMOS in place of the inv_2 (1.3 and 2.0 um). Its faster, ratioed rise turns the NMOS out switch
on sooner within its gate swing, which brings the charge at 0.85 V within the budget at all
three corners. The dump switch's inverter is unchanged.

cp_offset (schematic), charge a cycle into out in fC, positive is up; slope against
the held pumps' Icp:

| Corner | 0.4 V | 0.85 V | 1.3 V | slope / Icp |
|---|---|---|---|---|
| typical, second revision | +1.17 | +0.88 | +0.79 | 1.09 |
| typical, third revision | +0.92 | -0.04 | +0.05 | 1.23 |
| slow, second revision | +1.68 | +1.45 | +1.34 | 1.37 |
| slow, third revision | +1.14 | +0.26 | +0.43 | 1.21 |
| fast, second revision | +0.65 | +0.64 | +0.73 | 1.31 |
| fast, third revision | +1.12 | +0.03 | -1.35 | 1.22 |

The second revision's rows are the old deck's (200 ps limit, 0.2 to 0.4 fC uncertain); the new
deck read the second revision's pump at slow as +1.16, +1.16 and +0.98 fC. Every corner now
meets the budget at 0.85 V, and the settle bench, which locks at 0.76 to 0.91 V, settles at slow
in 5.54 us against 6.14 before (settle static offset note). The rows at 0.4 V do not: up still
delivers about 0.9 to 1.1 fC more there at every corner. At fast 1.3 V the stronger rise
overshoots to -1.35 fC, against +0.73 before. The worst row over corners and voltages fell from
1.68 to 1.35 fC, and the rows stay open. The known pulse read 12.00 fC and the second and third
cycles agreed within 0.004 fC at every corner. A run took 273 s of wall time at fast beside five
other runs on the eight cores.

The charge slope reads 1.2 to 1.25 times the held pumps' Icp at every corner. A later fdiv moves
only the end of the up pulse, so the slope should be the up current at its turn-off edge; we
have not found the other 20%.

Other benches with this revision (schematic): pfdcp passed every window row at every corner, with
reset pulses of 480, 651 and 372 ps at typical, slow and fast against 479, 649 and 371 before
(note "Reference spur from a settled lock"), and the settle bench met its row at every corner
(settle static offset note). cp_tb and the loop bench were not run; the one changed inverter
draws a few uW more at 100 MHz.

## Tried for the third revision and dropped

Scratch decks, schematic, charge at 0.85 V in fC, taken to zero skew with the deck's slope.
"sw" is the single-chain probe deck at 2 ps; "pair" is two chains at a 20 ps limit, read as the
new deck reads them.

| Change | Deck | typical | slow | fast |
|---|---|---|---|---|
| second revision (inv_2 on both NMOS gates) | sw | +0.83 | +1.09 | +0.59 |
| pass gate 1/2 um in both PMOS gate paths, to stand for the NMOS side's inverter | pair | -1.01 | -1.24 | -1.07 |
| pass gate 0.5/1 um | pair | -1.43 | -1.79 | -1.60 |
| pass gate 2/4 um, 3/6 um | pair | | -2.38, -4.02 | |
| inverter 1/3 um on both NMOS gates | pair | | +1.08 | |
| inverter 2/4 um on both NMOS gates | pair | +1.28 | +1.38 | |
| inverter 1/3 um and pass gate 1/2 um | pair | -0.97 | -1.21 | -1.05 |
| mirrored four-stage drivers (inverter or pass gate, then nand2 against nor2) | pair | +3.48 | +3.33 | |
| NMOS switches 8 um, inverter 2/4 um on both NMOS gates | sw | +1.12 | +1.39 | |
| each pair from one signal, out and dump through an inverter and a pass gate | sw | -13.0 | -13.4 | -12.9 |
| inv_1 on the NMOS out gate | sw | +1.65 | +1.98 | +1.26 |
| inverter 2/4 um on the NMOS out gate | sw | +0.30 | +0.60 | +0.40 |
| inverter 2.7/5.4 um on the NMOS out gate (kept) | sw | +0.04 | +0.19 | +0.07 |
| inverter 3/6 um on the NMOS out gate | sw | -0.12 | +0.01 | -0.24 |
| inverter 4/8 um on the NMOS out gate | sw | -0.55 | -0.65 | -0.46 |
| as kept, and half-size dummy switches on out driven by the dump gates | sw | -0.38 | | |
| inverter 2/4 um on the NMOS out gate, and the PMOS out gate's or2 drawn with a 4x output stage | sw | -12.0 | | |

The least that any pass gate in the PMOS paths moved the charge was -2.5 fC at slow and -1.9 at
typical (1/2 um), and larger and smaller ones moved it further, so the PMOS gates' edge shape
mattered more than their delay. The four-stage
drivers held both pairs in overlap for 270 ps at slow (the PFD's three-inverter offset between up
and upb plus four stages), and the single-signal drivers cannot give both pairs make before break
with the same cells: the PMOS pair needs the pass gate to fall first and the NMOS pair needs the
inverter to rise first. A 4x output stage behind the or2's 0.42 um nor2 slowed the nor2 so far
that up delivered 12 fC less.

At 0.4 V the NMOS out gate's drive hardly matters. With the dummies the charge at typical read
+0.47, -0.38 and -0.64 fC at 0.4, 0.85 and 1.3 V (sw), and with the PMOS out gate's or2 drawn
from devices with junction areas +0.42, -0.62 and -0.22 fC: both shift every voltage together.
The next step is a change that acts on the PMOS pair alone at low out, where its out switch
conducts only with its gate within about 0.1 V of ground.
