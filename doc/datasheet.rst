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
section 1.1. Every figure except the flow rows comes from one clean-clone CI
run of commit b8e5b40 (``.ci/run``, every bench side by side on one machine
of 8 cores, AMD EPYC, 3,046 s of wall time). Its figures are from schematic
simulation, except the margins and the noise-free model eyes, which are
model estimates built from schematic runs, and the logic rows (RTL in
Icarus at no corner). The flow rows come from the flow bench on commit
6b3c7d0 (routed layout of the logic, extracted parasitics, OpenSTA), which
runs outside CI for its cost (section 10). Each corner of the lane compares
512 PAM4 symbols (1,024 bits), and ngspice's devices carry no noise in
transient, so a short run proves no low error rate. Sections 5.1 to 8 give
the same CI run.

.. list-table:: Figures by corner, CI run of commit b8e5b40 (flow rows on commit 6b3c7d0)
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
     - 43.3
     - 28.4
     - 41.4
     - lane
   * - Worst eye width at the slicer input (UI)
     - at least 0.30 at ss_hot
     - 0.681
     - 0.625
     - 0.649
     - lane
   * - Energy, whole clock wire counted (pJ/bit)
     - at most 0.6 at tt
     - 0.304
     - 0.262
     - 0.362
     - lane
   * - Model against schematic, eye height (%)
     - at most 20
     - 3.6
     - 11.7
     - 15.6
     - lane
   * - Model against schematic, eye width (%)
     - at most 20
     - 4.4
     - 3.8
     - 6.9
     - lane
   * - Trained phase against the eye centre (ps)
     - at most 3
     - 0.59
     - 0.84
     - 2.21
     - lane
   * - Trained thresholds against the eye centres (mV)
     - at most 6.6
     - 4.42
     - 4.83
     - 4.63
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
     - -2.186
     - -2.140
     - -1.735
     - blocks
   * - Timing margin at 1e-12, short trace (UI, model)
     - at least 0.15
     - -1.823
     - -2.528
     - -1.372
     - blocks
   * - Slicer offset after trim, worst of 48 (mV)
     - at most 5
     - 4.38
     - 5.38
     - 5.25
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
   * - Noise-free model eye, long trace, height (mV, model)
     - at least 20 (own row)
     - 43.2
     - 29.2
     - 41.3
     - pulse
   * - Noise-free model eye, long trace, width (UI, model)
     - at least 0.30 (own row)
     - 0.713
     - 0.637
     - 0.681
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
     - at most 3,300 (stretch)
     - 2,134
     - 2,013
     - 2,285
     - lane
   * - CPU seconds, blocks bench
     - at most 1,200 (stretch)
     - 1,713
     - 1,664
     - 1,823
     - blocks
   * - CPU seconds, mismatch bench
     - at most 1,200 (stretch)
     - 984
     - 1,011
     - 1,103
     - mismatch
   * - CPU seconds, short bench
     - at most 1,800 (stretch)
     - 1,208
     - 1,152
     - 1,286
     - short
   * - CPU seconds, logic bench
     - at most 180 (stretch)
     - 46
     - n/a
     - n/a
     - logic
   * - CPU seconds, pulse bench
     - at most 300 (stretch)
     - 212
     - 208
     - 221
     - pulse
   * - CPU seconds, flow
     - at most 1,500 (stretch)
     - about 6,470
     - n/a
     - n/a
     - flow

The lane carries PRBS15 with no error at any corner, and so does the
short-trace bench. Both margins miss at every corner, the trimmed offset
misses at ss_hot and ff_cold, G with mismatch falls below 3.5 at tt and
ff_cold, and the logic misses setup at the flow's slow corner. Of the CPU
rows, which are stretch rows and gate nothing, the blocks bench's misses at
every corner. Section 12 gives every open item.

Every bench simulates the runs that it uses at its own corner, the delay
table and the calibration slicer's decks included, and counts their CPU in
its own figure. The CPU of the blocks bench is listed below by part, from the
same CI run.

.. list-table:: CPU seconds of the blocks bench by part, CI run of commit b8e5b40
   :header-rows: 1

   * - Part
     - tt
     - ss_hot
     - ff_cold
   * - Settled pulse runs, both traces (``cpu_pulse_long_seconds``,
       ``cpu_pulse_short_seconds``)
     - 711
     - 689
     - 746
   * - Clock spacing runs (``cpu_clock_spacing_seconds``)
     - 233
     - 229
     - 272
   * - Delay table (``cpu_delay_seconds``)
     - 216
     - 197
     - 237
   * - Kick deck, held and clocked runs (``cpu_kick_seconds``)
     - 209
     - 213
     - 213
   * - Slicer noise at balance and at both outer thresholds
     - 134
     - 129
     - 131
   * - CTLE, clock receiver and slicer decks
     - 87
     - 90
     - 99
   * - DAC table
     - 53
     - 50
     - 51
   * - Calibration slicer
     - 35
     - 34
     - 39
   * - Termination and front-end noise
     - 8
     - 6
     - 8
   * - Runs outside the printed parts
     - 27
     - 27
     - 28
   * - Total (``cpu_seconds``)
     - 1,713
     - 1,664
     - 1,823

The eyes at the slicer inputs of the two phases at ss_hot are shown below,
folded over two UI from segment 0 of the lane bench at ss_hot in the same CI
run (schematic). The clk0 slicers' input is shown first and the clk180
slicers' second.

.. image:: ../plots/eye_ss_hot_clk0.png

.. image:: ../plots/eye_ss_hot_clk180.png

