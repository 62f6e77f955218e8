# Reading the QVCO's impulse sensitivity from one kicked run

The model bench reads the QVCO's sensitivity from the crossings of one transient with 24 charge kicks (doc/model_bench.md, section "Noise"). Three faults of that reading were met before it held.

## One sign of kick

On synthetic runs, before any simulation: with kicks of one sign, the dc part of Γ adds a constant step at every kick, which the drift's linear term takes up as a frequency offset. The synthetic case read its dc part 16% high. Fix: the kicks alternate in sign, so the dc part makes a zigzag that no drift follows, and the same case reads it within 0.01%.

## The oscillator's start

The first run at typical (band 6, 0.76 V, kicks of one sign) fitted a sixth-order drift to every crossing from one kick spacing before the first kick. The fit put the kicks' tail at 0.94 a cycle, nearly a second step, and Γ scattered from −2.9 to +4.9 with no shape of a cycle. Cause: the crossings began at cycle 5, while the period still climbed from the start (388.7 ps at the first cycle, 399.56 ps by cycle 9), and no polynomial over 165 cycles follows that. Fix: the start's own tail is fitted with the kicks' rate, and that rate is searched from 0.1 to 0.87 only. Typical then gave a smooth Γ, Γ_rms 0.75, with 2.8 fs rms left.

## A kick on a crossing

The first run at slow left 41.6 fs rms, with Γ_rms 1.15 and the tail again at its bound. The misfit sat at one crossing (−231 fs and +308 fs on the two sides of kick 16), whose kick centre lay a few ps after it: the pulse starts 6 ps before its centre, so that crossing had moved part of the way. Fix: a crossing less than 10 ps before a kick's centre is left out. The same crossings then gave Γ_rms 0.78 with 2.6 fs left, and a synthetic case with a half-moved crossing keeps its dc part within 5% only with the rule.

## Not covered

The slow nodes of the QVCO (the varactors' bias, 6 ns, and the coupling gates, 18 ns) relax over tens of cycles, far past the 6.4 cycles between kicks, so a kick's effect through them lands in the drift, not in its step.
