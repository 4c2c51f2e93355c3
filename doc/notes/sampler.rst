Sampler: rx_slicer and rx_demux
===============================

1. Design
---------

rx_slicer is an nmos StrongARM latch. The data pair (2 fins) and the
threshold pair (7 fins) each have their own clocked tail (2 and 7 fins), so
both run at the same current density and the threshold gain G is set by the
fin ratio. It comes out at 3.8 to 4.1 over the corners. Both pairs are slvt
because their gates sit at vdd/2 (0.33 V at ss_hot), where lvt devices carry
half the current per fin. Mismatch parameters dvt_inp, dvt_inn, dvt_thp and
dvt_thn are set as delvtrand on the four input devices. A positive value
strengthens its device.

With one shared tail, a shift of the mean threshold voltage of one pair
moved current from the other pair, and G changed by about 0.75% for each mV
of difference between the two pairs' mean shifts. With a tail for each pair
the shift moves that pair's own tail node instead, which degenerates it.

Each latch node (a1, a2) drives one inverter with a low switching threshold
and nothing else, so its load at the start of an evaluation is the same
whatever the last decision was. A second inverter follows each of them. The
set-reset latch is driven from these buffers only. q rises two inverters
after a1 falls and falls one inverter after a2 falls, and a weak rvt keeper
holds q and qb through the precharge phase.

The threshold pair compares vth from rx_thsel with v50. vth is held on
200 fF behind the selector trees and the fine string of 6 kohm units. The
string adds nothing to the source resistance at a coarse tap, 24 kohm in its
middle and 16 kohm on average over the fine codes, and the trees add their
own on top. thn therefore reaches its gate through a copy of that network
inside the slicer (20 kohm and 200 fF to the internal node ref). Above
about 100 MHz both threshold gates see 200 fF, so the kickback of the two
gates is equal and cancels in thp - thn. Because the net charge that the
gates receive in a full clock period is zero, the threshold nodes keep no
decision-dependent DC shift beyond the small share that leaks through the
resistors. A deck that starts
from uic must give ref its initial value (vdd/2) beside vth.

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

2. Slicer bench
---------------

benches/blocks/slicer.sp is a plain deck of one rx_slice on rx_ladder. The
data pair comes from PWL sources behind 330 ohm (the CTLE's output
resistance) through the slice's rx_calmux in mission mode, thp comes from the
slice's rx_thsel at the run's code, and q is loaded by the slice's rx_demux.
The clock is an 8 GHz pulse behind 50 ohm into a two-stage driver of the
clk_phase output size. mocpamrx/slicer.py writes the stimulus include, runs
the deck and reads its waveforms. ``slicer.measure(corner, folder)`` returns
the figures as a dict, and ``python -m mocpamrx.slicer CORNER`` prints them.

Every run starts from an operating point. Under uic the device charges of
the selector trees start from zero, take their charge from the 200 fF
holds and move vth by 2 to 3 mV, which then decays over several ns. The
demux flops have no DC path, so the deck sets a 3 Gohm shunt on every node.
It moves thp - thn by about 0.3 mV, which the bench reads from the
waveforms like any other threshold.

Three runs are made at each corner. Two ramps of the data, up and back over
+-2.5 mV in 12 clock periods each way, sit at codes 124 and 132, where the
selector's source resistance equals that of the reference feed. The trip
point after a previous 0 lies between the highest data decided 0 and the
lowest decided 1 among the cycles that follow a 0, and likewise after a 1.
The data is referred to the run's mean thp - thn through G, so a slow drift
of the threshold does not read as memory. The third run alternates the data
+-1 mV about the trip at code 132 and gives the regeneration, the kickback
and the power. The figures are defined in the table below.

========================== ==================================================
Figure                     Definition
========================== ==================================================
slicer_memory_mv           trip after a 1 minus trip after a 0, magnitude,
                           worse of the two codes
slicer_memory_step_mv      data step between decisions on the ramp
slicer_g                   difference of the mean trips over the difference
                           of thp - thn, codes 124 and 132
slicer_regen_ps            clk to q at vdd/2 with the data alternating
                           +-1 mV about the trip, worse of rising and
                           falling q
