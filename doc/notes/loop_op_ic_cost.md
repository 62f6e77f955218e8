# The loop deck's operating point pays for its .ic lines

The loop deck starts 38 nodes with .ic: C1, vctrl and the pump node, the PFD's reset, and the
QVCO's 34 slow nodes (note "The loop bench's oscillator drifts through the judged cycles"). In the
transient's operating point ngspice clears each such node's row against every node of the
circuit at every Newton iteration, and the deck has 6062 equations. At fast the point takes
about 2700 iterations (dynamic gmin fails, true gmin completes), so the rows cost more than the
devices.

| Loop deck at fast, KLU, cut to a 0.1 ps transient | .ic nodes | Iterations | Matrix load | Analysis |
|---|---|---|---|---|
| as the bench | 38 | 2717 | 30.5 s | 32.8 s |
| without the QVCO's .ic lines (a trial, not the bench's point) | 4 | 3122 | 9.1 s | 10.7 s |
| default solver, as the bench (the point of a 1 ns run) | 38 | 2931 | 48.7 s | 52.3 s |

That is about 0.2 ms a node an iteration, and 20 to 25 CPU s of each loop deck run. Nothing that
keeps the same point made the search shorter: itl1 20 or 500, noopiter and gminfactor 3 or 30
left 2200 to 3500 iterations, and gminfactor moved the MMD's nodes in the sixth digit; nodesets
on all 559 printed nodes at their own solution (bridges and the varactors' charge nodes left out)
still took 2600 iterations. The lines stay. The runs were the loop deck of CI's run of feb8432 at
fast, one or two at a time beside other workers' runs.
