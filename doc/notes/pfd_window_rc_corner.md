# PFD window threshold moved with the RC corner

The first window detector charged a 0.2 pF MIM through an xhigh_po resistor. Its threshold read
1.45 ns at typical, 2.0 ns at slow and 1.2 ns at fast, so a 2 ns error could read as locked at slow.
Two effects add up. The slow corner pairs res high with cap high (+15% and +13%), and the kit's
xhigh_po body is a voltage-dependent expression, so its tempco of about -2.5e-3 /K is not applied in
ngspice and does not offset res high at 125 C as intended.

Fix: the ramp capacitor is a PMOS (lvt) held in inversion over the whole ramp, whose model has no
oxide corner, so only the resistor's corner remains.

A later slow run with the same xhigh_po resistor found an operating point with the ramp node at
13 V, so win read high in every cycle. The resistor is now sky130_fd_pr__res_high_po, a plain sheet
resistor (+19% at slow with its tempco, -16% at fast).
With high_po the window reads 1.38 ns at typical and 1.74 ns at slow (pfdcp bench), so a 2 ns
error is flagged at slow with 0.26 ns to spare.
