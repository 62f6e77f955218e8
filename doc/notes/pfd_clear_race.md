# A 5 ns error was read twice at fast

The first clear pulse was about 0.2 ns (clkdlybuf4s25_1 and an inv_1). An up-leading error of
5 ns ends just after clk_ref's falling edge, where the logic samples win, and at fast its set
(wset) outlasted the clear pulse by a few tens of ps. The latch set again, and the following
aligned cycle read win high (win_aligned_high = 1 in the window bench at fast).

Fix: the clear pulse is built on clkdlybuf4s50_1 and lasts about 0.45 ns (0.56 ns at slow),
longer than wset of any error that ends by the sampling edge. It is still far shorter than the
1.5 ns a set needs, so no error can hide behind it.
