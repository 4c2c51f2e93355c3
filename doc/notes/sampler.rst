Sampler: rx_slicer and rx_demux
===============================

1. Design
---------

rx_slicer is an nmos StrongARM latch. The data pair (2 fins) and the
threshold pair (7 fins) share one tail at the same current density, so the
threshold gain G is the fin ratio, 3.5. Both pairs are slvt because their
gates sit at vdd/2 (0.33 V at ss_hot), where lvt devices carry half the
current per fin. The latch outputs are buffered by inverters with a low
switching threshold and drive a set-reset latch with a weak rvt keeper.
q rises one gate after the winning latch node falls, and falls one buffer
later. Mismatch parameters dvt_inp, dvt_inn, dvt_thp and dvt_thn are set as
delvtrand on the four input devices.

rx_demux is a four-stage shift register on its own clk followed by a
four-bit output register. Every flop is a dynamic C2MOS master-slave flop.
The output register is clocked by clk2 after it has been retimed by a flop
on the falling edge of clk, delayed by two rvt inverters. With clk = clk0 or
clk = clk180 the word clock then lands half a clock period after the shift
register moves. clk4 is not used inside the block.

The ports are listed in the table below.

======== ====== =========================================================
Port     Dir    Function
======== ====== =========================================================
inp inn  in     data pair, q = 1 when inp - inn > G (thp - thn)
thp thn  in     threshold pair (vth from rx_thsel, v50)
clk      in     high evaluates, low resets; sampling on the rising edge
q qb     out    held for the whole 125 ps period by the set-reset latch
d        in     slicer q
clk      in     the slicer's own clock (clk0 or clk180)
clk2     in     2 GHz, changes 20 to 45 ps after a clk0 rising edge
q3..q0   out    four consecutive decisions, q0 the oldest, one word
                every 500 ps
======== ====== =========================================================

The rx_demux port order is ``d clk clk4 clk2 q3 q2 q1 q0 vdd vss``.
The word for clk0 changes about 95 ps after a clk0 rising edge, and the
word for clk180 one half period later. Seen from the clk0 edge after which
clk2 rose (edge K), q0 to q3 hold the decisions launched after edges K-4 to
K-1.

2. Results
----------

The slicer figures below come from benches/blocks/slicer.sp. The
thresholds are fed from 10 kohm and 100 fF (thp) and 1 kohm and 1 pF
(thn), the data from 1 kohm, and q is loaded with an rx_demux. Delay is
taken from the clk pin at vdd/2 with the data alternating each period, at
+-1 mV and +-50 mV about the measured trip point.

============================ ======= ======= =======
Figure                       tt      ss_hot  ff_cold
============================ ======= ======= =======
offset at dvt = 0 (mV)       1.12    0.91    0.96
trip point memory (mV)       -3.73   -4.15   -2.35
G                            3.59    3.55    3.63
clk to q, 1 mV (ps)          25.0    34.5    18.5
clk to q, 50 mV (ps)         16.2    22.7    11.9
kickback on thp (mV pk-pk)   1.31    0.97    1.92
power per slicer (uW)        17.1    16.8    19.4
============================ ======= ======= =======

The demux figures below come from benches/blocks/demux.sp. A bench
stand-in for two slicers (one on clk0, one on clk180) sends a 40-bit pattern
with the data valid 35 ps after the clock edge, and clk2 changes 32 ps
after the clk0 edge. The margins come from bisection on the data delay and
on the clk2 delay, against the contract of 25 to 50 ps (data) and 20 to
45 ps (clk2).

============================ ======= ======= =======
Figure                       tt      ss_hot  ff_cold
============================ ======= ======= =======
word errors (64 bits)        0       0       0
data setup margin (ps)       51.8    41.4    57.7
data hold margin (ps)        36.0    43.4    33.0
clk2 setup margin (ps)       12.6    10.2    15.0
clk2 hold margin (ps)        22.6    26.4    21.3
power per demux (uW)         17.4    16.8    18.3
============================ ======= ======= =======

The slicer has 25 transistors and the demux 102.

3. Design failures
------------------

Offset from the last decision
    A NAND latch tied straight to the StrongARM outputs loaded them with a
    gate capacitance that depended on the stored state, and the trip point
    moved by more than 5 mV toward the last decision. The latch nodes now
    drive only inverters, whose load does not depend on the state.

Slow set-reset latch
    A NOR latch behind the buffers needed three gate delays for q to rise,
    and 1 mV took 77 ps at ss_hot with a 35 ps clock edge. The latch now
    sets q directly from the latch node through a pmos and keeps it with a
    weak rvt keeper. The tail grew from 6 to 10 fins and the bench clock
    driver to the size of the clk_phase buffer.

Instance names
    ngspice reads an instance name starting with P as a coupled line, so
    every transistor name starts with N.

Demux operating point
    The dynamic flops leave nodes with no DC path, and the operating point
    of two demuxes ends in NaN. The benches start the transient from uic
    and set the threshold nodes with .ic.

clk2 retiming aperture
    The retiming flop sampled clk2 about 15 ps before the falling edge of
    clk, so the clk0 demux failed with clk2 at 45 ps at ss_hot (margin
    -3 ps). Two rvt inverters now delay the retiming clock, which moved
    the aperture between the clk2 edges seen from clk0 and clk180.

4. Open items
-------------

The slicer trip point moves against the last decision by about 2 mV at the
data input (the memory figure is the rising-ramp trip point minus the
falling-ramp one). It stays near 3 mV with 100 ohm sources on thp and thn,
so the threshold decoupling is not its main cause. Because the delay test
alternates the data, this memory helps the 1 mV delay figures, which are
therefore optimistic, and 1 mV repeated in one direction is not resolved
reliably. The offset search settles within this band.

At ff_cold with 50 mV the slicer q changes 9.7 ps after the clk edge,
earlier than the 25 ps that the demux contract assumes. The demux still
holds at that corner, because its data hold limit there is 8 ps before the
edge (33 ps of margin against 25 ps).

The offset at dvt = 0 (about 1 mV) includes the unequal kickback on the two
threshold sources of the bench.

The clk2 setup margin (10 ps at ss_hot) is smaller than the hold margin,
so one more delay stage in the retiming clock would balance them.
