# xhigh_po resistors broke the pump's DC sweep

The pump's reference (three 12 kOhm segments) and its vdd divider were first drawn in
sky130_fd_pr__res_xhigh_po, as was the loop filter's R1. The compliance sweep in the cp testbench
then stopped with `Error: 4.2e+197 out of range for ^` in the resistor's body expression, which
squares the voltage across it, and signoff voids a run with any ngspice error. The same model
applies no temperature coefficient in ngspice (see the note on the PFD window).

Fix: R1, R3, the reference segments and the divider are sky130_fd_pr__res_high_po, a plain
sheet resistor. R1 and the reference are the same type and width, so Icp x R1 still tracks the
resistor corner.
