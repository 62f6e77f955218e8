# Gain count resolution

The sequencer sets the pump code from the chosen band's counts at the two gain presets, each
over W = 160 reference cycles. At the nominal 100 MHz/V the two counts differ by 5.76, and each
count is read to within one, so the difference reads 5 or 6 depending on where the edges fall.
A reading of 6 keeps 100 µA, and a reading of 5 picks 125 µA, which puts Icp × Kvco 25% above
nominal with a nominal oscillator. One count is 17% of the difference, and the codes are 20 to 33%
apart, so the plan's ±10% on Icp × Kvco cannot be held with these windows. The ends of the range
that DR19 is about still come out right: 125 MHz/V reads 7 or 8 and picks 75 µA, and 76 MHz/V reads
4 or 5 and picks 150 or 125 µA (tb_band_search cases code_75ua to code_150ua, and the table in
the logic note).

Not fixed. A finer reading needs a longer gain window, which the lock-time budget has no room
for, or the last clk_div edge of each window timed against clk_ref. The model bench's bandwidth
and peaking at each corner show whether the coarse code is enough.
