# Lock declared on a loop that is 7 MHz off

With a pump of 1 nA on the synthetic typical file, the loop can't pull in, yet the logic raises
locked for about 0.2 µs at 14.7 µs (logic bench, case "pump of 1 nA"). After the gain
measurement the loop closes with vctrl at 1.03 V, where the high preset left C1, and the
oscillator runs at 2.507 GHz. The phase then slips 28 ps a cycle, so the error stays inside the
1.5 ns window for about 100 cycles at each pass through zero, longer than the 64 samples that the
lock detector needs. The sequencer passes the window check inside those cycles and raises locked;
the detector drops once the error leaves the window, and the sequencer counts a loss and searches
again. The logic's bound on search attempts now ends the case in cal_fail at 44.7 µs, so the
calibration no longer runs without end.

Any loop within about 11 MHz of its aim (3 ns of window over 64 cycles of 10 ns at 2.5 GHz) can
pass the 64 samples without being locked. A healthy pump pulls in long before that matters, so the
false lock shows only with a pump or filter that has failed. Not fixed here, since the detector is
the logic's. The frequency error that can pass falls in proportion to the count of samples, so a
longer qualification narrows it at the cost of lock time. The bench check stays in as a miss until
then.
