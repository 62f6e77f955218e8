# The MMD delay decks ended before the divider's second edge at slow

The model and settle benches read the MMD's delay from a 26.5 ns run at ratio 25, which must hold
two rising edges of out (the first comes while the clock's swing still grows). With the extracted
first cell, at slow, out rose first at 19.0 ns and again at 28.75 ns, so the measure of the
second edge failed and both benches stopped, with them every model row and settle_time at slow.
The same deck at ss with low passives had already shown its first edge at 29.5 ns (note "Slow
and cold: the QVCO leaves quadrature and the pump loses its dn current").

Cause: the first edge's time depends on the state that the divider starts in and on its start-up,
and 26.5 ns left no room past one period after a late first edge.

Fix: both decks run 50 ns, which holds the second edge in either case with about one period to
spare. The delay is still read from the second edge, so the figure is unchanged where the shorter
run had it. The deck costs a few CPU seconds more. The runs were CI's run of 08b4e2f (failed) and
the model bench's MMD deck from its slow run folder read for 50 ns (edges at 19.0, 28.75, 38.75
and 48.75 ns).
