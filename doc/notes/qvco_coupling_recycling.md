# The thesis's coupling pair pulls the cores in phase unless its gate is held low

The oscillator now has the coupling of the thesis (chapter III, figure 3.2). Each core's NMOS pair has its sources on its own tail node (vsi, vsq), fed by a 4 mA NMOS source (2Ia + Ib). M3a has its source on xi, its drain on vsi, and takes vsq on its gate; M3b is the same for Q. Ib is drawn from the centre tap, so each core's PMOS pair switches 2Ia + Ib while its NMOS pair switches 2Ia (thesis equations 3.1 to 3.6). The MIMs from each centre tap to the other tail's gate are gone.

## What failed

The first build (qvco_coupling_sign note) put each PMOS's source on its own centre tap, its drain on the other core's tail and its gate on its own tail. Its drain current is a cross term that rises with its own centre tap, and at 0.45 V a side the cores locked in phase at every size tried (182° to 216°, and 270° only while drifting).

With the thesis's connection, the gate taking the other tail directly, the cores still went to in phase. We started each trial with Q 45° after I and read Q's lag at the buffer outputs (typical, band 8, vctrl 0.85 V, 40 ns runs; NMOS pairs 80 um with the body on vss unless named, tails 4 mA, PMOS pairs 160 um, 0.82 pF fixed MIM):

| Coupling | vsi 2f at the output peak | Q after I, 5 to 10 ns | 35 to 40 ns |
|---|---|---|---|
| none (tails only) | 42 mV, 164° | 44.8° | 44.6° |
| M3 pfet_01v8_lvt L 0.35, W 20, gate on the other tail | 38 mV, 163° | 43.6° | 37.8° |
| same, W 60 | 31 mV, 162° | 41.2° | 25.3° |
| same, W 150 | 19 mV, 162° | 37.6° | 13.6° |
| pfet_01v8 L 0.15, W 60, gate on the other tail | 43 mV, 163° | 42.4° | 30.5° |
| ideal -10 mS from the other tail into the tail, no DC | 64 mV, 157° | 57.4° | 88.8° |
| ideal +10 mS, same | 48 mV, 155° | 58.6° | 14.4° |
| ideal -10 mS drawn from the centre tap into the tail | 59 mV, 163° | 59.1° | 89.4° |
| ideal -10 mS, with 120 fF from each tail to the other centre tap and 30 fF between the tails | 53 mV, 161° | 46.4° | 66.3° |
| NMOS pair 200 um in its own p-well, pfet_01v8_lvt W 60, gate on the other tail | 80 mV, 176° | 41.8° | 31.6° |
| same pair, pfet_01v8 L 0.15 W 40, gate AC coupled, held at vss | 72 mV, 179° | 48.5° | 70.2° |

Cause: the sign of the pair is right. An ideal transconductor that takes the other tail and lowers the current into its own tail locks quadrature within 20 ns, whether it draws that current from ground or from the centre tap, so recycling is not the fault. The real device fails because of its speed. Its Vsg is the centre tap less the other tail, which is the NMOS pair's Vgs at the crossing, 0.55 to 0.65 V. There pfet_01v8_lvt at L 0.35 (its shortest) has fT near 3 GHz and pfet_01v8 at L 0.15 is near its threshold, both below 2f = 5 GHz. Its gate capacitances then carry as much 2f current as its transconductance, between one core's tail and the other core's centre tap and tail, and they turn the injection's phase. The ideal transconductor with such capacitances added still locks, but three times slower.

Fix: M3a is pfet_01v8 at L 0.15, 40 um, its gate AC coupled to vsq through a 0.82 pF MIM and held at vss through 21.6 kOhm. Its Vsg is then the centre tap's 1.0 to 1.1 V, where the device has fT near 17 GHz (gmid_pfet_01v8, L 0.15, Vgs 1.05) and carries Ib of about 1 mA. The connection to the cores is the thesis's; only the gate's DC level is ours. The NMOS pairs sit in their own p-wells with the body on the tail, which removes the body effect: the pair's Vgs at the crossing falls, it goes deeper into triode at the output peaks, and the tail's 2f grows and peaks nearer the crossings (53 mV at 169° with the body on vss, 89 mV at 178° on the tail; 200 um pairs, no coupling device), the sign that the coupling needs (thesis, chapter III C).