slicer_kickback_mv         G times the peak of thp - thn about its value at
                           the clock edge, within the evaluation phase
slicer_kickback_residue_mv G times the change of thp - thn from one edge to
                           the next, less the run's mean drift
slicer_power_uw            slicer supply, with its set-reset latch
dac_power_uw               ladder, one selector and one calmux decoder
cpu_seconds                CPU of the three ngspice runs
========================== ==================================================

3. Results
----------

The slicer figures below come from ``python -m mocpamrx.slicer CORNER`` with
no mismatch. The memory limit is 1 mV and the regeneration limit 45 ps at
ss_hot. Each trip is known to within half a ramp step, so the memory lies
within one step of its figure, under 0.85 mV at every corner.

========================== ======= ======= =======
Figure                     tt      ss_hot  ff_cold
========================== ======= ======= =======
slicer_memory_mv           0.41    0.05    0.03
slicer_memory_step_mv      0.42    0.42    0.43
slicer_offset_mv           0.08    0.05    0.12
slicer_g                   3.98    4.06    3.80
slicer_regen_ps            29.4    43.4    20.9
slicer_kickback_mv         0.18    0.12    0.27
slicer_kickback_residue_mv 0.002   0.001   0.004
slicer_power_uw            15.7    17.4    17.2
dac_power_uw               123     92      169
cpu_seconds                70      77      68
========================== ======= ======= =======

Six slicers draw 0.09 mW at tt against the 1.5 mW budget. The ladder with
one selector draws 0.12 mW, and each further selector adds only its fine
string's current (under 0.1 uA), against 0.3 mW for the ladder and
selectors.

G with mismatch was read by ``slicer.mismatch_gain`` at tt on the six
slicer seeds of the lane's mismatch values, with the trips found to about
0.7 mV, so each G to about 5%. The table below gives G for the shared tail
of the first design (with 10 kohm string units and a 30 kohm reference feed)
and for the design above, with a tail for each pair.

========== ============= ============= =============
Seed       offset (mV)   shared tail   own tails
========== ============= ============= =============
none       0             3.63          4.03
slice0     26            3.12          3.83
slice1     64            3.49          4.65
slice2     -41           3.03          4.04
slice3     -97           3.59          5.58
slice4     44            3.86          4.04
slice5     20            4.42          4.24
========== ============= ============= =============

The offset column is the trip at code 132 less its value without mismatch,
from the runs with their own tails. The row without mismatch comes from the
slicer bench for the shared tail and from ``slicer.mismatch_gain`` for the
own tails. Every seeded slicer now has G of at least 3.5 at tt, and G grows
with the offset that the threshold pair has to cancel.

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

With the real clk_phase load (six slices and six demuxes in the whole
lane), clk2 and clk4 follow clk0 by 21.3 to 23.3 ps at tt, 28.3 to 32.1 ps
at ss_hot and 16.7 to 17.8 ps at ff_cold (``divided_lag_*_ps`` of the lane
bench on commits ed25be0, a6fe9ca and fecb33f, schematic). By the margins
above the demux works for a clk2 lag from -2.6 to 57.6 ps at tt (the tt
deck was run again on this revision with the same figures), -6.4 to
55.2 ps at ss_hot and -1.3 to 60.0 ps at ff_cold. The retiming margin with
the real load is therefore 23.9, 23.1 and 18.0 ps at tt, ss_hot and
ff_cold, against the 10 ps that the demux needs.

The slicer has 30 transistors and the demux 102.

4. Design failures
------------------

Offset from the last decision
    A NAND latch tied straight to the StrongARM outputs loaded them with a
    gate capacitance that depended on the stored state, and the trip point
    moved by more than 5 mV toward the last decision. The latch nodes were
    then buffered, but q still rose from a pmos whose gate was a1.

Trip point against the last decision
    With the set pmos of q on a1 and of qb on a2, the gate charge of each
    depended on whether its drain sat at vdd or at ground, so the latch
    node on the side of the last decision was the heavier. At tt the trip
    point was -2.2 mV after a 0 and +1.3 mV after a 1, and the decisions
    alternated over that window of 3.5 mV on a slow ramp. Both pmos now take
    their gates from a second inverter, and the memory is within the
    ramp's 0.42 mV step of zero at every corner. q rises one gate later,
    43.4 ps from 1 mV at ss_hot.

