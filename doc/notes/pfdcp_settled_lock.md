# Reference spur from a settled lock

The pfdcp bench runs six PFD, pump and filter chains side by side, one for each lock voltage
(0.4, 0.85 and 1.3 V) and each sign of a 5% (5 uA) pump mismatch, and prints the worst spur as
ref_spur_dbc (design review DR18). The extra current follows the gate of the out switch that it
adds to, so the up and dn cases carry it for the same time. The dn case used to follow the PFD's
dn output, which drives the dump switch and is high two inverter delays less.

Each chain's fdiv comes from a source whose phase follows the charge on the chain's filter, as an
oscillator's would, through 200 Ohm and the MMD's inv_1 and inv_2. A skew that leaves net charge
in the filter moves the next edge back by half that skew, so the chain settles where the net
charge a cycle is zero. The ripple is read at f_ref over the last 5 of 12 cycles, less the
straight line through the window's ends. Kvco at each lock voltage is the steepest segment of
the QVCO fit's tune rows that touches it, from the same fit that the settle and loop benches run
at their corner, and the spur is 20 log(Kvco V1 / 2 f_ref).

## Settling

The first form took fdiv's phase from C1's voltage (0.48 ps/uV, a 25 ns time constant). At
typical (schematic, 15 cycles) its six chains still drifted by 75 to 220 uV over the last cycle,
because C1's voltage follows the pump's charge only through R1 and C2 (24 ns), and that lag rang
with the servo. The phase now reads the charge on C1, C2, C3 and the varactor load together,
which moves at once with the pump's net charge, and by under 0.5 uV over a pulse (0.3 ps of
fdiv).

With that phase the drift over the last cycle was still -49 to +71 uV after 12 cycles and -86
to +27 uV after 20. A one-chain copy of the typical deck (0.85 V, 5% more dn) showed why: the
phase settled within 5 cycles (skew 10 to 17 ps from then on), while out and vctrl,
pushed 0.97 mV low by the first cycles, drained into C1 over about 90 ns (R1 against C2, C3, the
varactors and the pump's own load on out). That slow ramp is no net charge, and a straight line
removes all but 0.06% of it from the f_ref reading. The skew still moved by 1 to 6 ps from cycle
to cycle, and the one-cycle ripple readings of the 12- and 20-cycle runs differed by up to 3 dB,
so the reading now spans five cycles.

## Figures

pfdcp, `signoff sim` of a scratch copy of the configuration with this bench, schematic, pump of
the third revision (note "Aligned-edge charge of the PFD and pump"). Spur in dBc for each lock
voltage with 5% more up / 5% more dn:

| Corner | Kvco at 0.4 / 0.85 / 1.3 V, MHz/V | 0.4 V | 0.85 V | 1.3 V | ref_spur_dbc | CPU s |
|---|---|---|---|---|---|---|
| typical | 88.6 / 112.2 / 109.1 | -103.7 / -101.8 | -100.9 / -99.4 | -102.6 / -100.9 | -99.44 | 469 |
| slow | 103.0 / 109.8 / 90.0 | -100.6 / -98.0 | -98.8 / -96.7 | -105.6 / -102.6 | -96.73 | 442 |
| fast | 80.4 / 112.4 / 112.4 | -104.4 / -103.2 | -100.5 / -100.0 | -99.1 / -98.5 | -98.45 | 509 |

The worst case is 5% more dn at every corner, by 0.7 to 2.1 dB over the worst up case. The old
bench read -86.4, -85.9 and -86.5 dBc (CI of ffe90fc) at the plan's 100 MHz/V, from one cycle at
0.85 V of a filter still settling. vctrl sat within 0.63 mV of its lock voltage and drifted by at
most 93 uV a cycle over the window, the slow drain described above. The window deck's rows passed
at every corner in the same runs (pfd_reset_ps 480, 651 and 372 at typical, slow and fast).

The bench took 442 to 509 CPU s a corner beside five other runs, against about 225 s before:
about 65 s for the QVCO fit, 75 s for the window deck and the rest for the six chains. The
20-cycle form took 755 s at typical.