The bathtub below is from the blocks bench at tt in the same CI run (model).
It gives the worst slicer's BER against phase at the codes that the RTL
trained on the blocks bench's model of each trace, with each slicer's own
noise and the front end's counted (10.9 to 18.3 mV rms, section 8.1).
Neither trace reaches 1e-12 at any phase, and the margins are negative
(section 8.3).

.. image:: ../plots/bathtub_tt.png

5.1 Slicer kickback
-------------------

The six slices share the CTLE output through their rx_calmux mission gates.
Each StrongARM decision draws charge from its data pair's gates, and that
charge returns through the gates and the CTLE's output resistance to the
inputs of every slice. The pulse runs hold the slicers in precharge, so the
model does not see it. The kick deck ``benches/blocks/kick.sp`` measures it
on transistors in the blocks bench at each corner (slicer kick design note).

The deck drives rx_ctle (boost on) from the long trace's pad with the lane's
serialisers and tx_sst, and loads its output with the six rx_calmux on
mission, the six rx_slicer with their rx_thsel selectors on rx_ladder, and
the input inverters of each rx_demux. The middle slicers sit on code 128 and
the outer ones one level step (45 mV at the design G) either side. Each
slicer clock comes from a bench source through a two-stage driver of the
clk_phase output size. The deck carries the lane's PRBS and compares 96
symbols, first with both clocks held low and then with them running, with
the clocked run's edges on the centre of the held run's middle eye. The kick
at a decision is the difference between the two runs of the mean
differential data input over the 12 ps aperture after the clock's rise.

Each slicer's kick is fitted by least squares as

.. code-block:: text

   difference = a + b x (held input - its mean) + sum over k of c_k d_k

where d_k is +-1, the decision of each of the other two slicers on the same
phase at the same edge and of the three on the other phase one UI earlier.
kick_mv is the rms of the difference for the worst slicer, kick_signal_pct
the largest magnitude of b (signed in kick_signal_signed_pct) and
kick_decision_mv the largest magnitude of any c_k. kick_gain_pct and
kick_neighbour_mv are the mean of b and the mean magnitude of c_k over the
six slicers, the mean effect for the model. The figures of the CI run of
commit b8e5b40 (blocks bench, schematic) are listed below.

.. list-table:: Kick at the slicer data inputs, CI run of commit b8e5b40 (schematic)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - kick_mv, worst slicer (mV rms)
     - at most 0.5 (stretch)
     - 0.552
     - 0.544
     - 0.489
   * - Worst slicer
     - 
     - 2
     - 0
     - 2
   * - Kick of the six slicers (mV rms)
     - 
     - 0.477 to 0.552
     - 0.513 to 0.544
     - 0.392 to 0.489
   * - kick_signal_pct (%)
     - at most 2 (stretch)
     - 0.56
     - 0.88
     - 0.46
   * - kick_signal_signed_pct (%)
     - 
     - -0.56
     - -0.88
     - -0.46
   * - kick_gain_pct (%)
     - 
     - -0.55
     - -0.81
     - -0.16
   * - kick_decision_mv (mV)
     - 
     - 0.101
     - 0.082
     - 0.378
   * - kick_neighbour_mv (mV)
     - 
     - 0.069
     - 0.051
     - 0.092
   * - kick_residue_mv, worst slicer (mV)
     - 
     - 0.052
     - 0.047
     - 0.091
   * - Outer slicer codes, low / high
     - 
     - 112 / 144
     - 112 / 144
     - 113 / 143
   * - Clock edges from the held eye's centre (ps)
     - 
     - -0.49
     - 2.82
     - -2.53
   * - CPU of both runs (s)
     - 
     - 209
     - 213
     - 213

At tt and ss_hot nearly all of the kick is proportional to the signal. b
lies between -0.54 and -0.56% on every slicer at tt and between -0.71 and
-0.88% at ss_hot, while the neighbours' decisions move an input by at most
0.10 mV. Such a kick scales each slicer's input by under 1%, which training
takes up in the thresholds that it finds, so it closes the eye far less than
its rms suggests. At ff_cold b is smaller and of either sign (-0.46 to
+0.16%), and the largest neighbour term is 0.378 mV. The cause of that
difference has not been analysed. kick_mv misses its stretch limit at tt and
ss_hot by 0.052 and 0.044 mV and meets it at ff_cold, and kick_signal_pct
meets 2% at every corner. The mean effect (kick_gain_pct and
kick_neighbour_mv) is printed for the model but not carried by it.

5.2 clk0 to clk180 spacing under mismatch
-----------------------------------------

Until duty training is built, the spacing between clk0 and clk180 that
clk_rx's mismatch leaves stands outside the bathtub in the margin, at 3
sigma (section 8.3). The clock spacing deck ``benches/blocks/clk_spacing.sp``
carries the forwarded clock from a tx_ser2 and tx_sst through chan_long and
rx_term into clk_rx, clk_delay and clk_phase, with each clk_phase output
loaded by the clock gates of its three slices (clock design note, section
6). The blocks bench runs it at the delay code that the RTL trains on the
long trace's model with the slicer's balance noise. clk_rx's two input
devices carry threshold draws of 15 mV sigma for each of the mismatch
bench's eight seeds, and one run has none. Each run gives the mean spacing
(clk180 rise after clk0 rise, less one UI) over eight clk0 periods, and
spacing_spread_ps, three times the sample sigma over the seeds, is the
margin's spacing term. The figures of the CI run of commit b8e5b40 (blocks
bench, schematic) are listed below.

