# vc_window's low threshold spreads past ±30 mV

The first pairs were W 1 µm, L 0.5 µm, chosen for about 3 fF on vctrl. Kit mismatch samples of
vc_window_tb at typical (fixed seeds, run by hand outside sign-off) put the low comparator's
offset from its tap at a sigma of 16.9 mV, and the high comparator's at 10.3 mV, over twelve
samples. That is 51 mV at three sigma on the low edge, against the ±30 mV that the window may
move. The taps themselves spread by only 2 mV.

Samples with four times the pair area, and then with four times the load area, showed that the
pairs set the spread. The lvt PMOS pair matches worst, and its mirror load adds little.

Fix: the NMOS pair is W 2 µm, L 1 µm (sigma 5.6 mV over 24 samples), and the lvt PMOS pair is
W 4 µm, L 1 µm (9.3 mV over 24 samples, 12.1 mV at W 2 µm). The worst input capacitance rose
from 3.5 to 13.8 fF, at fast, where the lvt pair conducts near vlo. Inside the window it is
4 fF. No sign-off row runs mismatch on this cell yet.
