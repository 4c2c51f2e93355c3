=====================================
tx_ser2 and tx_sst: PAM4 transmitter
=====================================

1. Design
=========

Each bit of the PAM4 symbol is serialised 2:1 by its own tx_ser2 and drives one segment of the tx_sst driver. The MSB segment has two output units and the LSB segment one, so the pad settles at ``vdd * (1/4 + code/6)`` into a matched 50 ohm split termination, where code is ``2*msb + lsb``.

tx_ser2 is a clocked-inverter mux. The even branch passes ``d0`` while ``clk`` is high and the odd branch passes the latched ``d1`` while ``clk`` is low. Both branches drive one shared node, which an output inverter buffers. The ``d1`` latch is a static C2MOS latch that is transparent while ``clk`` is high, so it closes on the falling edge and ``d1`` can change during the odd half without reaching the output. Every output edge is launched by a clock edge, and the data inputs are settled long before. The block has 20 transistors.

tx_sst has three output units. Each unit is a 250-fin pmos and a 182-fin nmos sharing one gate, with a 120 ohm resistor from their drains to the pad. The switch is about 30 ohm of the 150 ohm unit at tt, small enough that the levels stay linear. Each segment has a pre-driver of three inverters, so the pad follows the input. The MSB chain is about twice the LSB chain. Its first stage is larger than that, and the LSB second stage is oversized, which brings the two segments to the pad within 1 ps of each other. The first stages load the serialisers with 17 fins (msb) and 7 fins (lsb). The block has 18 transistors.

The forwarded clock uses a third tx_ser2 with ``d0`` tied to vdd and ``d1`` tied to vss, whose output drives both ``msb`` and ``lsb`` of a third tx_sst. Its delay from the 8 GHz clock to the pad follows the data path over corners, because both pass through the same mux and driver. The extra tx_ser2 costs 20 transistors against driving the tx_sst straight from the clock source. The clock path has 38 transistors and the data path (two tx_ser2 and one tx_sst) has 58.

2. Ports
========

The ports of tx_ser2 are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - d0
     - input
     - even bit, sent while ``clk`` is high
   * - d1
     - input
     - odd bit, latched on the falling edge of ``clk`` and sent while ``clk`` is low
   * - clk, clkb
     - input
     - 8 GHz clock and its complement, full swing
   * - out
     - output
     - serial data at 16 Gb/s, non-inverting, drives one tx_sst input
   * - vdd, vss
     - supply
     - 0.7 V nominal

The ports of tx_sst are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - msb
     - input
     - MSB segment (two units), high pulls the pad up
   * - lsb
     - input
     - LSB segment (one unit), high pulls the pad up
   * - pad
     - output
     - driver output, 50 ohm at tt
   * - vdd, vss
     - supply
     - 0.7 V nominal

3. Timing
=========

``d0`` and ``d1`` change together while ``clk`` is low. A change must come at least 8 ps after the falling crossing of ``clk`` and at least 8 ps before its rising crossing, with 12 ps edges on the data. The testbench places the changes in the middle of this window, 31.25 ps before each rising edge, and also runs two extra serialisers with their changes at the two ends of the window. Their outputs match the nominal output within 0.08 ps at every corner (``window_shift_ps``).

The output follows the clock edges. The delay from the rising crossing of ``clk`` to the 50% crossing of ``out`` is ``ser_delay_ps``, and to the middle of a full 0-3 step at the pad it is ``pad_delay_ps``.

4. Results
==========