.. list-table:: clk0 to clk180 spacing, CI run of commit b8e5b40 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - spacing_nominal_ps, no mismatch (ps)
     - -1.04
     - +0.10
     - +0.31
   * - Spacing over the eight seeds (ps)
     - -4.29 to +3.13
     - -10.83 to +16.04
     - -1.83 to +3.07
   * - spacing_sigma_ps, over the seeds (ps)
     - 2.38
     - 8.45
     - 1.54
   * - spacing_spread_ps, 3 sigma (ps)
     - 7.14
     - 25.36
     - 4.63
   * - Share of a margin, 2 spacing_spread_ps / UI (UI)
     - 0.23
     - 0.81
     - 0.15
   * - CPU of the nine runs (s)
     - 233
     - 229
     - 272

At ss_hot the first stage's output swing at 8 GHz is small, so each mV of
threshold shift on its input devices moves both edges, and the spread there
alone takes 0.81 UI off each margin. It must be trimmed by duty training
(clk_dcc and clk_duty, not built) before the margin can close at ss_hot.


5.3 Front end against its targets
---------------------------------

The next front end is designed against the targets below, each at one node,
the slicer input, which is the CTLE output through the mission gates while
no stage stands between them. The figures come from the clean-clone CI run
of commit 50ab981 on the same machine (blocks bench, schematic runs, the
post-cursor and the eyes from the model built on them). That run gave the
same value for every figure of the run of commit b8e5b40 except the CPU
seconds. The post-cursor is taken at the phase that the RTL trains on the
model with 2.0 mV of noise, and the noise-free eye at its best phase with
jitter and compression kept.

.. list-table:: Front end against its targets, CI run of commit 50ab981
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot
     - ff_cold
   * - CTLE DC steps, low, middle and high (mV)
     - none
     - 53.4, 74.7, 54.4
     - 39.6, 62.2, 49.2
     - 63.7, 82.6, 55.8
   * - outer-step ratio (``ctle_outer_ratio``)
     - at least 0.9 at ss_hot
     - 0.72
     - 0.64
     - 0.68
   * - boost at 8 GHz, boost on and off (dB)
     - about 7 on the long trace
     - 5.5, 2.3
     - 5.7, 3.0
     - 3.8, 1.2
   * - first peak, boost on (GHz)
     - 6.4 to 9.6
     - 12.5
     - 8.5
     - 18.9
   * - first post-cursor, long and short trace (%)
     - within 3 at tt and ss_hot
     - -6.2, -3.5
     - -4.5, -6.1
     - +1.2, +1.9
   * - noise-free 1e-12 eye, long and short trace (mV)
     - at least 40 on the long trace at ss_hot, 50 aimed
     - 37.9, 43.0
     - 24.9, 26.1
     - 39.7, 44.5
   * - that eye over the worst slicer's total noise, long trace
     - at least 25 at ss_hot
     - 2.07
     - 1.57
     - 3.37

Each target is an own stretch row of the sign-off. A linear CTLE candidate
met the outer-step ratio (0.93 and 0.94 at ss_hot) and the peak (7.0 to
8.6 GHz) on its block deck but is not in the lane (CTLE notes, section 5),
and the shared gain stage rx_gain is built at block level only (gain notes).

6. Energy
=========

The lane bench gives each part of the lane its own supply and averages every
supply current over the checked symbols, with the calibration replicas open.
The binding figure counts the whole forwarded-clock driver and its
termination. A 16-lane module would share one clock wire, and that share is
printed beside it as ``energy_share16_pj_per_bit``. The table below gives the
power of each supply in mW at the three corners, from the clean-clone CI run
of commit b8e5b40 (lane bench, schematic).

.. list-table:: Supply power (mW), CI run of commit b8e5b40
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
     - 2.32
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
     - 0.503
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
b8e5b40 (lane bench, RTL on a model built from schematic pre-runs). No step
was flagged at any corner. The phase error is the distance of each phase's
trained sampling instant from the centre of its own eye in the transistor
lane.

.. list-table:: Trained codes, CI run of commit b8e5b40
   :header-rows: 1

   * - Corner
     - Term up/dn
     - Delay
     - Threshold codes, slicers 0 to 5
     - Phase error clk0, clk180 (ps)
   * - tt
     - 14/14
     - 40
     - 95, 107, 160, 132, 113, 140
     - 0.28, 0.59
   * - ss_hot
     - 26/26
     - 24
     - 98, 105, 158, 137, 112, 137
     - 0.21, 0.84
   * - ff_cold
     - 4/4
     - 28
     - 96, 110, 158, 132, 114, 139
     - 2.21, 1.48

The training trace below shows the delay code and the six threshold codes
against logic cycles while the sequencer RTL trains on the lane's own model
at ss_hot, from the lane bench in the same CI run (RTL on a model built from
schematic pre-runs). The offset walks come
first, then the termination steps (not shown), the middle sweep, the coarse
scan, the outer sweeps, the fine scan and the final sweeps. The delay line
spans nearly two UI, so the fine scan's widest run can lie one UI from the
coarse centre, as it does here. ``make training-plot`` draws the same trace
for the committed model case ``ss_hot_long``.

.. image:: ../plots/training_ss_hot.png

The blocks bench finds its own trim codes with the calibration slicer on
transistors, as the lane's calibration does, and the termination row of
section 5 is measured at those codes (14/15, 25/26 and 5/6 at tt, ss_hot and
ff_cold in the same run). The sequencer's search on the replica voltage
tables gives 15/15, 26/26 and 6/6. The termination at the codes that the RTL
held was not measured.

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

