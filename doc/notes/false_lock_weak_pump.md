# Lock declared on a loop that is 7 MHz off

With a pump of 1 nA on the synthetic typical file, the loop can't pull in, yet the logic raised
locked for about 0.2 µs at 14.5 µs (logic bench, case "pump of 1 nA"). After the gain
measurement the loop closes with vctrl at 1.03 V, where the high preset left C1, and the
oscillator runs at 2.507 GHz. The phase then slips 26 to 28 ps a cycle, so the error stays inside
the 1.5 ns window for about 107 cycles at each pass through zero, longer than the 64 samples that
the lock detector needs and the 16 cycles of CHECK after them. The sequencer passed the window
check inside those cycles and raised locked; the detector dropped once the error left the window,
and the sequencer counted a loss and searched again. The bound on search attempts ends the case
in cal_fail at 44.7 µs.

Cause: a run of n low samples only bounds the phase's motion to the window's 3 ns over n − 1
cycles, so the 64 samples pass any slip below 3 ns / (63 × 10 ns) × 2.5 GHz = 11.9 MHz. A
healthy pump pulls in long before that matters, so the false lock shows only with a pump or
filter that has failed.

## Fix

locked now needs 224 consecutive samples inside the window, which passes a slip only below
3.4 MHz, half the 7 MHz of this case. The detector keeps the architecture's 64 samples to lock
and 4 to unlock; its run counter also raises qualified at 224 and drops it on any high sample.
A new state, QUALIFY (code 9), follows CHECK when both vctrl flags are low and goes to LOCKED on
qualified. A drop of the detector, or 224 cycles without a whole run, is a loss of lock and goes
to PRESET, so a loop that slips is caught by the search count as before. Band steps still come
after 64 samples, so a step does not pay the longer run.

A frequency count was weighed first and set aside. At 2.5 GHz a 7 MHz error makes clk_div gain
one count on the reference in 357 cycles; a count read at the aligned reference edge carries ±1,
so it needs 714 cycles (7.1 µs) to see 7 MHz, and the lock time at fast had 2.7 µs left. While
the window holds the phase within ±1.5 ns no whole cycle can slip, so a count beside the window
adds nothing. The window is the finer ruler, 3 ns of phase against 10 ns, and sees the same
error in 107 cycles.

What is left: a dead pump with the oscillator within 3.4 MHz of its aim still raises locked
until the phase leaves the window, and one within 0.6 MHz holds it past the 1000 cycles that
clear the search count, so it searches again after each loss without cal_fail. Only a longer
run narrows that, at 10 ns of lock time a sample.

## Results

Logic bench (`build/model/logic_bench tests/cases/model`, model on the synthetic parameter
files, Verilated RTL): 86 checks, 0 failures. In the 1 nA case each false lock now ends in
QUALIFY after about 110 samples, locked never rises, and cal_fail comes at 44.71 µs as before.
Its cold starts lock 1.44 µs later than before: 15.95 / 17.97 / 17.70 µs at typical / slow /
fast, from 14.51 / 16.53 / 16.26.

Model bench (`signoff sim <cfg> model --corner X`, schematic block decks, then the model around
the Verilated RTL with QUALIFY). The figures before the change are earlier runs of the same
configurations at typical and fast on the RTL without QUALIFY, and the README's at slow:

| Corner | Run | lock_time before | lock_time | bandwidth | peaking | jitter | cpu_s |
|---|---|---|---|---|---|---|---|
| typical | rq-logic-1 | 16.48 µs | 17.92 µs | 1.100 to 1.187 MHz | 0.96 to 1.09 dB | 0.348 ps | 334 |
| slow | rq-logic-3 | 14.9 µs | 16.30 µs | 1.079 to 1.080 MHz | 0.94 to 0.96 dB | 0.458 ps | 311 |
| fast | rq-logic-2 | 17.26 µs | 18.70 µs | 1.034 to 1.166 MHz | 1.08 to 1.25 dB | 0.276 ps | 391 |

The lock time grows by 1.4 µs at each corner and stays under 20 µs, with 1.3 µs left at fast.
Bandwidth, peaking and jitter are the same as before the change, since the loop is untouched.
The logic bench through sign-off (`signoff sim <cfg> logic`, run rq-logic-1) gives 86 checks, 0
failures, reset_unknowns 0.

RTL units (Icarus 13.0): tb_lock_detect 13 passed, with 224 samples to qualify, a single high
sample that drops qualified and keeps lock, and phases slipping 28 and 14 ps a cycle (7 and
3.5 MHz) that lock and never qualify while 12 ps (3.0 MHz) qualifies; tb_logic_seq 23 passed,
with a false lock lost in QUALIFY that never raises locked, and a run broken by single high
samples that QUALIFY drops after its bound.

The logic bench keeps the case, and its miss is off the list.
