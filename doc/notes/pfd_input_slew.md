# Reference edge rate read as a static offset

With the pump's aligned-edge charge brought under 0.8 fC at vmid (pfd_cp_static_offset), the
settle bench at slow still settled about 23 ps early (fdiv before ref) and never entered the
+-20 ps window, at typical 14 ps early and at fast 7.5 ps early.

We cut the settle bench's deck at slow down to the PFD, pump and bias, held the pump output at
the settled vctrl (0.906 V) by a source, drove fdiv through the bench's 200 Ohm and inv_1, inv_2
chain, and averaged the source's current over cycles 25 to 40 at two skews (about -6 and +34 ps,
read at the PFD's input crossings). The zero of the charge is the static offset that the loop
must hold.

| Deck (slow, output held at 0.906 V) | Charge slope | Skew at zero charge |
|---|---|---|
| ref 100 ps through 50 Ohm, trtol 7 (no XSPICE device in the cut deck) | 0.199 fC/ps | not valid |
| same, trtol 1 | 0.083 fC/ps | -32.6 ps |
| ref also through a 200 Ohm, inv_1, inv_2 chain | | -15 ps (one skew, slope 0.083) |
| ref and fdiv each through a buf_1 inside the PFD | 0.079 fC/ps | -20.7 ps |

The bias block's ib_cp against an ideal 20 uA, its vmid (0.808 V) against an ideal 0.85 V, and
the held output at 0.85 V against 0.906 V each moved the charge by less than 0.1 fC. The slope
matches Icp (78 uA at slow) only with trtol 1, as the settle_static_offset note found.

Cause: ref reaches the IP with 100 ps edges through 50 Ohm (architecture, Frequency plan), while
fdiv comes from a CMOS gate. The flip-flops' clock to Q grows with the clock's slew, so the PFD
reads ref late by about 12 ps at slow. What is left with equal edges (about -15 to -20 ps) is
not yet explained.

Fix so far: a buf_1 on each PFD input, so both flip-flops see the same edge. The settle bench
(commit c4c289c) then held -8, -12 and -4 ps at typical, slow and fast, against -14, -23 and
-7.5 ps before, and settled at every corner (settle static offset note, attempt 4).

## The rest at slow

The rest is the pump's own aligned-edge charge. The cp_offset deck (schematic, edges aligned at
the PFD's pins, output held) read +1.50 fC at 0.85 V at slow and +0.84 at fast with the pump as
it was, and +1.45, +0.88 and +0.64 fC at slow, typical and fast with the pump's later revision.
Over the slope at slow (0.107 fC/ps) that is about 14 ps, which the loop holds as fdiv early: the
-12 ps of the settle bench and the -15 to -20 ps of the cut deck. Its cause, the up and dn out
switches turning on and off at unequal times, is in the note "Aligned-edge charge of the PFD and
pump". These figures are uncertain by 0.2 to 0.4 fC at the deck's 200 ps step (note "Offset deck
reads the charge only to a few tenths of a fC").
