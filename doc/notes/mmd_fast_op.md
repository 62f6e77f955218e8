# MMD operating point at the fast corner

At ff, 1.89 V and -40 C the operating point of the MMD bench did not converge: gmin stepping and
source stepping both failed, and ngspice's transient operating point was still running after
12 minutes. Typical and slow converged. At rest the AC-coupled clock sits at vck on both sides,
so each CML latch pair and each TSPC swallow loop is a ring with its clock half on, and the only
DC solution is the metastable point.

Fix: the MMD benches ramp vdd and the reference currents from zero over 1 ns, so the operating
point is all zeros and the circuit powers up in the transient. The clock re-bias resistors were
cut from 74 k to 22 k so that the coupling settles in about 15 ns.
