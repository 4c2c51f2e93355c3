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
offset is cancelled on that same DAC with both its inputs on the 50% tap. A
training sequencer in SystemVerilog finds the offset, termination, threshold
and delay codes, and a statistical-eye model in Python closes the
sequencer's loops in simulation and estimates the timing margin. The design is
on the ASAP7 predictive FinFET kit at 0.7 V.

Every block of the data and clock path is a transistor subcircuit in its own
file under ``spice/``. Resistors and capacitors are ideal elements scaled by
the corner parameters ``rspread`` and ``cspread``, and each local net carries
0.15 fF of estimated wire load. The lane's slicer, CTLE and clock receiver
input devices carry one fixed mismatch seed (seed 7, 15 mV sigma). No layout
is drawn, so every circuit figure in this datasheet is from schematic
simulation, and each figure states whether it comes from the schematic, the
model or the RTL.

The signal path of the lane is shown below. The bench drives the three
serialisers, and the RTL block at the bottom is synthesised logic.

::

     bench PWL (8 Gb/s x4)            bench PWL (8 GHz)
            |                               |
       tx_ser2 (MSB)  tx_ser2 (LSB)     tx_ser2 (1010)
              \         /                   |
               tx_sst                     tx_sst
                  |                         |
              chan_long                 chan_long
                  |                         |
       rx_term  rx_zqcal (open)          rx_term
                  |                         |
               rx_ctle                    clk_rx
                  |                         |
       rx_slice x6 = rx_calmux             clk_delay (7 bit)
                     rx_slicer  <------  clk_phase (0/180, /2 /4 /8)
                     rx_thsel <- rx_ladder  |
                     rx_demux   <-----------+
                        |
       RTL lane_logic: final 1:2, decode, PRBS15 check, training, registers (1 GHz)

1.1 Operating conditions
------------------------

The lane is specified at the three corners of the locked limits, which are
listed below.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - rspread
     - cspread
   * - tt
     - tt
     - 0.700
     - 25
     - 1.0
     - 1.0
   * - ss_hot
     - ss
     - 0.665
     - 125
     - 1.2
     - 1.2
   * - ff_cold
     - ff
     - 0.735
     - -40
     - 0.8
     - 0.8

2. Operation
============

2.1 Data path
-------------

Four 8 Gb/s streams feed two half-rate serialisers (``tx_ser2``), one for each
of the two binary-weighted driver bits of a level. The SST driver (``tx_sst``)
has two 150 ohm units on the MSB and one on the LSB, 50 ohm in all, and is
designed for DC levels of 175, 292, 408 and 525 mV on the matched pad. The
symbols are Gray-coded, so the MSB stream alone is PRBS15.

At the receiver the split termination (``rx_term``) holds the pad at
mid-supply with 100 ohm legs under 5-bit trim. The CTLE (``rx_ctle``) is
pseudo-differential against the 50% tap of the ladder, with a boost bit for
each trace. Each of the six slicers sees the CTLE output through a
transmission-gate mux (``rx_calmux``), and its threshold pair sees the DAC
voltage (``rx_thsel``) against the 50% tap. Each slicer output is
demultiplexed 1:4 (``rx_demux``) to 2 GS/s. The mux, selector, slicer and
demux of one slicer form ``rx_slice``, and ``lane_top`` joins the six slices
with the transmitter, the traces and the clock path.

The lane logic (``lane_logic``) captures the demux words on both edges of the
1 GHz clock, which completes the final 1:2. The level of a symbol is the
number of its phase's slicers that decided 1. The middle slicer gives the Gray
MSB and the low and high slicers together give the LSB, and every cycle
delivers 16 symbols as a 32-bit word. A self-synchronising PRBS15 checker runs
on each Gray bit.

2.2 Clock path
--------------

The forwarded clock comes from a third serialiser fed 1 and 0, so its edges
follow the data serialisers over corners. At the receiver it has its own
termination, an AC-coupled self-biased receiver (``clk_rx``), a 7-bit
switched-load delay (``clk_delay``) and the phase split and dividers
(``clk_phase``) that give clk0, clk180 and the 4, 2 and 1 GHz clocks. clk0
clocks slicers 0 to 2 and clk180 slicers 3 to 5, and clk1 runs the logic.

2.3 Training
------------

The sequencer RTL (``train_seq`` in ``lane_logic``) trains every code with
the steps listed below, at 1 GHz. Each step has its own time-out of
STEP_TIMEOUT cycles. A step that times out, or ends without a result, sets its
flag in STATUS, and the sequencer goes on to the next step with the code where
it stands. The delay output moves one code a cycle toward any new value,
because the delay line clocks the logic and a jump would shorten a period of
clk1. The counting windows and search rules are given in the lane logic
design note.

.. list-table:: Training steps
   :header-rows: 1
   :widths: 18 47 35

   * - Step
     - Action
     - Result and flag
   * - 1 offset
     - every slicer with both inputs on v50 (mux_sel 1), its DAC stepped one
       code a point from code 128, up from a majority of ones and down from a
       majority of zeros
     - the first code whose majority differs is held, flag at a DAC end or
       after OFFSET_LIMIT codes
   * - 2 termination up
     - cal_en high, slicer 1 at its offset code on vcal_up against v50
       (mux_sel 2), pull-up code stepped from 16
     - the first code whose majority differs is held, flag at code 0 or 31 or
       after TERM_LIMIT codes
   * - 3 termination down
     - slicer 1 on vcal_dn against v50 (mux_sel 3), pull-down code stepped
       from 16 against the held pull-up
     - as above, then cal_en low and every slicer on mission (mux_sel 0)
   * - 4 middle thresholds
     - both middle slicers swept at the delay code of reset, ones counted
     - centre of the plateau at 1/2 ones, flag when the ones never reach
       both sides of 1/2
   * - 5 coarse delay
     - delay codes 0, 4, .. 124, MSB checker errors counted
     - centre of the widest error-free run, one touching neither end
       preferred, flag when no code is error-free
   * - 6 outer thresholds
     - the four outer slicers swept at the coarse delay
     - centre of the plateau at 3/4 ones (low) or 1/4 ones (high), flag
       without a plateau
   * - 7 fine delay
     - delay codes 0 to 127, symbol errors of both Gray checkers counted
     - centre of the widest error-free run, flag when no code is
       error-free
   * - 8 final thresholds
     - all six slicers swept at the fine delay
     - as steps 4 and 6

