# Loop bench operating point failed at fast with KLU

After the pump's dump buffer gained its NMOS pair, the loop bench at fast stopped in its first
operating point: dynamic gmin, true gmin and source stepping all failed, with "out of range for
cosh" from the kit's resistor model (a Newton iterate far outside the rails) and a singular
matrix at the output buffer's bias node. The same deck with the earlier PFD and pump found its
point by true gmin stepping but hit the same cosh overflow in the first picoseconds of the
transient. Typical and slow converged.

| Deck (loop bench at fast, first 0.05 ns) | Solver | Operating point |
|---|---|---|
| PFD and pump of this revision | KLU | gmin and source stepping fail, cosh overflow |
| earlier PFD and pump | KLU | true gmin completes, cosh overflow in the transient |
| PFD and pump of this revision | default sparse | true gmin completes, no error |

Cause: the operating point of the whole PLL (oscillator held at its symmetric point, bias
start-up, high-value poly resistors) is marginal, and KLU's pivoting takes Newton far off at
fast. Fix: the loop bench uses the default sparse solver. The decks were the bench's own deck
from its run folder at fast, cut to `op` or to a 0.05 ns transient and read by ngspice 45.

Cost: the whole bench at typical took 1092 CPU s with the default solver against 721 s with KLU.

The first whole run at fast with the default solver then found its operating point with the
PFD's dn flip-flop set, so every divider edge paired with the next reference edge and the bench
stopped at "PFD not idle". A nodeset on up and dn does not pin the flip-flops, so the bench now
holds the PFD's reset low in the operating point (an .ic on rstb), which clears both.
