# Band margin with drift under the lock window check

The quad band leaves no room for the spread and the oscillator's drift once the lock window check
sets where vctrl sits. At typical the least one-sided margin is -37.5 MHz. No bank resolution
closes it: the drift and the spread alone need more than the band's whole width.

## The rule

Once the loop locks, the logic reads vctrl against the window vlo = 6/18 and vhi = 11/18 of vdd
and steps the band until vctrl sits inside it (doc/logic.md, "Lock window check"). The check runs
at the temperature and supply of the search, and never again while locked. From then on each side
of the band must hold, from the window edge to the pump's compliance edge at 0.4 or 1.3 V:

- the spread's full depth, 0.5% of 2.5 GHz = 12.5 MHz;
- the drift at a fixed band and vctrl when the die moves to any end of -40 to 125 °C and 1.71 to
  1.89 V.

The spread counts on both sides. It only moves down from the top, but the check can read vctrl
at any point of the ramp: the MASH keeps running through a window step (mash_run stays high from
ACQUIRE through CHECK), and a relock can take longer than the ramp's 15.9 µs half period. A check
at the bottom of the ramp with vctrl at vhi needs 12.5 MHz above vhi to reach the top. A check
at the top with vctrl at vlo, or with spread off and turned on later, needs 12.5 MHz below vlo.
The drift counts on the side it moves the band away from the lock point: a fall of the band's
top end (f at 1.3 V) on the upper side, a rise of its bottom end (f at 0.4 V) on the lower side.

    margin_up   = f(1.3) + min(0, worst change of f(1.3)) - f(vhi) - 12.5 MHz
    margin_down = f(vlo) - f(0.4) - max(0, worst change of f(0.4)) - 12.5 MHz

f is the band at the corner. The worst change is taken over the four ends of the temperature and
supply ranges. margin_temp_only_mhz holds the supply at the corner's own.

The old rule, step/2 + one count + 6.25 MHz about f(vmid) (band_margin_mhz, printed by `rqs_meas
bands`), described where the band search alone leaves the lock point. With the window check the
search's error no longer reaches the margin: the window bounds the lock point, whatever band the
search chose. The step now sets only whether some band puts vctrl inside the window, which needs
the window at least one step plus the spread wide (window_width_mhz).

## How the bench runs it

These runs were made with the drift step inside the qvco bench. For CPU it is now a bench of its
own, qvco_drift in benches/sweeps.toml (`make qvco-drift`), which picks its band with the shared
QVCO fit for 2.5 GHz rather than the qvco bench's quad band.

qvco_drift (benches/qvco_drift.sh) takes the quad band, the band whose f(vmid) is nearest
2.5 GHz, with the PLL's bias block in place of the ideal 20 µA sources. At the corner it runs
vctrl 0.4, vlo, 0.85, vhi and 1.3 V, and finds the lock vctrl for 2.5 GHz between them. It then
runs 0.4 V, the lock vctrl and 1.3 V at -40 °C with 1.89 and 1.71 V, at 125 °C with 1.71 and
1.89 V, and at both temperatures with the corner's own supply: 24 runs of 6 ns, read from 3 ns as
the tuning table is.

Each run sets the supply with `alterparam vdd`, then `reset`, then `option temp`. reset reads the
deck's `.temp` back and keeps the alterparam, so the order matters. We checked the method on the
bias block: its operating point after `alterparam vdd=1.71`, `reset`, `option temp=125` matched a
deck written at 125 °C and 1.71 V in every printed digit. The bench itself fails when vddq at the
operating point differs from the wanted supply by more than 1 mV, when the QVCO's current at one
supply moves by less than 2% between -40 and 125 °C (it moves by 55% at typical), and when an end
that equals the corner, as 125 °C and 1.71 V does at slow, reads more than 1 kHz off it.

## Results

From the qvco bench, `signoff sim` of a copy of the configuration whose qvco bench also carries
the bias cell, at each corner, on the schematic.