## Before and after

All on the schematic. "First cut" is the committed circuit with the tail-gate MIMs; "this build" is the coupling above, read by the qvco_coupling bench at the band and vctrl that give 2.5 GHz at each corner (the shared QVCO fit), and by the qvco bench for the bands.

| Figure | First cut, typical / slow / fast | This build, typical / slow / fast | Run |
|---|---|---|---|
| vsi's 2f at the output peak | 86 mV at -10° / 81 mV at -12° / 80 mV at -8° | 101 mV at 176° / 72 mV at 172° / 121 mV at 177° | qvco_coupling |
| xi's 2f at the output peak | 9 mV at 169° / 11 mV at 157° / 7 mV at 165° | 16 mV at 138° / 19 mV at 144° / 18 mV at 127° | qvco_coupling |
| swing a side, least of four nodes | 0.44 / 0.39 / 0.47 V | 0.654 / 0.605 / 0.674 V | qvco_coupling |
| tail's lowest voltage less its vdsat | | 0.212 / 0.100 / 0.343 V | qvco_coupling |
| ring vsi -> M3b -> vsq -> M3a at 2f (highest, 1 to 12 GHz) | no ring | 0.41 (0.41) / 0.33 (0.34) / 0.43 (0.44) | qvco_coupling |
| degrees per fF between the tanks | 6.2 (typical, band 8, 0.85 V) | 4.8 / 17.1 / 2.5 | qvco_coupling |
| quadrature error, matched, buffer outputs | 0.25° / -0.03° / 0.19° | 0.38° / 0.25° / 0.13° (qvco, quad band at 0.85 V); 0.03° / 0.06° / 0.00° (qvco_coupling) | qvco, qvco_coupling |
| QVCO power | 9.1 / 8.5 / 9.7 mW | 15.7 / 14.7 / 17.0 mW | qvco_coupling |
| band_low, GHz (row: at most 2.45) | 2.266 / 2.172 / 2.357 | 2.236 / 2.173 / 2.303 | qvco |
| band_high, GHz (row: at least 2.56) | 2.879 / 2.800 / 2.945 | 2.781 / 2.740 / 2.818 | qvco |
| band_overlap (row: at least 0.3334) | 0.685 / 0.641 / 0.704 | 0.661 / 0.606 / 0.691 | qvco |
| quad band, its width from 0.4 to 1.3 V, Kvco in it | band 8, 100 MHz/V (typical) | band 6, 92 MHz, 85 to 116 MHz/V / band 5, 88 MHz, 81 to 110 / band 8, 88 MHz, 71 to 113 | qvco |
| band_margin_mhz (least one-sided margin) | -3.8 MHz (typical) | -8.1 / -12.1 / -8.4 MHz | qvco |

The first cut's figures come from the README (CI of ffe90fc) and the two older notes, except its 2f phases, swing and power, which we read from 40 ns runs of the committed circuit kicked into quadrature (band 8 at typical, 6 at slow, 11 at fast, all at 0.85 V). The qvco_coupling runs last 80 ns; each loaded run is read in three 20 ns windows and its settled shift is taken from them (qvco_coupling.awk). At typical and fast the last window is within 0.2 degrees per fF of the settled figure. At slow the runs still move by 2° a window (time constant near 80 ns): the last window reads 9.7 degrees per fF, and the other 7.4 are the extrapolation.

At slow the coupling is three to four times weaker than at typical. Its transconductance is about the same there (3.96 against 4.54 mS, operating point), but the tails' 2f is 30% lower and peaks 4° further from the crossings; we have not found the rest of the difference.

