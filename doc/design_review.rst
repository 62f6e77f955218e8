Design review
=============

The plan was reviewed before design work by readers who got only the specification and the
plan. They worked concrete cases by hand (loop equations, a MASH model and phase-domain loop
models); nothing was simulated at that stage. A second reading of the plan added DR10 to DR13. The
review of the first loop added DR14 to DR23.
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
     - The loop_filter cell carries these values. The ``model`` bench fits the filter with the
       varactors at 0.4, 0.85 and 1.3 V and prints bandwidth and peaking at the band centre and
       both worst lock points of every corner (rows bandwidth and peaking).
     - built
   * - DR2
     - A search aimed at 2.5 GHz could leave f(vmid) 38 MHz high; the down-spread then runs
       50.6 MHz below f(vmid), past half of a 90 MHz band.
     - blocks lock with spread on
     - Aim the search at the spread's centre, test the band's neighbours, break ties low,
       step at most 35 MHz, print each band's one-sided margins.
     - ``qvco`` prints the old band_margin_mhz; since the lock window check, ``qvco_drift``
       (``make qvco-drift``) prints the margin with drift (row margin_with_drift, see DR16). The model's ``drift`` run locks and holds with
       spread on while the die moves over temperature.
     - built; margin open, listed
   * - DR3
     - A 100 ps step is corrected by only 19 ps in ten cycles; a small preset offset or the
       MASH's own phase swamps it, and models with zero, twice or half the pump all pass.
     - rows lock and model_agreement prove nothing
     - 500 ps step, open-loop offset run, MASH phase and offset removed, lock and agreement
       judged on the correction.
     - ``loop`` prints the offset and the ten corrections, then runs the model on the same step
       with parameters from its own decks and prints model_error_pct (row model_agreement).
       ``rqs_meas compare`` has tests with 0, 0.5, 2 and -1 times the correction.
     - built; agreement open, listed
   * - DR4
     - seq_det loaded the tanks unequally and the dummy tap drove nothing: 1.5 degrees of
       quadrature error before mismatch.
     - misses the quadrature row
     - seq_det behind the two taps, the dummy tap drives a copy of cml_div23's clock input,
       both qvco benches carry taps, dummy and seq_det.
     - ``qvco`` carries the loads and prints quad_error_deg with no mismatch. ``qvco_mismatch``
       carries the same loads; it runs outside sign-off for its CPU. The fault that unloads the
       dummy is not built yet.
     - loads built; fault pending
   * - DR5
     - win lasted only as long as a pulse and was sampled 10 ns later; a 1.9 ns error was
       declared locked.
     - false lock
     - win is a sticky flag set when up or dn outlives the other by 1.5 ns, held until the
       logic samples and clears it.
     - ``pfdcp`` runs the pfd_win deck, which reads win through a clk_ref flip-flop for 0.5, 2
       and 5 ns of each sign. The logic bench holds lock with spread on at every synthetic corner
       and unlocks on a sustained 3 ns error of each sign.
     - built
   * - DR6
     - Spread off mid-triangle is a 12.5 MHz step, and the MASH kept dithering after it.
     - false unlock, jitter
     - Mode changes take effect at the top of the ramp and clear the accumulators.
     - ``tests/rtl`` MASH bench: spread off at the bottom and middle of the ramp, every ratio
       exactly 25 from the third word after the top. The logic bench turns spread off at the
       bottom and middle of the ramp around the model and checks lock and the phase error.
     - built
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
     - The ``model`` bench prints bandwidth and peaking at the band centre and both worst lock
       points of every corner, with every reading of the gain measurement (DR19).
     - built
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
     - ``qvco_drift`` (``make qvco-drift``) runs the band for 2.5 GHz at a fixed vctrl on the bias
       block over -40 to 125 C and 1.71 to 1.89 V and prints margin_with_drift_mhz (DR16). The sequencer searches again after a
       loss of lock. The margin is negative at every corner.
     - built; margin open, listed
   * - DR11
     - A win/clr handshake clocked from clk_ref can mask every second cycle of a sustained
       3 ns error, so loss of lock is never reported.
     - hides loss of lock
     - The logic samples win on clk_ref's falling edge and raises clr on that edge; the PFD
       clears win only on clr's rising edge with a self-timed pulse of 0.33 to 0.56 ns, and a
       level still set after the pulse sets win again.
     - ``pfdcp`` reads a sustained 3 ns error of each sign for four cycles (rows
       pfd_win_up_sustained and pfd_win_dn_sustained). pll_lock_detect samples on the falling
       edge and raises clr until the next rising edge (tb_lock_detect), and the logic bench
       unlocks on a sustained 3 ns error of each sign.
     - fixed
   * - DR12
     - C1 as an NMOS gate loses capacitance near threshold at low vctrl, while the model keeps
       the netlist value, so peaking can exceed 1.5 dB at low lock points.
     - misses peaking at low vctrl
     - C1 is an accumulation-mode MOS capacitor; the model must use the measured filter
       impedance at each judged vctrl.
     - The ``model`` bench measures the filter with the varactors at 0.4, 0.85 and 1.3 V at each
       corner (C1 111, 120 and 126 pF at typical) and the model takes the fit at each lock point's
       vctrl (row model_filter_fit bounds the fit's error).
     - fixed
   * - DR13
     - Bias and oscillator start-up times are assumed; if they are longer than the sequencer's
       waits, the sequence check and the first band counts read a dead oscillator.
     - lock fails at one corner
     - Simulate bias and QVCO from enable to settled quadrature at each corner, pass the time
       to the model, and set the sequencer's wait above the worst.
     - ``bias_dc`` prints bias_start_ns and ``qvco_start`` the oscillator's start from enable
       (DR21). The sequencer waits 300 reference cycles before the sequence check, and the model
       takes the model bench's own bound on the start (DR21).
     - built
   * - DR14
     - The specified PMOS coupling pair was replaced by MIMs to the tail gates after a wrong
       connection locked the cores in phase; 6.2 degrees per fF and no recycled current.
     - misses the quadrature row
     - The thesis's connection, each core with its own tail; at the tail's DC the PMOS was too
       slow at 5 GHz and its gate capacitance pulled the cores in phase, so each gate is AC
       coupled from the other tail and held at vss. NMOS pairs in their own p-wells, 4 mA tails.
     - ``qvco_coupling`` prints the 2f phases, swing, ring gain and degrees per fF at every corner
       (make target): 4.8 / 17.1 / 2.5 degrees per fF, 0.654 / 0.605 / 0.674 V a side. Five
       couplings are recorded in the coupling note; the strongest (5.8 mA tails, 2.07 / 3.55 /
       1.23 degrees per fF, 0.678 V at slow) made the loop's oscillator drift after its stop and
       did not land. The qvco, settle and loop benches run the circuit of attempt 3.
     - built; coupling strength and swing at slow open, listed
   * - DR15
     - The PFD and pump held -8 to -12 ps of static offset inside the +-20 ps settle window, so
       the settle row missed at typical and slow.
     - misses a row at two corners
     - Static offset within +-3 ps (aligned-edge charge within +-0.3 fC) at every corner and
       vctrl 0.4 to 1.3 V.
     - ``cp_offset`` (``make cp-offset``, outside sign-off for CPU) prints the charge at 0.4,
       0.85 and 1.3 V at every corner (rows cp_offset_*): +0.92 / -0.04 / +0.05 fC at typical, +1.14 / +0.26 / +0.43 at slow,
       +1.12 / +0.03 / -1.35 at fast, after a ratioed inverter on the NMOS out switch's gate.
       0.4 V and 1.3 V are still out. ``settle`` runs at every corner: 4.72 / 5.51 / 3.61 µs, met.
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
   * - DR16
     - The chosen band leaves no room for spread, count and drift after lock.
     - loses lock on a warming die
     - The final choice reads vctrl against a window after lock and steps one band (logic and
       the vc_window comparator); drift at a fixed band and vctrl simulated on the bias block
       and added to the margin; a search again after a loss of lock.
     - ``qvco_drift`` prints margin_with_drift_mhz: -37.5 / -61.9 / -46.2 MHz (qvco bench runs of this
       change, with the drift step that is now the qvco_drift bench); the bias block's current sets two thirds of the drift. ``vc_window_tb`` judges
       the comparator, which pll.sp places on vctrl with its flags as ports; the model takes its
       taps from the model bench's own deck. A fifth bank bit does not close it.
     - open, listed
   * - DR18
     - The spur bench read charge from a filter still settling, at one vctrl.
     - hidden failure of the spur figure
     - A settled lock at 0.4, 0.85 and 1.3 V with 5% more up or dn, Kvco from the bench's own
       QVCO fit, the worst printed.
     - ``pfdcp`` at every corner: -99.4 / -96.7 / -98.5 dBc.
     - fixed
   * - DR19
     - Icp x R1 follows vdd, so the highest loop gain reaches 1.42 MHz against 1.4 MHz.
     - misses bandwidth at fast
     - The sequencer counts the chosen band at two vctrl presets and sets the pump code from the
       difference; every reading that a nominal band can give (4 to 7 counts) keeps 100 uA.
     - ``model`` judges bandwidth and peaking at every lock point with the code of every reading
       that two windows give, up to 2 counts off (rows bandwidth_any_count, peaking_any_count).
       The reading holds Icp x Kvco to that width, not the plan's 10% (listed). The presets are
       4/18 and 13/18 of vdd from the bias block, whose drivers hold the count difference within
       1.4% of the span (``preset_tb``), and the model takes their levels from its own deck.
     - built; count resolution open, listed
   * - DR20
     - The quadrature target ignored the kit's MIM mismatch.
     - misses the quadrature row
     - A quadrature budget by source in the coupling note; MIM kept out where a device serves.
     - The budget puts most of the error on the varactors' kit mismatch, which needs 0.5 degrees
       per fF at every corner for 3 degrees; ``qvco_mismatch`` (20 samples, make target) reads
       38.7 degrees at 3 sigma with the circuit as built, and 11.7 over 19 samples with the
       strongest of five recorded couplings, which did not land (coupling note).
     - open, listed
   * - DR21
     - Start-up was assumed and always kicked into quadrature.
     - start and sequence check
     - qvco_start from enable with the bias block, near in phase and near each order, at every
       corner; the sequencer waits longer than the slowest.
     - ``qvco_start`` (``make qvco-start``, outside sign-off for CPU): 0.22 / 0.98 / 0.12 us at
       typical / slow / fast, the worst from near in phase; seq_det read the order reached in all
       nine starts. The sequencer waits 300 reference cycles (3 us). The model bench's start
       deck bounds the in-phase start at 328 / 1316 / 157 ns and the model's cold start takes
       it (note "The model bench's start-up deck").
     - built
   * - DR22
     - The crossings of the corners were never run on the QVCO, pump or loop.
     - hidden failure at a crossing
     - Each block's shortest bench at slow and cold and at fast and hot with low supply, once.
     - Run once, outside CI, for the QVCO (bands, start, quadrature), the pump and the loop at
       slow and -40 C, at fast, 125 C and 1.71 V, and with passives against transistors (note
       "Slow and cold: the QVCO leaves quadrature and the pump loses its dn current"). Bands meet
       their rows everywhere. At slow and -40 C quadrature is not stable (the starts settle 19.3
       degrees off it with no mismatch; cause not found), the pump's dn current falls by a third
       at 1.3 V (cause found in the replica amplifier's PMOS pair; an NMOS pair is proposed and
       tried in a scratch copy, not landed), and the loop does not lock; at fast and hot the loop
       does not lock and the PLL draws 57.4 mW; the loop bench's MMD delay deck ends too soon at
       ss with low passives. The MMD on the bias block gave no edge at slow and -40 C; its bias
       now carries a CTAT share, and ``mmd_ratio`` judges that crossing in sign-off (note "The
       divider stops at slow and -40 °C on the bias block's current").
     - run; failures listed
   * - DR23
     - The ten-cycle run started while the oscillator still drifted about 41 MHz/us.
     - rows lock and model_agreement
     - The loop bench starts 34 slow QVCO nodes at their running values from its own settled fit
       and prints the drift's share of the correction; lock needs it under 10%.
     - ``loop`` reads the slope as a parabola through the tank's crossings of the last 10 ns:
       10.55% at typical, 26.1% at slow, 36.0% at fast (loop bench runs of this change); the
       bank's off plates still fall after the stop, and at fast the reading follows a swing of
       about 10 ns.
     - open, listed
