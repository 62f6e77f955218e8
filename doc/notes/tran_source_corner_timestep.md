# Timestep too small at a pulse corner

Scratch decks of the PFD and pump (one chain, output held, `tran 1p 14n 12n 2p`) stopped with
"Timestep too small" at 7.303 ns and 7.347 ns, the start of fdiv's falling edge, at slow and fast.
The same deck ran with the source's delay at 2.304 ns, and a delay of 2.347 ns still failed with
`tran 2p ... 2p`. Each failing corner lay half a step off the 2 ps grid; ngspice named a different node
each time (a bias node, a gate node of the pump), so the circuit was not the cause.

Not fixed in ngspice. We keep pulse delays on the grid of the step limit: cp_offset's fdiv sources
sit at 2.29 and 2.36 ns with a 10 ps limit, and it ran at all three corners.
