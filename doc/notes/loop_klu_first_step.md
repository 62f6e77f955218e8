# The loop bench's first step aborted at fast with KLU

With the extracted CML 2/3 cell in the PLL, the loop bench at fast found its operating point with
KLU (dynamic gmin failed, true gmin completed) and then stopped at the transient's first steps:
"out of range for cosh" in a varactor's charge source and "Timestep too small; time = 1.6e-13"
at the tie cell's output. The bench falls back to the default solver only when KLU finds no
operating point, so it stopped with no figure.

| Deck (loop bench at fast, stopped at 1 ns) | Solver | Result |
|---|---|---|
| extracted cml_div23 | KLU | operating point, transient aborts at 0.16 ps |
| extracted cml_div23 | default sparse | runs, vctrl 0.79982 V at 1 ns |
| schematic cml_div23 | KLU | runs, vctrl 0.79983 V at 1 ns |
| schematic cml_div23 | default sparse | gmin and source stepping fail |

The deck was the bench's own from CI's run folder of 08b4e2f, with the schematic cell swapped in
for the last two rows. The same deck stopped at 0.3 ns ran with KLU, since its first step was
shorter, so the failure is the size of the first step at a marginal operating point (note "Loop
bench operating point failed at fast with KLU").

Fix: the bench also falls back to the default solver when the KLU run aborts its transient.