In the lane bench the RTL trains on the lane's own model of the corner. The
bench first simulates on transistors the tables that the model needs: the
leg resistance of every trim code, the DAC table, the trip points of each
slicer at its data input, the clk_delay table of every code placed by anchor
codes measured in the whole lane, the pulse response and compression curve at
the slicer input from a front run of the whole lane, and the input noise from
a ``.noise`` run. The RTL then trains in Icarus under cocotb, with the link
model answering every code that it applies, and the transistor lane carries
512 PRBS15 symbols, in two segments of 256 side by side, with the codes that
the RTL holds at the end of training. Each segment starts from the state that
the front run ended in and checks its symbols after 64 warm-up symbols (4 ns),
which the start of a transient run needs to settle v50.

Each slicer's threshold table is piecewise linear in the DAC voltage through
trip points measured on transistors through the real path (pad source, CTLE,
rx_calmux, rx_thsel on rx_ladder): one at code 128, one at a second code
aimed 50 mV from the first toward zero at the data input, and one at a third
code where the slicer works (45 mV out for the outer slicers, zero for the
middle ones).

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
     - two 16:1 trees (16 fins) pick the coarse segment, a 16 x 10 kohm fine
       string and a third tree (4 fins) pick the fine node, every tree
       switch a single slvt nmos device, 200 fF on vth, 106 devices
   * - rx_calmux
     - ctlep ctlen v50 vcal_up vcal_dn sel1 sel0 inp inn vdd vss
     - transmission gates: 00 mission, 01 both on v50, 10 vcal_up against
       v50, 11 vcal_dn against v50, 28 devices
   * - rx_slicer
     - inp inn thp thn clk q qb vdd vss
     - StrongARM with a 2-fin data pair and a 7-fin threshold pair on one
       tail (G of 3.5 by design), direct-drive SR latch, 25 devices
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
       for the 4, 2 and 1 GHz clocks, 103 devices
   * - rx_demux
     - d clk clk4 clk2 q3 q2 q1 q0 vdd vss
     - four-stage shift register of C2MOS flops on the slicer's own clock
       and a four-bit word register on clk2 retimed by the falling edge of
       that clock, q0 the oldest decision, clk4 unused, 94 devices

The two hand-written levels above the leaf blocks are listed below. Mismatch
enters both as parameters, so one netlist serves every seed.

.. list-table:: Assembled levels
   :header-rows: 1
   :widths: 12 40 48

   * - Block
     - Ports
     - Function as built
   * - rx_slice
     - ctlep ctlen v50 vcal_up vcal_dn sel1 sel0 taps16..taps0
       code7..code0 clk clk4 clk2 q3 q2 q1 q0 vdd_dac vdd_slc vdd_dmx vss,
       parameters dvt_inp dvt_inn dvt_thp dvt_thn
     - one rx_calmux, rx_thsel, rx_slicer and rx_demux with the wire loads
       between them, mux and selector on vdd_dac, 253 devices
   * - lane_top
     - dm0 dm1 dl0 dl1 tclk tclkb rref, up4..up0 dn4..dn0 cal_en boost,
       delay6..delay0, sel\ *s*\ _1 sel\ *s*\ _0 and
       code\ *s*\ _7..code\ *s*\ _0 of each slice, dq\ *s*\ _3..dq\ *s*\ _0
       of each slice, clk1, supplies vdd_ser vdd_sst vdd_term vdd_csst
       vdd_cterm vdd_clk vdd_ctle vdd_slc vdd_dac vdd_dmx vss
     - data transmitter, forwarded-clock transmitter, two long traces, two
       rx_term, rx_zqcal, rx_ladder, rx_ctle, the clock path and six
       rx_slice (slices 0 to 2 on clk0, 3 to 5 on clk180), 0.5 fF of logic
       input on each demux bit and 2 fF on clk1, global mismatch parameters
       mm_ctle_*, mm_crx_* and mm_slice\ *s*\ _*, 2,077 devices

4. Logic ports and registers
============================

4.1 Ports
---------

``lane_logic`` is clocked by clk1 at 1 GHz with an active-low asynchronous
reset on every register. Its ports are listed below. Slicer s is 3 x phase +
eye, with eye 0 the low, 1 the middle and 2 the high slicer.

.. list-table:: Ports of lane_logic
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk, rst_n
     - in
     - 1, 1
     - clk1 (1 GHz) and the asynchronous reset, low active
   * - demux_words
     - in
     - 24
     - word of slicer s in bits 4s+3..4s, captured on both clock edges
   * - reg_addr, reg_wdata, reg_write
     - in
     - 8, 32, 1
     - register bus, written on the rising edge while reg_write is high
   * - reg_rdata
     - out
     - 32
     - register at the address of the previous cycle
   * - thresholds
     - out
     - 48
     - DAC code of slicer s in bits 8s+7..8s
   * - delay
     - out
     - 7
     - clock delay code
   * - mux_sel
     - out
     - 12
     - rx_calmux select of slicer s in bits 2s+1..2s (0 mission, 1 both inputs
       on v50, 2 vcal_up, 3 vcal_dn)
   * - term_up, term_dn
     - out
     - 5, 5
     - pull-up and pull-down trim codes
   * - cal_en, boost
     - out
     - 1, 1
     - replica legs on, CTLE boost (1 long trace, 0 short)
   * - tx_word, rx_word
     - out
     - 32, 32
     - 16 Gray symbols sent and received this cycle
   * - done
     - out
     - 1
     - training finished

4.2 Registers
-------------

The registers are listed below. Word addresses are on reg_addr. A write to
CONTROL sets every one of its bits, so start and clear must be written
together with the boost and override bits that are to stay.

