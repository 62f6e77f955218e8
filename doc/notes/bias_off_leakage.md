# Bias outputs leak with en low

With en low, bias pulled the mirror gate pgate to vdd, so each lvt output PMOS sat at Vgs = 0. At ff and 125 °C, each output leaked about 90 nA into its receiver: 357 nA on four outputs at 1.71 V, and 926 nA on ten at 1.89 V.

Fix: a standard-threshold PMOS switch (XMsw) now feeds the sources of every PMOS on pgate, and it opens when en is low. The first version still leaked 5 nA an output. The pgate pull-up (XMoffp) still went to vdd and fed the switched node back through the diode M3. XMoffp now ties pgate to the switched node. With en low at ff and 125 °C, ten outputs leak 0.61 nA at 1.71 V and 0.62 nA at 1.89 V. The switch drops 30 mV at slow, which every PMOS on pgate shares, so the mirror ratio holds.
