# MASH mean over 20,000 cycles cannot hold 1e-5

The first MASH bench held the mean ratio over 20,000 cycles to the programmed value within 1e-5. That is 0.2 of one ratio unit over the run, while a mean of whole ratios moves in steps of 5e-5, and the running error of a MASH 1-1-1 from cleared accumulators lies anywhere in -2 to +2 units. A frac of 0.999 read 5e-5 and failed although the modulator was right.

We now check the running error against -2 to +2 units at every cycle of the first 20,000, which a bias, a wrong carry weight or a ramp off by one step breaks at once. The mean within 1e-5 is checked over 250,000 cycles (0.999 and the spread), where the bound allows 8e-6.