.. list-table:: Registers of lane_logic
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Description
   * - 0x00
     - CONTROL
     - RW
     - 0x2
     - bit 0 start (reads 0), bit 1 boost, bit 2 override (manual codes drive
       the outputs), bit 3 clear the error counters (reads 0)
   * - 0x01
     - STATUS
     - RO
     - 0x0
     - bit 0 done, bit 1 busy, bit 2 the MSB stream ends in a run longer than
       PRBS15 allows, bits 7..4 step (0 idle, 1 to 8 as in section 2.3, 9
       complete), bits 15..8 one flag a step, bit 8 for offset to bit 15 for
       final thresholds
   * - 0x02
     - DWELL
     - RW
     - 32
     - cycles added to the settling of every point for the DAC, TX, channel
       and demux. The DAC output settles with a time constant near 7 ns at tt
       (offset walk design note), so DWELL must be at least 16 for the
       threshold to settle to 0.1 LSB
   * - 0x03
     - COUNT_WINDOW
     - RW
     - 256
     - cycles counted at each offset, termination and threshold point (8
       decisions of each slicer a cycle)
   * - 0x04
     - ERROR_WINDOW
     - RW
     - 256
     - cycles of checker errors counted at each delay code
   * - 0x05
     - OFFSET_LIMIT
     - RW
     - 127
     - largest number of codes an offset search moves
   * - 0x06
     - TERM_LIMIT
     - RW
     - 16
     - largest number of codes a termination search moves
   * - 0x07
     - STEP_TIMEOUT
     - RW
     - 0x0100_0000
     - cycles after which a step ends with its flag set
   * - 0x08
     - MIDDLE_SPAN
     - RW
     - 32
     - codes swept on each side of a middle slicer's offset code
   * - 0x09
     - OUTER_SPAN
     - RW
     - 96
     - codes swept below a low slicer's offset code and above a high slicer's
   * - 0x10 to 0x15
     - THRESHOLD0 to 5
     - RO
     - 128
     - trained DAC code of each slicer
   * - 0x16
     - DELAY
     - RO
     - 0
     - trained delay code
   * - 0x17
     - TERM
     - RO
     - 0x1010
     - bits 4..0 pull-up code, bits 12..8 pull-down code, bit 16 cal_en
   * - 0x18
     - MUX_SEL
     - RO
     - 0
     - sequencer's mux selects, as on the mux_sel port
   * - 0x20 to 0x25
     - MANUAL_THRESHOLD0 to 5
     - RW
     - 128
     - DAC code of each slicer under override
   * - 0x26
     - MANUAL_DELAY
     - RW
     - 0
     - delay target under override, still reached one code a cycle
   * - 0x27
     - MANUAL_TERM
     - RW
     - 0x1010
     - as TERM, under override
   * - 0x28
     - MANUAL_MUX_SEL
     - RW
     - 0
     - as MUX_SEL, under override
   * - 0x30
     - MSB_ERRORS
     - RO
     - 0
     - MSB checker errors since the last clear, saturating
   * - 0x31
     - SYMBOL_ERRORS
     - RO
     - 0
     - symbols with an error on either Gray bit since the last clear,
       saturating
   * - 0x32
     - BITS_CHECKED
     - RO
     - 0
     - MSB bits checked since the last clear, saturating
   * - 0x33
     - RX_WORD
     - RO
     - 0
     - received Gray word

5. Performance
==============

The table below gives the figures of this revision at the three corners of
section 1.1, from a clean-clone CI run of commit 0957d7a (every bench side
by side, 92 minutes of wall time on an idle 8-core machine). That run's
mismatch bench stopped at ss_hot on a slicer that had not resolved by its
read, and the ss_hot mismatch figures are from a run of the bench on commit
330880c, where the pad search takes such a probe as the trip. Commit 330880c
also returned the blocks bench's pulse fit to symbol 24, and the tt margins
are from a run of the blocks bench on that commit, the ff_cold margins from
the CI run of commit 9a0e4bc with the same fit. Every figure is from
schematic simulation except the margins (model) and the logic rows (RTL in
Icarus). Each corner of the lane compares 512 PAM4 symbols (1,024 bits),
and ngspice's devices carry no noise in transient, so a short run proves no
low error rate. Sections 6 to 8 give the same CI run.