## Quadrature budget

Each row is the sigma of the difference in differential capacitance between the two tanks, and three sigma of it in degrees at the coupling bench's 4.8 degrees per fF (typical). For the MIMs we give both the plan's mismatch (architecture, Blocks: 2.8%/sqrt(area in um2)) and the kit model's (0.47%/sqrt(area in um2), sw_mm_cmim). The varactor and device rows are the kit model's, from 20 fixed-seed samples of a lone device at its bias at typical (op and 1 MHz ac). A node's capacitance counts a quarter into the differential one.

| Source | sigma, plan's MIM | sigma, kit | 3 sigma, plan's MIM | 3 sigma, kit | Basis |
|---|---|---|---|---|---|
| fixed MIM across each tank (17 um, 0.58 pF) | 1.35 fF | 0.23 fF | 19.4° | 3.3° | directly across the tank |
| bank, band 6 (6 units a side) | 0.51 fF | 0.09 fF | 7.4° | 1.2° | units in series through the switch |
| series MIMs of the varactors (6 a tank) | 0.08 fF | 0.01 fF | 1.1° | 0.2° | (Cv/(Cc+Cv))² = 0.02, 0.07, 0.11 |
| varactors (6 a tank) | | 1.98 fF | | 28.5° | sigma 1.4 to 1.6% of 127, 295, 402 fF; (Cc/(Cc+Cv))² = 0.75, 0.54, 0.45 |
| PMOS pairs (160 um) | | 0.14 fF | | 2.0° | Cgg sigma 0.28 fF a device |
| NMOS pairs (300 um) | | 0.06 fF | | 0.9° | Cgg sigma 0.12 fF a device |
| coupling pair | | | | none to first order | it sets m, not a tank (thesis, chapter III B) |
| loads (buffer, tap) | | | | under 0.1° | 19 fF of gate each, sigma near 0.03% |
| total | 2.45 fF | 2.00 fF | 35° | 29° | |

At slow's 17 degrees per fF the total is about 100°. The row allows 3°.

The varactors dominate, by the kit's own term, which the plan's budget leaves out: each is 47.5 um2 and matches to 1.5%, and the series MIM hides only half of it. Even at the plan's 1 degree per fF they alone give 5.9° at three sigma. The plan's MIM figure is six times the kit model's; the kit model's 0.58 pF fixed MIM is 3.3°, not 19°.

## Mismatch samples

The qvco_mismatch bench runs one sample a seed: the shared QVCO fit at 2.5 GHz, then 48 ns from the quadrature kick, the error read at the buffer outputs in three 12 ns windows and settled as in qvco_coupling. Seed 1 at typical read -17.4° (band 7 at 0.96 V, 89 CPU s), in line with the budget's sigma near 10°. Seed 2 (band 7 at 0.92 V) was still moving by 0.33° every 12 ns, without slowing, at 48 ns, and the bench fails it: a sample that settles this slowly needs a longer run than the row's 2 CPU minutes allow. The 20 samples of the row were not run.

## Attempts at the quadrature row

The row allows 3° at three sigma. With the kit's varactor mismatch (2.0 fF of differential tank capacitance at one sigma, budget above), that needs 0.5 degrees per fF or less at every corner; the plan's own 1 degree per fF would leave 6°. Each attempt below changed the coupling, which sets the degrees per fF; the tank's mismatch is the kit's and stays. Degrees per fF come from qvco_coupling (schematic, typical / slow / fast), three sigma from the 20-sample qvco_mismatch bench where it was run and otherwise from the budget's 2.0 fF.

