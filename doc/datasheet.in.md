# rushquadspread datasheet

rushquadspread is a 2.5 GHz spread-spectrum fractional-N charge-pump PLL in SKY130 that clocks a
half-rate 5 Gb/s transmitter with four quadrature phases. A 100 MHz reference is multiplied by 25;
a 31.5 kHz triangle can spread the output down by 0.5% (ratio 24.875, 2.4875 GHz). The oscillator
is a superharmonic-coupled quadrature LC VCO with current recycling, tuned by three linearised
varactor groups and a 4-bit MIM bank. A MASH 1-1-1 dithers a divider of four 2/3 cells (one CML,
drawn; three TSPC), a tristate PFD drives a current-steering pump into a third-order passive
filter, and the control logic brings the loop up from reset: it waits for the oscillator, reads
the quadrature order, searches the band, measures the band's gain to set the pump code, closes the
loop and checks vctrl against a window once locked.

```
 ref ─► PFD ─up/dn─► CP ─icp─► LF ─vctrl─► QVCO (core I ⇄ core Q) ─► CML buffers ─► clk_i_p/n, clk_q_p/n
         ▲  win              ▲ preset    │  ▲ band[3:0]   │ I tap      Q tap (dummy) ─► seq_det ─► q_leads
         │                   │           ▼  │             ▼
         │                   │   vctrl window ─► vc_low, vc_high
         └──── fdiv ◄── MMD: CML 2/3 [drawn] ► CML-to-CMOS ► 3 × TSPC 2/3 ◄── ratio[3:0] ◄── MASH + spread
 logic (pll_ctrl on clk_ref and clk_div): sequencer, band search, gain count, MASH, lock detect, registers
 bias: beta multiplier with start-up, one 20 µA output a receiver (the divider's with a CTAT share), vmid and two gain presets for vctrl
```

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| typical | tt | 1.80 V | 27 °C | nominal |
| slow | ss | 1.71 V | 125 °C | high, high |
| fast | ff | 1.89 V | −40 °C | low, low |

The specification asks for 1.8 V ± 5% over −40 to 125 °C. Sign-off judges the three corners
above, and the divider on the bias block also at slow and −40 °C (mmd_ratio_cold_errors and
mmd_ratio_cold_periods); the other crossings (slow and cold, fast and hot at low supply) were run
once outside sign-off and are listed under Open items.

## Pins

