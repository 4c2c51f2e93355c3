====================================
mocpamrx 32 Gb/s PAM4 lane datasheet
====================================

1. Description
==============

mocpamrx is one single-ended PAM4 die-to-die lane and its matching
transmitter for chiplet links over organic-package traces. It carries
32 Gb/s on one wire at 16 GBd, with an 8 GHz clock forwarded on a second wire
and half-rate sampling. Three StrongARM slicers on each clock phase compare the
equalised signal with thresholds from a resistor-ladder DAC, and each slicer's
offset is cancelled by a search on that same DAC with both its inputs on the
50% tap. The design is on the ASAP7 predictive FinFET kit at 0.7 V.

Every block of the data and clock path is a transistor subcircuit in its own
file under ``spice/``. Resistors and capacitors are ideal elements scaled by
the corner parameters ``rspread`` and ``cspread``, and each local net carries
0.15 fF of estimated wire load. No layout is drawn, so every figure in this
datasheet is from schematic simulation unless it says otherwise.

2. Operation
============

2.1 Data path
-------------

Four 8 Gb/s streams feed two half-rate serialisers (``tx_ser2``), one for each
of the two binary-weighted driver bits of a level. The SST driver (``tx_sst``)
has two 150 ohm units on the MSB and one on the LSB, 50 ohm in all, and puts
175, 292, 408 and 525 mV on the matched pad at the typical corner. The symbols
are Gray-coded, so the MSB stream alone is PRBS15.

At the receiver the split termination (``rx_term``) holds the pad at
mid-supply with 100 ohm legs under 5-bit trim. The CTLE (``rx_ctle``) is
pseudo-differential against the 50% tap of the ladder, with a boost bit for
each trace. Each of the six slicers sees the CTLE output through a
transmission-gate mux (``rx_calmux``), and its threshold pair sees the DAC
voltage (``rx_thsel``) against the 50% tap. Each slicer output is
demultiplexed 1:4 (``rx_demux``) to 2 GS/s, and the logic captures the words on
both edges of the 1 GHz clock.

2.2 Clock path
--------------

The forwarded clock comes from a third serialiser fed 1 and 0, so its edges
follow the data serialisers over corners. At the receiver it has its own
termination, an AC-coupled self-biased receiver (``clk_rx``), a 7-bit
switched-load delay (``clk_delay``) and the phase split and dividers
(``clk_phase``) that give clk0, clk180 and the 4, 2 and 1 GHz clocks.

2.3 Training
------------

The training steps are those of the sequencer, run here by the Python
reference in ``mocpamrx/training.py`` on tables that the lane bench simulates
at the same corner. The RTL sequencer is not built yet.

.. list-table:: Training steps and the tables behind them
   :header-rows: 1

   * - Step
     - Table simulated by the lane bench
   * - offset
     - each slicer's trip point on transistors with its threshold pair at v50
       and 25 mV above it (offset and G), searched on the DAC's transistor
       table from code 128 one code at a time
   * - termination up and down
     - rx_zqcal replica voltages for every code against the 100 ohm
       reference, searched from code 0
   * - middle threshold, coarse delay, outer thresholds, fine delay, final
       thresholds
     - the slicer-input waveform of a pre-run, the sampling instant of clk0
       and clk180 for every delay code, and each slicer's threshold per code
       at its data input
