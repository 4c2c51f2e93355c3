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
       analytic link). The logic bench cases at each corner are not built
       yet.
   * - R2
     - A dead stream decodes to all zeros, which a self-synchronising PRBS15
       checker passes as error-free.
     - high
     - Runs longer than PRBS15 allows count as errors, and the all-zero state
       never locks.
     - ``tests/test_training.py`` (stuck-at-0 and stuck-at-1 streams). The
       RTL checker is not built yet.
   * - R3
     - Spreading every R and C moved the bench reference to 120 ohm and the
       channel impedance, so the termination trimmed to the wrong value
       without a flag.
     - high
     - Only on-die resistors and capacitors, wire loads and pads carry
       ``rspread`` and ``cspread``. The reference resistor, the channel
       ladders and bench source impedances are fixed.
     - ``blocks`` bench, ``termination`` row at every corner, with the trim
       codes printed per corner.
   * - R4
     - With the reference and both replica legs on one node the searches
       stopped at 65 and 135 ohm and both flags fired, and the replicas drew
       3.3 mW in mission mode.
     - high
     - ``rx_zqcal`` has its own ``vcal_up`` and ``vcal_dn`` nodes, no switch
       in series with the reference, and ``cal_en`` opens every replica.
     - ``blocks`` bench (``termination`` row); the lane runs with
       ``cal_en`` low and prints the termination supply.
   * - R5
     - The model knew the delay step but not where each code samples, nor
       the threshold per code at the data input, so a 10% latency or gain
       error put the trained point outside the eye.
     - high
     - The lane bench simulates the sampling instant per delay code, the
       threshold per code of each slicer at its data input and the trim
       tables, trains on them and prints the phase and threshold errors.
     - ``lane`` bench, rows ``lane_phase_error`` and
       ``lane_threshold_error``.
   * - R6
     - The lane ran without mismatch, so the offset-cancelled comparison was
       never shown and codes were never tested against real offsets.
     - high
     - Every input device of the lane carries one fixed seed (15 mV sigma).
       The lane bench trims the six slicers on the DAC and prints each
       offset before and after trim.
     - ``lane`` bench at every corner.
   * - R7
     - A 6-bit delay could not hold 2.5 ps steps at ss_hot and 70 ps at
       ff_cold, and a 70 ps scan centred straddling eyes badly.
     - high
     - 7-bit switched-load delay, designed for at least 110 ps at ff_cold
       and at most 2.0 ps a step at ss_hot.
     - ``blocks`` bench, ``delay_step`` and ``delay_range`` rows at every
       corner.
   * - R8
     - Without a margin budget an eye that just meets 0.30 UI and 20 mV
       leaves 0.11 UI before noise and jitter.
     - high
     - Design targets of 0.55 UI and 60 mV at ss_hot, duty-cycle error at
       most 1 ps, noise from a ``.noise`` run.
     - The statistical-eye model and the margin rows are not built yet.
   * - R9
     - The DAC range left out the CTLE offset, the common-mode error and the
       wider swing at ff_cold, and closed at no corner with G = 2.
     - medium
     - G between 3 and 4, with the range inequality written with every term.
     - ``lane`` bench prints G, the offset codes and the trained codes of
       each slicer. The mismatch bench with its ``codes_left`` figure is not
       built yet.
   * - R10
     - The lane re-ran the whole blocks bench and ran near the 30-minute
       limit.
     - medium
     - The lane simulates only its pre-runs and the lane itself, has
       ``minutes = 45``, and no fault is aimed at a lane row.
     - CI wall time, printed by ``.ci/run``.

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
       whole 32,767-bit period. The RTL checker is not built yet.
   * - S2
     - Jumping the delay code from the end of a scan to its centre shortens
       the period of the clock that runs the logic.
     - Not built yet: the sequencer will move the delay one code per logic
       cycle, and a code change on a running clock is to be simulated on
       transistors.
   * - S3
     - Demux outputs change on the clock edges on which the logic captures
       them.
     - The demux loads its word on clk2 retimed by its own clock. In a lane
       run at tt the words of a clk0 and a clk180 demux changed 92 to 158 ps
       before the nearest clk1 edge. The lane bench
       captures the words on both clk1 edges as the logic will. The input
       delays of the logic's timing are not built yet.
   * - S4
     - With a delay range just above one UI a wide eye touches one end of
       the scan at every skew, and the scan flagged a healthy link.
     - The reference scan takes the widest run even when it touches an end,
       and reports that it did.
   * - S5
     - The energy row counted one sixteenth of the clock wire and hid a miss.
     - ``energy_pj_per_bit`` counts the whole forwarded-clock driver and its
       termination. The 16-lane share is printed beside it as
       ``energy_share16_pj_per_bit``.
   * - S6
     - The spacing error between the two sampling phases was left out of the
       timing margin.
     - The lane bench measures the sampling instants of both phases for every
       delay code and prints the worse phase error. The model's use of both
       phases is not built yet.
