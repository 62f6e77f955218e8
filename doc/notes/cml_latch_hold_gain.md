# CML latch without regeneration

The first cut of cml_div23 ran its latches at 0.35 V swing with 2 um hold pairs at 0.1 mA each
(about 100 uA/um, gm/ID near 4). The hold loop gain gm R came to about 0.7, so a latch drifted
toward its input instead of holding. At 3.2 GHz and typical the end-of-cycle latch lost its state
within half a clock, and the cell divided by 2 with p high.

Fix: every pair of the cell is nfet_01v8_lvt at about 33 uA/um in balance (gm/ID near 10, from
gmid_nfet_01v8_lvt) and the swing is 0.45 V, which gives gm R = 2.2 in every hold pair. The cell
then divides by 3 up to 3.6 GHz at slow when driven alone.
