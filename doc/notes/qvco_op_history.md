# At fast, a QVCO point depends on the run before it

The model bench runs its 15 QVCO transients of 6 ns in one ngspice process, one after another, as the qvco bench's tuning table and the shared QVCO fit do. Each tran starts from an operating point, and unless the circuit is reset, the iterations of that operating point start from the state that the run before it left, which after a transient is the oscillating tank's last time point.

At fast that history moved the readings. Run in sequence, three operating points failed gmin and source stepping and fell back to a transient op, and one had not finished when the bench reached its 10-minute limit. The frequencies that did come out differed from runs that start from a freshly loaded circuit (model bench, fast, schematic of the QVCO with the tail-gate MIM coupling, 6 ns read from 3 ns):

| Point | In sequence | Fresh circuit |
|---|---|---|
| band 8, 0.625 V | 2525.3 MHz | 2523.4 MHz |
| band 8, 0.85 V | 2588.9 MHz | 2546.3 MHz |
| band 8, 1.3 V | 2597.3 MHz | 2600.0 MHz |
| band 4, 0.4 V | 2647.6 MHz | 2623.2 MHz |

In sequence, band 8 rose 64 MHz from 0.625 to 0.85 V and 8 MHz from 0.85 to 1.3 V. From a fresh circuit it rises evenly. On the QVCO with the PMOS coupling pair that replaced it, band 8 at 0.85 V after the 0.625 V point read 2499.5 MHz in sequence and 2498.3 MHz fresh, so the effect is smaller there but still present. The cause is not pinned down. Our reading is that the circuit has more than one DC solution at fast (the bank's off plates and the varactor gates are held only through weak devices and large resistors), and a start from an oscillating state lands on another one.

Fix in the model bench: a `reset` before each transient point and before the filter sweeps, so every point starts from the loaded circuit. No operating point failed at fast after that, and the bench took 316 CPU s there. Not fixed elsewhere: the qvco bench's tune.sp and gain.sp, and the shared QVCO fit that the settle and loop benches use, still run their points in sequence, so their fast figures may carry the same error.