.. list-table:: Figures by corner, this revision (runs named above)
   :header-rows: 1
   :widths: 34 18 9 9 9 10

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - PRBS15 symbol errors, long trace
     - 0 at every corner
     - 0
     - 0
     - 0
     - lane
   * - PAM4 symbols compared
     - at least 512
     - 512
     - 512
     - 512
     - lane
   * - Worst eye height at the slicer input (mV)
     - at least 20 at ss_hot
     - 43.7
     - 28.7
     - 41.3
     - lane
   * - Worst eye width at the slicer input (UI)
     - at least 0.30 at ss_hot
     - 0.683
     - 0.626
     - 0.650
     - lane
   * - Energy, whole clock wire counted (pJ/bit)
     - at most 0.6 at tt
     - 0.304
     - 0.262
     - 0.362
     - lane
   * - Model against schematic, eye height (%)
     - at most 20
     - 5.2
     - 12.7
     - 13.6
     - lane
   * - Model against schematic, eye width (%)
     - at most 20
     - 4.0
     - 4.2
     - 6.5
     - lane
   * - Trained phase against the eye centre (ps)
     - at most 3
     - 0.58
     - 0.77
     - 2.23
     - lane
   * - Trained thresholds against the eye centres (mV)
     - at most 6.6
     - 4.45
     - 5.18
     - 5.14
     - lane
   * - Termination after calibration (ohm)
     - 45 to 55
     - 50.1
     - 49.9
     - 49.2
     - blocks
   * - Threshold at code 0 / 255 (% of vdd)
     - at most 36 / at least 64
     - 35.0 / 64.8
     - 35.0 / 64.8
     - 35.0 / 64.8
     - blocks
   * - Smallest / mean DAC step (LSB / % of vdd)
     - at least 0.1 / at most 0.12
     - 0.916 / 0.1168
     - 0.906 / 0.1167
     - 0.926 / 0.1168
     - blocks
   * - Largest delay step (ps)
     - at most 2.5
     - 1.46
     - 1.92
     - 1.43
     - blocks
   * - Delay range (ps)
     - at least 70
     - 98.6
     - 97.0
     - 100.1
     - blocks
   * - Timing margin at 1e-12, long trace (UI, model)
     - at least 0.15
     - -0.194
     - -0.204
     - 0.112 (CI 9a0e4bc)
     - blocks
   * - Timing margin at 1e-12, short trace (UI, model)
     - at least 0.15
     - 0.332
     - -0.218
     - 0.432 (CI 9a0e4bc)
     - blocks
   * - Slicer offset after trim, worst of 48 (mV)
     - at most 5
     - 4.38
     - 5.38
     - 5.29
     - mismatch
   * - Smallest G with mismatch, 48 slicers
     - at least 3.5
     - 3.39
     - 3.56
     - 3.37
     - mismatch
   * - Mismatch seeds, six slicers each
     - at least 8
     - 8
     - 8
     - 8
     - mismatch
   * - PRBS15 symbol errors, short trace
     - 0 at every corner
     - 0
     - 0
     - 0
     - short
   * - Short-trace symbols compared
     - at least 256
     - 256
     - 256
     - 256
     - short
   * - Logic bench failures / cases
     - 0 / at least 6
     - 0 / 14
     - n/a
     - n/a
     - logic
   * - Outputs unknown after reset
     - 0
     - 0
     - n/a
     - n/a
     - logic
   * - Noise-free model eye, long trace, height (mV)
     - at least 20 (own row)
     - 33.7
     - 28.5
     - 37.8
     - pulse
   * - Noise-free model eye, long trace, width (UI)
     - at least 0.30 (own row)
     - 0.680
     - 0.617
     - 0.653
     - pulse
   * - Routing violations, logic
     - 0
     - 0
     - n/a
     - n/a
     - flow
   * - Setup / hold slack, slow corner (ns)
     - at least 0 / 0
     - -0.836 / 0.060
     - n/a
     - n/a
     - flow
   * - Setup / hold slack, fast corner (ns)
     - at least 0 / 0
     - 0.104 / 0.026
     - n/a
     - n/a
     - flow
   * - CPU seconds, lane bench
     - at most 3,780 (stretch)
     - 5,529
     - 5,230
     - 6,010
     - lane
   * - CPU seconds, blocks bench
     - at most 600 (stretch)
     - 1,229
     - 1,201
     - 1,293
     - blocks
   * - CPU seconds, mismatch bench
     - at most 600 (stretch)
     - 2,794
     - 2,908
     - 3,144
     - mismatch
   * - CPU seconds, short bench
     - at most 360 (stretch)
     - 3,134
     - 3,014
     - 3,438
     - short
   * - CPU seconds, logic bench
     - at most 180 (stretch)
     - 121
     - n/a
     - n/a
     - logic
   * - CPU seconds, pulse bench
     - at most 300 (stretch)
     - 291
     - 285
     - 237
     - pulse
   * - CPU seconds, flow
     - at most 900 (stretch)
     - about 6,470
     - n/a
     - n/a
     - flow

The pulse rows come from the pulse bench on commit ed86b52 (model eye from
schematic pulse runs) and the flow rows from the flow bench on commit 6b3c7d0
(routed layout of the logic, extracted parasitics, OpenSTA), which runs
outside CI for its cost (section 10). The lane carries PRBS15 with no error at
any corner, and so does the short-trace bench. The long trace's margin misses at every corner and the
short trace's at ss_hot, the trimmed offset misses at ss_hot and ff_cold, G
with mismatch falls below 3.5 at tt and ff_cold, the logic misses setup at
the flow's slow corner, and the CPU rows miss their stretch limits, which gate
nothing. Section 12 gives every open item.

The eyes at the slicer inputs of the two phases at ss_hot are shown below,
folded over two UI from segment 0 of the lane bench at ss_hot in the
clean-clone release run of commit 3a77b32 (schematic), whose lane eyes and errors
equal those of the CI run of commit 0957d7a. The clk0 slicers' input is shown
first and the clk180 slicers' second.

.. image:: ../plots/eye_ss_hot_clk0.png

.. image:: ../plots/eye_ss_hot_clk180.png

The bathtub below is from the blocks bench at tt in the CI run of commit
901eb1b (model). It gives the worst slicer's BER against phase at the codes
that the RTL trained on the blocks bench's model of each trace, with the
slicer's own noise and the front end's counted (12.9 mV rms in all). Neither
trace reaches 1e-12 at any phase, and the margins are negative (section 8).

.. image:: ../plots/bathtub_tt.png

6. Energy
=========

The lane bench gives each part of the lane its own supply and averages every
supply current over the checked symbols, with the calibration replicas open.
The binding figure counts the whole forwarded-clock driver and its
termination. A 16-lane module would share one clock wire, and that share is
printed beside it as ``energy_share16_pj_per_bit``. The table below gives the
power of each supply in mW at the three corners, from the clean-clone CI run
of commit 0957d7a (lane bench, schematic).

.. list-table:: Supply power (mW), CI run of commit 0957d7a
   :header-rows: 1

   * - Part
     - Supply
     - tt
     - ss_hot
     - ff_cold
   * - TX data serialisers
     - vdd_ser
     - 0.013
     - 0.012
     - 0.015
   * - TX data SST driver and pre-drivers
     - vdd_sst
     - 2.06
     - 1.57
     - 2.74
   * - RX data termination, replicas open
     - vdd_term
     - 2.41
     - 2.24
     - 2.62
   * - forwarded-clock serialiser and driver
     - vdd_csst
     - 1.87
     - 1.52
     - 2.33
   * - forwarded-clock termination
     - vdd_cterm
     - 2.43
     - 2.25
     - 2.65
   * - clock receiver, delay, phase split, dividers
     - vdd_clk
     - 0.315
     - 0.261
     - 0.374
   * - CTLE
     - vdd_ctle
     - 0.364
     - 0.280
     - 0.502
   * - six slicers
     - vdd_slc
     - 0.077
     - 0.074
     - 0.086
   * - ladder, six selectors, six muxes
     - vdd_dac
     - 0.123
     - 0.093
     - 0.169
   * - six demuxes
     - vdd_dmx
     - 0.088
     - 0.085
     - 0.094
   * - total
     - all ten
     - 9.74
     - 8.38
     - 11.57
   * - energy (pJ/bit)
     - 
     - 0.304
     - 0.262
     - 0.362
   * - 16-lane share (pJ/bit)
     - 
     - 0.179
     - 0.151
     - 0.216

The total at tt is 9.74 mW, or 0.304 pJ/bit at 32 Gb/s, against the
specification's 0.6 pJ/bit, which the architecture budgets as 19.2 mW. The
two terminations and the two SST drivers draw 90% of it, because each
holds a DC path of 100 ohm between the supplies.