Slow set-reset latch
    A NOR latch behind the buffers needed three gate delays for q to rise,
    and 1 mV took 77 ps at ss_hot with a 35 ps clock edge. The latch now
    sets q through one pmos and keeps it with a weak rvt keeper. The tail
    grew from 6 to 10 fins and the bench clock driver to the size of the
    clk_phase buffer.

Threshold pair on unequal sources
    thp sat on 200 fF behind up to 40 kohm of string while thn was v50, 1 pF
    shared by six slicers and the CTLE reference, so the kickback of the two
    gates differed and reached 8 mV at the data input at ff_cold. thn now
    reaches its gate through a resistor and 200 fF inside the slicer. The
    resistor is the string's mean over the fine codes with an allowance for
    the trees (30 kohm with 10 kohm units, 20 kohm with 6 kohm units), so
    the bench codes see equal time constants on both gates.

Bench started from uic
    The threshold nodes of a run from uic started 2 to 3 mV away from their
    settled values, because the device charges of the selector trees start
    from zero, and the first ramps missed their trip points. The operating
    point fails on the demux flops, which have no DC path, so the deck sets
    a shunt on every node and starts from the operating point. 10 Gohm left
    code 124 at tt without an operating point, and 3 Gohm is used.

G from a chord
    G taken from the trips at codes 108 and 148 (+-57 mV at the data input)
    predicted the trip at code 132 3 mV away from where it was at ss_hot,
    because G grows off balance. G is now read four LSB either side of the
    middle.

G under mismatch
    With one shared tail (2 and 7 fins on a 10-fin tail) the six slicers of
    the lane's mismatch seed gave G of 3.03 to 4.42 at tt against 3.63
    without mismatch, so three of them missed 3.5. Making the pairs larger
    cannot help, since the 15 mV sigma applies to every input device
    whatever its size. Each pair now has its own tail, which gives 3.83 to
    5.58 on the same seeds (section 3).

Instance names
    ngspice reads an instance name starting with P as a coupled line, so
    every transistor name starts with N.

Demux operating point
    The dynamic flops leave nodes with no DC path, and the operating point
    of two demuxes ends in NaN. The lane benches start the transient from
    uic, and the slicer bench uses a 3 Gohm shunt on every node.

clk2 retiming aperture
    The retiming flop sampled clk2 about 15 ps before the falling edge of
    clk, so the clk0 demux failed with clk2 at 45 ps at ss_hot (margin
    -3 ps). Two rvt inverters now delay the retiming clock, which moved
    the aperture between the clk2 edges seen from clk0 and clk180.

5. Open items
-------------

The regeneration from 1 mV is 43.4 ps at ss_hot against 45 ps, measured
without mismatch. q rises through three gates (buffer, inverter and set
pmos), one more than before the memory was removed, and the rising edge is
the slower one.

G without mismatch is 4.06 at ss_hot, just above the 3 to 4 of the plan,
and the seeded slicers reach 5.58 where the threshold pair cancels a large
offset. A larger G widens the DAC range at the data input but also the
referred LSB (4.6 mV at G = 5.58), which the threshold-error row counts at
half an LSB for G up to 4. G with mismatch was read at tt only.

Each 200 fF hold carries kT/C noise of 0.14 mV rms at room temperature,
0.2 mV differential across the two threshold gates, or about 0.8 mV rms at
the data input for G = 4. It lies below about 40 MHz, and the input noise
of the model does not include it.

Under uic the device charges of the selector trees start from zero, and in
this bench vth then started 2 to 3 mV low at codes 108 and 132 and recovered
over several ns. The lane decks start from uic with the same initial values
on the selector nodes, and whether their thresholds start low in the same
way is not checked. At G = 3.6 such an error puts an upper slicer's
threshold 7 to 11 mV low, toward deciding level 2 as 3.

vth settles to 0.1 LSB in 30.6 ns at ss_hot after a one-code step in the
middle of the string, 1.4 ns inside the 32-cycle dwell that the sequencer
resets to.

The clk2 setup margin (10 ps at ss_hot) is smaller than the hold margin,
so one more delay stage in the retiming clock would balance them.
