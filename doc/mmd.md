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
| mmd | ib | in | 20 µA sourced | the MMD's only reference |
| cml_div23 | ckp, ckn | in | CML | AC coupled inside, re-biased at 2/3 vdd |
| cml_div23 | modin, p | in | CMOS | drive switches in triode, so they take no headroom |
| cml_div23 | outp, outn | out | CML, 0.45 V swing | to cml2cmos |
| cml_div23 | modout | out | CML, true side only | end-of-cycle latch; unused in the MMD |
| cml_div23 | ib | in | 20 µA | into the reference diode (2 µm / 0.5 µm) |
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
100 Ω), loads out with the PFD's flip-flop and 30 fF, and plays 22, 28, 22, 28, 21, 29, 16, 31
from an XSPICE register clocked by out and 3 ns late. It checks 9 periods in a row, which hold all
eight changes of the sequence, against the register's value at the start of each period, and
fails a period that is missing or short. mmd_fmax feeds a chirp that holds 2.9 GHz to 60 ns and
then rises 20 MHz a ns, with the ratio alternating 21 and 29, and reports the input frequency at
the first wrong period.

| Corner | mmd_errors | mmd_periods | Power | Load margin at 16 | mmd_fmax_ghz |
|---|---|---|---|---|---|
| typical | 0 | 9 | 3.30 mW | 1.08 ns | 4.62, no failure to the end of the chirp |
| slow | 0 | 9 | 3.04 mW | 1.05 ns | 3.59, first wrong period |
| fast | 0 | 9 | 3.52 mW | 1.09 ns | 4.65, no failure to the end of the chirp |
| ss, 1.71 V, −40 °C | 0 | 9 | 3.14 mW | 1.02 ns | 3.56, first wrong period |
| ff, 1.71 V, 125 °C | 0 | 9 | 3.02 mW | 1.09 ns | not run |

The load margin is the time from the register's change (out + 3 ns) to the load edge, least over
the checked periods. Power is the MMD's own supply, the tap excluded, against 5.5 mW in the budget.
All figures come from the schematic with estimated wire loads.

At typical and fast mmd_fmax is a lower bound, since the chirp stops at 4.7 GHz. At slow the
count is wrong from 3.59 to 3.87 GHz and right again above, which the design note "MMD miscounts
by one between 3.6 and 4.0 GHz at slow" explains. The last two rows are the crossings of the
specification's ranges, run once outside CI. mmd_ratio takes 2.5 to 3 CPU minutes a corner and
mmd_fmax 3.5 to 4.
