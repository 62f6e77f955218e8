# Gain count resolution

The sequencer sets the pump code from the chosen band's counts at the two gain presets, each
over W = 160 reference cycles. Each count reads floor(x) or floor(x) + 1 of its true value with
the divider's phase when its window opens, and the two windows open at unrelated phases, so the
difference reads floor(x_high) − floor(x_low) − 1, + 0 or + 1. Over every offset of the band's
frequency it can be any whole number less than 2 counts from the true difference. At the nominal
5.6 counts it reads 4, 5, 6 or 7, so a single reading says little more than that the gain is near
nominal.

Every reading from 4 to 7 keeps 100 µA, one count past that range steps one code (3 to 125 µA,
8 to 75 µA), and further readings take the end code. The lock bands of the three corners read 4
to 7 at every phase, so the loop runs at 100 µA there, and the model judges bandwidth and peaking
with the code of every reading at every lock point. The earlier rule and how it failed are in the
note "The pump code steps on a reading that a nominal band gives".

Not fixed: the reading holds Icp × Kvco only to the width of that range, against the plan's ±10%.
A finer reading needs a longer gain window, which the lock-time budget has no room for, or the
last clk_div edge of each window timed against clk_ref.