The analog top level (circuits/pll.sp):

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.8 V ± 5% |
| ref | in | 100 MHz reference, CMOS |
| en | in | bias and oscillator on (pll_ctrl's bias_en) |
| cp_en, preset | in | pump on; pump output tied to the selected preset |
| preset_sel1, preset_sel0 | in | 0 vmid, 1 low gain preset, 2 high gain preset |
| band3 to band0 | in | bank code; frequency falls as band rises |
| r3 to r0 | in | MMD ratio − 16, from the MASH on fdiv |
| code1, code0 | in | pump current 75, 100, 125, 150 µA |
| clr | in | clears the PFD's window flag |
| swap_q | in | reverses Q's buffer when Q leads |
| clk_i_p, clk_i_n, clk_q_p, clk_q_n | out | quadrature CML clocks into the serializer's input |
| fdiv | out | divider output, clk_div of the logic |
| win | out | PFD window flag: up or dn outlived the other by 1.5 ns |
| q_leads | out | seq_det: core Q leads core I |
| vc_low, vc_high | out | vctrl below or above its lock window |
| vctrl | analog | control voltage, for test |

The logic (pll_ctrl, SystemVerilog on clk_ref and clk_div):

| Port | Width | Direction | Clock | Use |
|---|---|---|---|---|
| clk_ref | 1 | in | | 100 MHz reference |
| clk_div | 1 | in | | MMD output, 8.0 ns constraint |
| rst_n | 1 | in | async | released through a two-flop synchroniser in each clock |
| reg_wr, reg_addr, reg_wdata | 1, 4, 32 | in | clk_ref | register write on the rising edge |
| reg_rdata | 32 | out | | combinational read of reg_addr |
| win, q_leads, vc_low, vc_high | 1 each | in | async | win sampled on clk_ref's falling edge; the others through two-flop synchronisers |
| bias_en, cp_en, cp_preset, preset_sel, cp_code, band, swap | 1, 1, 1, 2, 2, 4, 1 | out | clk_ref | to the analog pins above |
| clr | 1 | out | clk_ref, both edges | high from each falling edge to the next rising edge |
| ratio | 4 | out | clk_div | MMD ratio − 16 |
| locked, cal_fail | 1, 1 | out | clk_ref | status |

## Registers

| Address | Name | Bits | Access | Reset | Use |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | rw | 1 | enable |
| | | 1 | rw | 0 | manual band: no search, no window check |
| | | 2 | rw | 0 | manual code: no gain measurement |
| | | 3 | w | 0 | restart: calibrate again, reads 0 |
| 0x1 | RATIO | 4:0 | rw | 25 | integer part of the MASH word |
| 0x2 | FRAC | 23:0 | rw | 0 | fraction, 2^-24 units |
| 0x3 | SPREAD | 0 | rw | 0 | down-spread on |
| 0x4 | BAND | 3:0 | rw | 8 | manual band |
| | | 11:8 | r | | band driven now |
| 0x5 | ICP | 1:0 | rw | 1 | manual pump code |
| | | 9:8 | r | | cp_code driven now |
| 0x6 | STATUS | 3:0 | r | 0 | sequencer state |
| | | 4 | r | 0 | locked |
| | | 5 | r | 0 | cal_fail |
| | | 6 | r | 0 | swap |
| | | 7 | r | 0 | lock detector's own lock |
| | | 10:8 | r | 0 | fail cause: 1 aim above band 0, 2 aim below band 15, 3 lock time-out, 4 lock window, 5 no lock held after three searches |
| | | 11 | r | 0 | MASH crossing busy |
| | | 13:12 | r | 0 | window steps since the search |
| | | 23:16 | r | 0 | loss-of-lock count, saturating |
| | | 27:24 | r | 8 | chosen band |
| | | 29:28 | r | 1 | chosen pump code |
| 0x7 | COUNTS | 9:0 | r | 0 | chosen band's count at vmid |
| 0x8 | KVCO | 9:0 | r | 0 | count at the low gain preset |
| | | 25:16 | r | 0 | count at the high gain preset |

The sequencer's states and the logic's choices are in the logic note (doc/logic.md).

## Results

Every figure below comes from @RUN@, on a clean clone: `signoff run` whole on each configuration,
at the three corners, each bench measuring what it needs at its own corner. The tables are
generated (tools/datasheet.py) from that run's values.csv and table.md under build/signoff. A row
gives the worst value at each corner it is judged at, and the margin is the least distance inside
the limit over those corners (negative outside it).

Source names the netlist: "schematic" is the transistor netlists of circuits/ with junction areas
and estimated wire loads; "extracted CML 2/3 cell" means that the bench simulates the drawn cell's
capacitance-only extraction in place of its schematic; "model" is the C++ event-driven model run
on parameters that the model bench measures from the block decks at that corner; "extracted
layout" is the drawn cell alone.

Jitter and phase noise are estimates. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the model combines the QVCO's impulse sensitivity from a kicked
transient with .noise of the QVCO and pump at their bias points, and the reference, filter and
divider terms of the plan.

### Specification rows

rushquadspread: {{verdict:rushquadspread}}

{{rows:rushquadspread:spec}}

Rows not met or not run in sign-off, with the pending list's reason:

{{open:rushquadspread:spec}}

### Project rows in sign-off: design review cases, model checks and the pump fault's row

{{rows:rushquadspread:project}}

Not met:

{{open:rushquadspread:project}}

### The drawn CML 2/3 cell

cml_div23: {{verdict:cml_div23}}

{{rows:cml_div23:spec}}

The cell is 3946 µm² (108 × 36 µm), with zero errors in the kit's KLayout deck and Magic's full
rules and an LVS match in the same run. The MMD note (doc/mmd.md) has its layout and its
figures on both netlists.

### Planted faults

Each fault is a patch applied by `signoff run` to a copy of the project; its row must fail. The
pump fault aims at bandwidth_slow, a row with the bandwidth row's limits at the slow corner
alone, so that its rerun of the model bench takes one corner; the bandwidth row itself is judged
at every corner.

{{faults:rushquadspread}}

{{faults:cml_div23}}

### Rows run outside sign-off

These benches run by make (benches/sweeps.toml) for their CPU, and are not part of the run above.

| Row | Limit | typical / slow / fast | Run | Source |
|---|---|---|---|---|
| quadrature_error | ≤ 3° at 3σ | mean −1.5°, 3σ 38.7° (not met) | qvco_mismatch, typical, 20 samples, tree of f480d35 | schematic, schematic CML 2/3 cell |
| margin_with_drift (design review) | ≥ 0 MHz | −37.5 / −61.9 / −46.2 MHz (not met) | qvco_drift, tree of f480d35 | schematic |
| cp_offset at 0.4 / 0.85 / 1.3 V (design review) | ±0.3 fC | +0.92 / −0.04 / +0.05; +1.14 / +0.26 / +0.43; +1.12 / +0.03 / −1.35 fC (not met at 0.4 and 1.3 V) | cp_offset, tree of f480d35 | schematic |
| coupling (plan) | about 1° per fF | 4.8 / 17.1 / 2.5° per fF | qvco_coupling, tree of f480d35 | schematic |
| qvco_start_time (design review) | ≤ 1.5 µs | 0.22 / 0.98 / 0.12 µs | qvco_start, tree of f480d35 | schematic |

The crossings (slow at −40 °C, fast at 125 °C and 1.71 V, high and low passives) were run once
outside CI on the tree of 7bbbcb4 with the schematic CML 2/3 cell; what they found is in the
pending list's crossings row and the note "Slow and cold: the QVCO leaves quadrature and the pump
loses its dn current". The divider at slow and −40 °C is a row of sign-off on the extracted cell
(note "The divider stops at slow and -40 °C on the bias block's current").

## Plots

Tuning curves (qvco bench, typical), the settling run (settle bench, typical), the model's cold
start with band search and lock, the model's phase noise by source (slow), and the drawn cell.
Each is drawn by its make target from a signoff run's files (README, Use); the run that drew each
is named in the README.

![tuning](plots/tuning.png)
![settling](plots/settle.png)
![cold start](plots/coldstart.png)
![phase noise](plots/phase_noise.png)
![CML 2/3 layout](plots/layout.png)
