# The superharmonic coupling is five to ten times weaker than planned

The plan takes 0.6° of quadrature error for every fF of difference between the tanks (architecture, Blocks; thesis equation 3.34 with Q = 11), which needs a coupling factor m near 0.4. With the tail-gate coupling, 5 fF added on each node of tank I (2.5 fF of differential capacitance) moved Q's phase after I from 90.4° to 74.8°: 3.1° for every fF on a node, 6.2° for every fF across the tank, so m is near 0.04. The thesis reached m = 0.15 (thesis, chapter III B).

Cause: at 9 mW the tanks swing 0.45 V a side, and the nodes that carry 2f (centre tap and tail) swing only 10 to 40 mV. What we tried, all at typical, band 8, 0.85 V, 5 fF on each node of I:

| Coupling | Q after I, matched | with 5 fF |
|---|---|---|
| tail gate on the other centre tap, 0.82 pF MIM (kept) | 90.4° | 74.8° |
| same, 1.8 pF MIM | 90.3° | 76.1° |
| same, tails at L = 0.25 um | 90.2° | 78.5° |
| both | 90.1° | 79.1° |
| PMOS min-detector on the tank, 100 uA, into a 16 um coupling NMOS on the other tail | 90.5° | 74.2° at 40 ns, still falling |
| ideal 5 mS from the other centre tap into the tail | 91.4° | 68.0° at 40 ns, still falling |
| ideal 10 mS, same | 90.6° | 73.4° at 40 ns, still falling |
| ideal 20 mS, same | no lock: the two centre taps and tails form a loop that oscillates | |

Not fixed with this coupling, which is superseded by the qvco_coupling_recycling note. The quadrature row (qvco_mismatch) needs either a stronger 2f source than these nodes, which costs power or swing, or a smaller tank mismatch than the plan allows. The nominal error, with no mismatch, is -0.03° to 0.26° at the buffer outputs over the corners. The weak pull also slows the start: from a 45° kick 24 ns after the bias steps on, quadrature settles within 1° at 296 ns (qvco_start bench, typical), with a time constant near 85 ns.