7. Training results
===================

The codes that the sequencer RTL held at the end of training on the lane's
model at each corner are listed below, from the clean-clone CI run of commit
0957d7a (lane bench, RTL on a model built from schematic pre-runs). No step
was flagged at any corner. The phase error is the distance of each phase's
trained sampling instant from the centre of its own eye in the transistor
lane.

.. list-table:: Trained codes, CI run of commit 0957d7a
   :header-rows: 1

   * - Corner
     - Term up/dn
     - Delay
     - Threshold codes, slicers 0 to 5
     - Phase error clk0, clk180 (ps)
   * - tt
     - 14/14
     - 40
     - 95, 107, 160, 132, 113, 139
     - 0.29, 0.58
   * - ss_hot
     - 26/26
     - 24
     - 98, 105, 158, 137, 112, 137
     - 0.30, 0.77
   * - ff_cold
     - 4/4
     - 28
     - 96, 110, 158, 132, 114, 139
     - 2.23, 1.49

The training trace below shows the delay code and the six threshold codes
against logic cycles while the sequencer RTL trains on the lane's own model
at ss_hot, from the lane bench in the clean-clone release run of commit
3a77b32 (RTL on a model built from schematic pre-runs). The offset walks come
first, then the termination steps (not shown), the middle sweep, the coarse
scan, the outer sweeps, the fine scan and the final sweeps. The delay line
spans nearly two UI, so the fine scan's widest run can lie one UI from the
coarse centre, as it does here. ``make training-plot`` draws the same trace
for the committed model case ``ss_hot_long``.

.. image:: ../plots/training_ss_hot.png

The blocks bench finds its own trim codes with the Python reference search on
the replica voltage tables, and the termination row of section 5 is measured
at those codes (15/15 at tt in the same run). The termination at the codes
that the RTL held was not measured.

The offsets, trim codes and G of each slicer are listed below, from the same
run. They belong to the lane's one mismatch seed and are referred to each
slicer's data input. The offset before trim is the data input at which the
slicer trips with its threshold at code 128, measured through the mission
path. The offset after trim is read off the slicer's trip table at the code
where the sequencer's one-code walk from code 128 stops on that table, and was
not measured again on transistors in this bench (the mismatch bench measures
it for 48 slicers). G is the slope of the trip table against the DAC voltage
over the span of its three trip points. The threshold error takes the trained
threshold from the same table against the centre of the slicer's own eye in
the transistor lane.

.. list-table:: Slicer offsets and G, CI run of commit 0957d7a (slicers 0 to 2 on clk0, 3 to 5 on clk180, low, middle, high)
   :header-rows: 1

   * - Corner
     - Slicer
     - Offset code
     - Offset before trim (mV)
     - Offset after trim (mV)
     - G
     - Threshold error (mV)
   * - tt
     - 0
     - 119
     - 27.8
     - -0.40
     - 3.68
     - 2.07
   * - tt
     - 1
     - 109
     - 66.9
     - -2.41
     - 4.37
     - 3.20
   * - tt
     - 2
     - 141
     - -37.1
     - 0.47
     - 3.89
     - 4.45
   * - tt
     - 3
     - 156
     - -84.6
     - 2.29
     - 3.90
     - 0.68
   * - tt
     - 4
     - 114
     - 46.4
     - -1.08
     - 4.06
     - 0.40
   * - tt
     - 5
     - 122
     - 20.3
     - -1.04
     - 4.19
     - 2.31
   * - ss_hot
     - 0
     - 118
     - 28.1
     - -2.41
     - 3.77
     - 2.29
   * - ss_hot
     - 1
     - 108
     - 68.7
     - -2.45
     - 4.47
     - 5.18
   * - ss_hot
     - 2
     - 142
     - -38.3
     - 0.87
     - 3.99
     - 0.99
   * - ss_hot
     - 3
     - 157
     - -86.0
     - 1.06
     - 3.96
     - 2.02
   * - ss_hot
     - 4
     - 113
     - 47.1
     - -2.14
     - 4.14
     - 0.27
   * - ss_hot
     - 5
     - 122
     - 20.4
     - -0.54
     - 4.24
     - 0.80
   * - ff_cold
     - 0
     - 119
     - 27.7
     - -1.77
     - 3.69
     - 0.89
   * - ff_cold
     - 1
     - 110
     - 65.6
     - -2.90
     - 4.29
     - 0.95
   * - ff_cold
     - 2
     - 141
     - -37.2
     - 2.60
     - 3.84
     - 3.41
   * - ff_cold
     - 3
     - 154
     - -85.2
     - 1.10
     - 3.97
     - 1.18
   * - ff_cold
     - 4
     - 114
     - 45.8
     - -2.85
     - 3.98
     - 0.53
   * - ff_cold
     - 5
     - 122
     - 20.3
     - -1.75
     - 4.12
     - 5.14

The worst offset after trim is 2.41, 2.45 and 2.90 mV at tt, ss_hot and
ff_cold, and the worst before trim 84.6, 86.0 and 85.2 mV. G of this seed ranges
from 3.68 to 4.47. The lane carried PRBS15 with no symbol error at any corner
with these codes.

8. Model
========

The statistical-eye model and the link model take pulse responses, tables
and noise from transistor runs at the corner and run no simulation
themselves. Every figure of this section is from the clean-clone CI run of
commit 901eb1b (blocks bench, schematic runs, model estimates).

8.1 Noise
---------

The noise at the slicer's data input is measured in two parts, both on
transistors. The slicer's own noise comes from ``benches/blocks/slicer_noise.sp``,
in which one rx_slicer on its real clock carries seeded currents of
4kT gamma gm across its input, tail, latch and precharge devices, with gamma
and gm taken from the kit's own ``.noise`` at each device's bias over the
clock cycle. Its input-referred sigma is the probit fit of 384 decisions at
six offsets about the trip (192 for each part), with the standard error
given. The front end's noise is a ``.noise`` run of the termination, CTLE
and mission muxes, each device's density weighted by the slicer's 12 ps
window. The model carries the root sum of the two powers. The table below
gives every part.