.. list-table:: Slicer offsets and G, CI run of commit b8e5b40 (slicers 0 to 2 on clk0, 3 to 5 on clk180, low, middle, high)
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
     - 1.65
   * - tt
     - 1
     - 109
     - 66.9
     - -2.41
     - 4.37
     - 2.80
   * - tt
     - 2
     - 141
     - -37.1
     - 0.47
     - 3.89
     - 4.42
   * - tt
     - 3
     - 156
     - -84.6
     - 2.29
     - 3.90
     - 0.27
   * - tt
     - 4
     - 114
     - 46.4
     - -1.08
     - 4.06
     - 0.80
   * - tt
     - 5
     - 122
     - 20.3
     - -1.04
     - 4.19
     - 1.21
   * - ss_hot
     - 0
     - 118
     - 28.1
     - -2.41
     - 3.77
     - 1.98
   * - ss_hot
     - 1
     - 108
     - 68.7
     - -2.45
     - 4.47
     - 4.83
   * - ss_hot
     - 2
     - 142
     - -38.3
     - 0.87
     - 3.99
     - 1.00
   * - ss_hot
     - 3
     - 157
     - -86.0
     - 1.06
     - 3.96
     - 1.68
   * - ss_hot
     - 4
     - 113
     - 47.1
     - -2.14
     - 4.14
     - 0.57
   * - ss_hot
     - 5
     - 122
     - 20.4
     - -0.54
     - 4.24
     - 0.78
   * - ff_cold
     - 0
     - 119
     - 27.7
     - -1.77
     - 3.69
     - 0.88
   * - ff_cold
     - 1
     - 110
     - 65.6
     - -2.90
     - 4.29
     - 0.49
   * - ff_cold
     - 2
     - 141
     - -37.2
     - 2.60
     - 3.84
     - 2.94
   * - ff_cold
     - 3
     - 154
     - -85.2
     - 1.10
     - 3.97
     - 1.48
   * - ff_cold
     - 4
     - 114
     - 45.8
     - -2.85
     - 3.98
     - 0.06
   * - ff_cold
     - 5
     - 122
     - 20.3
     - -1.75
     - 4.12
     - 4.63

The worst offset after trim is 2.41, 2.45 and 2.90 mV at tt, ss_hot and
ff_cold, and the worst before trim 84.6, 86.0 and 85.2 mV. G of this seed ranges
from 3.68 to 4.47. The lane carried PRBS15 with no symbol error at any corner
with these codes.

8. Model
========

The statistical-eye model and the link model take pulse responses, tables
and noise from transistor runs at the corner and run no simulation
themselves. Every figure of this section is from the clean-clone CI run of
commit b8e5b40 (blocks bench). The noise figures are from schematic runs,
and the margins are model estimates built from schematic runs.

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
window.

The slicer is measured at balance, where the middle slicers work, and at
each outer threshold, where the low and high slicers work. For the outer
runs thp is offset from v50 by the DAC voltage of the outer code that the
RTL trains on the long trace's model with the balance noise (one seed, the
mean of the two slicers of that eye), and each figure serves both traces.
The trip at the data input is first found without noise on a staircase of
offsets, and one total run of 384 decisions is then centred on it (slicer
noise design note, section 7). The model now gives each slicer the noise
measured at its own operating point, in place of one figure for all six.
The middle slicers take the balance figure and the low and high slicers the
lower and upper figure, each with the front end's noise added as a root sum
of powers. The table below gives every part.

.. list-table:: Noise at the slicer data input (mV rms), CI run of commit b8e5b40 (schematic)
   :header-rows: 1

   * - Source
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - Slicer at balance, all sources (``slicer_noise_mv``)
     - at most 1.5 (stretch)
     - 12.9 +- 1.0
     - 15.8 +- 1.4
     - 10.0 +- 0.8
   * - Slicer at balance, data pair and its tail
     - 
     - 4.0
     - 5.6
     - 3.5
   * - Slicer at balance, threshold pair and its tail
     - 
     - 7.2
     - 9.8
     - 6.5
   * - Slicer at balance, latch and precharge
     - 
     - 6.1
     - 9.7
     - 4.9
   * - Slicer at the lower outer threshold (``slicer_noise_lower_mv``)
     - 
     - 10.8 +- 0.9
     - 14.9 +- 1.2
     - 10.2 +- 0.8
   * - Slicer at the upper outer threshold (``slicer_noise_upper_mv``)
     - 
     - 18.2 +- 1.7
     - 15.3 +- 1.3
     - 11.7 +- 0.9
   * - Slicer at the outer thresholds, worse side (``slicer_noise_outer_mv``)
     - at most 1.5 (stretch)
     - 18.2
     - 15.3
     - 11.7
   * - Front end, all parts (.noise)
     - 
     - 1.52
     - 1.91
     - 1.22
   * - Termination and source
     - 
     - 0.13
     - 0.13
     - 0.11
   * - CTLE data branch
     - 
     - 0.73
     - 0.82
     - 0.64
   * - CTLE reference branch and common-mode loop
     - 
     - 0.73
     - 0.82
     - 0.63
   * - rx_calmux mission gates
     - 
     - 1.10
     - 1.51
     - 0.82
   * - Ladder and the rest
     - 
     - 0.05
     - 0.06
     - 0.05
   * - Total, low slicers 0 and 3 (``noise_slicer0_mv``, ``noise_slicer3_mv``)
     - 
     - 10.9
     - 15.0
     - 10.3
   * - Total, middle slicers 1 and 4 (``noise_slicer1_mv``, ``noise_slicer4_mv``)
     - 
     - 12.9
     - 15.9
     - 10.1
   * - Total, high slicers 2 and 5 (``noise_slicer2_mv``, ``noise_slicer5_mv``)
     - 
     - 18.3
     - 15.4
     - 11.8
   * - Total, worst slicer (``noise_mv``)
     - at most 2.0 (stretch)
     - 18.3
     - 15.9
     - 11.8

