# Settle bench CPU time

The settle bench simulates 12 us (1200 reference cycles) of the transistor PFD, pump, filter and bias with a behavioural oscillator and MMD. At typical it took 27.2 CPU minutes, and 38.1 with a later revision of the PFD and pump (200 k points), against a target of well under 15. One run stopped at the 30-minute default time-out.

| Divided clock, step limit (first 1 us, typical) | Pump and bias | Points | CPU |
|---|---|---|---|
| B-source, 20 ps | ideal stand-ins | 51 k | 137 s |
| B-source, 200 ps | ideal stand-ins | 8.8 k | 38 s, error off by up to 100 ps |
| d_osc, 200 ps | ideal stand-ins | 18.8 k | 59 s |
| d_osc, 200 ps | cp and bias cells | 21.4 k | 156 s |

What we found:

- A divided clock from a B-source of the integrated phase has no breakpoints, so with a 200 ps step the phase error of a cycle was off by up to 100 ps from a 5 ps run. d_osc queues each edge at its exact time, which bounds the step at every edge. Its rise_delay and fall_delay had no effect on the edge time, so the MMD delay is a d_buffer after it.
- Any XSPICE device makes ngspice force trtol to 1 ("Reducing trtol to 1"). `set xtrtol=7` halves the points, but with it (and a 1 ns step limit) the static phase offset came out -26.7 ps against +20.9 ps, and a charge-balance deck showed trtol 7 with a 200 ps step reading the pump's charge 4.5 times too high. The bench keeps trtol 1.
- KLU and a looser vntol and abstol changed the time by less than 10%, and gear was slower.
- About 200 points a cycle sit on the PFD's edges, at 4 Newton iterations a point and 1.35 ms of device load an iteration for about 270 transistors. With an ideal bias the time fell by a quarter and with an ideal pump by a tenth, so the PFD takes the rest.

Not fixed. The bench entry needs a time-out above the 30-minute default (minutes = 60), and the landing's CPU budget has to carry 30 to 40 minutes a corner for this bench.
