# mult= on kit devices is ignored

The kit's MOSFET, MIM and poly resistor subcircuits take `mult` but use it only in their mismatch terms,
so in ngspice `mult=2` gives the current (or capacitance) of one device.
We met it when a mirror written with `mult=3` carried a third of its current in a first test deck
(a W=2 nfet read 24.0 uA with and without `mult=2`).

Fix: we give the total width with `nf=` fingers, or repeat the instance, and never use `mult=`.