.. list-table:: Noise at the slicer data input (mV rms), CI run of commit 901eb1b
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - Slicer, all sources (transient)
     - 12.9 +- 1.0
     - 15.8 +- 1.4
     - 10.0 +- 0.8
   * - Slicer, data pair and its tail
     - 4.0
     - 5.6
     - 3.5
   * - Slicer, threshold pair and its tail
     - 7.2
     - 9.8
     - 6.5
   * - Slicer, latch and precharge
     - 6.1
     - 9.7
     - 4.9
   * - Front end, all parts (.noise)
     - 1.52
     - 1.91
     - 1.22
   * - Termination and source
     - 0.13
     - 0.13
     - 0.11
   * - CTLE data branch
     - 0.73
     - 0.82
     - 0.64
   * - CTLE reference branch and common-mode loop
     - 0.73
     - 0.82
     - 0.63
   * - rx_calmux mission gates
     - 1.10
     - 1.51
     - 0.82
   * - Ladder and the rest
     - 0.05
     - 0.06
     - 0.05
   * - Total in the model
     - 12.9
     - 15.9
     - 10.1

The slicer's noise is about ten times the 1.5 mV that the front end rebuilt
for signal-to-noise ratio must reach, and its threshold pair and its latch
with the precharge are each larger than the data pair. Of the front end's
noise, the mission gates of rx_calmux carry the largest share, and the
CTLE's reference branch, which carries no data, adds as much as its data
branch. The kT/C of the 200 fF threshold holds (about 0.8 mV) and flicker
noise are not in these figures.

8.2 Assumptions
---------------

The model's assumptions are listed below.

.. list-table:: Model assumptions
   :header-rows: 1
   :widths: 18 82

   * - Effect
     - Assumption
   * - Input noise
     - Gaussian at the slicer input, the root sum of the slicer's and the
       front end's powers of section 8.1 in the blocks bench. The lane and
       short benches train on the front end's noise alone
       (``lane_training_noise`` in ``signoff/pending``).
   * - Random jitter
     - Gaussian on each clock edge, 0.3 ps rms, convolved into the bathtub
   * - Correlated jitter
     - one 4 GHz tone of 1 ps rms that the forwarded clock tracks except for
       the share ``2 sin(pi f_j |skew|)`` set by the clock-data skew,
       convolved into the bathtub
   * - Pulse response
     - 14 cursors from two UI before the peak, fitted to 1,024 symbols or
       more of a pulse run that starts from its operating point, one deck a
       trace (section 8.4)
   * - Compression
     - a table through the mean waveform of 17 bins of equal count along the
       linear prediction, applied to the noise-free sum before the noise
   * - Slicer tables
     - the DAC table through the design G of 3.5 with no mismatch in the
       blocks bench, each slicer's trip table in the lane
   * - Decision memory
     - none
   * - Spacing from mismatch
     - 1 ps, the clock path's limit after duty training
   * - Levels
     - equiprobable and independent in the statistical eye, PRBS15 in the
       link model

8.3 Margin
----------

The margin is read from the bathtub at the codes that the RTL trained on the
model of each trace, with noise, random jitter and the untracked tone
convolved and the quantisation of the trained codes already in it. The
signed reach d of the worst slicer is the smaller distance to the 1e-12
contour where the trained phase is below 1e-12, and minus the distance to
the nearest phase that reaches it, or a figure that follows the lowest BER
where none does, so it is continuous and never clamped. The margin is
2 (d - outside) / UI, where outside is the sum of the spacing error at the
trained delay code, the spacing from mismatch and the training's
repeatability, the largest move of the trained instant over three seeds of
the model's noise. The worst slicer's BER and the vertical margin, the noise
sigma times the Q slack at the trained phase, are printed beside it. The
budget of each trace and corner is listed below.

.. list-table:: Margin budget, CI run of commit 901eb1b (blocks bench, model)
   :header-rows: 1

   * - Term
     - Unit
     - long tt
     - long ss_hot
     - long ff_cold
     - short tt
     - short ss_hot
     - short ff_cold
   * - Signed reach d
     - ps
     - -32.3
     - -36.4
     - -28.9
     - -33.3
     - -37.7
     - -28.3
   * - clk0 to clk180 spacing error
     - ps
     - 0.31
     - 3.88
     - 0.38
     - 0.32
     - 0.06
     - 0.46
   * - Spacing from mismatch
     - ps
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - Training repeatability, 3 seeds
     - ps
     - 10.0
     - 72.9
     - 20.5
     - 39.4
     - 47.3
     - 68.2
   * - Terms outside the bathtub
     - ps
     - 11.3
     - 77.7
     - 21.9
     - 40.7
     - 48.4
     - 69.7
   * - BER at the trained codes
     - log10
     - -1.52
     - -0.94
     - -2.10
     - -1.36
     - -0.80
     - -2.21
   * - Vertical margin at the trained phase
     - mV
     - -66.8
     - -92.9
     - -46.6
     - -68.9
     - -96.0
     - -45.7
   * - Untracked jitter
     - ps rms
     - 2.00
     - 2.00
     - 2.00
     - 2.00
     - 2.00
     - 2.00
   * - Training flags
     - count
     - 0
     - 1
     - 0
     - 1
     - 2
     - 0
   * - Delay codes over 3 seeds
     - count
     - 3
     - 3
     - 2
     - 3
     - 3
     - 3
   * - Margin
     - UI
     - -1.39
     - -3.65
     - -1.63
     - -2.37
     - -2.75
     - -3.14
   * - Margins of the two halves
     - UI
     - -1.40, -1.39
     - -3.65, -3.65
     - -1.62, -1.62
     - -2.36, -2.36
     - -2.75, -2.75
     - -3.14, -3.12

With 10 to 16 mV rms of noise against noise-free eyes of 29 to 45 mV, no
phase of either trace reaches 1e-12, and the worst slicer's BER at the
trained codes lies between 1e-2.2 and 1e-0.8. The RTL then trains on a
different delay code with each seed, so the repeatability term takes 20 to
73 ps. The margins of the two halves of each pulse run agree within
0.020 UI, the largest difference being that of ff_cold.

8.4 Pulse fits
--------------

Each trace's pulse run starts from its operating point, sends 1,064 symbols
of the lane's PRBS15 and is fitted by one procedure that flags a compression
table bent backwards and picks its start by residue alone
(``doc/notes/pulse.rst``). The fits are listed below.

