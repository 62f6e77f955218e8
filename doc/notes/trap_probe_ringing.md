# Probe current rings under trap

Once bias had its supply switch, bias_dc read start-up wrongly from i(Vm_...), the zero-volt probes in series with the receiver diodes. After the en edge that current alternated by ±3 µA around 31 µA from one step to the next, and bias_start_ns read 320 ns: the time of the preset edge, where ngspice restarts integration. The node voltages were steady to 0.1 mV. The probe current includes the junction capacitors' current, and trap leaves an alternating error in it on a stiff node.

Fix: start-up is read from the diodes' channel currents (@m...[id]), which depend on node voltages only. The operating points still use the probes. Any settle time read from a branch current under trap needs the same care.
