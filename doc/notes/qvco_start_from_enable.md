# Start-up from enable, near in phase and near each order

The qvco_start bench now starts the oscillator from the bias block's enable, as the PLL does, at the middle band (8) and vmid that the sequencer holds while it waits (logic, state START). Enable comes from a logic buffer fed through 50 Ω with 200 ps edges; the bias block feeds the QVCO, the buffers, taps, dividers and seq_det, and its pump and converter outputs see a receiver's 0.8 V through 40 kΩ. Vctrl is a source at vmid: the pump's preset is taken as already settled. Each tank gets a 20 fC current kick 20 ns after enable in place of noise. Three starts run one after another in one ngspice process, each from reset:

| Start | Kicks | Meant to show |
|---|---|---|
| inphase | I and Q together, Q 1 ps (0.9°) later | the symmetric start; the 1 ps is a deliberate offset, so the cores leave in phase by the circuit's dynamics and not by a numerical accident |
| qlag | Q a quarter period (100 ps) after I | the order I, Q |
| qlead | Q a quarter period before I | the order Q, I |

Each run goes on in 60 ns segments and reads Q's mean lag after I over 16 cycles at the end of each (benches/qvco_track.sh). It stops once two successive Aitken estimates of the final lag agree within 0.1° and the lag is within 0.5° of them. The start time is the first I edge after enable from which the lag stays within 1° of that estimate (benches/qvco_start.awk); the order is the side of the estimate (90° or 270°), and seq_det's q_leads, averaged over the last 8 ns, must agree with it. The bench prints each start's figures and start_us, the worst of the three, and fails a start that is not steady by 1.8 µs.

## Results

Schematic, band 8 at vmid, qvco_start at each corner. Times are from enable; "run" is where the run stopped.

| Figure | typical | slow | fast |
|---|---|---|---|
| inphase: start to within 1° | 222.4 ns | 981.5 ns | 123.3 ns |
| inphase: order reached, seq_det's q_leads | I, Q; 0 | I, Q; 0 | I, Q; 0 |
| qlag: start, order, q_leads | 86.9 ns; I, Q; 0 | 30.8 ns; I, Q; 0 | 63.5 ns; I, Q; 0 |
| qlead: start, order, q_leads | 86.6 ns; Q, I; 1 | 31.7 ns; Q, I; 1 | 63.3 ns; Q, I; 1 |
| final lag, inphase / qlag / qlead | 90.00° / 90.00° / 270.00° | 89.91° / 90.01° / 269.99° | 90.00° / 90.00° / 269.99° |
| run, inphase / qlag / qlead | 360 / 240 / 240 ns | 1140 / 420 / 420 ns | 240 / 180 / 180 ns |
| tail current at the kick, of its running value | 31% | 23% | 43% |
| start_us (worst) | 0.22 | 0.98 | 0.12 |
| q_leads_agreement | 1 | 1 | 1 |

seq_det's output sits at a rail in every start (855 mV from mid-supply at slow, 945 mV at fast). At slow the bench run reached the 30 minute time-out of our scratch configuration in the qlead start, at 300 ns; we ran that start's part of the same deck alone (420 ns, 447 CPU s) and read it with the bench's own reading. A start that begins in quadrature holds it: qlag and qlead are within 1° from their first cycles at slow, where the coupling is weakest, and take longer at typical and fast, where the stronger coupling first pulls the kick's lag onto its own final lag.

At every corner both orders come out of the start that favours them, and seq_det reads each one right.

## In phase

Near in phase the lag leaves 0° exponentially and then settles on quadrature. In an earlier typical run of the in-phase start (20 ns segments, otherwise this bench; per-cycle lag from the crossings) the lag held 0.9° to 1.1° while the swing grew (23 to 46 ns), then grew with a time constant near 14 ns (2° at 56 ns, 13° at 85 ns, 45° at 114 ns) and settled on 90° with about 29 ns. At slow the escape takes about 36 ns a factor of e (0.9°, 1.3°, 4.3°, 13°, 30° at 40 ns steps, an earlier run with 40 ns segments) and the settling about 190 ns. This is the thesis's picture (chapter III A): of the two modes that the coupling allows, the one with the larger amplitude grows, and both quadrature orders have it; the in-phase state is a balance that any offset leaves. The escape depends on the offset only through its logarithm: each factor of ten closer to in phase adds 2.3 escape time constants, about 32 ns at typical and 83 ns at slow. A start from noise with an offset a thousand times smaller than 0.9° would take about 100 ns longer at typical and 250 ns longer at slow (estimated from these constants, not run).

## CPU and what each saving costs

The 450 ns start of the earlier bench took 1173 CPU s at typical, with one start and the load cells on res_xhigh_po. We kept the 7 ps maximum step: a 14 ps step moved a mismatch sample's lag by 1.8° and left it unsettled (qvco_mismatch_settling note), since the coupling works through the tails' 2f. The savings are in run length:

- The three starts run in one process; each stops on its measured lag, not a fixed time.
- The start time is read against the Aitken estimate of the final lag, so a run stops once it is within 0.5° of it, rather than once settled to 0.1°. At typical a 0.1° error in the final moves the start time by 3 ns (84.9 ns read as 82.1 or 88.1 ns for the qlag start), and at slow, where the lag settles about six times slower, by an estimated 20 ns (not run).

| Run | typical | slow | fast |
|---|---|---|---|
| qvco_start, three starts, cpu_s | 785 | about 2000 (1800 to the time-out in qlead, then 447 for qlead alone) | 656 |

Slow is over the plan's 15 minutes a bench run: its in-phase start alone needs 1.14 µs of run at about 0.85 CPU s a ns.

## Not covered

- The pump's preset: vctrl is at vmid from the start; the filter's own charging from the preset is the model's and the loop bench's.
- The corners' crossings (design review DR22): run at typical, slow and fast only.
- A start from noise: a kick stands in for it (above for the in-phase start's offset).