The operating points of the outer runs are listed below, from the same run.
The threshold is thp less v50 at the DAC, and G is the trip at the data input
over that threshold.

.. list-table:: Outer operating points of the slicer noise runs, CI run of commit b8e5b40 (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Outer codes, low / high (``outer_code_low``, ``outer_code_high``)
     - 105 / 150
     - 108 / 149
     - 106 / 148
   * - Threshold, lower / upper (mV)
     - -18.9 / +18.1
     - -15.7 / +16.5
     - -19.0 / +17.4
   * - Trip at the data input, lower / upper (mV)
     - -75.9 / +77.1
     - -64.4 / +71.0
     - -75.0 / +71.8
   * - G at the trip, lower / upper
     - 4.02 / 4.26
     - 4.09 / 4.31
     - 3.94 / 4.14

The slicer's noise is about seven to twelve times the 1.5 mV that the front end
rebuilt for signal-to-noise ratio must reach, and its threshold pair and its
latch with the precharge are each larger than the data pair. At the outer
thresholds G rises to 3.9 to 4.3, and the upper side at tt carries
18.2 mV against 10.8 mV on the lower side, so the high slicers set the
total at tt and ff_cold and the middle slicers at ss_hot. Of the front end's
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
     - Gaussian at the slicer input. In the blocks bench each slicer carries
       the root sum of the front end's power and that of the slicer at its
       own operating point (section 8.1). The lane and short benches train
       on the front end's noise alone (``lane_training_noise`` in
       ``signoff/pending``).
   * - Random jitter
     - Gaussian on each clock edge, 0.3 ps rms, convolved into the bathtub
   * - Correlated jitter
     - one 4 GHz tone of 1 ps rms that the forwarded clock tracks except for
       the share ``2 sin(pi f_j |skew|)`` set by the clock-data skew,
       convolved into the bathtub
   * - Pulse response
     - 14 cursors from two UI before the peak, fitted to 1,024 symbols or
       more of two pulse runs that start from their operating point, one deck
       a trace (section 8.4)
   * - Compression
     - a table through the mean waveform of 17 bins of equal count along the
       linear prediction, applied to the noise-free sum before the noise
   * - Slicer tables
     - the DAC table through the design G of 3.5 with no mismatch in the
       blocks bench, each slicer's trip table in the lane
   * - Decision memory
     - none
   * - Kickback
     - none. The kick deck's mean figures (section 5.1) are printed but not
       carried.
   * - Clock phases
     - each phase read at its own instant at the trained delay code, so the
       clk0 to clk180 spacing at that code lies inside the bathtub
   * - Spacing from mismatch
     - 3 sigma of the clk0 to clk180 spacing over the mismatch bench's eight
       seeds from the clock spacing deck (section 5.2), outside the bathtub,
       until duty training is built
   * - Levels
     - equiprobable and independent in the statistical eye, PRBS15 in the
       link model

8.3 Margin
----------

The margin is read from the bathtub of the worst slicer at the codes that the
RTL trained on the model of each trace, with each slicer's noise, random
jitter and the untracked tone convolved and the quantisation of the trained
codes already in it. Each phase is read at its own instant at the trained
delay code, against the symbol whose eye that instant lies in, so an
instant that training centres nearer the next symbol's eye is read on that
symbol.

The signed reach d is the distance from the trained phase t0 to the 1e-12
contour, with the crossings placed by linear interpolation of log10 BER
between phase points:

.. code-block:: text

   d = + min |t_c - t0|                                 BER(t0) <= 1e-12
   d = - min |t_c - t0|                                 BER(t0) > 1e-12, reached elsewhere
   d = - min over t of ( |t - t0| - lambda q(t) )       1e-12 reached nowhere

   margin = 2 (d - e_spread - e_repeat) / ui

q(t) is the Q slack, Q(BER(t)) - 7.03, and lambda = ui / 10. The Q term
stands only where no phase reaches 1e-12, so that such a bathtub still gives
a figure that follows its lowest BER. e_spread (``spacing_spread_ps``) is 3
sigma of the clk0 to clk180 spacing over the mismatch bench's eight seeds
from the clock spacing deck (section 5.2), which replaces the former 1 ps
allowance for the clock path after duty training. e_repeat
(``repeatability_ps``) is the training's repeatability, the largest move of
either phase's sampling offset over three seeds of the model's noise, with
each difference wrapped to +-UI/2, so two codes one UI apart on the same eye
phase count as one. The worst slicer's log10 BER at the trained codes and
the vertical margin, the noise sigma times the smallest Q slack of the six
slicers there, are printed beside the margin.

The design margin (``margin_<trace>_design_ui``) is the same margin with a
total noise of 2.0 mV on every slicer and codes trained at that noise, with
the same spacing term but on one seed and so without a repeatability term. The margins of each trace and
corner are listed below.

