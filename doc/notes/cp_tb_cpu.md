# cp_tb spent its time in one DC sweep

The cp_tb deck took 1400 to 1500 CPU s a corner with the cascoded dump buffer (560 to 730 s
before it), and CI had never timed it, since the deck printed no analysis time. Almost all of it
was the compliance sweep, `dc vout 0.1 1.7 0.01`: under the HSPICE compatibility that sign-off
sets for every run (`ngbehavior=hsa`), each of its 161 points started dynamic gmin stepping,
about 7 s a point. The same deck without that setting ran every DC sweep in 107 s.

Fix: out follows a ramp of 0.1 V/us in a transient instead, read every 0.1 us (0.01 V). The ramp
moves well under 0.1 uA through out's capacitance, against the 5% (5 uA) that sets the
compliance edge. The four three-point sweeps that give the currents and mismatch stay DC, since a
stepped transient read them up to 0.1 point of mismatch off the DC values.

| Run (cp_tb, schematic) | compliance | preset out / C1 | enable | CPU s |
|---|---|---|---|---|
| typical, DC sweep | 0.17 to 1.39 V | 491 ns / not read | 1.28 ns | 1399 |
| typical, ramp | 0.16 to 1.39 V | 491 ns / 6.48 us | 1.28 ns | 399 |
| slow, DC sweep | 0.20 to 1.36 V | 1489 ns / 7.69 us | 3.07 ns | 1458 |
| slow, ramp | 0.19 to 1.36 V | 1489 ns / 7.69 us | 3.07 ns | 390 |

All rows are `signoff sim` runs on copies of the configuration, on the same pump; the CPU is that
of the whole command.
