Design review
=============

The plan was reviewed before design work by readers who got only the specification and the
plan. They worked concrete cases by hand (loop equations, a MASH model and phase-domain loop
models); nothing was simulated at that stage. A second reading of the plan added DR10 to DR13. The
review of the first loop added DR14 to DR23; DR15 and DR17 are in the table, and the others wait
for the parts that they concern.
Each fault below is kept with the test or run that covers it, and the column "state" says
plainly whether that test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 22 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR1
     - The first loop filter (C1/C2 = 15.8, R3 = 10 kOhm, C3 = 1.5 pF) gave 54 degrees of phase
       margin and 1.9 dB of peaking, 2.5 dB with the varactors' 1.5 pF on vctrl.
     - blocks a row at every corner
     - R1 = 12 kOhm, C1 = 120 pF, C2 = 2.0 pF, R3 = 2 kOhm, C3 = 0.5 pF plus the varactor
       load: 69 degrees, 0.96 dB, 1.05 MHz.
     - The loop_filter cell carries these values; ``lf_ac`` gives its impedance from 0.1 to
       20 MHz. The model bench (bandwidth, peaking at every corner) is not built yet.
     - filter built; model pending
   * - DR2
     - A search aimed at 2.5 GHz could leave f(vmid) 38 MHz high; the down-spread then runs
       50.6 MHz below f(vmid), past half of a 90 MHz band.
     - blocks lock with spread on
     - Aim the search at the spread's centre, test the band's neighbours, break ties low,
       step at most 35 MHz, print each band's one-sided margins.
     - ``qvco`` prints band_margin_mhz at every corner. The model case with the worst band pick
       and three triangles waits for the model.
     - margin printed; model case pending
   * - DR3
     - A 100 ps step is corrected by only 19 ps in ten cycles; a small preset offset or the
       MASH's own phase swamps it, and models with zero, twice or half the pump all pass.
     - rows lock and model_agreement prove nothing
     - 500 ps step, open-loop offset run, MASH phase and offset removed, lock and agreement
       judged on the correction.
     - ``loop`` prints the offset and the ten corrections. ``rqs_meas compare`` has tests with
       0, 0.5, 2 and -1 times the correction, each over 20%. model_error_pct waits for the model.
     - bench and tests built; model pending
   * - DR4
     - seq_det loaded the tanks unequally and the dummy tap drove nothing: 1.5 degrees of
       quadrature error before mismatch.
     - misses the quadrature row
     - seq_det behind the two taps, the dummy tap drives a copy of cml_div23's clock input,
       both qvco benches carry taps, dummy and seq_det.
     - ``qvco`` carries the loads and prints quad_error_deg with no mismatch. qvco_mismatch and
       the fault that unloads the dummy are not built yet.
     - loads built; mismatch bench pending
   * - DR5
     - win lasted only as long as a pulse and was sampled 10 ns later; a 1.9 ns error was
       declared locked.
     - false lock
     - win is a sticky flag set when up or dn outlives the other by 1.5 ns, held until the
       logic samples and clears it.
     - ``pfdcp`` runs the pfd_win deck, which reads win through a clk_ref flip-flop for 0.5, 2
       and 5 ns of each sign. The model run at slow with spread on waits for the model.
     - PFD built; model run pending
   * - DR6
     - Spread off mid-triangle is a 12.5 MHz step, and the MASH kept dithering after it.
     - false unlock, jitter
     - Mode changes take effect at the top of the ramp and clear the accumulators.
     - ``tests/rtl`` MASH bench: spread off at the bottom and middle of the ramp, every ratio
       exactly 25 from the third word after the top. The lock and phase-error part waits for the
       logic bench and model.
     - MASH built; logic bench pending
   * - DR7
     - Back-to-back ratios 22 and 28 flip two bits together, and a load that mixes old and new
       bits passed every bench.
     - hidden failure with spread on
     - The MMD retimes ratio[3:0] at a fixed point of its own cycle; the loop bench preloads
       the MASH where it switches between 22 and 28.
     - ``mmd_ratio`` plays 22, 28, 22, 28, 21, 29, 16, 31 at 2.9 GHz and checks every period
       (rows mmd_ratio_errors and mmd_ratio_periods at every corner; ``make test`` runs it at
       typical). The loop bench's preload moved to ramp index 1128, where the switch comes with
       little phase of the MASH's own.
     - built
   * - DR8
     - With an unlinearised varactor the local gain spans 62 to 158 MHz/V over lock points and
       corners, wider than 0.7 to 1.4 MHz of bandwidth allows.
     - misses bandwidth
     - Varactor in series with a MIM, a 2-bit pump code, local Kvco 80 to 125 MHz/V.
     - The model's bandwidth at the band centre and both worst lock points waits for the model.
     - QVCO built; model pending
   * - DR9
     - Every block deck in its own ngspice process: 25 minutes a corner for the model bench and
       33 for the loop bench.
     - blocks landing
     - One process for a corner's block decks, a loop bench that measures only what it needs,
       a CPU budget of 180 minutes a landing and 15 a bench run.
     - CI prints the CPU time of every bench and corner it runs. CI's run of ffe90fc took 163
       minutes in all, within 180; the settle bench (1328 to 1430 s a corner) and the loop bench
       (992 to 1299 s) are over their 15 minutes.
     - printed; per-bench budget open, listed
   * - DR10
     - The chosen band needs 40 MHz on each side of f(vmid); a 90 MHz band leaves 5 MHz a side
       for drift from -40 to 125 C and 10% of supply after lock, and no row searches at one
       temperature and runs at another.
     - loses lock on a warming die
     - Measure drift at a fixed band and vctrl over temperature and supply, add it to the
       required one-sided margin, and consider a five-bit bank.
     - Not built: the drift bench and the sequencer's re-search. ``qvco`` prints the one-sided
       margin at each corner.
     - open, listed
   * - DR11
     - A win/clr handshake clocked from clk_ref can mask every second cycle of a sustained
       3 ns error, so loss of lock is never reported.
     - hides loss of lock
     - The logic samples win on clk_ref's falling edge and raises clr on that edge; the PFD
       clears win only on clr's rising edge with a self-timed pulse of 0.33 to 0.56 ns, and a
       level still set after the pulse sets win again.
     - ``pfdcp`` reads a sustained 3 ns error of each sign for four cycles (rows
       pfd_win_up_sustained and pfd_win_dn_sustained). The RTL and model side waits for the logic.
     - PFD fixed; logic pending
   * - DR12
     - C1 as an NMOS gate loses capacitance near threshold at low vctrl, while the model keeps
       the netlist value, so peaking can exceed 1.5 dB at low lock points.
     - misses peaking at low vctrl
     - C1 is an accumulation-mode MOS capacitor; the model must use the measured filter
       impedance at each judged vctrl.
     - ``lf_ac`` gives C1 at 0.4, 0.85 and 1.3 V at each corner: 8 to 9% low at 0.4 V. The
       model part waits for the model.
     - circuit improved; model pending
   * - DR13
     - Bias and oscillator start-up times are assumed; if they are longer than the sequencer's
       waits, the sequence check and the first band counts read a dead oscillator.
     - lock fails at one corner
     - Simulate bias and QVCO from enable to settled quadrature at each corner, pass the time
       to the model, and set the sequencer's wait above the worst.
     - ``bias_dc`` prints bias_start_ns and ``qvco_start`` the oscillator's start. The sequencer
       and model are not built.
     - measured; logic pending
   * - DR15
     - The PFD and pump held -8 to -12 ps of static offset inside the +-20 ps settle window, so
       the settle row missed at typical and slow.
     - misses a row at two corners
     - Static offset within +-3 ps (aligned-edge charge within +-0.3 fC) at every corner and
       vctrl 0.4 to 1.3 V.
     - The ``cp_offset`` deck (``make cp-offset``) prints the charge at 0.4, 0.85 and 1.3 V.
       The cascoded dump buffer brought its spread over vctrl to 0.4 fC or less, but the charge
       is still +0.6 to +1.7 fC, from the out switches' unequal timing at slow. The settle bench
       runs at every corner.
     - in part; open, listed
   * - DR17
     - The settle and loop benches read their oscillator fit, band and start from files that an
       older run left in the tree.
     - stale figures
     - Each bench fits from its own short decks at the corner it runs.
     - ``settle`` and ``loop`` run the QVCO fit (band search, tuning points, varactor load and
       charge) and ``settle`` an MMD delay deck at their own corner; the committed fit and band
       files are gone.
     - built
