# Control logic

pll_ctrl brings the PLL up from reset and keeps it locked. After reset it turns the bias on, waits
for the oscillator, reads the quadrature order, picks the oscillator band by counting the divided
clock against the reference, measures the band's gain and sets the pump code from it, then closes
the loop and waits for lock. Once locked it checks that vctrl sits inside its window and moves one
band if it does not, then raises locked once the phase has held inside the PFD's window for 224
cycles. A loss of lock sends it back to preset and a new search. The MASH (pll_mash, in its own
note) runs inside pll_ctrl on clk_div.

The logic runs on two clocks. clk_ref is the 100 MHz reference and clocks everything except the
MASH, the clk_div side of the configuration crossing and the divider counter. clk_div is the MMD
output and does not run until the oscillator starts, so its side of the logic stays in reset
until then.

| Module | Clock | Function |
|---|---|---|
| pll_ctrl | both | top level, reset synchronisers |
| pll_seq | clk_ref | sequencer, synchronisers of q_leads, vc_low and vc_high |
| pll_band_search | clk_ref | band search and gain measurement, both by 160-cycle counts |
| pll_count | clk_div, clk_ref | Gray-coded clk_div counter and its synchroniser |
| pll_lock_detect | clk_ref, both edges | win sampling, clr pulse, lock, qualify and unlock counts |
| pll_regs | clk_ref | register block |
| pll_cfg_cross | clk_ref, clk_div | double-buffered MASH word and run flag |
| pll_mash | clk_div | MASH 1-1-1 and spread ramp |

Widths, register addresses and every timing constant are in pll_ctrl_pkg. The start wait is also
a parameter of pll_ctrl and pll_seq, START_WAIT, 300 cycles by default.

## Ports

| Port | Width | Direction | Clock | Use |
|---|---|---|---|---|
| clk_ref | 1 | in | | 100 MHz reference |
| clk_div | 1 | in | | MMD output, 8.0 ns constraint |
| rst_n | 1 | in | async | asserted asynchronously, released through a two-flop synchroniser in each clock |
| reg_wr, reg_addr, reg_wdata | 1, 4, 32 | in | clk_ref | register write, taken on the rising edge |
| reg_rdata | 32 | out | | combinational read of reg_addr |
| win | 1 | in | async | PFD window flag, sampled on clk_ref's falling edge |
| q_leads | 1 | in | async | seq_det, two-flop synchroniser |
| vc_low, vc_high | 1, 1 | in | async | vctrl below or above its lock window, two-flop synchronisers |
| bias_en, cp_en, cp_preset | 1, 1, 1 | out | clk_ref | flops |
| preset_sel | 2 | out | clk_ref | 0 vmid, 1 low gain preset, 2 high gain preset |
| cp_code | 2 | out | clk_ref | 75, 100, 125, 150 µA |
| band | 4 | out | clk_ref | bank code, frequency falls as band rises |
| swap | 1 | out | clk_ref | reverses Q's buffer when Q leads |
| clr | 1 | out | clk_ref, both edges | high from each falling edge to the next rising edge |
| ratio | 4 | out | clk_div | MMD ratio − 16 |
| locked, cal_fail | 1, 1 | out | clk_ref | flops |

Every output to the analog is a flop, except clr, which is the XOR of two flops that never change
on the same edge, so none of them glitches.

## Sequencer

The sequencer leaves reset in OFF and starts at once, since the enable bit resets to 1. Lock time
is counted from the release of reset.

