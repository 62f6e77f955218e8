# The pump code steps on a reading that a nominal band gives

The shipped pll_ctrl around the loop fitted to the transistor benches at slow, with only the
divider's phase at release varied over ten steps, picked band 5 every time and then code 1 (100 µA)
in nine starts and code 3 (150 µA) in one, where the loop's bandwidth is 1.61 MHz against the 1.4
MHz limit. That run came with the fault's report and was not repeated here.

Cause: each gain window counts clk_div edges in 160 reference cycles while the divider runs on, so a
count reads the whole number below or above its true value with the divider's phase when the window
opens. The two windows open at unrelated phases, so the difference takes three values, floor(x_high)
− floor(x_low) − 1, + 0 and + 1. Band 5 at slow spans 5.25 counts on that run's tuning table and
read 4, 5 or 6. The code rule of the time took the code whose current times the reading was nearest
560 µA × counts, so 4 gave 150 µA and 7 gave 75 µA, for readings that a nominal band gives at some
phases. The model judged only the floor and ceiling of the true difference, 5 and 6, and both took
100 µA, so the third reading was never judged.

The bench now shows it. The model takes every whole number less than 2 counts from the true
difference, since the floors turn on the band's absolute frequency within a count (15.6 MHz of
output), finer than the fitted table holds it, and judges the code of each at every lock point. On
the model bench's own table at slow band 5 spans 5.24 counts with floors that read 5, 6 or 7, so the
three readings of one offset would have missed the case there. Before the mend the rows
bandwidth_any_count and peaking_any_count read 1.62 MHz at slow (`signoff sim` of the model bench at
slow on the tree of da690ca; code 3 from a reading of 4), and on model bench parameters of the tree
before at typical and fast, 1.80 and 1.78 MHz and 1.52 dB of peaking at fast (code 0, 92.7 µA, from
a reading of 7 at band 8).

Tried first on paper: a target of 540 µA × counts gives 125 µA at a reading of 4 and still 75 µA at
7. Code 2 at the lock bands gives 1.36 MHz at slow but 1.50 MHz at typical (band 7) and 1.48 MHz at
fast (band 9) (`rqs_model loop --code 2` on the same parameters). No single target fits, since
readings of 4 and 7 both come from nominal bands, and the pump current itself moves from 78 to 123
µA at code 1 between slow and fast, which the count does not see.

Fix: every reading that the nominal 5.6 counts can give, 4 to 7, keeps 100 µA. One count past that
range steps one code (3 to 125 µA, 8 to 75 µA) and further readings take the end code. The lock
bands at the three corners span 5.24 to 5.84 counts, so they read 4 to 7 at every phase and run at
code 1. There bandwidth_any_count reads 1.10 to 1.19 / 1.08 / 1.03 to 1.17 MHz at typical / slow /
fast and peaking_any_count 1.09 / 0.96 / 1.25 dB (model bench, CI's run of e5bc6fb).
