# Multi-modulus divider

The MMD divides the I tap's clock by 16 to 31, ratio = 16 + ratio[3:0]. It is a chain of four
2/3 cells in the form of Vaucher's modular divider: each cell divides its input by 2, or by 3 once
in a division cycle when its modin is high and its programming bit is set. The first cell is CML
and takes the tap's differential output. cml2cmos turns its output into a CMOS clock for three
TSPC cells. The last cell's modin is tied high, so the chain runs one division cycle per period of
the last cell. Bit p0 (ratio[0]) programs the CML cell and p3 the last TSPC cell.

The MMD's output (out, clk_div in the logic) is the last cell's modout through a kit buffer. It
is high for 8 input periods of each cycle, 2.8 ns at 2.9 GHz, and the PFD and the logic use its
rising edge.

## Ports

| Block | Port | Direction | Level | Use |
|---|---|---|---|---|
| mmd | ckp, ckn | in | CML from cml_tap | input clock, up to 3.2 GHz at slow |
| mmd | r3 r2 r1 r0 | in | CMOS | ratio[3:0], loaded at the point below |
| mmd | out | out | CMOS | divided clock, rising edge timed |
| mmd | ib | in | ib_div: 27.9 / 21.8 / 34.4 µA sourced at typical / slow / fast | the MMD's only reference |
| cml_div23 | ckp, ckn | in | CML | AC coupled inside, re-biased at 2/3 vdd |
| cml_div23 | modin, p | in | CMOS | drive switches in triode, so they take no headroom |
| cml_div23 | outp, outn | out | CML, 0.45 V swing | to cml2cmos |
| cml_div23 | modout | out | CML, true side only | end-of-cycle latch; unused in the MMD |
| cml_div23 | ib | in | ib_div | into the reference diode (2 µm / 0.5 µm) |
| cml2cmos | inp, inn, out | in, in, out | CML to CMOS | first TSPC cell's clock |
| cml2cmos | ib | in | bias voltage | gate of cml_div23's diode; cml2cmos has no diode |
| tspc_div23 | ck, modin, p, out, modout | | CMOS | as cml_div23, single ended |

The CML cell draws 1.2 mA in its four latches, and cml2cmos 0.2 mA, all mirrored from the one
diode. The CML cell's clock is AC coupled because the tap's outputs sit near 1.6 V, and latch A
stacks three levels (clock, Q4, QB), so Q4 comes from loads that hang 0.2 V lower.

## Ratio timing

A cell reads its bit only while its end-of-cycle signal is high, in the low phase of its clock
before the edge that would swallow a period. The four reads of a cycle come at fixed times after
out rises, whatever the ratio, and the swallows that follow set the length of the cycle.

| Event | Input periods after out rises, ratio N |
|---|---|
| cell 4 reads p3 | 8 to 12 |
| cells 3, 2 and 1 read p2, p1, p0 | 10 to 12 |
| o4 rises, all four bits load into kit flip-flops | N − 4, that is 12 or later |
| out rises again | N |
| first read of the next cycle | N + 8 |

The logic's new ratio is due 3 ns after out rises. At ratio 16 the load comes 12 input periods
after out, 4.1 ns at 2.9 GHz and 3.75 ns at 3.2 GHz, so the whole word is in the flip-flops
before any cell reads it, and it changes 4 input periods before the next reads begin. The bits
never change while a cell reads, so a word is never mixed from old and new bits. The timing holds
for inputs up to about 3.7 GHz, where 12 periods shrink to 3 ns plus the flip-flop's setup.

The latency is one cycle: the ratio that the logic presents after out's edge k sets the period
from edge k + 1 to edge k + 2.

## Results