The table below gives the figures printed by ``benches/blocks/tx.sp``. Clock and data come from sources with 12 ps edges behind 50 ohm. Each serialiser drives a tx_sst input, and each pad has a 100/100 ohm split termination of ideal bench resistors and 150 fF of pad capacitance. Levels are averaged over the end of 250 ps holds. RLM is the smallest level step over the mean step. Edges are 10-90% for the serialiser and 20-80% of the full step at the pad. Skew is the MSB pad delay minus the LSB pad delay. Power is averaged over 2 ns of a 16-symbol sequence that holds each level four times and each level transition once.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - level 0 (mV)
     - 174.7
     - 184.0
     - 161.9
   * - level 1 (mV)
     - 291.5
     - 281.5
     - 300.2
   * - level 2 (mV)
     - 409.0
     - 380.4
     - 438.3
   * - level 3 (mV)
     - 525.6
     - 479.3
     - 574.6
   * - RLM
     - 0.996
     - 0.990
     - 0.991
   * - serialiser rise, 10-90% (ps)
     - 6.8
     - 10.1
     - 5.2
   * - serialiser fall, 10-90% (ps)
     - 6.5
     - 9.2
     - 5.2
   * - pad rise, 20-80% (ps)
     - 6.3
     - 8.8
     - 4.4
   * - pad fall, 20-80% (ps)
     - 6.1
     - 8.5
     - 4.3
   * - clk to serialiser output (ps)
     - 11.8
     - 14.9
     - 9.7
   * - clk to pad (ps)
     - 35.0
     - 44.8
     - 28.3
   * - MSB-LSB skew, rising (ps)
     - 0.56
     - 1.00
     - 0.38
   * - MSB-LSB skew, falling (ps)
     - 0.80
     - 0.56
     - 0.89
   * - data window shift (ps)
     - 0.02
     - 0.07
     - 0.02
   * - clock pad swing (mV pp)
     - 358
     - 299
     - 425
   * - clock pad duty cycle
     - 0.496
     - 0.500
     - 0.495
   * - data pad crossing after clock pad crossing (ps)
     - -1.7
     - -2.2
     - -1.4
   * - serialisers and pre-drivers (mW)
     - 0.277
     - 0.250
     - 0.344
   * - SST and termination (mW)
     - 4.21
     - 3.51
     - 5.07
   * - forwarded-clock wire, whole (mW)
     - 4.31
     - 3.73
     - 5.01
   * - clock inputs of three serialisers (mW)
     - 0.009
     - 0.007
     - 0.011

The budgets at tt are 2.5 mW for the serialisers and pre-drivers of both data segments and 4.3 mW for the SST driver and the receive termination. The power of the serialisers and pre-drivers includes the unit gate charge and the crowbar current of the output units. The SST figure counts only the current that the pulled-up units and the termination pull-up draw from vdd. One sixteenth of the forwarded-clock wire is 0.27 mW at tt.

The levels scale with rspread as well as vdd, because the bench termination is fixed. At ss_hot each unit is about 190 ohm and the driver about 63 ohm, so the swing is 295 mV instead of 333 mV. At ff_cold the driver is about 39 ohm and the swing 413 mV. The spacing stays even at every corner.

5. Design notes
===============

Dynamic retiming latch
----------------------

The first ``d1`` latch was a single clocked inverter storing on the gate of the next inverter. At ff_cold the testbench failed to find an operating point (gmin and source stepping both failed), because the storage node has no DC path while ``clk`` is low. The serialisers alone converged with that node at a mid level, and the failure came with the tx_sst load behind them. A clocked feedback inverter now holds the node, which adds 4 transistors to each tx_ser2, and the operating point is found at every corner.

MSB and LSB skew
----------------

The first pre-drivers had identical first stages and equal-effort tapers. The MSB chain drives twice the load of the LSB chain, so the MSB segment reached the pad 4.2 ps after the LSB segment at tt, which tilts every transition between the inner levels. The MSB chain was rescaled to about twice the LSB chain and the first two stages were trimmed in simulation. The skew is now at most 1.0 ps at every corner.

Clock duty cycle
----------------

With a 3:2 pmos to nmos ratio in the pre-driver stages, the forwarded-clock pad had a duty cycle of 0.490 at tt, because the first stages fell more slowly than they rose. A ratio near 4:3 balances the stages and brings the duty cycle to 0.495-0.500 over the three corners.

Load of the window serialisers
------------------------------

The first data-window check drove the late serialiser into an lsb input, which is lighter than the msb input of the reference serialiser. Its edges came 1.6 ps early at tt and read as a window error. Each window serialiser now drives the msb input of a tx_sst of its own.

Power of the clock sources
--------------------------

The ramp sources on ``clk`` and ``clkb`` take back the charge they give, so their own power reads near zero. The testbench instead costs the clock inputs as a CMOS buffer that draws the measured charge from vdd once a cycle.

6. Open points
==============

The driver impedance has no calibration, so it moves with rspread and the switch strength, from about 39 ohm at ff_cold to about 63 ohm at ss_hot. The receive thresholds and the CTLE range must cover the resulting swing. The SST and termination power at tt is 4.21 mW with an ideal 100/100 ohm termination, 2% under its budget, and the lane figure will move with the trimmed termination.
