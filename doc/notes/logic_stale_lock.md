# Window step read a stale lock

In the first sequencer the lock detector's enable was a flop decoded from the next state. On a
band step from CHECK back to ACQUIRE the enable fell one edge after the state changed, so in its
first cycle ACQUIRE still saw the detector's lock from before the step and went straight to
CHECK. The detector then cleared, CHECK saw lock fall and counted a loss of lock, and the
sequencer went back to PRESET and a new search. The sequence bench (tb_logic_seq, cases
window_high_steps_down and window_low_steps_up) showed the states 1, 3, 4, 5, 6, 5, 6, 2, 4 ...
repeating and never locking.

Fix: the detector's enable is now combinational from the next state, low on the edge that enters
ACQUIRE and on every band step, so the detector clears on that same edge and ACQUIRE never reads
a lock from before it. Both window cases now step once and lock (band 8 and band 10).
