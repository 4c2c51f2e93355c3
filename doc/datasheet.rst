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

3. Blocks and ports
===================

The leaf blocks are listed below with their ports as built. Bus bits are
separate ports, most significant bit first. Codes and enables are static
CMOS levels. Each block's own design note in ``doc/notes`` gives its sizes,
its bench and the failures met on the way.

.. list-table:: Leaf blocks
   :header-rows: 1
   :widths: 12 40 48

   * - Block
     - Ports
     - Function as built
   * - tx_ser2
     - d0 d1 clk clkb out vdd vss
     - 2:1 mux, out = d0 while clk is high and the latched d1 while clk is
       low, 20 devices
   * - tx_sst
     - msb lsb pad vdd vss
     - three 150 ohm units (120 ohm resistor and about 30 ohm of switch),
       MSB two units, three-inverter pre-drivers, 18 devices
   * - chan_long, chan_short
     - in out
     - generated RLGC ladders with a lossless line for the delay, 7 dB and
       2 dB at 8 GHz, 150 fF pads at each end
   * - rx_term
     - pad up4..up0 dn4..dn0 vdd vss
     - 100 ohm legs, always-on base segment and five binary segments, a
       higher code gives a lower resistance, 22 devices
   * - rx_zqcal
     - rref up4..up0 dn4..dn0 cal_en vcal_up vcal_dn vdd vss
     - replica legs, vcal_up on the reference node, vcal_dn between a
       pull-up copy and a pull-down replica, cal_en low opens every replica,
       70 devices
   * - rx_ctle
     - in ref boost outp outn vdd vss
     - two complementary source-degenerated branches with divider loads,
       boost switches 30 fF onto each degeneration node, 8 devices
   * - rx_ladder
     - vdd vss taps16..taps0 v50
     - 1400 ohm ends and sixteen 75 ohm segments from 35% to 65% of vdd,
       1 pF on v50
   * - rx_thsel
     - taps16..taps0 code7..code0 vth vdd vss
     - two 16:1 trees pick the coarse segment, a 16 x 10 kohm fine string
       and a third tree pick the fine node, 200 fF on vth, 196 devices
   * - rx_calmux
     - ctlep ctlen v50 vcal_up vcal_dn sel1 sel0 inp inn vdd vss
     - transmission gates: 00 mission, 01 both on v50, 10 vcal_up against
       v50, 11 vcal_dn against v50, 28 devices
   * - rx_slicer
     - inp inn thp thn clk q qb vdd vss
     - StrongARM with a 2-fin data pair and a 7-fin threshold pair on one
       tail (G about 3.5), direct-drive SR latch, 25 devices
   * - clk_rx
     - pad out vdd vss
     - 40 fF coupling, self-biased inverter with 40 kohm feedback, three
       more inverters, 8 devices
   * - clk_delay
     - in code6..code0 out vdd vss
     - 36 inverting stages in two matched halves, transmission-gate
       switched gate-capacitor loads, three upper bits as thermometer
       segments, 230 devices
   * - clk_phase
     - in clk0 clk180 clk4 clk2 clk1 vdd vss
     - phase split with cross-coupled alignment, 3-bit synchronous counter
       for the 4, 2 and 1 GHz clocks, 125 devices
   * - rx_demux
     - d clk clk4 clk2 q3 q2 q1 q0 vdd vss
     - four-stage shift register of C2MOS flops on the slicer's own clock
       and a four-bit word register on clk2 retimed by the falling edge of
       that clock, q0 the oldest decision, clk4 unused, 102 devices

4. Performance
==============

The table below gives the figures of one full sign-off run, ``signoff run
signoff/pam4_lane.toml`` as ``.ci/run`` calls it on a fresh clone, at the
three corners of the locked limits (2297 s of CI wall time). Every figure is from schematic simulation in ngspice 45. The
lane figures come from the ``lane`` bench (mocpamrx/lane.py) and the block
figures from the ``blocks`` bench (mocpamrx/blocks.py). A short run proves no
low error rate: each corner compares 512 PAM4 symbols (1,024 bits), and
ngspice's devices carry no noise in transient.

