# The MASH's own phase outweighs the 500 ps step at the loop preload

The loop bench preloads the MASH at ramp index 299, where the divider gets 22, 28, 22, 27, 24, 26, 24, 25, 26, 24. Against their mean word (24.9761) these ten ratios run 1.76 VCO periods short, and the MASH's phase after cycles 1 to 10 averages -1.57 periods, -628 ps. The pump does not see the known phase removed: it sees the step plus that phase, which averages -130 ps over the window, so a correct loop pulls the divider the wrong way. With an ideal 100 µA pump in place of cp, the correction read -25 ps after ten cycles and loop.lock was 0.

Of the 64 windows in one ramp that switch between 22 and 28 within their first three cycles, ramp index 1128 (26, 22, 28, 23, 26, 24, 25, 26, 24, 25) has a mean phase of -0.01 periods. With a scratch wrapper preloaded there and the same ideal pump, the correction rose steadily to 101 ps (20% of the step) and loop.lock was 1, against 138 ps from the behavioural loop with 120 MHz/V and 2.35 pF of varactors.

The preload belongs to the MASH wrapper, so the bench still runs at 299 (its preload_index), and the move to 1128 is left to that wrapper.