.. list-table:: Margins, CI run of commit b8e5b40 (blocks bench, model estimates built from schematic runs)
   :header-rows: 1

   * - Term
     - Unit
     - long tt
     - long ss_hot
     - long ff_cold
     - short tt
     - short ss_hot
     - short ff_cold
   * - Signed reach d (``distance_ps``)
     - ps
     - -35.7
     - -36.0
     - -31.5
     - -35.2
     - -37.3
     - -30.5
   * - Worst slicer
     - 
     - 2
     - 3
     - 5
     - 5
     - 0
     - 5
   * - Spacing from mismatch, 3 sigma (``spacing_spread_ps``)
     - ps
     - 7.14
     - 25.36
     - 4.63
     - 7.14
     - 25.36
     - 4.63
   * - Training repeatability, 3 seeds (``repeatability_ps``)
     - ps
     - 25.4
     - 5.5
     - 18.1
     - 14.6
     - 16.3
     - 7.7
   * - Terms outside the bathtub
     - ps
     - 32.6
     - 30.9
     - 22.8
     - 21.8
     - 41.7
     - 12.4
   * - Total noise, noisiest slicer
     - mV rms
     - 18.3
     - 15.9
     - 11.8
     - 18.3
     - 15.9
     - 11.8
   * - BER at the trained codes (``log10_ber``)
     - log10
     - -1.03
     - -1.00
     - -1.65
     - -1.09
     - -0.84
     - -1.81
   * - Vertical margin at the trained phase
     - mV
     - -104.7
     - -86.3
     - -59.4
     - -103.1
     - -89.4
     - -57.5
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
     - 1
     - 1
     - 0
     - 1
     - 2
     - 0
   * - Delay codes over 3 seeds
     - count
     - 3
     - 3
     - 3
     - 3
     - 3
     - 3
   * - Margin (``margin_<trace>_ui``)
     - UI
     - -2.186
     - -2.140
     - -1.735
     - -1.823
     - -2.528
     - -1.372
   * - Margins of the two halves
     - UI
     - -2.185, -2.185
     - -2.138, -2.137
     - -1.731, -1.733
     - -1.820, -1.820
     - -2.525, -2.525
     - -1.374, -1.359
   * - Margin at 2.0 mV of total noise (``margin_<trace>_design_ui``)
     - UI
     - 0.182
     - -0.820
     - 0.279
     - 0.354
     - -1.078
     - 0.483
   * - Margins of the two halves at 2.0 mV
     - UI
     - 0.179, 0.185
     - -0.858, -0.895
     - 0.274, 0.282
     - 0.351, 0.351
     - -1.189, -1.050
     - 0.480, 0.472

The largest difference between the margins of the two halves, over both
traces, is listed below by corner, from the same run.

.. list-table:: Margins of the two halves apart, CI run of commit b8e5b40 (blocks bench, model)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - At the measured noise (``margin_halves_ui``, UI)
     - at most 0.02
     - 0.001
     - 0.001
     - 0.015
   * - At 2.0 mV of total noise (``margin_halves_design_ui``, UI)
     - at most 0.02
     - 0.005
     - 0.139
     - 0.008

With 10.1 to 18.3 mV rms of noise on the six slicers against noise-free
model eyes of 29 to 45 mV (pulse bench of the same run), no phase of either trace reaches 1e-12 at
any corner, and the worst slicer's BER at the trained codes lies between
1e-1.8 and 1e-0.8. d is then set by the Q term, at -30.5 to -37.3 ps. The
RTL trains on a different delay code with each seed, and the repeatability
term takes 5.5 to 25.4 ps. At 2.0 mV of total noise the margins meet the
0.15 UI of the specification at tt and ff_cold on both traces, but not at
ss_hot, where the spacing term alone takes 0.81 UI. The halves agree within
0.016 UI at the measured noise. At 2.0 mV they agree within 0.008 UI at tt
and ff_cold, where their margins are positive, and differ by 0.139 UI on the
short trace at ss_hot, where both are negative.

8.4 Pulse fits
--------------

Each trace's pulse comes from two settled runs of 552 symbols of the lane's
PRBS15, each starting from its operating point. The two runs are fitted
together from one start symbol, by one procedure that flags a compression
table bent backwards and picks its start by residue alone
(``doc/notes/pulse.rst``), and each run on its own gives one of the halves of
section 8.3. The fits are listed below, from the CI run of commit b8e5b40
(blocks bench, schematic runs).

.. list-table:: Pulse fits of the blocks bench, CI run of commit b8e5b40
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
   * - CPU of the two runs (s)
     - 354
     - 345
     - 371
     - 357
     - 344
     - 375
   * - ngspice analysis time of the two runs (s, elapsed)
     - 1,538
     - 1,497
     - 1,570
     - 1,543
     - 1,480
     - 1,584

The elapsed analysis time is about four times the CPU time, because every
bench of the CI run ran side by side on the machine's eight cores.


9. Doubled wire loads
=====================

No analog block is drawn, so doubled wire loads stand in for a layout. The
corner parameter ``wire_scale`` multiplies every 0.15 fF wire load, in the
blocks and in the benches' nets between them, and is 1 in sign-off.
``make doubled`` runs the lane, the short-trace bench and the blocks bench
(the model and its margins) with it at 2 at the three corners
(``WIRE_SCALE=2``), and ``python3 -m mocpamrx.doubled`` tabulates the runs.
The table below sets those runs (commit 10daa1e, schematic except the
margins, which are model estimates) beside scale 1. The comparison is kept
with the runs of its time, which came before the slicer's noise was counted
and before the margin took the form of section 8.3, so none of its figures
comes from the CI run of commit b8e5b40. At scale 1 the eyes and errors come
from the clean-clone CI run of commit 0957d7a, and the margins from blocks
bench runs with the same pulse fit as at scale 2 (tt on commit 330880c,
ss_hot on commit 822e6bf, ff_cold in the CI run of commit 9a0e4bc). The
doubled loads have not been run on this revision.

.. list-table:: Eyes, errors and margins at wire scale 1 and 2 (runs named above)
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
     - not recorded
     - not recorded
     - not measured
     - not measured

