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

## Stopping at the second edge

The 50 ns run held the second edge at 22.9 ns (typical), 24.4 ns (fast) and 28.8 ns (slow) in CI's
run of feb8432, so about half of each run came after the last reading. The run now stops on a
count: out starts at 0 V with the supply ramp, and three stops (out above vdd/2, below, above)
end it at the sample after out's second rise, or at 50 ns if that never comes, where the measure
fails as before. Every reading lies before the last stop, and the stops come after the chain's
reading at 5 ns.

| MMD delay deck (settle bench, typical) | t_out | mmd_fit_s | chain_s | Analysis CPU |
|---|---|---|---|---|
| 50 ns run | 22.92305 ns | 9.2094e-10 | 1.71436e-10 | 15.8 s |
| stops at the second rise | 22.92305 ns | 9.2094e-10 | 1.71436e-10 | 7.0 s |
| stops with a first stop at 0 s (out below vdd/2), tried | 22.92305 ns | 9.2094e-10 | 1.71421e-10 | 7.5 s |

A stop at the first point moved the steps after it, and with them the chain's reading, so the
chain of stops starts with out's first rise. The model bench at typical printed every figure as
CI's run did, and its small block decks took 18.5 CPU s against 29.2 s. The deck runs in the
model bench's small blocks, the loop bench's model decks and the settle bench's MMD fit, at each
corner.
