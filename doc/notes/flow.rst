Lane logic: stock OpenROAD flow on ASAP7
========================================

1. Design
---------

lane_logic goes from the SystemVerilog under rtl/ through the stock ASAP7 flow of OpenROAD-flow-scripts (synthesis with the built-in slang front end, floorplan, placement, clock tree, global and detailed routing, fill and final report). The flow bench (``python3 -m mocpamrx.flow``) runs the flow's own Makefile with benches/flow/config.mk in a work folder outside the repository ($SIGNOFF_DIR under signoff, build/flow otherwise). It then times the routed netlist with its extracted SPEF in OpenSTA, one corner's libraries loaded at a time, with the committed SDC, and renders the routed GDS in KLayout. ``make flow`` runs the bench through ``signoff sim`` under its own configuration, benches/flow/flow.toml, which includes the locked limits, and ``make layout-plot`` copies its layout picture to plots/layout.png. The flow takes about 6,500 CPU seconds, and its fault a second flow, so neither runs in CI, whose sign-off of signoff/pam4_lane.toml keeps the flow rows in ``signoff/pending`` with the figures below. ``make flow-fault`` plants the layout fault.

2. Flow settings
----------------

The settings of benches/flow/config.mk are listed below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNER
     - WC
     - synthesis maps on the slow libraries
   * - CORNERS
     - slow (WC_NLDM_LIB_FILES), fast (BC_NLDM_LIB_FILES)
     - the flow repairs setup and hold at both corners in one OpenROAD run
   * - HOLD_SLACK_MARGIN
     - 20 ps
     - covers the change from estimated to extracted parasitics
   * - TNS_END_PERCENT, SKIP_LAST_GASP, SKIP_INCREMENTAL_REPAIR
     - 5, 1, 1
     - limit setup repair to one pass after the clock tree (section 5)
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 45 %, 0.60
     - a small square core that routes without violations
   * - NUM_CORES
     - 2
     - the bench's share of the machine

3. Constraints
--------------

The SDC (benches/flow/lane_logic.sdc) is in ps and fF. The clock is 1 GHz on the port clk, with a 5 % derate (0.95 early, 1.05 late). The port delays are listed below.

.. list-table::
   :header-rows: 1

   * - Ports
     - Max
     - Min
     - Source
   * - demux_words, after both edges of clk
     - 429.2 ps
     - 330.8 ps
     - lane bench window (below)
   * - reg_addr, reg_wdata, reg_write, rst_n
     - 250 ps
     - 50 ps
     - registers on clk next to the block
   * - codes, tx_word, rx_word, reg_rdata, done (outputs)
     - 500 ps
     - 0 ps
     - half a period left to the receivers

The demux word bits change between 330.8 ps (ff_cold) and 429.2 ps (ss_hot) after each clk1 edge, rising or falling (tt: 339.2 to 409.6 ps). These are word_change_early_ps and word_change_late_ps of ``mocpamrx.lane.word_window`` on the transistor lane's segment waveforms, from the lane bench (schematic, all three corners) in the clean-clone CI run of commit 0957d7a. rx_capture takes the words on both edges of clk, so each delay is set against both edges. The codes drive static analog inputs, and the words and the read data go to registers on clk, so the outputs leave half a period outside the block.

4. Figures
----------

The figures below come from the flow bench on commit 6b3c7d0 (layout, routed netlist with SPEF extracted by OpenRCX, OpenSTA at each corner). The run was started by ``signoff sim`` beside a second flow on a loaded machine. It stopped at the bench's former 60-minute time-out during fill insertion, after detailed routing had finished, and the bench was run again in the same folder, where the flow went on from the routed design.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - route_violations
     - 0
     - 0
   * - setup_slack_slow_ns
     - -0.836
     - at least 0
   * - hold_slack_slow_ns
     - 0.060
     - at least 0
   * - setup_slack_fast_ns
     - 0.104
     - at least 0
   * - hold_slack_fast_ns
     - 0.026
     - at least 0
   * - cells after routing, core area
     - 14,529, 3,255 um2
     -
   * - CPU time of the flow
     - about 6,470 s, 4,998 s of it in detailed routing
     - 900 s

The wall time of the run was about 62 minutes, so the bench's time-out is 150 minutes. The flow's own slack after the clock tree was -841.6 ps (setup) and 20.0 ps (hold), worst of both corners with estimated parasitics.

5. Failures met
---------------

The failures met on this flow are listed below with their cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - setup slack about -0.84 ns at the slow corner, before and after repair
     - in sweep_track, distance_of multiplies the target sixteenths by the total (8 x COUNT_WINDOW), subtracts it from 16 x ones, takes the magnitude and compares it in the cycle that updates the run and nearest registers, which is about 1.85 ns of logic at the slow corner
     - not fixed here. The product is static during a sweep, so registering it (or the distance, with the update a cycle later) takes the multiplier out of the cycle. The flow_setup_* rows stay open until the RTL changes.
   * - timing repair ran for many CPU minutes without a gain
     - every one of about 830 failing endpoints lies behind the path above, and the flow repaired all of them after the clock tree and again after global routing
     - setup repair works on the worst 5 % of endpoints, once, after the clock tree (TNS_END_PERCENT, SKIP_INCREMENTAL_REPAIR). Hold repair is kept at both corners.
   * - the flow takes more CPU time than its 15-minute budget
     - pin access of the 227 unique cell patterns and detailed routing of about 15,000 nets, each run twice (global and detailed routing)
     - none found in the flow settings. The cell count comes from the RTL (about 12,500 cells after synthesis).

6. Layout fault
---------------

The fault tests/faults/hold_margin_sign.patch writes HOLD_SLACK_MARGIN as -20 instead of 20, a slip of sign that a designer can make when the margin is read as an allowance. A negative margin lets the hold repair after the clock tree stop once the worst hold slack is above -20 ps, so the routed netlist keeps hold misses. Before repair the flow finds about 790 endpoints that miss hold at the 20 ps margin (mostly registers fed from the register bus ports and reset pins, whose 50 ps minimum input delay counts from the clk port ahead of the clock tree). With the patch, the flow's own worst hold slack was -17.1 ps after the clock tree and -3.6 ps after global routing (estimated parasitics, worst of both corners), against 20.0 and 27.6 ps without it. A first patched run stopped in detailed routing at the bench's former 60-minute time-out. A second one, the flow bench under benches/flow/flow.toml on a patched copy of commit 2e99343, finished (5,639 CPU s): 0 routing violations, setup -0.833 and 0.106 ns and hold 0.0106 and 0.0057 ns at the slow and fast corners. The routed parasitics closed the hold misses that the negative margin had left, so flow_hold_fast still passes and the fault is not caught. It stays in tests/faults as a listed miss, and a layout slip that a flow row catches is not built yet.
