# vctrl window comparator

Once the loop locks, the sequencer reads vctrl against a window and steps the band once if vctrl
sits outside it (doc/logic.md, "Lock window check"). vc_window makes the two flags. vc_low is
high while vctrl sits below vlo, and vc_high while it sits above vhi. Both flags are low inside
the window, and both are low with en low.

We take both thresholds from one divider of vdd: vlo = 6/18 vdd and vhi = 11/18 vdd, which give
0.600 and 1.100 V at 1.8 V. The divider has eighteen equal high_po units of one width, so the
ratios hold over process and temperature, and the thresholds move with vdd alone. Between 1.71
and 1.89 V, vhi moves by ±55 mV and vlo by ±30 mV. We chose that on purpose. The oscillator
biases its three varactor groups from taps at k = 0.39, 0.61 and 0.83 of vdd, so a group's
voltage at a threshold of r times vdd changes by (k - r) of any vdd change. That is at most 0.5
of it, against k, 0.4 to 0.8 of it, for a fixed threshold. To first order, the window follows
the tuning curve. It keeps 0.17 V from the pump's lower compliance edge of 0.4 V at slow, and
0.14 V from the upper edge of 1.3 V at fast. The pump's compliance at fast has not been run.

Each threshold has a static comparator with a 2 µA tail, a mirror load and a 2 µA second stage.
The high comparator uses an NMOS pair, since 1.1 V leaves no room above a PMOS pair at 1.71 V.
The low comparator uses an lvt PMOS pair in its own n-well, since 0.6 V leaves no room under an
NMOS pair. vctrl drives the diode side of each pair. That drain moves little, so the Miller
effect adds little to the load on vctrl. vctrl sees only gates, so it takes no DC current. We
built in no hysteresis. The split between the rising and falling readings, 5 to 6 mV, comes from
the comparators' finite gain and delay on the bench's 50 mV/µs ramp.

