# XSPICE PFD timing follows the time step

The behavioural loop (the loop deck with XSPICE flip-flops) first ran with a 20 ps step limit and settled from a 1 ns step in 4.33 us, against 3.06 us for the linear model of the same loop. The adc_bridge that feeds the flip-flops switches at the first time point after its input crosses, so every pump pulse was wrong by up to one step, and that noise sat close to the 20 ps tolerance.

| Step limit | Settling to 20 ps | Mean error at 11 to 12 us | CPU |
|---|---|---|---|
| 20 ps | 4.33 us | -1.4 ps | 19 s |
| 5 ps | 3.09 us | -2.2 ps | 81 s |
| 1 ps | 3.07 us | -0.4 ps | 361 s |
| linear model | 3.06 us | 0 | |

Fix: the deck runs with a 5 ps limit, which lands within 0.03 us of the linear model. Any bench that times edges through adc_bridge must bound its step to a small fraction of the tolerance it judges.