.. list-table:: Figures by corner
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - PRBS15 symbol errors, long trace
     - 0
     - 0
     - 0
     - 34
     - lane
   * - PAM4 symbols compared
     - at least 512
     - 512
     - 512
     - 512
     - lane
   * - Worst eye height at the slicer input (mV)
     - at least 20 at ss_hot
     - 38.3
     - 27.3
     - 39.2
     - lane
   * - Worst eye width at the slicer input (UI)
     - at least 0.30 at ss_hot
     - 0.751
     - 0.721
     - 0.733
     - lane
   * - Energy, whole clock wire counted (pJ/bit)
     - at most 0.6 at tt
     - 0.326
     - 0.276
     - 0.392
     - lane
   * - Energy, 1/16 of the clock wire (pJ/bit)
     - printed only
     - 0.199
     - 0.165
     - 0.243
     - lane
   * - Trained phase against the eye centre (ps)
     - at most 3
     - 4.06
     - 4.21
     - 1.61
     - lane
   * - Trained thresholds against the eye centres (mV)
     - at most 6.6
     - 5.59
     - 4.79
     - 5.13
     - lane
   * - Slicer offset before trim, worst of six, lane seed (mV)
     - printed only
     - 84.8
     - 82.6
     - 84.1
     - lane
   * - Slicer offset after trim, worst of six, lane seed (mV)
     - at most 5 (mismatch bench)
     - 2.08
     - 6.71
     - 6.47
     - lane
   * - Termination after calibration (ohm)
     - 45 to 55
     - 49.6
     - 49.5
     - 49.2
     - blocks
   * - Pull-up trim code
     - printed only
     - 15
     - 26
     - 5
     - blocks
   * - Pull-down trim code
     - printed only
     - 15
     - 26
     - 6
     - blocks
   * - Threshold at code 0 (% of vdd)
     - at most 36
     - 35
     - 35
     - 35
     - blocks
   * - Threshold at code 255 (% of vdd)
     - at least 64
     - 64.8
     - 64.8
     - 64.9
     - blocks
   * - Smallest DAC step (LSB)
     - at least 0.1
     - 0.959
     - 0.952
     - 0.965
     - blocks
   * - Mean DAC step (% of vdd)
     - at most 0.12
     - 0.117
     - 0.117
     - 0.117
     - blocks
   * - Largest delay step (ps)
     - at most 2.5
     - 2.11
     - 3.08
     - 2.07
     - blocks
   * - Delay range (ps)
     - at least 70
     - 111.6
     - 152.4
     - 86.7
     - blocks

The eye at the slicer input at the typical corner is shown below, folded over
two UI from segment 0 of the lane run (256 checked symbols).

.. image:: ../plots/eye_tt.png

5. Energy
=========

The lane bench gives each part of the lane its own supply and averages every
supply current over the checked symbols. The binding figure counts the whole
forwarded-clock driver and its termination. A 16-lane module would share one
clock wire, and that share is printed beside it as
``energy_share16_pj_per_bit``. The table below gives each supply at the
typical corner, from the same run as section 4.

.. list-table:: Supply power at tt (mW)
   :header-rows: 1

   * - Part
     - mW
   * - TX data serialisers
     - 0.0129
   * - TX data SST driver and pre-drivers
     - 2.06
   * - RX data termination, replicas open
     - 2.46
   * - forwarded-clock serialiser and driver
     - 1.87
   * - forwarded-clock termination
     - 2.48
   * - clock receiver, delay, phase split, dividers
     - 0.342
   * - CTLE
     - 0.925
   * - six slicers
     - 0.07
   * - ladder, six selectors, six muxes
     - 0.123
   * - six demuxes
     - 0.0884
   * - total
     - 10.4

6. Training results
===================

The codes that the training reference chose at each corner, from the same
run, are listed below. The offsets are those of the lane's one mismatch seed
(seed 7, 15 mV sigma on every input device), referred to each slicer's data
input. The offset after trim is the trip point measured with the trimmed
code's DAC voltage on the threshold pair.

.. list-table:: Trained codes and slicer offsets (slicers 0-2 on clk0, 3-5 on clk180, low, mid, high)
   :header-rows: 1

   * - Corner
     - Term up/dn
     - Delay
     - Threshold codes
     - Offset before trim (mV)
     - Offset after trim (mV)
     - G
   * - tt
     - 15/15
     - 62
     - 94, 109, 158, 135, 111, 136
     - 23.1, 49.2, -33.8, -84.8, 42.8, 18.9
     - 2.08, -0.366, 1.34, -1.1, 0.854, -0.122
     - 3.12, 3.29, 3.41, 4.05, 3.68, 4.16
   * - ss_hot
     - 26/26
     - 49
     - 95, 105, 156, 140, 111, 136
     - 24.5, 48.7, -32.1, -82.6, 41.9, 17.7
     - -0.122, -1.34, 3.3, 5.98, 6.71, 1.83
     - 3.04, 3.15, 3.28, 4.14, 3.66, 4.17
   * - ff_cold
     - 5/6
     - 45
     - 93, 108, 158, 134, 113, 136
     - 25.5, 49.2, -33.8, -84.1, 44.6, 21.6
     - -0.61, -1.34, 2.08, 3.54, 3.05, 6.47
     - 3.13, 3.26, 3.33, 4.15, 3.56, 4.18

7. Open items
=============

Three rows of the run in section 4 miss their limits. The lane makes 34
symbol errors in 512 at ff_cold, with its trained phase 1.6 ps and its
thresholds 5.1 mV from the eye centres, and the cause is not found yet. The
largest step of clk_delay is 3.08 ps at ss_hot, because its smallest
switched load adds more than one LSB. The trained phase is 4.1 ps from the
eye centre at tt and 4.2 ps at ss_hot, against the project's 3 ps.

The specification's mismatch, short-trace, logic and flow benches, the
statistical-eye model, the sequencer RTL and the four faults are not built
yet, and their rows stand in ``signoff/pending`` with their reasons. The
codes that the lane applies come from the Python training reference on the
lane's own pre-run tables, not yet from the RTL trained on the model. The
datasheet's eyes and margin with every wire load doubled are not built yet.
