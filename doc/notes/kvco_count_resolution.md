# Bandwidth at the high-gain point with a count one short

The logic reads each gain count to within one, so a band's count difference can come out one
short and pick the next larger pump code (the note "Gain count resolution"). The model judges every
code that the logic can pick for a band, both whole counts around the true difference, and
`rqs_model loop` prints the worse point.

On the synthetic typical file, band 9 spans 92.3 MHz between the presets, 5.91 counts. Six counts
give code 1 (100 µA) and five give code 2 (125 µA). At the lock point on the band's steepest
segment (108.7 MHz/V at 0.84 V), code 2 gives 1.50 MHz of bandwidth against the row's 1.4 MHz, and
code 1 gives 1.18 MHz (`rqs_model loop`, synthetic typical, without and with `--code 1`). The
synthetic slow file gives 1.53 MHz the same way. These are synthetic tuning curves, so the figure
says how the model judges, not what the circuit does.

Not fixed: the count window is the logic's. Timing the last clk_div edge of each window against
clk_ref would resolve a fraction of a count without more lock time.
