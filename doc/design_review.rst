=========================
PAM4 lane design review
=========================

1. Faults found in the plan
===========================

The faults below were found in the plan before any circuit was designed,
each shown with a worked case. The table gives the failing case, its severity,
the fix carried into the design, and the run or test that covers it today.
Where that run is not built yet, the entry says so, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Thresholds trained at the reset delay code sit at the eye crossing
       after the clock path has moved the sample by up to half a UI, so the
       ones counts show no plateau and every delay code shows errors.
     - high
     - The middle slicers train first at 1/2 ones, a coarse scan on MSB
       errors centres the phase, then the outer thresholds, a fine scan on
       all three eyes and a final threshold pass follow.
     - ``tests/test_training.py`` (reset phase at the crossing, on an
       analytic link); ``logic`` bench cases ``skew_000`` to ``skew_075``
       (initial skew over one UI) and the model cases of each corner, with
       the sequencer RTL closing its loops through the model. In the CI run
       of commit 937e222 the skew cases and the three long-trace model cases
       passed, and ``model_tt_short`` failed (RTL delay code 75 against the
       reference's 30), because the fine scan preferred a run of three
       codes that noise had cut out near the eye's edge. The fine scan now
       takes the widest run, and every case passed (logic bench on commit
       439ed53).
   * - R2
     - A dead stream decodes to all zeros, which a self-synchronising PRBS15
       checker passes as error-free.
     - high
     - Runs longer than PRBS15 allows count as errors, and the all-zero state
       never locks.
     - ``tests/test_training.py`` (stuck-at-0 and stuck-at-1 streams),
       ``tests/test_rtl.py`` (the RTL checker on a dead stream) and the
       ``logic`` bench cases ``dead_stream`` and ``stuck_slicer``, both
       passed in the CI run of commit 0957d7a.
   * - R3
     - Spreading every R and C moved the bench reference to 120 ohm and the
       channel impedance, so the termination trimmed to the wrong value
       without a flag.
     - high
     - Only on-die resistors and capacitors, wire loads and pads carry
       ``rspread`` and ``cspread``. The reference resistor, the channel
       ladders and bench source impedances are fixed.
     - ``blocks`` bench, ``termination`` row at every corner, with the trim
       codes printed per corner: 50.1, 49.9 and 49.2 ohm at codes 14/15,
       25/26 and 5/6 at tt, ss_hot and ff_cold in the CI run of commit
       0957d7a (schematic).
   * - R4
     - With the reference and both replica legs on one node the searches
       stopped at 65 and 135 ohm and both flags fired, and the replicas drew
       3.3 mW in mission mode.
     - high
     - ``rx_zqcal`` has its own ``vcal_up`` and ``vcal_dn`` nodes, no switch
       in series with the reference, and ``cal_en`` opens every replica.
     - ``blocks`` bench (``termination`` row, ``term_up_flag`` and
       ``term_dn_flag``); ``logic`` bench cases ``rref_low`` and
       ``rref_high`` (reference beyond the trim range on each side); the lane
       runs with ``cal_en`` low and prints the termination supply. In the CI
       run of commit 0957d7a both flags were 0 at every corner, both
       reference cases passed, and the data termination drew 2.41 mW at tt
       (schematic).
   * - R5
     - The model knew the delay step but not where each code samples, nor
       the threshold per code at the data input, so a 10% latency or gain
       error put the trained point outside the eye.
     - high
     - The lane bench simulates the sampling instant per delay code, the
       threshold per code of each slicer at its data input and the trim
       tables, builds its model from them, trains the RTL on that model and
       prints the phase and threshold errors of the trained codes.
     - ``lane`` bench, rows ``lane_phase_error`` and
       ``lane_threshold_error``, and ``instant_error_phase0_ps`` and
       ``instant_error_phase1_ps`` (table against the lane's own edges). In
       the CI run of commit 0957d7a the phase error was 0.58, 0.77 and
       2.23 ps and the threshold error 4.45, 5.18 and 5.14 mV at tt, ss_hot
       and ff_cold, and the table instants lay within 1.04 ps of the lane's
       edges (schematic).
   * - R6
     - The lane ran without mismatch, so the offset-cancelled comparison was
       never shown and codes were never tested against real offsets.
     - high
     - Every input device of the lane carries one fixed seed (15 mV sigma).
       The lane bench trims the six slicers on the DAC and prints each
       offset before and after trim.
     - ``lane`` bench at every corner. In the CI run of commit 0957d7a the
       worst offset was 84.6, 86.0 and 85.2 mV before trim and 2.41, 2.45
       and 2.90 mV after trim at tt, ss_hot and ff_cold, the latter read off
       each slicer's trip table (schematic). The ``mismatch`` bench measures
       48 slicers on transistors (L1).
   * - R7
     - A 6-bit delay could not hold 2.5 ps steps at ss_hot and 70 ps at
       ff_cold, and a 70 ps scan centred straddling eyes badly.
     - high
     - 7-bit switched-load delay, designed for at least 110 ps at ff_cold
       and at most 2.0 ps a step at ss_hot.
     - ``blocks`` bench, ``delay_step`` and ``delay_range`` rows at every
       corner. In the CI run of commit 0957d7a the largest step was 1.46,
       1.92 and 1.43 ps and the range 98.6, 97.0 and 100.1 ps at tt, ss_hot
       and ff_cold (schematic).
   * - R8
     - Without a margin budget an eye that just meets 0.30 UI and 20 mV
       leaves 0.11 UI before noise and jitter.
     - high
     - Design targets of 0.55 UI and 60 mV at ss_hot, duty-cycle error at
       most 1 ps, noise from a ``.noise`` run.
     - ``blocks`` bench, rows ``margin_long`` and ``margin_short``, with
       each budget term printed, the noise from ``benches/lane/noise.sp``.
       In the CI run of commit 0957d7a the margins were -0.194, -0.204 and
       0.159 UI (long) and -0.189, -0.218 and 0.315 UI (short) at tt,
       ss_hot and ff_cold (model estimate), with 1.54, 1.94 and 1.25 mV rms
       of noise (schematic). Both rows stand in ``signoff/pending``.
   * - R9
     - The DAC range left out the CTLE offset, the common-mode error and the
       wider swing at ff_cold, and closed at no corner with G = 2.
     - medium
     - G between 3 and 4, with the range inequality written with every term.
     - ``lane`` bench prints G, the offset codes and the trained codes of
       each slicer, and the ``mismatch`` bench the smallest G and the codes
       left at each end of the DAC over 48 slicers. In the CI run of commit
       0957d7a G of the lane's seed ranged from 3.68 to 4.47 (schematic).
       Over 48 slicers at least 57, 55 and 59 codes were left below and 60,
       57 and 63 above at tt, ss_hot and ff_cold (mismatch bench, ss_hot on
       commit 330880c), and the smallest G was 3.39, 3.56 and 3.37 (row
       ``slicer_gain``, pending).
   * - R10
     - The lane re-ran the whole blocks bench and ran near the 30-minute
       limit.
     - medium
     - The lane simulates only its pre-runs and the lane itself, prints its
       CPU seconds against the budget of the architecture, and no fault is
       aimed at a lane row.
     - CI wall time, printed by ``.ci/run``, and the stretch rows
       ``lane_cpu``, ``blocks_cpu``, ``mismatch_cpu``, ``short_cpu`` and
       ``logic_cpu``. Three faults are aimed at the logic bench, the short
       ``pulse`` bench and an own test at tt, and ran in 453 s in the
       release check of commit 3a77b32. The flow and its layout fault run
       outside CI for the flow's 6,500 CPU seconds. The CI run of commit 0957d7a took
       92 minutes, with the lane at 5,230 to 6,010 CPU seconds a corner
       against 3,780 (``cpu_budget`` in ``signoff/pending``).

2. Cases from the second reading
================================

A second reading of the plan raised six cases. Each is entered below with
what the design does about it now.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - #
     - Case
     - State
   * - S1
     - The checker counted the legal 15-bit run of PRBS15 as an error, so a
       clean link failed at every delay code.
     - The reference checker counts runs longer than 15 of the polarity that
       holds the 15-bit run and longer than 14 of the other, tested over a
       whole 32,767-bit period. The RTL checker does the same
       (``tests/test_rtl.py``), and the ``logic`` case ``clean_period`` runs a
       whole period after training with no error, as it did in the CI run of
       commit 0957d7a.
   * - S2
     - Jumping the delay code from the end of a scan to its centre shortens
       the period of the clock that runs the logic.
     - The sequencer moves the delay code one step per logic cycle toward
       any new value (``rtl/delay_slew.sv``), checked by the ``logic`` case
       ``delay_move``, which passed in the CI run of commit 0957d7a. A code
       change on a running clock has not been simulated on transistors.
   * - S3
     - Demux outputs change on the clock edges on which the logic captures
       them.
     - The demux loads its word on clk2 retimed by its own clock, and the
       lane bench captures the words on both clk1 edges as the logic will
       and prints when they change (``word_change_early_ps`` and
       ``word_change_late_ps``). On the segment waveforms of the CI run of
       commit 0957d7a the words changed 330.8 to 429.2 ps after the clk1
       edge that they follow, so 71 ps before the next edge at ss_hot,
       short of the 100 ps that the architecture asks for
       (``demux_word_window`` in ``signoff/pending``). Those delays are the
       logic's input delays in the ``flow`` bench's constraints.
   * - S4
     - With a delay range just above one UI a wide eye touches one end of
       the scan at every skew, and the scan flagged a healthy link.
     - The reference scan and the RTL scan take the widest run even when it
       touches an end, and report that they did. The ``logic`` cases with the
       initial skew swept over one UI cover it, and all four passed in the CI
       run of commit 0957d7a.
   * - S5
     - The energy row counted one sixteenth of the clock wire and hid a miss.
     - ``energy_pj_per_bit`` counts the whole forwarded-clock driver and its
       termination. The 16-lane share is printed beside it as
       ``energy_share16_pj_per_bit``. In the CI run of commit 0957d7a they
       were 0.304 and 0.179 pJ/bit at tt (schematic).
   * - S6
     - The spacing error between the two sampling phases was left out of the
       timing margin.
     - The lane bench measures the sampling instants of both phases for every
       delay code and prints the phase error of each. The model reads each
       phase at its own instant at the trained code, so the clk0 to clk180
       spacing error is inside the bathtub, and the spacing that mismatch
       leaves stands outside it (section 5, M9).

3. Findings on the first lane
=============================

The first transistor lane was read as at a design review, and its findings
are entered below with what the lane does about each now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - L1
     - The offset code was found with an ideal source on the threshold pair
       and the residue checked on another path; the termination searches
       compared replica voltages in Python.
     - high
     - The mismatch bench finds each slicer's offset code by bisection on
       transistors with rx_calmux tying both inputs to v50 and the threshold
       from rx_ladder and rx_thsel settled at each probed code, and measures
       the residue at the held code on the mission path behind the real
       CTLE. The termination codes of the blocks and lane benches come from
       the calibration slicer's own decisions on vcal_up and vcal_dn at its
       trimmed code (``benches/lane/cal.sp``). ``make walk`` runs the
       sequencer's walk from code 128 in one transient on the lane seed at
       tt.
     - ``mismatch`` bench, rows ``offset_trimmed`` and ``offset_samples``;
       ``termination`` row; ``make walk``. The worst trimmed offset was
       4.38, 5.38 and 5.29 mV at tt, ss_hot and ff_cold (8 seeds,
       schematic, runs named in section 5 of the datasheet) and the
       termination 49.2 to 50.1 ohm (CI run of commit 0957d7a); the lane's
       calibration slicer found codes 14 and 15 at tt (lane bench on commit
       ed25be0). The walk at a 500 ps dwell held codes 7 to 10 beyond the
       bisection's because the DAC settles with a time constant near 7 ns,
       with its threshold at each toggle within 0.82 LSB of the static trip
       (commit 89df608).
   * - L2
     - Decision memory of 2.4 to 4.2 mV and differential kickback on thp.
     - high
     - The set and reset devices of the output latch take their gates from
       a second inverter, so the latch nodes see a load that does not
       depend on the stored state, and thn reaches its gate through a copy
       of the selector's output network (20 kohm and 200 fF), so kickback
       is common-mode. Each input pair has its own tail.
     - ``blocks`` bench, ``slicer_memory_mv`` and ``slicer_kickback_mv``;
       ``mismatch`` bench, ``gain_min``. Memory 0.41, 0.05 and 0.03 mV and
       kickback 0.18, 0.12 and 0.27 mV at tt, ss_hot and ff_cold (the
       slicer's own deck, schematic); G from 3.56 to 5.56 over 48 slicers
       at ss_hot (CI run of commit 9a0e4bc), and down to 3.39 and 3.37 at
       tt and ff_cold (CI run of commit 0957d7a), below the 3.5 asked for
       (row slicer_gain, pending).
   * - L3
     - 34 symbol errors at ff_cold could not be located.
     - high
     - The lane prints its errors by phase, by slicer and by level, the
       tables are taken at the mission common mode behind the real CTLE,
       whose output common mode a loop now holds within 3 mV of v50, and
       the lane prints the lag of clk2 and clk4 behind clk0 with the six
       real demuxes on clk_phase. The errors came from thresholds that
       moved after the start of each segment (section 3 of the lane note),
       and the segments now start from the front run's settled state and
       check their symbols after a warm-up of 4 ns, which the kick of the
       transistors' internal nodes at the start of a run needs.
     - ``lane`` bench at every corner, ``prbs_corners``,
       ``divided_lag_*_ps``. The lane made 0, 1 and 0 symbol errors at tt,
       ss_hot and ff_cold (lane bench on commits ed25be0, a6fe9ca and
       fecb33f, schematic), the one at ss_hot on the fourth checked symbol
       of a segment, and none at tt and ss_hot with the 4 ns warm-up
       (commit 5eacdda). clk2 and clk4 followed clk0 by
       21.3 to 23.3, 28.3 to 32.1 and 16.7 to 17.8 ps, inside the demux's
       working window.
   * - L4
     - The delay line steps backwards at codes 7 to 8 and 15 to 16 and
       shifts the high phase across its codes.
     - high
     - clk_delay is rebuilt from one footed gate-capacitor unit cell,
       thermometer-coded in 15 fine and 7 coarse cells, on twin nodes of
       two half lines so that both edges see the same loads. The step
       between carries is within 1.3 times the mean at every corner, but
       the carries reach 1.8 to 2.5 times the mean and one steps back, and
       the high phase still shifts by up to 4.3 ps at ss_hot (four
       attempts in the clock note).
     - ``blocks`` bench, ``delay_step``, ``delay_range``,
       ``delay_step_ratio``, ``delay_duty_shift_ps`` and the clk0 to clk180
       spacing. Largest step 1.46, 1.93 and 1.43 ps and high-phase shift
       1.12, 4.29 and 0.58 ps at tt, ss_hot and ff_cold (stepped table,
       schematic); 1.92 ps at ss_hot in the CI run of commit 9a0e4bc.
   * - L5
     - The clock pre-run replaced the demuxes by 1 fF and dropped the muxes,
       and its instants sat 2.8 ps from the lane's own.
     - high
     - The lane's top level (``spice/lane_top.sp``) and slice
       (``spice/rx_slice.sp``) are hand-written, and the sampling instants
       are placed by anchors measured in the whole lane deck.
     - ``lane`` bench, ``instant_error_phase*_ps`` and
       ``lane_phase_error``. In the CI run of commit 0957d7a the instants lay
       within 1.04 ps of the lane's own edges and the trained phase within
       2.23 ps of the eye centre (schematic).
   * - L6
     - One clk0 eye judged the thresholds of all six slicers.
     - medium
     - The lane measures the eye of each phase at its own slicer input over
       all segments, and judges each slicer against its own phase's eye.
     - ``lane`` bench, ``eye_phase*`` and ``threshold_error_mv_*``. The
       worst threshold error was 4.45, 5.18 and 5.14 mV at tt, ss_hot and
       ff_cold in the CI run of commit 0957d7a (schematic).
   * - L7
     - Without the sign-off files the benches wrote their own, a short
       waveform was read past its end, and the flags were judged by no row.
     - medium
     - A run without ``$SIGNOFF_HEADER`` or ``$SIGNOFF_NETLIST`` fails, a
       waveform that ends before its stop time or names other vectors fails,
       and the flags have rows.
     - ``tests/test_deck.py``; rows ``lane_flags``, ``term_up_flag`` and
       ``term_dn_flag``, all 0 at every corner in the CI run of commit
       0957d7a.
   * - L8
     - CTLE gain 0.56 to 0.64, peaking at 14 to 20 GHz, dividers drawing
       most of its current.
     - medium
     - The load dividers are 4.0 and 2.4 kohm with tracking diodes, and a
       loop holds the output common mode on v50. The gain from the pad is
       0.72 to 0.75 and the power 0.28 to 0.50 mW. The boost at 8 GHz is
       3.8 to 5.7 dB and the first peak lies at 8.5 GHz only at ss_hot
       (12.5 GHz at tt, 18.9 GHz at ff_cold), because the full 7 dB closed
       the ss_hot eye; the ss_hot eye did not grow.
     - ``blocks`` bench, ``ctle_gain``, ``ctle_peak_ghz``,
       ``ctle_cm_error_mv`` and ``ctle_dac_slack_mv``; eye and margin rows.
       Gain 0.748, 0.744 and 0.720 at tt, ss_hot and ff_cold (the CTLE's
       own deck, schematic); 0.742 and a common mode 2.4 mV from v50 at
       ss_hot in the CI run of commit 9a0e4bc.
   * - L9
     - The lane took 77 CPU minutes a corner and passed its time-out.
     - high
     - 512 symbols in four segments of 128 with a warm-up of 64 symbols, the
       delay table in one transient, the trip tables from two points a
       slicer, the selector trees with half their devices, each trip
       transient run once instead of twice, and the segments started from
       the front run's settled state. Each bench prints its CPU seconds.
       In a clean-clone CI run of commit 9a0e4bc the lane, blocks and
       mismatch benches ran side by side with the short bench, and single
       runs passed their 20-minute wall-time limit under that load, so
       every run now has an hour and the benches' time-outs are 90 to 115
       minutes.
     - ``cpu_seconds`` and ``cpu_<part>_seconds`` of each bench and the
       stretch rows ``lane_cpu``, ``blocks_cpu`` and ``logic_cpu``. Since
       commit 901eb1b the lane runs two segments of 256 with KLU and copies
       the delay table that the blocks bench makes at the same corner (CPU
       design note). In its CI run the lane took 3,434 to 3,792 CPU seconds
       a corner against 3,300 (``cpu_budget`` in ``signoff/pending``).
   * - L10
     - The bias resistor of clk_rx costs 0.7 ps of duty cycle.
     - low
     - The pull-down is gone and the first stage alone holds the bias
       through 20 kohm. Every deck with clk_rx starts from a supply ramp
       with its bias nodes at mid-supply. One sigma of mismatch on the
       first stage still moves the duty cycle by about 1.4 ps.
     - ``blocks`` bench, ``clk_rx_duty_error_ps``: -0.18, -0.39 and
       +0.26 ps at tt, ss_hot and ff_cold without mismatch (its own deck,
       schematic).
   * - L11
     - The TX driver is not trimmed and its swing moves by 17% over corners.
     - low
     - None. The thresholds follow the swing through training.
     - Eye and threshold rows.
   * - L12
     - The top level and most decks were assembled by Python.
     - medium
     - The lane's top level and slice are hand-written subcircuits, and the
       lane, trip, delay, noise and pulse benches are plain decks under
       ``benches/``; Python writes only their stimulus, code and mismatch
       include files. The termination check deck and the DAC deck's
       one-selector cut are still assembled in Python.
     - ``benches/lane/*.sp``, ``benches/blocks/pulse_long.sp`` and ``pulse_short.sp``.

4. Findings on the corners: noise and margin
============================================

The landed lane was read again at every corner, with a clean-clone CI run
of its commit, and the findings on noise and on the margin are entered
below with what the design does about each now. The front end rebuilt for
signal-to-noise ratio (C1 to C3, C5 and M2 beyond their measurement) is
not built yet, and the findings on the logic, the flow and the clock path
are not entered here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - C1
     - The model's noise came from a ``.noise`` run with every slicer held
       in precharge, so the StrongARM's own noise was left out.
     - high
     - Measured. ``benches/blocks/slicer_noise.sp`` runs one rx_slicer on
       its real clock with seeded currents of 4kT gamma gm, taken from the
       kit's own ``.noise`` at each device's bias over the cycle, across
       its input, tail and latch devices, and reads the spread of its
       decisions near the trip. The blocks bench carries the result in
       its model. A double-tail slicer gave 3.6 mV at ss_hot and was
       taken out of the lane again, because its lane missed the
       threshold-error row at ss_hot and ff_cold, and with a 68-fin
       threshold pair the model-agreement row at ff_cold (slicer noise
       notes, section 3).
     - ``blocks`` bench, ``slicer_noise_mv`` and its parts, stretch row
       ``slicer_noise``; ``tests/test_slicer_noise.py`` (a copy scaled 4
       times gives 0.46 +- 0.07 of the sigma, a resistor gives its kT/C
       within its error). In the CI run of commit 901eb1b the slicer
       added 12.9, 15.8 and 10.0 mV rms at tt, ss_hot and ff_cold
       (schematic), against the 1.5 mV target.
   * - C2
     - The mission gates of rx_calmux and the CTLE's reference branch
       carry most of the noise that the model did carry.
     - medium
     - Measured by part. The ``.noise`` decks of the lane and short benches
       give each device's density, which Python groups into termination
       and source, CTLE data branch, CTLE reference branch, mux gates and
       the rest, weighted by the slicer's 12 ps window. The gates are not
       resized yet.
     - ``front_noise_mv`` and its parts in the ``blocks`` bench;
       ``tests/test_front_noise.py``. In the CI run of commit 901eb1b the
       front end gave 1.52, 1.91 and 1.22 mV, of which the mux gates
       1.10, 1.51 and 0.82 mV and the two CTLE branches 0.73, 0.82 and
       0.64 mV each.
   * - C3
     - G rises off balance, and the model used a fixed G of 3.5.
     - medium
     - Not built. The blocks bench still places its thresholds through the
       design G; the lane and short benches use their trip tables.
     - ``slicer_gain`` stays in ``signoff/pending``.
   * - C4
     - clk_rx's duty error is a spacing error between clk0 and clk180.
     - high
     - Measured, not trimmed. The blocks bench runs the clock path with
       clk_rx's mismatch over the eight seeds of the mismatch bench (clock
       notes, section 6), and the margin carries 3 sigma of the clk0 to
       clk180 spacing in place of the former 1 ps allowance. Duty training
       is not built.
     - ``spacing_spread_ps`` of the margin budget (M9, section 5);
       ``second_revision`` in ``signoff/pending``.
   * - C5
     - The CTLE's data branch is in triode at both outer levels at ss_hot.
     - medium
     - Not built. The pulse runs fit the compression as a table of bin
       means, which follows the CTLE's clip.
     - ``second_revision`` in ``signoff/pending``.
   * - M1
     - The margin was clamped to minus the timing terms wherever the BER at
       the trained phase exceeded 1e-12.
     - high
     - The reach is signed and continuous (model notes, section 4), and the
       worst slicer's log10 BER and the vertical margin at the trained
       codes are printed beside each margin.
     - ``tests/test_model.py``: a central hump near 1e-12 under 1% noise
       steps, noise raised in 1% steps through the eye's 1e-12 point, a
       bathtub that never reaches the target. In the CI run of commit
       901eb1b the long trace's margin was -1.39, -3.65 and -1.63 UI and
       the short trace's -2.37, -2.75 and -3.14 UI at tt, ss_hot and
       ff_cold (model), with the worst slicer's BER at the trained codes
       between 1e-2.2 and 1e-0.8.
   * - M2
     - The first post-cursor is about -10% of the main cursor at the
       trained phase, and training centres on a short count window.
     - high
     - Not built.
     - ``second_revision`` in ``signoff/pending``.
   * - M3
     - The fit silently dropped its compression passes, a fit start was
       kept for the margin it gave, and a 112-symbol fit biased the margin
       low.
     - high
     - The blocks bench's pulse runs start from their operating point and
       fit 1,024 symbols a trace, sent as two runs side by side since
       commit c5a1159, with one procedure that flags a rejected pass, the
       fit start chosen by residue alone. The margins of the two halves are
       printed. The lane's and short bench's own fits are not
       changed yet.
     - ``margin_halves`` row; ``pulse_<trace>_*`` figures;
       ``tests/test_extract.py``. In the CI run of commit 901eb1b the
       halves agreed within 0.0081, 0.0010 and 0.0198 UI at tt, ss_hot
       and ff_cold.
   * - M4
     - Half an LSB and the trim residue were taken off an eye already read
       at the trained codes, random jitter was added linearly, and half a
       delay step and a centring step were taken off a distance measured
       from the trained code.
     - medium
     - The bathtub at the trained codes holds noise, random jitter and the
       untracked tone. Outside it stand the spacing error, the spacing
       from mismatch and the training's repeatability over three seeds.
     - ``tests/test_model.py``, noise with random jitter against a closed
       form that a linear 7.03 sigma misses by 1.8 ps.
   * - M5
     - The known answers covered only one- or two-cursor triangles.
     - medium
     - Known answers added.
     - ``tests/test_model.py``: twelve cursors against exact enumeration,
       noise with random jitter, a central hump; ``tests/test_extract.py``:
       a fit with residue.

5. Findings on the noise work
=============================

The noise work and the first double-tail slicers were read again, front
end, model and benches, against a clean-clone CI run. The findings are
entered below with what the design does about each now. Figures are from
the clean-clone CI run of commit b8e5b40 on an 8-core AMD EPYC machine
(3,046 s of wall time, SIGNOFF OPEN, spec 31 of 41 items, faults 3 of 3),
at tt, ss_hot and ff_cold in that order, from schematic runs except the
margins, which are model estimates built from them. The front end rebuilt
for signal-to-noise ratio (F1, F2 and F4, and the isolation of F3) is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - F1
     - The CTLE sets the eye at ss_hot: compressed outer levels, 5.7 dB of
       boost against a 7 dB trace, and a peak near 8 GHz only at ss_hot.
     - high
     - Not built. The blocks bench prints the CTLE's gain, boost, DC steps
       and outer-step ratio, its peak frequency (12.5, 8.5 and 18.9 GHz),
       the first post-cursor at the trained phase and the noise-free
       1e-12 eye of each trace and its ratio to the total noise. In the
       CI run of commit 50ab981 the outer-step ratio was 0.72, 0.64 and
       0.68, the first post-cursor of the long trace -6.2, -4.5 and
       +1.2%, and its eye 37.9, 24.9 and 39.7 mV, 2.1, 1.6 and 3.4
       times the noise. A linear CTLE candidate met the ratio and the
       peak on its block deck but stopped two lane decks (CTLE notes,
       section 5).
     - Stretch rows ``ctle_linearity``, ``ctle_peak``, ``h1_long``,
       ``h1_short``, ``eye_free_long`` and ``eye_noise_ratio``;
       ``front_end_targets``, ``second_revision`` and ``ctle_peaking`` in
       ``signoff/pending``; ``tests/test_model.py`` (a post-cursor's ratio
       with its sign, the worse phase, the peak-distortion eye) and
       ``tests/test_ctle.py`` (the outer-step ratio either side).
   * - F2
     - Half of the CTLE's output noise is its reference branch, and the
       mission gates carry most of the front end's noise.
     - medium
     - Not built. The front end's noise is printed by part (1.52, 1.91 and
       1.22 mV in all).
     - ``front_noise_mv`` and its parts; ``second_revision``.
   * - F3
     - The slicers' kick on the shared CTLE output is not seen by the
       model, whose pulse runs hold the slicers in precharge.
     - high
     - Measured. ``benches/blocks/kick.sp`` runs the long trace's front end
       with the six slices of the lane clocked and held, and regresses the
       difference at each slicer's input over its aperture on the signal
       and the neighbours' decisions (kick notes). The StrongARM gives
       0.552, 0.544 and 0.489 mV, almost all of it proportional to the
       signal (-0.56, -0.88 and -0.46%), with 0.10, 0.08 and 0.38 mV for a
       neighbour's decision. Isolation is not built, and the model does
       not carry the mean effect yet.
     - Stretch rows ``kick`` and ``kick_signal``; ``kick_isolation`` in
       ``signoff/pending``; ``tests/test_kick.py`` (an offset injected in
       one aperture gives its size, a signal-proportional part and a
       neighbour's term their signs, a missing or garbled waveform fails).
   * - F4
     - G of about 4 buys range that the CTLE does not need.
     - high
     - Not built. The two structures have not been compared yet.
     - ``second_revision``.
   * - F5
     - The slicer noise deck held thp on v50, and its one figure went to
       all six slicers.
     - medium
     - Measured. The deck also runs with thp at the outer codes that the
       RTL trains on the long trace's model (slicer noise notes, section
       7), and the model gives each slicer the noise of its own operating
       point. The upper side gave 18.2, 15.3 and 11.7 mV against 12.9,
       15.8 and 10.0 mV at balance.
     - Stretch row ``slicer_noise_outer``;
       ``tests/test_slicer_noise.py``; ``tests/test_blocks.py``.
   * - M6
     - A passing margin was capped at 0.1 UI per unit of Q slack at the
       trained phase.
     - high
     - Fixed. A passing trained phase takes the distance to the nearest
       crossing of the 1e-12 contour, and the Q term stands only where no
       phase reaches it (model notes, section 4).
     - ``tests/test_model.py``: a flat floor at 1e-14 with crossings at
       +-0.304 UI gives 0.608 UI.
   * - M7
     - The bathtub wrapped the trained instant about the pulse peak, and
       read an eye centred past half a UI on the wrong symbol.
     - high
     - Fixed. Each phase is read at the instant that the link model
       places it at the trained code, against the symbol whose eye that
       instant lies in, found from the noise-free eye's centre. The
       short trace at ss_hot trains at 0.99 UI after its pulse peak,
       where the symbol that the link model names has a BER near 0.5.
     - ``tests/test_model.py``: an asymmetric pulse whose eye is centred
       0.55 UI after its peak, a clock moved by one UI either way, a
       sample either side of half a UI past the eye.
   * - M8
     - The repeatability counted two codes one UI apart on the same eye
       phase as 62 to 73 ps apart.
     - high
     - Fixed. Differences of sampling offsets are wrapped to +-UI/2 for
       each phase. The repeatability is now 25.4, 5.5 and 18.1 ps on the
       long trace, because the noise moves the trained phase, not through
       aliases.
     - ``tests/test_model.py``: two seeds one UI apart give 0.5 ps, under
       one delay step.
   * - M9
     - The margin credited an untrimmed clock path with the 1 ps of duty
       training, and carried no term for clk_rx's mismatch.
     - high
     - Measured. The blocks bench runs clk_rx with its mismatch over the
       mismatch bench's eight seeds, with clk_delay at the trained code
       and clk_phase with its slices' clock gates (clock notes, section
       6), and the margin carries 3 sigma of the spacing: 7.1, 25.4 and
       4.6 ps. Duty training is not built.
     - ``spacing_spread_ps`` in the margin budget;
       ``clock_spacing_spread`` in ``signoff/pending``;
       ``tests/test_clock_spacing.py``.
   * - M10
     - The halves agreed only because the noise pinned every margin, and
       a rejected compression pass was judged by no row.
     - medium
     - Rows added. The halves are also compared at a total noise of
       2.0 mV. They agree within 0.0055 and 0.0079 UI at tt and ff_cold,
       where those margins are positive, and differ by 0.139 UI at
       ss_hot, where the short trace reaches 1e-12 at no phase. No fit
       rejected a pass.
     - Rows ``margin_halves_design``, ``pulse_fit_passes`` and
       ``pulse_bench_passes``; ``margin_halves_design`` in
       ``signoff/pending``.
   * - B6
     - Benches shared runs through a store under build/shared_runs, and
       a copying bench counted none of their CPU.
     - high
     - Fixed. The store is removed. Every bench simulates what it needs
       at its corner and counts it, so the lane and short benches now
       make their own delay tables (197 to 237 CPU s a corner). A second
       sign-off in the same checkout was not run.
     - Each bench's ``cpu_*_seconds``.
   * - B7
     - The README's CPU and wall-time figures named no recorded run or
       machine.
     - high
     - Fixed. The README, the datasheet and ``signoff/pending`` take
       their figures from the CI run named above, and ``.ci/run`` prints
       its wall time and the machine's cores and processor.
     - ``cpu_budget`` in ``signoff/pending``.
   * - B8
     - A fallback operating point passed: ``check_log`` had no test for
       failed stepping.
     - medium
     - Fixed. A run whose gmin and source stepping both failed, or that
       used the transient operating point, is void in ``check_log``, and
       the own checks of the blocks and slicer noise benches are gone. The slicer and offset decks,
       whose logs in that run show source stepping after both gmin
       methods failed, say so beside their options.
     - ``tests/test_deck.py`` on real logs of each case.
   * - B9
     - The datasheet mixed figures of four commits.
     - medium
     - Fixed for every figure that the CI run prints. Tables that it
       does not make (the flow, the doubled wire loads, the offset walk,
       the crossed corners) name their own runs.
     - ``doc/datasheet.rst``.
   * - B10
     - Pending rows rested on runs that were not in the repository.
     - medium
     - Fixed. Each attempt in ``signoff/pending`` is a committed design
       change with its run. The uncommitted copies (a first double-tail
       slicer, and 6-fin mission gates and neutralising dummies) are
       named as such and not counted. The mismatch bench ran on the
       present code in the CI run.
     - ``signoff/pending``.
