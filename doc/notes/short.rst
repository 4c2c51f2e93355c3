Short-trace bench
=================

1. Design
---------

The short-trace bench (``short``, ``python3 -m mocpamrx.short``) sends PRBS15 PAM4 over ``chan_short`` into the receiver on transistors and counts the symbol errors of the six slicers at the codes that the sequencer RTL trains on the bench's own model. It runs once a corner through signoff and prints ``symbols`` and ``symbol_errors`` for the rows short_symbols and short_trace.

The deck ``benches/short/short.sp`` holds the blocks below. Every slice is the hand-written ``rx_slice`` (rx_calmux, rx_thsel, rx_slicer and rx_demux), and the demux words and clk1 carry the logic loads of the lane's top level.

.. list-table::
   :header-rows: 1

   * - Path
     - Blocks on transistors
     - Bench source
   * - data
     - chan_short, rx_term, rx_ctle with boost 0, six rx_slice, rx_ladder
     - PAM4 PWL behind 50 ohm at the trace's input, 15 ps edges, open-circuit levels of vdd x level / 3
   * - clock
     - clk_delay, clk_phase
     - 8 GHz pulse behind 50 ohm at the delay line's input, 15 ps edges
   * - codes
     - none
     - static levels of the register bits, ramped with the supplies

The data source stands in for the TX, whose serialisers and SST driver add devices but no function that this bench judges. Its levels are those of the SST driver, so a matched termination gives the lane's pad levels of 175 to 525 mV at tt. The clock enters clk_delay rather than clk_rx, so the trained delay code acts on transistors while the clock receiver, its termination and the forwarded-clock wire are left out. The bench clock is therefore free of the receiver's settling, which the lane's warm-up has to cover at ss_hot. The six slicers and the CTLE carry the lane's mismatch seed 7 (``lane.mismatch()``, 15 mV sigma on every input device).

2. Pre-runs and model
---------------------

The model case comes from the bench's own pre-runs at the corner. No table is shared with another bench. The pre-runs are listed below.

.. list-table::
   :header-rows: 1

   * - Table
     - Run
     - Deck
   * - leg resistance and calibration voltages of each trim code
     - ``termination.extract``
     - ``benches/blocks/term.sp``
   * - DAC output of each code
     - ``dac.table``
     - ``benches/blocks/dac.sp``, one selector
   * - threshold of each code at each slicer's data input
     - ``trips.measure``, three trip points a slicer
     - ``benches/short/trip.sp``, CTLE boost 0
   * - delay of each code, rising and falling edge
     - ``lane.delay_table``
     - ``benches/lane/delay.sp``
   * - pulse response and compression at both slicer inputs, clock instants at eight anchor codes
     - front run, 96 symbols
     - ``benches/short/short.sp``, delay code stepped
   * - input noise
     - ``.noise``, 10 MHz to 40 GHz
     - ``benches/short/noise.sp``, CTLE boost 0

The front run is also the pulse run. It steps the delay code through eight anchors for four clock periods each after eight periods of settling, and its slicer inputs are fitted from symbol 24 on. The line table placed by the anchors gives the sampling instant of every code. The case is written to ``case_short.json`` in the run folder and ``logic.train_on_model`` runs the RTL on it in Icarus.

3. Segments
-----------

The 256 checked symbols run as one segment with 64 warm-up symbols (4 ns) taken from the sequence before it and 24 symbols after it for the demux and the 1:2 capture, so the warm-up is paid once (the CPU design note). Until commit 632fd64 they ran as two segments of 128 side by side. The segment starts from the state that the front run ended in. The warm-up covers the kick that the transistors' internal nodes give the CTLE at the start of a run, which pulls v50 down by about 30 mV (section 5). The demux words are sampled on both edges of clk1 as the logic captures them, and the errors are counted and split as the lane does.

