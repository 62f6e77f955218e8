# The pump fault reran the model bench at three corners

The circuit fault that must move a row of the model is the pump's reference device at half its
width (Icp doubles). Aimed at the bandwidth row, it was caught at every corner (2.08 to 2.37 MHz
against 1.4), but sign-off reruns a fault's row at every corner that the row is judged at, so it
cost three model runs: 183.7, 220.3 and 177.9 CPU s in CI's run of 1d0e0ae, whose benches and
fault reruns printed 5532 CPU s against the landing's 5400.

A fault on a row judged at one corner reruns one corner (checked on a scratch configuration with
vc_window_tb and a one-corner row: the fault ran the deck at slow only). The model's one-corner
row is jitter, at slow, so we looked for a slip that moves it from 0.458 ps past 2 ps. At slow
the pump's in-band noise is the largest share (0.358 ps), and 2 ps needs about 5.6 times its
noise over Icp. Each try was the model bench at slow in a copy, one run each:

| Slip | jitter at slow | Why not |
|---|---|---|
| reference amplifier's pair at minimum size (W 0.42, L 0.15) | 0.457 ps | its noise does not reach the pump's output in band |
| the same pair at L 0.15, W 4 | 0.458 ps | as above |
| R1 ten times longer (120 kOhm) | no figure | rqs_fit refused the records and stopped the bench, and a crash is no catch |

By a hand estimate from the oscillator's -118.1 dBc/Hz at 1 MHz (model bench, slow), its own
noise gives 2 ps only with a bandwidth near 3 kHz, far past any single slip that still locks. The fault therefore aims at bandwidth_slow, a project row with
the bandwidth row's limits at the slow corner alone; the bandwidth row itself is still judged at
every corner. The rerun now costs one model run.