| Code | State | bias_en | cp_preset | cp_en | MASH | Leaves when | Bound |
|---|---|---|---|---|---|---|---|
| 0 | OFF | 0 | 0 | 0 | held | enable is set | software |
| 1 | START | 1 | 1 (vmid) | 0 | held | START_WAIT cycles | 300 |
| 2 | PRESET | 1 | 1 (vmid) | 0 | held | 10 cycles and the crossing idle, or 64 cycles; cal_fail on a fourth search | 64 |
| 3 | ORDER | 1 | 1 (vmid) | 0 | held | 20 cycles; swap takes q_leads | 20 |
| 4 | SEARCH | 1 | 1 (search) | 0 | held | the search is done | about 1400 |
| 5 | ACQUIRE | 1 | 0 | 1 | running | lock detected, or cal_fail after 2000 cycles | 2000 |
| 6 | CHECK | 1 | 0 | 1 | running | 16 cycles, then QUALIFY, a band step back to ACQUIRE, or cal_fail; loss of lock, to PRESET | 16 |
| 9 | QUALIFY | 1 | 0 | 1 | running | 224 consecutive low samples, to LOCKED; loss of lock, or 224 cycles without the run, to PRESET | 224 |
| 7 | LOCKED | 1 | 0 | 1 | running | loss of lock, to PRESET | |
| 8 | FAIL | 1 | 1 (vmid) | 0 | held | restart or enable low | software |

The middle band (8) is driven from START and in PRESET. Enable low sends any state to OFF, and a
restart (control bit 3) sends any state but OFF to PRESET. "Held" means the MASH sits in its reset
state, so the MMD divides by exactly 25.

The sequencer counts its searches and allows three before a lock has held for 1000 cycles
(10 µs). A fourth ends in cal_fail (cause 5). A loop that cannot pull in can still pass the lock
detector while its phase slips slowly, and without this count it would search and lose lock for
ever with cal_fail low (note "Acquire retries without bound when the loop can't pull in"). A lock
that holds 1000 cycles clears the count, so a later loss of lock searches again as often as it
happens.

START holds the preset from the first cycle, so the oscillator's wait also brings vctrl to vmid,
and the sequence goes straight to ORDER. After a loss of lock the order is already known, and
PRESET goes straight to SEARCH: the cores cannot change their order while they run, and a swap
toggled under a running transmitter would be a glitch.

The wait of 300 cycles (3 µs) is three times the slowest start that qvco_start measures from
enable, with the bias block, near in phase and near each order: 0.22, 0.98 and 0.12 µs to
quadrature within 1° at typical, slow and fast, the worst from near in phase at slow (qvco_start
runs on the schematic, note "Start-up from enable, near in phase and near each order").

### Calibration time

Each count window is 10 cycles of settling after the band or preset moves, 160 cycles of counting
and one to register the count. The band reaches the bank one cycle after the search moves it,
and the count reaches the search three cycles after clk_div, so the oscillator has about 60 ns to
settle before a window opens.

| Step | Cycles | µs |
|---|---|---|
| START | 300 | 3.0 |
| ORDER | 20 | 0.2 |
| binary search, 4 windows | 684 | 6.84 |
| neighbours not already counted, 0 to 2 windows, and their cache look-ups | 6 to 348 | 0.06 to 3.48 |
| gain, 2 windows, and back to vmid | 353 | 3.53 |
| ACQUIRE, CHECK and QUALIFY, 224 samples after the phase settles into the window | 224 + settling | 2.24 + settling |
| total without the loop's settling | about 1590 to 1930 | 15.9 to 19.3 |

The sequence bench (test-logic-units, tb_logic_seq, behavioural oscillator with 1.5 µs of loop
settling) locks 19.16 µs after reset with one new neighbour counted, 1.43 µs later than with the
64-sample qualification alone. With two new neighbours and the 2.5 µs of settling that the plan's
lock-time budget gives, the worst case comes to 21.9 µs, over the specification's 20 µs. The
plan's budget assumed 1 µs for the start and 0.64 µs to qualify. In the model the phase enters
the window within a few cycles of the loop closing, so most of the settling overlaps the 224
samples; the model bench's lock times are in the note "Lock declared on a loop that is 7 MHz
off". The start wait is the one large term left, and it should be set from the slowest start
that qvco_start measures at any corner.

## Band search