The printed figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Content
   * - symbols, symbol_errors
     - checked symbols and wrong ones over the segments
   * - errors_phase0, errors_phase1
     - symbol errors by the clock phase that decided them
   * - errors_slicer{s}_level{l}
     - wrong decisions of slicer s (0 to 2 on clk0, 3 to 5 on clk180, low, middle, high) with level l sent
   * - threshold_code_{s}, delay_code, term_up_code, term_dn_code
     - codes trained by the RTL
   * - flag_{step}, training_flags
     - training flags of the RTL and their count
   * - eye_height_mv, eye_width_ui
     - noise-free eye at the slicer input, worse phase, over the segments, and the same for each eye of each phase
   * - phase_error_ps, threshold_error_mv
     - trained sampling instant against the centre of its phase's eye, and each slicer's threshold at its trained code (from its trip table) against its eye's centre, as the lane prints them
   * - cpu_prerun_seconds, cpu_symbol_seconds, cpu_seconds
     - CPU seconds of the pre-runs, the segments and the whole bench

4. Figures
----------

With the segments started 4 ns before their checked symbols, the bench compared 256 symbols with no error at every corner (clean-clone CI run of commit 0957d7a, schematic, mismatch seed 7, PRBS15; the tt and ss_hot runs on commit 5eacdda gave the same figures). The table below gives its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - symbol errors in 256
     - 0
     - 0
     - 0
   * - worst eye at the slicer input (mV, UI)
     - 48.8, 0.783
     - 32.4, 0.732
     - 49.4, 0.658
   * - phase error (ps)
     - 0.25
     - 0.73
     - 5.04
   * - worst threshold error (mV)
     - 3.99
     - 6.44
     - 5.31
   * - delay code
     - 59
     - 54
     - 37
   * - CPU seconds
     - 3,134
     - 3,014
     - 3,438

The phase error at ff_cold, 5.0 ps, is larger than the lane's 2.2 ps there. The short trace has no row on it, and its eye is 0.66 UI wide.

With four segments of 16 warm-up symbols the same bench made 12 errors at tt and 30 at ss_hot (commit 0f88c45), and 0 at ff_cold (commit a711aae). Every error at tt fell in the first 16 checked symbols of a segment and every one at ss_hot in the first 42 (section 5).

The figures below are from the first runs, ``signoff sim signoff/pam4_lane.toml short --corner CORNER --out build/signoff/short_CORNER`` on commit 06a0003 (schematic, mismatch seed 7, PRBS15), before those changes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - symbols
     - 256
     - 256
     - 256
   * - symbol_errors
     - 1
     - 10
     - 26
   * - errors in the first eight checked symbols of a segment
     - 1
     - 8
     - 0
   * - training flags
     - 0
     - 0
     - 0
   * - delay code, termination codes
     - 83, 14/14
     - 74, 26/26
     - 58, 4/4
   * - threshold codes, slicers 0 to 5
     - 88 107 156 131 112 135
     - 88 106 156 133 111 135
     - 90 110 155 130 112 134
   * - noise-free eye, worse phase (mV, UI)
     - 42.3, 0.618
     - 29.5, 0.654
     - 41.3, 0.595
   * - pulse fit residual (mV rms)
     - 3.01
     - 4.94
     - 2.44
   * - input noise (mV rms)
     - 1.38
     - 1.83
     - 1.06
   * - CPU seconds, pre-runs and symbols
     - 1,835 and 1,665
     - 1,650 and 1,515
     - 1,871 and 1,861
   * - CPU seconds in all
     - 3,509
     - 3,173
     - 3,743
   * - wall minutes on a shared 8-core machine
     - 37
     - 25
     - 27

The short_symbols row is met at every corner. The short_trace row misses, as section 5 explains.

The bench takes about ten times the 6 CPU minutes that the architecture budgets for it. One segment of 112 UI costs about 380 CPU seconds at tt, 3.4 CPU seconds a UI for the six slices, the delay line and the clock splitter, so the 256 checked symbols alone cost at least 870 CPU seconds with no warm-up. The trip tables take 26 to 34 bisection runs of about 30 CPU seconds each, and the delay table, front run and DAC table add about 900 CPU seconds. The 60-minute time-out is about twice the 25 to 37 minutes of wall time seen on a loaded machine.

5. Design failures
------------------

