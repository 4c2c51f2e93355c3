Slicer kickback on the CTLE output
==================================

1. Method
---------

The six slices of the lane share the CTLE output through their rx_calmux
mission gates. Each StrongARM decision draws charge from its data pair's
gates, and that charge returns through the gates and the CTLE's output
resistance to the inputs of every slice. The pulse runs of the blocks bench
hold the slicers in precharge, so the model does not see this. The kick deck
``benches/blocks/kick.sp`` measures it on transistors.

The deck drives rx_ctle (boost on) from the long trace's pad with the lane's
serialisers and tx_sst, and loads its output with the six rx_calmux on
mission, the six rx_slicer with their rx_thsel selectors on the rx_ladder,
and the input inverters of each rx_demux. The middle slicers sit on code
128 and the outer ones one level step (45 mV at the design G) either side,
codes 112 and 144 at ss_hot. Each slicer clock comes from a bench source
behind 50 ohm into a two-stage driver of the clk_phase output size. The
pattern is the lane's PRBS, 96 compared symbols after three clock periods
on the flat line.

The deck runs twice at each corner, first with both clocks held low
(precharge) and then with them running. The clocked run's edges are placed
on the centre of the held run's middle eye. For every compared decision the
mean of each slicer's differential data input over the 12 ps aperture after
its clock's mid-supply rise is taken in both runs, and their difference is
the kick at that decision. The printed figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - kick_mv
     - rms of the difference over the compared decisions, worst slicer
   * - kick_signal_pct
     - largest magnitude of b, the part proportional to the held input, from
       the regression below (signed in kick_signal_signed_pct)
   * - kick_decision_mv
     - largest magnitude of any c_k
   * - kick_gain_pct, kick_neighbour_mv
     - mean b and mean magnitude of c_k over the six slicers, the mean effect
       for the model
   * - kick_residue_mv
     - rms of what the regression leaves, worst slicer

The regression is a least-squares fit of each slicer's difference:

.. code-block:: text

   difference = a + b x (held input - its mean) + sum over k of c_k d_k

d_k is +-1, the decision of each of the other two slicers on the same phase
at the same edge and of the three on the other phase one UI earlier. A fit
whose neighbours decide one way all but five times, or whose columns are
not independent, is undecided and fails.

2. Results
----------

The figures below come from the blocks bench at ss_hot (``make blocks
CORNER=ss_hot``) of commit d9817f8, schematic, with termination codes 25 and
26 on an 8-core AMD EPYC machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
   * - kick_mv (slicer 0)
     - 0.544
   * - kick of the six slicers (mV)
     - 0.513 to 0.544
   * - kick_signal_signed_pct
     - -0.88
   * - kick_gain_pct
     - -0.81
   * - kick_decision_mv
     - 0.082
   * - kick_neighbour_mv
     - 0.051
   * - kick_residue_mv
     - 0.047
   * - clock edges from the held eye's centre (ps)
     - 2.8
   * - CPU (s), both runs
     - 203

Nearly all of the kick is proportional to the signal. b of -0.71 to
-0.88% on a held input of 57 to 61 mV rms gives 0.50 to 0.54 mV, while the
constant a stays under 0.1 mV and the residue under 0.05 mV. Such a kick
scales each slicer's input by under 1%, which training takes up in the
thresholds it finds, so it closes the eye far less than its rms suggests.
kick_mv misses its 0.5 mV stretch limit at ss_hot by 0.044 mV, while
kick_signal_pct meets 2%. The neighbours' decisions move an input by under
0.1 mV, against the 2 to 5 mV that a transient of the double-tail slicer
gave, so the StrongARM's kick does not explain the shift of the outer
thresholds seen with that slicer. The mean effect (kick_gain_pct and
kick_neighbour_mv) is printed for the model but not yet carried by it.
