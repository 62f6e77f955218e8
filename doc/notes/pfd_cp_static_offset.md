# Aligned-edge charge moved with vctrl

With ref and fdiv aligned, the PFD and pump put a net charge into the filter that grew with the
distance of vctrl from 0.85 V. We held the pump's output by a source at 0.4, 0.85 and 1.3 V and
averaged its current over ten cycles after six (trtol 1, 20 ps steps). At typical the charge was
+11.6, -0.4 and -4.2 fC a cycle, a static offset of +116 ps at 0.4 V against the settle row's
+-20 ps.

Two faults added up.

- The two pairs did not overlap alike. The pump gated the out switches of up and the dump switch
  of dn through or2, the others through and2, and or2's falling edge is about 100 ps slower than
  and2's rising edge. Waveforms at typical gave each up overlap about 50 ps and each dn overlap
  about 210 ps. In an overlap the current splits between out and dump, so dn lost far more than
  up, and a longer dn pulse made up for it only where the split was even (near 0.85 V).
- dump did not follow out. The single PMOS pair (L=0.5, gm/gds 26) read +16, -12 and -37 mV at
  0.4, 0.85 and 1.3 V at slow, from the drain voltage difference across its pair and mirror, and
  its tail runs out of headroom at 1.3 V. An offset moves ps (about 150 fF) or ns between idle and
  active, which costs C times the offset each cycle, and it tips the split in the overlaps, where
  a steering switch in triode has only 10 to 50 mV across it.

With dump tied to out by an ideal source and the pairs' timing made alike, the charge read +0.34,
+0.12 and -0.07 fC at typical, so these two are the cause.

Fix: up and dn now use the same PFD drivers (nor2_2 on the same taps), and the pump turns each
NMOS gate through one more inverter, so both pairs switch on the same cell edges. The dump buffer
has its PMOS pair at L=1 (gm/gds 70), a mirror at a lower Vgs, and an NMOS pair in parallel that
holds dump near out where the PMOS tail starves. The reset delay is a buf_1 instead of
clkdlybuf4s25_1, which shortens the overlap and its mismatch charge.
The port dn now steers the dn dump switch and dnb the out switch (as up and upb), so dn's high
time is about two inverter delays shorter than the out switch's on time. The pfdcp bench adds its
5% dn mismatch while dn is high, so that case now injects over a slightly shorter time.

| Corner | vctrl 0.4 V | 0.85 V | 1.3 V | slope at +-20 ps | pfd_reset_ps |
|---|---|---|---|---|---|
| typical, before | +11.6 | -0.36 | -4.18 | 0.096 fC/ps | 596 |
| typical, after | +0.70 | -0.19 | -1.36 | 0.118 fC/ps | 480 |
| slow, before | +9.59 | -0.37 | -5.45 | 0.077 fC/ps | 810 |
| slow, after | +0.19 | -0.50 | -1.87 | 0.100 fC/ps | 651 |
| fast, before | +15.6 | +0.39 | -2.93 | 0.119 fC/ps | 460 |
| fast, after | +1.40 | +0.15 | -0.94 | 0.157 fC/ps | 371 |

Charge in fC a cycle into out, held by a source (positive is up). The runs are the scratch decks
spo_q (before) and spo_u (after) under build/scratch/spo/, by `signoff sim` on a scratch
configuration. The slope is the charge difference between fdiv 20 ps late and 20 ps early over
40 ps. It should equal Icp (98, 78 and 123 uA); after the fix it reads 20 to 28% higher, with no
flat part, so there is no dead zone, but the small-error gain is that much above Icp.

What is left: dump still sits 8 to 10 mV below out at 1.3 V, worth -1.4 fC at typical and
-1.9 fC at slow (about -24 ps), where the pump's DC mismatch (-1% at slow) adds to it. A buffer
with matched drain voltages (cascodes) would remove most of it.

The pfdcp bench on the same scratch configuration (pfdcp_spo_t, _s, _f), before (the earlier
runs of the committed blocks) and after:

| Corner | ref_spur_dbc | pfd_reset_ps | pfdcp_drift_uv | win_* (0p5, 2, 5, 3_cycles, aligned_high) |
|---|---|---|---|---|
| typical | -83.49 / -85.65 | 595 / 479 | -5.0 / -7.1 | 0, 1, 1, 4, 0 both |
| slow | -82.22 / -85.61 | 807 / 649 | -30.0 / -35.9 | 0, 1, 1, 4, 0 both |
| fast | -83.12 / -86.13 | 459 / 371 | +12.0 / -4.8 | 0, 1, 1, 4, 0 both |

The pump bench (cp_tb, scratch benches cptb_t, _s, _f), before / after:

| Corner | cp_power_uw | mismatch worst % | compliance V | preset out ns | enable ns |
|---|---|---|---|---|---|
| typical | 479 / 513 | -0.67 / -0.67 | 0.19-1.48 both | 491 both | 1.47 / 1.32 |
| slow | 388 / 420 | -1.29 / -1.29 | 0.21-1.40 both | 1489 both | 2.31 / 4.59 |
| fast | 594 / 630 | +0.93 / +0.93 | 0.17-1.57 both | 11 both | 1.11 / 0.83 |

The NMOS pair adds its 20 uA tail. The enable time at slow doubled; we have not found why.

The pfdcp bench's pfdcp_drift_uv is not this charge: it reads one cycle at 70 to 80 ns, while the
filter is still settling from its start. A 400 ns run of its first chain at slow (scratch deck
spo_spur) read -5.1 fC in the first cycle, -2.7 at the ninth and -0.34 over cycles 30 to 39
before the fix, and -8.8, -3.3 and -0.45 fC after it, against -0.37 and -0.50 fC with the output
held. A figure read after 30 cycles would follow the static offset.