The search counts clk_div edges over W = 160 reference cycles with the loop open, the pump at
vmid and the MASH held at 25. The aim is the spread's centre, 2.49375 GHz, which is 159.6 counts,
so a count c is compared as 5c against 798. One count is 15.6 MHz.

The binary search tries band | bit from the top bit down and keeps a trial whose count is above
the aim (160 or more), because frequency falls as band rises. It ends on b, the highest band
above the aim. The search then takes b − 1, b and b + 1 (those inside the bank) in rising order and keeps the count
nearest the aim, a later band winning a tie. Two different counts are never equally far from 798,
so a tie is two equal counts, and the later band is the lower frequency. The distance is kept as
a rank rather than computed: a count c at or above 160 is 5(c − 160) + 2 from 798 and one below
is 5(159 − c) + 3, so the counts order as 160, 159, 161, 158 and so on. The four trial counts
are kept, and only the neighbours not already counted get a window, at most two.

The search fails with cal_fail when the aim lies beyond the bank: b is the last band (every trial
above the aim, cause 2), or b is band 0 and band 0's own count is below the aim (cause 1). A
stopped clk_div counts zero everywhere and fails the second way, so the search never waits on
the oscillator.

## Gain measurement and pump code

After the search the chosen band is counted at preset_sel 1 and 2, W = 160 each, and the pump
code comes from the count difference d. Nominal Icp × Kvco is 100 µA at 5.6 counts (97 MHz/V over
the presets' 0.9 V). Each count reads floor(x) or floor(x) + 1 of its true value x, with the
divider's phase when its window opens, and the two windows open at unrelated phases, so d reads
floor(x_high) − floor(x_low) − 1, + 0 or + 1. Over every offset of the band's frequency, d can be
any whole number less than 2 counts from the true difference.

Every reading that 5.6 counts can give (4 to 7) keeps 100 µA. Past that range the code steps one
for the first count and to the end code beyond. A reading of 3 takes 125 µA and not 150, since it
comes from a difference under 5 counts, where 150 µA would put Icp × Kvco up to 1.34 times
nominal. The package holds the rule as three thresholds on d, and no product is formed in the
logic. A difference of zero or less, from an oscillator that does not tune or from reversed
presets, takes 150 µA. A manual code skips the measurement.

| d (counts) | true difference that can read it | code | Icp |
|---|---|---|---|
| 2 or less | under 4 | 3 | 150 µA |
| 3 | 1 to 5 | 2 | 125 µA |
| 4 to 7 | 2 to 9 | 1 | 100 µA |
| 8 or more | over 6 | 0 | 75 µA |

The bands that hold the lock window read 5.24 to 5.84 counts at the three corners (model bench,
CI's run of e5bc6fb), so every reading there is 4 to 7 and the loop runs at 100 µA whatever the divider's
phase. A step needs a true difference under 5 counts or over 6, 11% below or 7% above nominal, and
even then only some phases read it. The code does not follow the pump's own spread over the
corners. The plan's ±10% on Icp × Kvco needs a finer reading than W = 160 gives (note "Gain count
resolution"). The model judges bandwidth and peaking with the code of every reading at every lock
point that the logic keeps.

## Lock detect and clear

win is a sticky flag in the PFD, set when up or dn outlives the other by 1.5 ns. pll_lock_detect
samples it on clk_ref's falling edge, and the same edge raises clr until the next rising edge
(a falling-edge toggle and a rising-edge copy, XORed). The PFD clears on clr's rising edge only,
with its own 0.45 ns pulse, after the sample is taken. The sample is counted on the next rising
edge, half a cycle later, which also gives a late set time to settle. Errors up to 5 ns set win
well before the falling edge. The falling-edge flops leave reset on a falling edge of their own,
half a cycle after the rest of the clk_ref logic.

With the detector enabled, 64 consecutive low samples raise lock, and 4 consecutive high samples
drop it. The detector is enabled in ACQUIRE, CHECK, QUALIFY and LOCKED, and is cleared on the
edge that enters ACQUIRE and on every band step (note "Window step read a stale lock").

The same run counter raises qualified at 224 consecutive low samples, and any high sample drops
it. A run of n low samples holds the phase inside the window's 3 ns for n − 1 cycles, so a loop
that slips passes it only below 3 ns / ((n − 1) × 10 ns) × 2.5 GHz: 11.9 MHz at 64 samples and
3.4 MHz at 224, half the 7 MHz of a loop whose pump can't pull it in. Counting clk_div against
the reference sees the same error far later: it gains one count in 357 cycles at 7 MHz, and a
count read at the aligned reference edge needs two to tell it from ±1, 7.1 µs. The window is the
finer ruler, 3 ns of phase against 10 ns.

QUALIFY leaves to LOCKED on qualified. It leaves to PRESET as a loss of lock when the detector
drops, or when 224 cycles pass without a whole run, which a run broken by single high samples
does while the detector still holds. The qualified run is counted from the detector's clear, so
the 64 samples and CHECK's 16 cycles count towards it.

## Lock window check

Once the detector reports lock, CHECK waits 16 cycles and reads the synchronised vc_low and
vc_high. vc_high means vctrl sits above its window, so the band is too slow, and the band steps
down by one (higher frequency). vc_low steps it up. Each step goes back to ACQUIRE with a fresh
2000-cycle time-out. With both flags low the sequencer goes on to QUALIFY. A third step, a step
past either end of the bank, or both flags high at once ends in cal_fail (cause 4). The flags are
read only here, once after each lock. A drift that takes vctrl out of the window later shows as a
loss of lock and a new search. A manual band skips the check.

## Crossings

| Signal | From | To | How |
|---|---|---|---|
| rst_n | async | each clock | async assertion, two-flop release |
| clk_div count | clk_div | clk_ref | registered Gray word, two flops, Gray to binary, one flop |
| MASH word and run flag | clk_ref | clk_div | double buffer, toggle request and acknowledge, each through two flops |
| q_leads, vc_low, vc_high | analog | clk_ref | two flops |
| win | analog | clk_ref falling edge | one flop, counted half a cycle later |

The MASH word (spread, ratio, frac) and a run flag cross together. The clk_ref side copies the
wanted word into its buffer only while no request is open, and toggles the request a cycle after
the copy. The clk_div side sees the toggle through two flops, copies the buffer into its own
register, and then either holds the MASH in reset (run low) or releases it and pulses cfg_load
on the next edge (run high). The acknowledge returns through two flops. Run is high only with the
loop closed, so the MASH divides by exactly 25 through every search and gain measurement, even
after a loss of lock with spread on. A write during calibration waits for the loop to close, and
the MASH then applies it at the top of its ramp as usual.

## Registers

The register port writes on clk_ref's rising edge, and reads are combinational. Unmapped
addresses read 0 and ignore writes. The addresses, control bits and status fields are parameters
of pll_ctrl_pkg, and the model's register header is generated from them (`make registers`, by
tools/registers_hpp.py); test-logic-registers fails when the two differ.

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
| 0x6 | STATUS | 3:0 | r | 0 | sequencer state (table above) |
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

A write of RATIO, FRAC or SPREAD reaches the MASH through the crossing, which carries the
whole word at once. The crossing sends the word only when it differs from the last one sent.

## Choices where the plan is silent

- cal_fail stops in FAIL with the pump preset at vmid and the bias on, until a restart or enable
  low. It never retries by itself.
- A loss of lock is counted in CHECK, QUALIFY and LOCKED.
- locked is raised after 224 consecutive samples inside the window, not the detector's 64.
- Three searches are allowed until a lock holds for 10 µs, then cal_fail.
- The band search counts the neighbours of b, not of the nearest trial.
- The gain is measured at the chosen band only, and the pump code is set before the loop closes.
- The manual band and code registers act at once while their control bits are set.

## Tests

| Target | What runs | Result |
|---|---|---|
| test-logic-reset | Icarus reset test of pll_ctrl: inputs unknown through reset, clk_div stopped, then 25 µs of the sequence with every register read, spread writes and a second reset; every output bit checked every 0.5 ns; undriven probes must read unknown | 8 passed, reset_unknowns = 0 |
| test-logic-units | tb_lock_detect: a PFD window model with 0.5, 2 and 5 ns of each sign, 64 samples to lock and 224 to qualify, a high sample that drops qualified and keeps lock, runs of 223, phases slipping 28, 14 and 12 ps a cycle, sustained 3 ns errors of each sign, broken runs, win stuck high, enable low, clr timing | 13 passed |
| | tb_band_search: a counter model that reads its table exactly; nearest in both orders, 160 against 159, ties both ways, aim beyond each end and just inside it, stopped clk_div, each pump code and the differences 3 and 7, presets reversed, manual band and code, cancel | 21 passed |
| | tb_count: clk_div at 8.0, 8.6, 10.013 and 37 ns against the exact edge count, 160-cycle windows across the wrap, one bit per Gray step, stopped clk_div | 7 passed |
| | tb_regs: reset values, write and read back, read-only and unmapped writes, restart pulse, every status field with two patterns | 5 passed |
| | tb_logic_seq: pll_ctrl with a behavioural oscillator and loop; nominal lock, both orders, window steps of each sign and their limit, both flags, false locks lost in the window check, in QUALIFY and after LOCKED, a run broken by single high samples held to QUALIFY's bound, held locks that clear the search count, time-out, bank too slow and too fast, no oscillator, loss of lock, spread through the crossing, search with spread on, manual band and code, disable, disable during the gain measurement | 23 passed |
| test-logic-synth | Yosys 0.69 read_slang and synth -top pll_ctrl; no latch cell; a deliberate latch must fail the same check | 2764 generic cells, 647 flops, no latch |
| test-logic-registers | the model's register header against a fresh one from the package, known addresses and fields, five garbled packages (overlapping bits, a shared address, no addresses, an expression that is not plain, a field past bit 31) and a missing one, each refused | matches, 6 refused |
| lint-rtl | Verilator 5.046 --lint-only -Wall on pll_ctrl and everything under it | no warnings |

Every figure in this note comes from those targets on the RTL, run with Icarus Verilog 13.0.

## Timing

The routed logic is timed at both corners by the flow bench (note "Flow bench of the control
logic"), which meets setup and hold. Before any flow, `make logic-timing` maps it onto
sky130_fd_sc_hd at ss_100C_1v60 with Yosys and ABC, with no buffering or sizing, and times it in
OpenSTA with clk_ref at 10 ns and clk_div at 8.0 ns. Its figures move by about 1 ns from one
mapping to the next, and every path near the limit carries an unbuffered net of high fanout,
which costs 2 to 8 ns.

| Group | Worst slack | Where |
|---|---|---|
| clk_ref setup | −1.2 to +0.8 ns | band search, the update of the nearest count (fanout 26) |
| clk_div setup | −3.4 to −1.7 ns | the MASH reset from the crossing's hold flop (fanout 217), and MASH paths with fanout 32 |
| clk_ref and clk_div hold | +0.65 ns | |
| reset recovery | −12 ns | rst_ref_n drives about 360 flops from one flop |

With QUALIFY in the sequencer the same target gives +0.25 ns on clk_ref setup, −1.68 ns on
clk_div setup, +0.65 ns of hold and −12.1 ns of recovery, inside the ranges above.

The first cut formed the four pump-code products and the distance 5c − 798 in one cycle, which
took 19.2 ns (note "Band search missed 10 ns at the slow corner"). The flow has to buffer the
reset, the hold net and the fanout-26 enables, and its slack at the slow and fast corners is the
figure that counts.