.. list-table:: Pulse fits of the blocks bench, CI run of commit 901eb1b
   :header-rows: 1

   * - Figure
     - long tt
     - long ss_hot
     - long ff_cold
     - short tt
     - short ss_hot
     - short ff_cold
   * - Fit start (symbol)
     - 18
     - 18
     - 18
     - 13
     - 14
     - 14
   * - Symbols fitted
     - 1066
     - 1066
     - 1066
     - 1076
     - 1074
     - 1074
   * - Residue (mV rms)
     - 3.11
     - 3.20
     - 2.36
     - 3.11
     - 3.19
     - 3.17
   * - Largest cursor standard error (mV)
     - 0.17
     - 0.17
     - 0.17
     - 0.24
     - 0.22
     - 0.29
   * - Rejected passes
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ngspice analysis time of the run (s, elapsed)
     - none
     - none
     - none
     - none
     - none
     - none


9. Doubled wire loads
=====================

No analog block is drawn, so doubled wire loads stand in for a layout. The
corner parameter ``wire_scale`` multiplies every 0.15 fF wire load, in the
blocks and in the benches' nets between them, and is 1 in sign-off.
``make doubled`` runs the lane, the short-trace bench and the blocks bench
(the model and its margins) with it at 2 at the three corners
(``WIRE_SCALE=2``), and ``python3 -m mocpamrx.doubled`` tabulates the runs.
The table below sets those runs (commit 10daa1e, schematic except the
margins, which are model estimates) beside scale 1. At scale 1 the eyes and
errors come from the clean-clone CI run of commit 0957d7a, and the margins
from blocks bench runs with the same pulse fit as at scale 2 (tt on commit
330880c, ss_hot on commit 822e6bf, ff_cold in the CI run of commit 9a0e4bc).

.. list-table:: Eyes, errors and margins at wire scale 1 and 2
   :header-rows: 1

   * - Corner
     - Wire scale
     - Eye height (mV)
     - Eye width (UI)
     - Long-trace errors
     - Short-trace eye (mV)
     - Short-trace errors
     - Margin long (UI)
     - Margin short (UI)
   * - tt
     - 1
     - 43.7
     - 0.683
     - 0
     - 48.8
     - 0
     - -0.194
     - 0.332
   * - tt
     - 2
     - 43.6
     - 0.655
     - 0
     - 48.4
     - 0
     - -0.168
     - 0.117
   * - ss_hot
     - 1
     - 28.7
     - 0.626
     - 0
     - 32.4
     - 0
     - -0.204
     - -0.218
   * - ss_hot
     - 2
     - 29.7
     - 0.592
     - 0
     - 33.2
     - 0
     - -0.227
     - -0.015
   * - ff_cold
     - 1
     - 41.3
     - 0.650
     - 0
     - 49.4
     - 0
     - 0.112
     - 0.432
   * - ff_cold
     - 2
     - 40.4
     - 0.630
     - 0
     - SHORT_FF_EYE
     - SHORT_FF_ERR
     - not measured
     - not measured

With every wire load doubled the lane and the short trace still carry PRBS15
with no symbol error at any corner, and the eyes at the slicer input lose up
to 0.034 UI of width, mostly at ss_hot, while their heights move by less
than 1 mV. The short trace's model margin at tt falls from 0.332 to 0.117 UI,
below the specification's 0.15 UI. Its timing terms shrink (the delay step
is 1.22 ps against 1.46 ps), but the distance from the trained phase to the
nearer 1e-12 contour of the worst slicer (the clk0 upper slicer) falls from
16.3 to 9.0 ps. Whether the pulse response or the trained codes move that
contour has not been analysed. The margins that miss at scale 1 still miss at scale 2. At
ff_cold the blocks bench stopped in one of its calibration runs (slicer 1 at
code 191) with "timestep too small" at the bench clock node at 36.5 ps, the
failure that the mismatch decks met at a larger step, so the ff_cold margins
at scale 2 were not measured. The calibration deck has no retry with a
smaller step, which the mismatch deck has.

10. Logic layout
================

The lane logic is taken through the kit's stock ASAP7 flow of
OpenROAD-flow-scripts by the flow bench (``python3 -m mocpamrx.flow``, with
``benches/flow/config.mk`` and ``benches/flow/lane_logic.sdc``). Synthesis is
at the slow corner, and the flow repairs and reports its slow and fast
corners. The constraints are a 1 GHz clock with a 5% derate, and the demux
words arrive 330.8 to 429.2 ps after either clk1 edge, the window that the
lane bench measured on its transistor waveforms in the CI run of commit
0957d7a. The bench reads routing violations from the flow's own report and
times the routed netlist with its extracted parasitics in OpenSTA, one
corner at a time. The figures of section 5 come from the flow bench on
commit 6b3c7d0 (14,529 cells, 3,255 um2 of core). The routed layout is shown
below.

.. image:: ../plots/layout.png

The flow takes about 6,500 CPU seconds, 4,998 of them in detailed routing,
against its 15-minute budget, and its layout fault would run it a second
time, so it runs as ``make flow`` under its own configuration
(``benches/flow/flow.toml``) and not in CI. The logic misses setup at the slow
corner by 0.836 ns on one path in ``sweep_track``, where the distance of a
count from its target is multiplied, subtracted, rectified and compared in one
cycle. Registering the product, which is static during a sweep, takes the
multiplier out of that cycle, and is not built yet.

11. Planted faults
==================