| Attempt | Coupling | degrees per fF | swing a side | QVCO power, typical | quadrature, 3 sigma at typical |
|---|---|---|---|---|---|
| 1 | MIM from each centre tap to the other core's tail gate (first cut) | 6.2 (typical only) | 0.44 / 0.39 / 0.47 V | 9.1 mW | about 37° (budget) |
| 2 | thesis pair, gate on the other tail's DC | cores lock in phase | | | none |
| 3 | thesis pair, gate AC coupled and held at vss, W 40, tails 4.2 mA | 4.8 / 17.1 / 2.5 | 0.654 / 0.605 / 0.674 V | 15.7 mW | 38.7° (20 samples, mean -1.5°) |
| 4 | as 3, coupling PMOS W 80 | 3.98 (typical only) | 0.602 V (typical) | 15.8 mW | about 24° (budget) |
| 5 | as 4, tails 5.8 mA (50 x the mirror's diode) | 2.07 / 3.55 / 1.23 | 0.750 / 0.678 / 0.762 V | 19.1 mW | 11.7° over 19 samples, mean -0.2° |

Attempts 4 and 5 are scratch runs of this change (qvco_coupling at each corner, rq-me-q1 and rq-me-q2 configurations; qvco_mismatch rq-me-q2m, schematic). Attempt 4 draws more of the tail through the coupling device and leaves the NMOS pair less, so the swing falls and the gain is small. Attempt 5 restores the pair's current: the tails' 2f grows from 101 to 151 mV at typical and the coupling is 2.3 times stronger at typical and 4.8 times at slow, where the swing meets the 0.65 V that the thesis's sign needs. Its bands meet their rows at every corner (2.216 / 2.156 / 2.282 to 2.752 / 2.719 / 2.785 GHz), and so do the settle, pfdcp and model benches' rows.

Attempt 5 did not land. In the whole PLL (loop bench, rq-me-f-loop runs) the open-loop frequency at the stop fell at 47, 46 and 89 MHz/µs at typical, slow and fast, against 5 to 8 before, so the drift's share of the correction read 164%, 254% and 633%, the model's error 90% to 253%, and two corners retuned; the IP's power at fast reached 50.3 mW (typical 45.9 mW, the row's corner). We suspect the tails' headroom, since the tail's lowest voltage less vdsat is 46 mV at typical and -29 mV at slow, but did not probe it. The circuit of this change is attempt 3.

In the 20-sample run of attempt 5, 19 samples read between -8.2° and +4.5°. Sample 3 failed the bench's settling rule: its three 24 ns windows read -6.96°, -7.18° and -7.11°, a turn that the extrapolation does not accept, so the run gives the row no value. Taken at -7.1°, it gives 12.3° at three sigma. The samples took 121 to 187 CPU s each.

Out of reach: attempt 5 is still four times too weak at typical and seven at slow, and the stronger tails that it needs break the loop's start. A stronger pull needs more 2f on the tails than the cores' own switching gives, which costs power against the 50 mW row, or a smaller varactor share of the tank, which narrows the bands below the bank's overlap. Neither was tried.

## Not met

Figures of this change's circuit (attempt 3).

| Item | Plan | This build | Cause |
|---|---|---|---|
| degrees per fF | about 1 | 4.8 / 17.1 / 2.5 | the pair injects about 0.43 mA of 2f against 3.2 mA switched (m = 0.13 by hand), but acts as m = 0.05 in the thesis's equation 3.34 with Q = 11; its gate capacitances still turn part of it |
| swing at slow | 0.65 V a side | 0.605 V | the tail's 4.1 mA at 16 mW; attempt 5's 5.8 mA tails reach 0.678 V but break the loop's start |
| quadrature row | 3° at 3 sigma | 38.7° at typical (20 samples) | varactor mismatch and the coupling's strength (attempts above) |
| bank at typical | 2.25 to 2.85 GHz | 2.236 to 2.781 GHz | the 300 um pairs add fixed capacitance, which narrows the bank |
| least one-sided band margin (design review DR16) | 0 or more | -8.1 / -12.1 / -8.4 MHz (-3.8 at typical before) | steps of 35 to 42 MHz against bands of 88 to 92 MHz |
| p-well junction of the pairs | in the schematic | left out (qvco_latched_op note) | the kit's diode stops the fast operating point |