Start-up errors in the first checked symbols
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the one error is checked symbol 2 of segment 1, a level 3 that the clk180 upper slicer decided low although the slicer input carried 78 to 85 mV for level 3 and its table threshold was 57 mV. At ss_hot 8 of the 10 errors lie in the first eight checked symbols of a segment, on slicers of both phases. The reference output of the CTLE (ctlep) falls from 353 mV to 342 mV over the first 6 ns of every segment with a time constant near 1 ns, so v50 is still rising from a start-up dip when the checked symbols begin. The 1 pF on v50 recovers through the ladder, while each DAC output holds its initial value on its own capacitance, and the threshold pair sees the difference multiplied by G. A 16-symbol warm-up (1.5 ns from the start of the supplies) is therefore too short. Waiting out a 1 ns time constant to 1 mV of threshold would take about 100 symbols a segment, so the fix is to remove the dip at start-up rather than to warm up longer. The lane's start-up errors at ss_hot, which its note puts down to the clock receiver, show the same pattern in a bench that has no clock receiver.

The tt deck of segment 1 was run again to 2.5 ns with v50 and the DAC outputs probed (``build/dev/short/dbg_seg1``, the bench's own include files). v50 starts at 324 mV against the 350 mV of its initial condition, dips to 320 mV and recovers with a time constant near 1 ns, while the DAC output of slicer 5 holds 353 to 355 mV. The difference that the slicer's threshold pair sees fell from 31 mV at the start to 11.4 mV at 1.6 ns, when the error was made, and to 7.5 mV at 2.4 ns, still falling, so the slicer's threshold then lay well above its table value. Three start-up fixes were tried on the same deck, and none removed the dip, so the bench keeps the start from zero with ramped supplies:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Result
   * - start from the operating point, ``rshunt=1e12`` for the demux storage nodes and the ladder and DAC levels as node sets
     - ``build/dev/short/fix_seg1``
     - no operating point after 4 CPU minutes of gmin stepping, more than half a segment's cost, so the run was stopped
   * - supplies and register bits at their full level from time zero, with uic
     - ``build/dev/short/dc_seg1``
     - v50 at 329 mV at 0.25 ns and 339 mV at 1 ns, a dip two thirds of the first
   * - initial conditions at v50 on both calibration nodes of every rx_calmux, every slicer input and both CTLE outputs, with and without the supply ramp
     - ``build/dev/short/f1``, ``build/dev/short/f2``
     - v50 at 318 and 326 mV at its lowest, no better

The charge that v50 loses at the start is therefore not taken by the calibration muxes, the slicer inputs or the supply ramp. The rest of the blocks on v50 (the CTLE's reference branch and the threshold pairs of the six slicers) start with their own nodes at zero, and those are the next to be given initial conditions. The best figures stand as measured in section 4.

Upper slicers deciding level 2 as 3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every one of the 26 errors at ff_cold is a level 2 that the clk180 upper slicer (slicer 5, code 134) decided as 3, spread over all four segments. At the clk180 instants the slicer input carried level 2 at 25 to 44 mV and level 3 at 80 to 87 mV, and the slicer's trip table puts code 134 at 56.0 mV, near the centre of that eye. In the segments the slicer therefore trips at least 12 mV below its table. The table rises by 5.8 mV a code there, a G near 6.7 against the 3 to 4 of the design, so the threshold pair works far off balance at this code. The two errors at ss_hot outside the start-up are of the same kind on the clk0 upper slicer (checked symbol 52 of segment 0 and 62 of segment 1). This is the pattern of the lane's open PRBS rows, where the upper slicers decide away from the static trip points of the trip deck at the same codes. Kickback into the threshold selector's output (L2 of the design review), which a static trip run does not show, is the suspected cause, and the fix lies in rx_slicer and rx_thsel rather than in this bench.

5. Design failures
------------------

Start-up errors on the upper slicers
    At tt the bench made 12 errors in 256 symbols, nearly all a level 3 that an upper slicer decided lower, although at each of them the slicer input lay 12 to 29 mV above the slicer's threshold and the phase and threshold errors against the eye were under 0.5 ps and 5.3 mV. All of them fell in the first 16 checked symbols of a segment (1 to 2 ns into the run). A segment run again with v50 and the CTLE outputs written out showed the cause. Under ``uic`` the transistors' internal drain and thermal nodes, which ``.ic`` rejects, start at zero, the CTLE outputs jump by about 200 mV in the first picosecond, and v50 is pulled 29 mV down through the reference branch and recovers with a time constant near 1.2 ns. At ss_hot errors came up to 3.6 ns into the run. Starts from an operating point with the state as ``.ic`` or ``.nodeset`` did not run (lane design notes, section 3). The warm-up is now 64 symbols, and the checked symbols run in two segments so that the warm-up is paid twice.
