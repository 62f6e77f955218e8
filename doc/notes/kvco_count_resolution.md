# Bandwidth at the high-gain point with a count one short

The logic reads each gain count to within one, so a band's count difference could come out one
short and pick the next larger pump code (the note "Gain count resolution"). The model then judged
the codes of both whole counts around the true difference, and `rqs_model loop` printed the worse
point.

On the synthetic typical file, band 9 spans 92.3 MHz between the presets, 5.91 counts. Under the
rule of the time six counts gave code 1 (100 µA) and five gave code 2 (125 µA). At the lock point
on the band's steepest segment (108.7 MHz/V at 0.84 V), code 2 gives 1.50 MHz of bandwidth against
the row's 1.4 MHz, and code 1 gives 1.18 MHz (`rqs_model loop`, synthetic typical, without and with `--code 1`). The
synthetic slow file gives 1.53 MHz the same way. These are synthetic tuning curves, so the figure
says how the model judges, not what the circuit does.

Fix: the code target moved to 560 µA × counts, where both whole counts of the bands' nominal
gain took 100 µA. That still missed a third reading that two windows give, and every reading from
4 to 7 now keeps 100 µA (note "The pump code steps on a reading that a nominal band gives").
