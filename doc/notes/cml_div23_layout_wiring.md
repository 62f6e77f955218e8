# The first drawn CML 2/3 cell did not swallow at slow

The first draw of cml_div23 put every device in one row above a single channel of 34 met2 tracks,
one a net, in no particular order. Each source, drain and gate reached its track by a met1 drop, so
a drop to a deep track ran up to 17 um beside its neighbours, and outp and outn sat on adjacent
tracks for 60 um. Magic's extraction gave the slow nodes q4p 18.7 fF, modout 16.9 fF, qap 25.8 fF
and outp 32.1 fF of wiring (outp 7.0 fF of it to outn and 6.4 fF to sBh). With the extracted cell in the MMD, mmd_ratio at slow read 21, 29 and 31 one period
short (3 wrong periods of 9), so the cell lost its swallow. That path runs from latch 3 through
latch 4 into latch A's middle pair, the nodes with the 2.25 k loads; we did not split the delay
among the nodes on waveforms.

Fix: the slow nodes of latches 3 and 4 (2.25 k loads) and qa run on met2 tracks laid over the
devices themselves, reached by their own strips and by gate risers in the gaps between devices.
The channel holds outp and outn first, with a latch's local sources between them, then the bias
and tail nets. A latch's local nets share one track with the other latches' (their spans do not
overlap), the load resistors sit under their latches, and no pair's two sides are neighbours.
Wiring then came to q4p 9.6 fF, modout 9.1 fF, qap 9.8 fF and outp 15.7 fF, and mmd_ratio at slow
read all 9 periods right (signoff sim of mmd_ratio at slow on the extracted cell). The next note
moved modin and modinb as well, which left these nets within 0.1 fF.
