# MMD miscounts by one between 3.6 and 4.0 GHz at slow

mmd_fmax at slow read 29 as 30 and 21 as 22 for inputs from 3.59 to 3.87 GHz, and read both ratios
right again from 4.0 GHz up. At ss, 1.71 V and −40 °C it read one cycle short (28, 20) from 3.56
to 3.97 GHz.

cml_div23 samples modin (cell 2's modout) on the clock edge that ends a high phase of its output.
modout changes a delay D after the first cell's output falls (latch B, cml2cmos, then the
falling-edge flop of cell 2), and the next sample comes two input periods after that fall. We read
the band as D crossing two input periods, about 540 ps at slow. The sample then lands on the change,
and the first cell swallows twice or not at all in that cycle. With D above two periods each sample
is one period of cell 2 late but still taken once a cycle, which is why the count recovers. We have
not confirmed this on the waveforms.

The requirement is 3.2 GHz at slow (625 ps for two periods), so we keep this as the MMD's limit
and report mmd_fmax_ghz as the first failure, not the highest right frequency. A shorter
cml2cmos would move the band up.