The bench mmd_ratio drives the MMD from cml_tap at 2.9 GHz (core I's swing, 0.4 V a side through
100 Ω), with the tap and the MMD on the bias block as pll wires them (every other output into its
receiver's diode), from the operating point. It loads out with the PFD's flip-flop and 30 fF, and
plays 22, 28, 22, 28, 21, 29, 16, 31 from an XSPICE register clocked by out and 3 ns late. It checks
9 periods in a row, which hold all eight changes of the sequence, against the register's value at
the start of each period, and fails a period that is missing or short. Its rows judge it at the
three corners and at slow and −40 °C, the crossing where the beta multiplier gives its least
current. The MMD takes ib_div, which carries a CTAT share (doc/bias.md, Divider reference; note
"The divider stops at slow and -40 °C on the bias block's current"). mmd_fmax feeds a chirp that
holds 2.9 GHz to 60 ns and then rises 20 MHz a ns, with the ratio alternating 21 and 29, and
reports the input frequency at the first wrong period; it still runs on ideal 20 µA references.

The MMD's first cell is the drawn one (see Layout below), so sign-off simulates its extracted
netlist. The table gives both, from this change's `signoff sim` runs of mmd_ratio at each corner,
`--schematic` for the schematic rows. Every other block of the MMD is its schematic with the
estimated wire loads of mmd.sp.

| Corner | Netlist of cml_div23 | ib_div | mmd_errors | mmd_periods | Power | Load margin at 16 |
|---|---|---|---|---|---|---|
| typical | schematic | 27.88 µA | 0 | 9 | 4.23 mW | 1.08 ns |
| typical | extracted layout | 27.88 µA | 0 | 9 | 4.24 mW | 1.08 ns |
| slow | schematic | 21.85 µA | 0 | 9 | 3.22 mW | 1.05 ns |
| slow | extracted layout | 21.85 µA | 0 | 9 | 3.21 mW | 1.05 ns |
| fast | schematic | 34.39 µA | 0 | 9 | 5.40 mW | 1.09 ns |
| fast | extracted layout | 34.39 µA | 0 | 9 | 5.44 mW | 1.09 ns |
| ss, 1.71 V, −40 °C | schematic | 27.49 µA | 0 | 9 | 3.92 mW | 1.02 ns |
| ss, 1.71 V, −40 °C | extracted layout | 27.49 µA | 0 | 9 | 3.91 mW | 1.02 ns |
| ff, 1.71 V, 125 °C | extracted layout | 27.61 µA | 0 | 9 | 3.85 mW | 1.09 ns |

The load margin is the time from the register's change (out + 3 ns) to the load edge, least over
the checked periods. Power is the MMD's own supply, the tap excluded, against 5.5 mW in the budget;
fast takes 5.44 mW of it. On the beta multiplier's 13.49 µA at slow and −40 °C, before the CTAT
share, the extracted MMD gave no edge at all there.

mmd_fmax, on ideal 20 µA references, from the runs before the layout and of the layout's change:

| Corner | schematic | extracted layout |
|---|---|---|
| typical | 4.63 GHz, no failure to the end of the chirp | 3.89 GHz, first wrong period |
| slow | 3.61 GHz, first wrong period | 3.36 GHz, first wrong period |
| fast | 4.65 GHz, no failure to the end of the chirp | 4.45 GHz, first wrong period |

On the schematic mmd_fmax is a lower bound at typical and fast, since the chirp stops at 4.7 GHz.
At slow its count is wrong from 3.59 to 3.87 GHz and right again above, which the design note "MMD
miscounts by one between 3.6 and 4.0 GHz at slow" explains. On the extracted cell that band at
slow runs from 3.36 to 3.48 GHz and the count is right again from 3.65 GHz to the end of the chirp.
At typical and fast the extracted cell stops swallowing from 3.89 and 4.45 GHz on, so every odd
ratio reads one short up to the chirp's end. Each figure stays above the 3.2 GHz that the divider
must take. mmd_ratio took 62 to 69 CPU s a run in this change's runs, six at once, and mmd_fmax
2.5 to 4 CPU minutes.

## Layout

The CML 2/3 cell is drawn by layout/cml_div23.py (gdstk), which `make gds` runs to write
build/gds/cml_div23.gds. signoff/cml_div23.toml checks it (the kit's KLayout deck and Magic's full
rules, netgen against circuits/cml_div23.sp) and extracts it with capacitance only. Every bench of
signoff/rushquadspread.toml that holds the cell (qvco, settle, loop, pfdcp, model, mmd_ratio, and
the MMD and coupling sweeps) then simulates that netlist. circuits/cml_div23.sp carried no wire
loads of its own. The loads of mmd.sp on o1p, o1n and mod1 stand for the wires between the cells
at the MMD's level, which is not drawn, so they stay beside the extracted cell.

![cml_div23 layout](plots/layout.png)

All transistors stand in one row, each with its own diffusion, fingers as the schematic has them
and its gate contact on a poly bar below. Pairs sit side by side in the order latch 3, latch 4,
latch A, latch B, so modout, q3n, q4 and qa each join neighbouring latches, and outp runs back from
latch B to latch 3. The tails sit together at the right with the reference diode between the two
big ones, and the PMOS of the two inverters sit in a well at the left. Above the row a substrate
tap rail carries vss.

Nets run on horizontal met2 tracks. Five tracks lie over the devices and take the slow nodes of
latches 3 and 4 (2.25 k loads), qa, and modin with its inverter's output; their strips reach them
directly and gate risers reach them in the gaps between devices. Below the row a channel of 17
tracks holds outp and outn first, then the latches' local sources, the clock gates, the tails and
the bias nets. The latches' local nets share tracks (their spans do not overlap), and no pair's two
sides lie on neighbouring tracks. The resistors lie in rows under the channel, the loads under their
latches, and each head rises to its track on met3. The two 10 by 10 um MIMs sit at the bottom, their
top plates on met4 as the ports ckp and ckn.

| Figure | Value |
|---|---|
| area | 3946 um², 108 by 36 um |
| wiring on q4p / q4n, modout / q3n | 9.5 / 9.9, 9.0 / 7.3 fF |
| wiring on qap / qan, outp / outn | 9.7 / 9.3, 15.7 / 17.9 fF |
| wiring on gp / gn, modin / modinb | 28.4 / 30.1, 3.0 / 3.1 fF |
| cml_div23_fmax (cell alone, extracted), typical / slow / fast | 6.02 / 5.10 / 7.68 GHz |
| cml_div23_fmax (cell alone, schematic), typical / slow / fast | 7.92 / 6.18 / 8.24 GHz |

The wiring figures are the sums of Magic's coupling capacitances on each net from `signoff extract`.
outn's track lies two below outp's, so its drops are longer and it carries 2.2 fF more. The cell's
row, cml_div23_fmax, drives the cell alone from a cml_tap, loads it with cml2cmos and toggles modin
from an XSPICE flop on cml2cmos's falling edge, without cell 2's delay, so it reads higher than
mmd_fmax. On the schematic its waveforms at typical and fast showed cml2cmos as the limit, since it
can no longer pass the cell's one-period high phase; the extracted cell's waveforms were not read
for this. The notes "The first drawn CML 2/3 cell did not swallow at slow", "modin's
wiring moved the MMD's miscount band down to 2.9 GHz" and "A lower resistor row's rise landed on a
load's head" keep the layout's failures.
