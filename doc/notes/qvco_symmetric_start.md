# The two cores stay in phase when both start alike

The first loop decks, on the first-cut qvco schematic, started the oscillator with an `.ic` across each tank. In DC the coil is a short (2.6 Ω), so that `.ic` becomes a coil current rather than a tank voltage, and it puts both cores at the same phase of their cycle. With equal kicks the cores ran in phase for the whole 20 ns run (Q lag 360°), since the schematic has nothing to break the symmetry. With I kicked alone, Q grew from the coupling and was still 108° behind I after 18 ns, with the frequency still moving.

The loop bench now kicks each tank with a current pulse, Q a quarter cycle after I, so the cores start in quadrature (89° after 2 ns in a 24 mA, 30 ps trial). The order this picks is I, Q, Ib, Qb; the other order is just as stable and is the sequence check's business, not the loop's.
