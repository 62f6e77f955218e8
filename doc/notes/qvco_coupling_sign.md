# The PMOS coupling pair locks the cores in phase

The first cut of qvco coupled the cores as the plan draws it (architecture, Blocks): a PMOS from each centre tap to the other core's tail, its gate on its own core's tail, so the pair is cross-coupled through the tails and its current is recycled through the tank. At 9 mW the tanks swing 0.45 V a side at 2.5 GHz. Started near quadrature, the cores never held it:

| Coupling (typical, band 7, 0.85 V) | Q after I | Swings |
|---|---|---|
| PMOS 60 um, source on own tap, drain on other tail | 212° falling to 182° at 300 ns | equal within 0.5% |
| PMOS 90 um, same | 216° steady from 150 to 400 ns | 4.6% apart |
| PMOS 120 um, same | 270° at 40 ns, drifting to 276° at 300 ns | drifting apart |
| PMOS 90 um, source on other tap, drain on own tail | 180° | equal |
| PMOS 90 um, same, tails at 40 uA (1.4 V peak) | 181° | equal |

Cause: we replaced the pair by ideal transconductors that carry no DC current and injected into each core's tail a current proportional to one node of the other core. A current that rises with the other core's centre tap locks the cores in phase (180°), and one that falls with it locks them in quadrature (270°, equal swings), at 20 and at 40 uA. The tail node's term changes sign between the two swings: at 0.45 V a side the tail peaks with the swing, and only at the thesis's larger swing does it peak at the zero crossing (thesis, chapter III C). A PMOS whose source sits on a centre tap always carries the in-phase term, whatever drives its gate, so no sizing of the pair gives quadrature at our swing. (Superseded by the qvco_coupling_recycling note: an ideal transconductor drawn from the centre tap and driven by the other tail locks quadrature at 0.65 V a side; the real pair pulled in phase through its gate capacitance, since on the tail's DC it runs with fT below 2f.)

Fix (superseded by the qvco_coupling_recycling note, which puts the pair back with its gate AC coupled): no coupling pair. Each core's tail transistor takes the other core's centre tap on its gate through a 0.82 pF MIM, so its current rises with that tap, and the current it injects falls with it. From a quarter-period kick the cores settle at 90° or 270° with equal swings within 40 ns, and the bench reads 0.26°, -0.03° and 0.19° at the buffer outputs at typical, slow and fast. Both pairs now switch the whole tail current, so the current recycling of the thesis (chapter III) is gone and the power is unchanged.
