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

## KLU tried again for the bench's CPU time

KLU would save about a tenth of the transient (the default solver spends 5.7 s of 33.8 s in
factoring and 2.1 s in solving over 6 ns), so it was tried again, on res_xhigh_po bias
resistors and on res_high_po in their place. The decks were the bench's own deck from its run folder, cut to `op` and a short
transient, schematic.

| Deck | Solver | Operating point |
|---|---|---|
| typical, this revision (res_xhigh_po) | KLU | gmin and source stepping fail, cosh overflow |
| typical, res_xhigh_po renamed res_high_po (same w and l, for cost only) | KLU | converges, 6 ns transient runs |
| fast, renamed as above | KLU | gmin and source stepping fail, cosh overflow |
| slow, renamed as above | KLU | dynamic gmin completes |
| typical, this revision, nodesets from a default-solver run | KLU | converges, 0.3 ns transient runs |
| fast, renamed as above, nodesets from a default-solver run | KLU | true gmin completes, 0.3 ns transient runs |

A nodeset on a bridge node (arm, mash_run) or on a varactor's charge node (cg_int1) stops KLU
at setup with "doAnalyses: out of memory", so those nodes were left out.

With those nodesets the whole bench at typical (fit start, band 8, the CML blocks' bias
resistors on res_high_po as sized for it) ran its first open-loop try: f_est 2.49595 GHz and
vctrl 2.14 mV above C1, against 2.49587 GHz and 2.25 mV from the default solver on the same
start, but with every divider edge 1.2 ns later (t_last 36.55 against 35.35 ns). That run was
stopped at its retune, so KLU's correction was never compared cycle by cycle with the default
solver's, and it saves too little to bring the bench under its budget with a retune (see the
note "The loop bench overruns its CPU budget"). The bench keeps the default solver.