With every wire load doubled the lane still carries PRBS15 with no symbol
error at any corner, and so does the short trace at tt and ss_hot. Its eye
and errors at ff_cold and scale 2 are not recorded in this datasheet. The
lane's eyes at the slicer input lose up to 0.034 UI of width, mostly at
ss_hot, while the heights of both traces' eyes move by 1 mV or less. Under
the margin of that time, without the slicer's noise, the short trace's model
margin at tt falls from 0.332 to 0.117 UI, below the specification's
0.15 UI. Its timing terms shrink (the delay step is 1.22 ps against
1.46 ps), but the distance from the trained phase to the nearer 1e-12
contour of the worst slicer (the clk0 upper slicer) falls from 16.3 to
9.0 ps. Whether the pulse response or the trained codes move that contour
has not been analysed. The margins that miss at scale 1 still miss at
scale 2. At ff_cold the blocks bench stopped in one of its calibration runs (slicer 1 at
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
0957d7a and again in the CI run of commit b8e5b40. The bench reads routing
violations from the flow's own report and times the routed netlist with its
extracted parasitics in OpenSTA, one corner at a time. The flow figures of
section 5 and the routed layout below come from the flow bench on commit
6b3c7d0 (14,529 cells, 3,255 um2 of core).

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
for any of them. They are listed below, with what catches each. The results
of the first three come from the CI run of commit b8e5b40, and that of the
fourth from the flow bench on a patched copy of commit 2e99343.

.. list-table:: Planted faults, CI run of commit b8e5b40 (hold_margin_sign on commit 2e99343)
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Result
   * - ``ctle_boost_open`` (rx_ctle)
     - the data branch's boost pin wired to vss, so the boost register is
       ignored
     - row ``pulse_eye_height``, a model row (pulse bench, every corner)
     - long-trace model eye 21.3, 17.6 and 17.0 mV at tt, ss_hot and
       ff_cold against 43.2, 29.2 and 41.3 mV clean (model), so the row
       fails at ss_hot and ff_cold
   * - ``slicer_threshold_crossed`` (rx_slicer)
     - the drains of the threshold pair crossed, so a higher code lowers
       the trip point
     - own test ``python3 -m mocpamrx.polarity tt`` on the calibration deck
     - prints "threshold polarity reversed" and exits 1
   * - ``lsb_odd_decode`` (rx_capture)
     - the clk180 Gray LSB decoded from the middle slicer's byte in place of
       the upper one's
     - row ``logic_failures`` (logic bench)
     - 12 of 14 cases fail (RTL)
   * - ``hold_margin_sign`` (flow config)
     - HOLD_SLACK_MARGIN written as -20 in place of 20
     - aimed at row ``flow_hold_fast`` (flow bench), outside CI
       (``make flow-fault``), and not caught
     - routed hold slack 0.0057 ns at the fast corner against 0.026 ns
       clean (layout), so the row still passes (a listed miss)

The first three run in every CI run, and all three were caught in the CI run
of commit b8e5b40 (248 s of the run), as in the release check of commit
3a77b32. The clean model eyes of the boost fault are those of the pulse
bench in section 5. With the layout fault the negative margin left hold
misses of up to 17.1 ps after the clock tree, which the routed parasitics
closed. A layout slip that a flow row catches is not built yet
(``fault_layout`` in ``signoff/pending``).

12. Open items
==============

The clean-clone CI run of commit b8e5b40 (``.ci/run`` on one machine of 8
cores, AMD EPYC, 3,046 s of wall time) ended SIGNOFF OPEN. The project's
tests passed (1,334), 31 of the 41 spec items passed (2,682 s), and the three
planted faults of the configuration were each caught (248 s). The ten items
that failed are all in ``signoff/pending``: ``offset_trimmed``,
``slicer_gain``, ``margin_long``, ``margin_short``,
``margin_halves_design`` and the five flow rows. Of the stretch rows, which
gate nothing, ``margin_long_stretch``, ``margin_short_stretch``,
``slicer_noise``, ``slicer_noise_outer``, ``kick``, ``total_noise`` and
``blocks_cpu`` missed. The figures of this section come from that run,
schematic except where a model or another run is named.

The release check (``signoff run signoff/pam4_lane.toml --release``) has
not been run on this revision. It was run once, on a clean clone of commit
3a77b32 with an empty HOME, before the slicer's noise was counted. After
the project's tests (1,034 passed) it ended SIGNOFF FAIL, as a release must
while items stand open. The lock check passed, the three faults in the
configuration were each caught (453 s), and 28 of the 37 spec items passed.
The nine that failed were ``offset_trimmed``, ``margin_long``,
``margin_short``, ``slicer_gain`` and the five flow rows, none of them with
three recorded attempts, so none could stand at a release as out of reach.
That run took 6,097 s of wall time on eight cores, with one flow of the
layout fault running beside it.

Every binding miss has an entry in ``signoff/pending``, described below.

The timing margins (``margin_long`` and ``margin_short``) miss at every
corner, with -2.186, -2.140 and -1.735 UI on the long trace and -1.823,
-2.528 and -1.372 UI on the short trace at tt, ss_hot and ff_cold (blocks
bench, model). The slicer's own noise, 10.0 to 15.8 mV rms at balance and
10.2 to 18.2 mV at the outer thresholds, leaves the worst slicer's BER at
the trained codes between 1e-1.8 and 1e-0.8, and no phase of either bathtub
reaches 1e-12 (section 8.3). Outside the bathtub, the clk0 to clk180 spacing
that clk_rx's mismatch leaves takes 7.1, 25.4 and 4.6 ps at 3 sigma
(``clock_spacing_spread``, section 5.2) and the training's repeatability
5.5 to 25.4 ps. At a total noise of 2.0 mV the long trace's margin is 0.182,
-0.820 and 0.279 UI and the short trace's 0.354, -1.078 and 0.483 UI, so
ss_hot needs the clock spacing trimmed as well as the noise cut. The front
end rebuilt for signal-to-noise ratio and duty training (clk_dcc, clk_duty)
are not built. The lane and short benches train the RTL on the front end's
noise alone (``lane_training_noise``), because with the slicer's noise
counted the RTL's delay scans find no error-free run at ss_hot and the
lane's codes would no longer carry PRBS15. Their own pulse fits still start
under uic (``lane_pulse_fit``), and the pulse bench fits 256 symbols where
the blocks bench fits 1,024 (``pulse_fit_length``).

The margins of the two halves of each pulse run agree within 0.016 UI at
the measured noise, but at 2.0 mV of total noise they differ by 0.139 UI at
ss_hot against 0.02 (``margin_halves_design``), on the short trace, whose
halves give -1.189 and -1.050 UI there. At tt and ff_cold, where the halves'
margins at 2.0 mV are positive, they differ by 0.005 and 0.008 UI.

The worst trimmed slicer offset (``offset_trimmed``) is 5.38 mV at ss_hot
and 5.25 mV at ff_cold against 5 mV, and 4.38 mV at tt (mismatch bench, 8
seeds). The walk holds the first code that toggles, so the residue can
reach one referred LSB, which the largest G of this run (5.39, 5.43 and
5.17 at tt, ss_hot and ff_cold) makes 4.2 to 4.4 mV. A residue over one LSB
comes from the difference between the v50 path of the search and the
mission path of the residue (mismatch design note, section 4). The smallest
G with mismatch (``slicer_gain``) is 3.39 at tt and 3.37 at ff_cold against
3.5, and 3.56 at ss_hot, because with each input pair on its own tail a
threshold-pair device that mismatch makes stronger lowers G.

The flow rows (``flow_violations``, ``flow_setup_slow``,
``flow_hold_slow``, ``flow_setup_fast`` and ``flow_hold_fast``) stand open in
CI, because the flow runs outside it for its cost (section 10). In its run on
commit 6b3c7d0 the logic routed with no violation and met hold at both
corners and setup at the fast corner, and missed setup at the slow corner by
0.836 ns on the sweep tracker's distance path. The layout fault
(``fault_layout``) runs with the flow and was not caught, because the routed
design kept 0.0057 ns of hold slack at the fast corner with it (section 11).

The stretch rows on noise miss the targets of the architecture's second
revision (``second_revision``), and the kick row has an entry of its own
(``kick_isolation``). The slicer's
noise is 12.9, 15.8 and 10.0 mV at balance (``slicer_noise``) and 18.2,
15.3 and 11.7 mV at the worse outer threshold (``slicer_noise_outer``)
against 1.5 mV, and the worst slicer's total is 18.3, 15.9 and 11.8 mV
(``total_noise``) against 2.0 mV, at tt, ss_hot and ff_cold (section 8.1).
The kick (``kick``) is 0.552 mV at tt and 0.544 mV at ss_hot against 0.5 mV,
and 0.489 mV at ff_cold, while its part proportional to the signal
(``kick_signal``) meets 2% with 0.56, 0.88 and 0.46% (section 5.1). The
margins miss their stretch rows of 0.25 UI with the figures above.

The blocks bench exceeds its CPU budget (``blocks_cpu``, ``cpu_budget``)
with 1,713, 1,664 and 1,823 CPU seconds at tt, ss_hot and ff_cold against
1,200, of which the settled pulse runs take 689 to 746 s, the clock spacing
runs 229 to 272 s, the delay table 197 to 237 s and the kick deck 209 to
213 s (section 5). The other benches kept to their budgets in that run: the
lane 2,013 to 2,285 s a corner against 3,300, the mismatch bench 984 to
1,103 s against 1,200, the short bench 1,152 to 1,286 s against 1,800, the
pulse bench 208 to 221 s against 300 and the logic bench 46 s against 180. A
machine of fewer or slower cores may exceed them. Every bench simulates the
runs that it uses at its own corner and counts their CPU, and 64 of the 344
symbols of each lane and short segment are the 4 ns warm-up that a start
under uic needs. The flow took about 6,470 CPU seconds on commit 6b3c7d0
(section 10).

With every wire load doubled (commit 10daa1e) the short trace's model margin
at tt fell to 0.117 UI under the margin of that time, and at ff_cold the blocks bench
stopped on a time-step failure in one calibration run (``wire_loads_doubled``,
section 9). The demux words change 330.8 to 429.2 ps after the clk1 edge that
they follow, so 71 ps before the next edge at ss_hot against the 100 ps from
both edges that the architecture asks for (``demux_word_window``). The
logic's input delays take this window as measured.

Three blocks miss at crossed corners outside sign-off (the crossed-corner
design note): the largest delay step is 2.64 ps at ss_hot with low
passives, the CTLE's own deck did not finish at ss_cold, and the CTLE's
gain is 0.62 at ff_cold with high passives.

Targets of the architecture without a row of their own are missed too. The
delay line's carry steps reach 1.86, 2.52 and 1.81 times its mean step at
tt, ss_hot and ff_cold, and its high phase shifts by up to 4.29 ps at ss_hot
(``delay_step_ratio``, ``delay_duty_shift``). The CTLE peaks near 8 GHz only
at ss_hot (``ctle_peaking``), at 8.5 GHz against 12.5 GHz at tt and
18.9 GHz at ff_cold, and its boost at 8 GHz is 3.8 to 5.7 dB (CTLE design
note, section 4.8). One sigma of mismatch on the first stage of the clock
receiver moves its duty cycle by about 1.4 ps at tt (clock design note,
section 5). The DAC output settles with a time constant near 7 ns at tt, so a
walk at the sequencer's own dwell passes its trip code unless DWELL is at
least 16 cycles (offset walk design note).