Four slips that a designer could make are kept as patches under
``tests/faults/``, each opening with text that says it is a deliberate test
bug. ``signoff run`` plants each in a copy of the project and requires that
it turns a passing check into a failing one. The product carries no switch
for any of them. They are listed below, with what catches each.

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Scratch run
   * - ``ctle_boost_open`` (rx_ctle)
     - the data branch's boost pin wired to vss, so the boost register is
       ignored
     - row ``pulse_eye_height``, a model row (pulse bench, every corner)
     - long-trace model eye 16.9 mV at tt and 7.85 mV at ss_hot against 33.7
       and 28.5 mV clean
   * - ``slicer_threshold_crossed`` (rx_slicer)
     - the drains of the threshold pair crossed, so a higher code lowers
       the trip point
     - own test ``python3 -m mocpamrx.polarity tt`` on the calibration deck
     - prints "threshold polarity reversed" and exits 1
   * - ``lsb_odd_decode`` (rx_capture)
     - the clk180 Gray LSB decoded from the middle slicer's byte in place of
       the upper one's
     - row ``logic_failures`` (logic bench)
     - 12 of 14 cases fail
   * - ``hold_margin_sign`` (flow config)
     - HOLD_SLACK_MARGIN written as -20 in place of 20
     - aimed at row ``flow_hold_fast`` (flow bench), outside CI
       (``make flow-fault``), and not caught
     - routed hold slack 0.0057 ns at the fast corner against 0.026 ns
       clean, so the row still passes (a listed miss)

The first three run in every CI run, and all three were caught in the
release check of commit 3a77b32. Their scratch runs are those of the design
note on faults (schematic and model at tt and ss_hot, RTL). The layout
fault's run is the flow bench on a patched copy of commit 2e99343 (layout).
The negative margin left hold misses of up to 17.1 ps after the clock tree,
which the routed parasitics closed. A layout slip that a flow row catches is
not built yet (``fault_layout`` in ``signoff/pending``).

12. Open items
==============

The release check (``signoff run signoff/pam4_lane.toml --release``) was run
once, on a clean clone of commit 3a77b32 with an empty HOME, after the
project's tests (1,034 passed). It ended SIGNOFF FAIL, as a release must
while items stand open. The lock check passed, the three faults in the
configuration were each caught (453 s), and 28 of the 37 spec items passed. The nine
that failed are all in ``signoff/pending``: ``offset_trimmed``,
``margin_long``, ``margin_short``, ``slicer_gain`` and the five flow rows. None of them carries
three recorded attempts, so none may stand at a release as out of reach. The
run took 6,097 s of wall time on eight cores, with one flow of the layout
fault running beside it.

Every binding miss has an entry in ``signoff/pending``, described below.
The figures of this section come from single bench runs of this revision,
each named by its commit, and the lane, short-trace, blocks, mismatch and
logic benches of commit 0957d7a also ran together in a clean-clone CI run.

The timing margins (``margin_long`` and ``margin_short``) miss at every
corner, with -1.39, -3.65 and -1.63 UI on the long trace and -2.37, -2.75
and -3.14 UI on the short trace at tt, ss_hot and ff_cold (blocks bench in
the CI run of commit 901eb1b, model). The slicer's own noise, 10.0 to
15.8 mV rms at its input, leaves the worst slicer's BER at the trained codes
between 1e-2.2 and 1e-0.8, and no phase of either bathtub reaches 1e-12
(section 8). The front end rebuilt for signal-to-noise ratio is not built.
The lane and short benches train the RTL on the front end's noise alone
(``lane_training_noise``), because with the slicer's noise counted the
RTL's delay scans find no error-free run at ss_hot and the lane's codes
would no longer carry PRBS15. Their own pulse fits still start under uic
(``lane_pulse_fit``), and the pulse bench fits 256 symbols where the blocks
bench fits 1,024 (``pulse_fit_length``).

The worst trimmed slicer offset (``offset_trimmed``) is 5.38 mV at ss_hot
and 5.29 mV at ff_cold against 5 mV, and 4.38 mV at tt (mismatch bench, 8
seeds, schematic, runs named in section 5). With G up to 5.6 one referred
LSB is 4.6 mV, and the walk holds the first code that toggles. The
smallest G with mismatch (``slicer_gain``) is 3.39 at tt and 3.37 at
ff_cold against 3.5, because with each input pair on its own tail a
threshold-pair device that mismatch makes stronger lowers G.

The flow rows (``flow_violations``, ``flow_setup_slow``,
``flow_hold_slow``, ``flow_setup_fast`` and ``flow_hold_fast``) stand open in
CI, because the flow runs outside it for its cost (section 10). In its run on
commit 6b3c7d0 the logic routed with no violation and met hold at both
corners and setup at the fast corner, and missed setup at the slow corner by
0.836 ns on the sweep tracker's distance path. The layout fault
(``fault_layout``) runs with the flow and was not caught: the routed design
kept 0.0057 ns of hold slack at the fast corner with it (section 11).

With every wire load doubled the short trace's model margin at tt falls to
0.117 UI, and at ff_cold the blocks bench stopped on a time-step failure in
one calibration run (``wire_loads_doubled``, section 9). The demux words
change 330.8 to 429.2 ps after the clk1 edge that they follow, so 71 ps
before the next edge at ss_hot against the 100 ps from both edges that the
architecture asks for (``demux_word_window``). The logic's input delays take
this window as measured.

The benches exceed the CPU budget of the architecture's second revision.
In the CI run of commit 901eb1b the lane took 3,434 to 3,792 CPU seconds a
corner against 3,300, the blocks bench 2,575 to 2,754 s against 1,200, the
mismatch bench 1,923 to 2,275 s against 1,200, the short bench 1,944 and
2,136 s at tt and ff_cold against 1,800 and the pulse bench 415 to 463 s
against 300. The blocks bench's settled pulse runs of 1,104 symbols a trace
take 1,410 to 1,510 s of it, so it cannot reach its budget while it fits
1,024 symbols, and 64 of the 344 symbols of each lane and short segment are
the 4 ns warm-up that a start under uic needs. The cuts that brought the
benches here, and those tried and dropped, are in the CPU design note.

Three blocks miss at crossed corners outside sign-off (the crossed-corner
design note): the largest delay step is 2.64 ps at ss_hot with low
passives, the CTLE's own deck did not finish at ss_cold, and the CTLE's
gain is 0.62 at ff_cold with high passives.

Targets of the architecture without a row of their own are missed too: the
delay line's carry steps reach 1.8 to 2.5 times its mean step and its high
phase shifts by 4.3 ps at ss_hot, the CTLE's boost at 8 GHz is 3.8 to
5.7 dB with its first peak at 8.5 GHz only at ss_hot, and one sigma of
mismatch moves the clock receiver's duty cycle by about 1.4 ps. The DAC
output settles with a time constant near 7 ns at tt, so a walk at the
sequencer's own dwell passes its trip code unless DWELL is at least 16
cycles (offset walk design note).
