# modin's wiring moved the MMD's miscount band down to 2.9 GHz

With the slow nodes moved over the devices, mmd_ratio passed at slow, but mmd_fmax at slow read its
first wrong period at 2.9 GHz, the start of its chirp (21 read as 20), against 3.61 GHz for the
schematic. The cell alone, with modin from an XSPICE flop (cml_div23_fmax as it then stood),
divided right up to 4.92 GHz at slow, so the cell was fast enough and the miss lay in the MMD's
timing around it.

modin and its inverter's output modinb were still on deep channel tracks with 5.6 and 6.2 fF of
wiring. The inverter is 1 um over 0.5 um, and that wiring roughly doubles the load that it
drives, and we read it as moving the point where latch 3 takes cell 2's modout later. That is the
race of the note "MMD miscounts by one between 3.6 and 4.0 GHz at slow", whose band then began
below 2.9 GHz. A probe deck at 3.0 GHz did not settle the cause on the waveforms, since the CML
outputs' ripple gives several crossings at each edge, so this reading rests on the fix.

Fix: modin and modinb run on two of the band tracks over the devices (not neighbours), next to the
inverters and latch 3's switches, with 3.0 and 3.1 fF of wiring. mmd_fmax at slow then read its
first wrong period at 3.36 GHz (21 read as 20, and 29 as 30 at 3.48 GHz), right again from
3.65 GHz, which is above the 3.2 GHz that the divider must take.