en low cuts the bias current at the pin and opens the divider between its taps. vhi then rises
to vdd and vlo falls to vss, and each first-stage output is pulled to the rail that its diode
side already sits at. No path through either pair is left (note "vc_window draws 93 uA with en
low"). A start-up mask holds both flags low for 127 to 182 ns after en rises, while the taps and
comparators settle. It is a 2 µA copy of the bias that charges a 0.45 pF MIM past an inverter
(note "vc_window flags pulse after en rises").

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.8 V | |
| en | in | CMOS | high turns the cell on; low holds both flags low and draws under 15 nW |
| vctrl | in | 0.3 to 1.5 V | the loop filter's output; gates only |
| ib | in | 20 µA sourced | into a 10 µm / 1 µm diode through an en switch |
| vc_low | out | CMOS | vctrl below vlo; to the logic's two-flop synchroniser |
| vc_high | out | CMOS | vctrl above vhi; to the logic's two-flop synchroniser |

## Results

The figures below come from the vc_window_tb deck on the schematic, run with `signoff sim` at
each corner on the working tree of this change. The deck ramps vctrl from 0.3 to 1.5 V and back
at 50 mV/µs through 2 kΩ and 3 pF, as at the filter's output. Each flag drives a kit dfxtp_1 and
10 fF of wire. A threshold is vctrl where the flag crosses half of vdd.

| Figure | typical | slow | fast |
|---|---|---|---|
| vdd | 1.80 V | 1.71 V | 1.89 V |
| vc_low falls, vctrl rising (vc_low_fall_v) | 0.6022 V | 0.5720 V | 0.6322 V |
| vc_low rises, vctrl falling (vc_low_rise_v) | 0.5965 V | 0.5662 V | 0.6270 V |
| vc_high rises, vctrl rising (vc_high_rise_v) | 1.1038 V | 1.0490 V | 1.1583 V |
| vc_high falls, vctrl falling (vc_high_fall_v) | 1.0981 V | 1.0431 V | 1.1533 V |
| split of each pair (vc_low_hyst_mv, vc_high_hyst_mv) | 5.7, 5.7 mV | 5.7, 6.0 mV | 5.2, 5.0 mV |
| centres over vdd (vc_low_frac, vc_high_frac) | 0.3330, 0.6116 | 0.3328, 0.6117 | 0.3331, 0.6115 |
| window, centre to centre (vc_window_v) | 0.502 V | 0.477 V | 0.526 V |
| input capacitance, worst of 0.4 to 1.3 V (vc_cin_ff) | 10.7 fF | 12.9 fF | 13.8 fF |
| input capacitance at 0.85 V | 4.0 fF | 4.1 fF | 4.0 fF |
| DC input current (vc_in_dc_pa) | 0 | 0 | 0 |
| kickback on vctrl over the ramp (vc_kick_uv) | 1.4 µV | 1.5 µV | 1.4 µV |
| kickback on vctrl at en's edges (vc_kick_en_mv) | 1.41 mV | 1.24 mV | 1.61 mV |
| largest move of a tap over the ramp (vc_tap_move_mv) | 0.32 mV | 0.33 mV | 0.30 mV |
| start-up mask (vc_mask_ns) | 155 ns | 182 ns | 127 ns |
| power with en high, ib included (vc_power_uw) | 61.5 µW | 56.0 µW | 68.8 µW |
| power with en low (vc_power_off_nw) | 0.66 nW | 13.1 nW | 0.16 nW |

Each flag has exactly its expected edges over the run, with no pulse at en (vc_low_edges 4,
vc_high_edges 2). The worst input capacitance comes where the lvt pair is conducting, at and
below vlo. Inside the window it is about 4 fF. The worst is 0.5% of C3 and the varactors, so it
moves the third pole by 0.5%. The kickback during the ramp is the pairs' gate charge as their
drains switch, and it is far below anything that the loop sees. The 1.2 to 1.6 mV at en is the
pairs' channel charge. We therefore tie en to the PLL's enable, so that this charge lands before
the band search and not in a locked loop.

Mismatch, from kit mismatch samples (fixed seeds 1 to 24) of the same deck run by hand at
typical, not in sign-off:

| Offset from the tap | mean | sigma | 3 sigma |
|---|---|---|---|
| low comparator | -2.4 mV | 9.3 mV | 28 mV |
| high comparator | +1.3 mV | 5.6 mV | 17 mV |
| tap vlo | | 2.2 mV | 6.6 mV |
| tap vhi | | 2.0 mV | 6.0 mV |

The offset is the comparator's threshold less its tap, both read in the same sample. Twenty-four
samples fix a sigma to about ±15%. The lvt PMOS pair sets the low comparator's spread. At W 1 µm,
L 0.5 µm, twelve samples gave a sigma of 16.9 mV (10.3 mV for the NMOS pair), with at most 3.5 fF
on vctrl. At W 2 µm, L 1 µm the low pair gave 12.1 mV, and at W 4 µm, L 1 µm it gave 9.3 mV.
The worst input capacitance rose only from 11.5 to 13.8 fF (fast) between those two sizes. We
took W 4 µm for the lvt pair and W 2 µm for the NMOS pair. Both edges then hold ±30 mV at three
sigma with the tap's spread added, at the cost of input capacitance that the loop cannot see.

## In the PLL

pll.sp places the cell as

    Xwin vdd vss en vctrl ib_c2c vc_low vc_high vc_window

en is the PLL's enable, which also turns the bias block on, so the pairs' channel charge at en
lands before the band search. ib_c2c is the bias block's output that cml2cmos leaves open, since
cml2cmos takes its bias from the MMD's first stage. vc_low and vc_high are ports of pll and go to
pll_ctrl's inputs of the same names. The placement adds 20 fF of wire on ib_c2c, 10 fF on each
flag and 5 fF on vctrl for the route, so vctrl's wire is 15 fF. The loop bench carries the cell
and clocks each flag into a kit flip-flop, as the logic's synchroniser does.

The model bench places the same cell on the bias block's ib_c2c and reads both taps at the
operating point of its corner (vc_window_v in the parameter file): 0.5996 and 1.1004 V at
typical. The comparators' own offsets from the taps (a few mV, table above) are not in the model.