| Figure | typical | slow | fast |
|---|---|---|---|
| corner | 27 °C, 1.80 V | 125 °C, 1.71 V | -40 °C, 1.89 V |
| quad band, lock vctrl | 6, 0.748 V | 5, 0.879 V | 8, 0.850 V |
| drift to -40 °C, 1.89 V (drift_cold_mhz) | +18.0 MHz | +36.3 MHz | 0 (the corner) |
| drift to 125 °C, 1.71 V (drift_hot_mhz) | -16.6 MHz | 0 (the corner) | -28.6 MHz |
| drift to -40 °C, 1.71 V | +44.5 MHz | +66.1 MHz | +23.0 MHz |
| drift to 125 °C, 1.89 V | -33.8 MHz | -19.7 MHz | -47.3 MHz |
| drift to -40 / 125 °C at the corner's supply | +30.6 / -26.1 MHz | +66.1 / 0 MHz | 0 / -47.3 MHz |
| lock vctrl at -40 °C 1.71 V / 125 °C 1.89 V | 0.299 / 1.074 V | 0.250 / 1.088 V | 0.617 / 1.296 V |
| window width, vlo to vhi | 55.1 MHz | 50.8 MHz | 55.4 MHz |
| room above vhi / below vlo | 20.4 / 16.6 MHz | 21.1 / 15.9 MHz | 16.1 / 16.1 MHz |
| worst change of f(1.3) / of f(0.4) | -37.1 / +41.6 MHz | -18.2 / +65.3 MHz | -49.8 / +15.8 MHz |
| margin_up_mhz / margin_down_mhz | -29.2 / -37.5 MHz | -9.6 / -61.9 MHz | -46.2 / -12.2 MHz |
| margin_with_drift_mhz | -37.5 MHz | -61.9 MHz | -46.2 MHz |
| margin_temp_only_mhz | -26.8 MHz | -61.9 MHz | -46.2 MHz |
| greatest band step (bank) | 38.3 MHz | 41.7 MHz | 34.8 MHz |
| CPU of the whole qvco bench | 515 s | 469 s | 563 s |

The drift runs take about 190 CPU s a corner (194 s for the 24 runs alone at typical). A lock made
at typical needs vctrl at 0.299 V at -40 °C and 1.71 V, below the pump's 0.4 V. At slow the
corner is the hot end, so every drift is upward and the lower side fails; at fast it is the cold
end, and the upper side fails. The band's top and bottom ends move by about the same as the lock
point.

The window covers the steps around the quad band at every corner: at slow, the tightest, its
50.8 MHz holds the 35.0 MHz step from band 4 to 5 plus the spread with 3.3 MHz to spare. It does
not hold the bank's greatest step there (41.7 MHz, bands 0 to 1) plus the spread, so a lock near
the top of the bank at slow could step back and forth until the logic's step limit ends it in
cal_fail.

## Where the drift comes from

The bias block sets most of it. At typical, at the corner's supply and the lock vctrl, the same
runs with the ideal 20 µA sources move by +10.9 MHz to -40 °C and -4.1 MHz to 125 °C (run by
hand, not in the bench), against +30.6 and -26.1 MHz on the bias block. The beta multiplier's
current rises with temperature (its 1/(µR²)), and the QVCO's current with it, from 6.9 mA at
-40 °C to 10.8 mA at 125 °C. More current gives more swing; we have not split how much of the
move comes through the swing and how much through the devices' capacitance at their bias.

The supply moves the band by about -150 MHz/V at a fixed vctrl: -40 °C reads +44.5 MHz at 1.71 V
and +18.0 MHz at 1.89 V. The varactors' bias taps at 0.39, 0.61 and 0.83 of vdd explain about
11 MHz of those 26.5; the rest comes from the devices and the tail current, which both follow vdd.

## A fifth bank bit

The step does not enter the margin. A fifth bit (step at most 18 MHz) lets the window shrink from
at least 50.8 MHz (the greatest step, 38.3 MHz, plus the spread) to 30.5 MHz, which gives about
10 MHz more room on each side at typical. The band would need 49.6 MHz above the window and
54.1 MHz below it with the full range, 104 MHz with no window at all, against its 92 MHz. With the
supply held, 41 + 43 MHz plus the window still exceed it. At slow and fast the spread and drift
alone need 108.5 and 90.6 MHz against bands of 87.9 and 87.6 MHz. So a fifth bit does not close the
margin, and we did not add it. Its cost: a half-unit MIM pair and switch in each tank (more fixed
capacitance, a narrower bank), a fifth search step (1.7 µs more lock time, 19.6 of the 20 µs
budget), band[4:0] in the logic, registers and model, and new window thresholds.

## Not fixed

The margin is -37.5 / -61.9 / -46.2 MHz at typical / slow / fast, and -26.8 / -61.9 / -46.2 MHz
with the supply held. What would move it, largest first:

- a QVCO bias that does not follow the beta multiplier's temperature coefficient; at typical that
  removes about 40 of the 57 MHz that temperature alone spans;
- reading the window only at the top of the ramp or with spread off, which takes the 12.5 MHz off
  the upper side;
- a wider band over 0.4 to 1.3 V (more varactor), within the loop-gain budget;
- a supply for the oscillator that does not follow the pad's 1.71 to 1.89 V.

Left out of the figures: the coil's winding resistance has no temperature coefficient in its
model; the window comparators' offset, up to ±30 mV at three sigma (doc/vc_window.md), costs
about 3 MHz more a side; the drift is taken at the ends of the ranges only, and a corner of one
process is searched at its own temperature only (tt at 27 °C, ss at 125 °C, ff at -40 °C).
ngspice prints each frequency to six digits, 10 kHz at 2.5 GHz.
