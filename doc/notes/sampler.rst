Sampler: rx_slicer and rx_demux
===============================

1. Design
---------

rx_slicer is a double-tail latch, the StrongARM's two-stage form. The
first stage integrates. The data pair (18 fins) and the threshold pair
(76 fins) each have their own clocked tail (18 and 76 fins), so both run at
the same current density and the threshold gain G follows the fin ratio,
4.38 to 4.46 over the corners. Their drains x1 and x2 are precharged to vdd
by 24-fin pmos devices and carry 10 fF each, so the pairs integrate for
about 20 ps before the second stage takes over. The second stage is a
cross-coupled latch with its own pmos tail on the inverted clock. Its
inputs (32 fins, gates on x1 and x2) hold the latch nodes o1 and o2 at
ground until their integrator node has fallen, so the latch starts from the
integrated difference and its own noise is divided by the integrator's
gain. Both pairs are slvt because their gates sit at vdd/2 (0.33 V at
ss_hot). Mismatch parameters dvt_inp, dvt_inn, dvt_thp and dvt_thn are set
as delvtrand on the four input devices. A positive value strengthens its
device.

A local buffer of two inverters makes the inverted clock clkb, which turns
on the latch tail, and the integrator clock clkd one gate later. The
slicer's clock pin sees 20 fins, the 94 fins of tail and 48 of precharge
being driven by the second inverter.

With one shared tail, a shift of the mean threshold voltage of one pair
moved current from the other pair, and G changed by about 0.75% for each mV
of difference between the two pairs' mean shifts. With a tail for each pair
the shift moves that pair's own tail node instead, which degenerates it.

Each latch node drives one inverter that switches near mid-supply (a1, a2)
and nothing else, so its load at the start of an evaluation is the same
whatever the last decision was. A second inverter follows each of them
(b1, b2). q rises through its set pmos one inverter after o1 rises and
falls through b2 two inverters after o2 rises, and a weak rvt keeper holds
q and qb through the precharge phase.

The slicer samples its input some time after its clock edge: one clock
buffer and about half the integration later. The model places each
decision at the clock edge plus this sampling delay, which the slicer
bench measures at each corner (section 2).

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

Four runs are made at each corner. Two ramps of the data, up and back over
+-5 mV in 24 clock periods each way, sit at codes 124 and 132, where the
selector's source resistance equals that of the reference feed. Each ramp
is centred on 4.5 times the nominal threshold, so G from about 3.2 to 5.8
crosses it. The trip point after a previous 0 lies between the highest data
decided 0 and the lowest decided 1 among the cycles that follow a 0, and
likewise after a 1. The data is referred to the run's mean thp - thn
through G, so a slow drift of the threshold does not read as memory. The
third run alternates the data +-1 mV about the trip at code 132 and gives
the regeneration, the kickback and the power. In the fourth, at code 128,
the data changes sign once a cycle by 20 mV, each change 1 ps later after
its clock edge than the last, from -2 to 49 ps. A decision that follows its
change had the change before the sampling instant, and the instant lies
between the latest change followed and the earliest not followed. Rising
and falling changes are taken apart, because the slicer's offset moves
them apart, and their mean is the sampling delay. A run that stops on too
small a time step with the deck's 2 ps largest step is run again at 1 ps.
The figures are defined in the table below.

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
slicer_sampling_delay_ps   mean of the rising and falling changes' sampling
                           instants after the clock edge, 2 ps resolution
slicer_power_uw            slicer supply, with its set-reset latch and
                           clock buffer
dac_power_uw               ladder, one selector and one calmux decoder
cpu_seconds                CPU of the four ngspice runs
========================== ==================================================

3. Results
----------

The slicer figures below come from ``python -m mocpamrx.slicer CORNER`` on
commit 05b5d89 with no mismatch (schematic). The memory limit is 1 mV.
Each trip is known to within half a ramp step, so the memory lies within
one step of its figure, under 0.9 mV at every corner.

============================= ======= ======= =======
Figure                        tt      ss_hot  ff_cold
============================= ======= ======= =======
slicer_memory_mv              0.34    0.31    0.22
slicer_memory_step_mv         0.49    0.47    0.54
slicer_offset_mv              -0.04   0.16    0.17
slicer_g                      4.41    4.38    4.46
slicer_regen_ps               42.7    62.8    31.4
slicer_sampling_delay_ps      20.3    27.2    13.9
slicer_kickback_mv            0.20    0.13    0.29
slicer_kickback_residue_mv    0.015   0.018   0.044
slicer_power_uw               186     206     229
dac_power_uw                  123     92      169
cpu_seconds                   41      45      71
============================= ======= ======= =======

Six slicers draw 1.11 mW at tt and 1.38 mW at ff_cold against the 1.5 mW
budget. The ladder with one selector draws 0.12 mW, and each further
selector adds only its fine string's current (under 0.1 uA), against
0.3 mW for the ladder and selectors. At ff_cold every run took the 1 ps
retry.

The regeneration figure runs to q at vdd/2. In a ss_hot run of the bench's
regeneration deck with the internal nodes written out, the latch nodes
parted past vdd/2 49 ps after the clock edge, clkd having risen at 18 ps
and the integrator nodes reached 0.2 V at 39 ps, and q followed at 60 to
63 ps through the output inverters. The evaluate phase less 8 ps of
untrimmed duty error is 54.5 ps.

The noise of this slicer is in the slicer noise notes, section 3.

G with mismatch of the first lane's StrongARM slicer (2 and 7 fins) was
read by ``slicer.mismatch_gain`` at tt on the six slicer seeds of the
lane's mismatch values, with the trips found to about 0.7 mV, so each G to
about 5%. The table below gives G for its shared tail (with 10 kohm string
units and a 30 kohm reference feed) and for a tail for each pair, the form
that the double-tail slicer keeps.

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

The slicer has 35 transistors and the demux 102.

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

Integrator nodes left short of vdd
    With 8-fin precharge devices the integrator nodes of the double-tail
    slicer rose only to 0.635 and 0.630 V of 0.7 V at tt by the next clock
    edge, the node of the last decision's side the lower, and the trip
    point moved by 3.7 mV against the last decision. 24-fin devices bring
    both within 1 mV of vdd, and the memory fell to 0.34 mV.

Slow output inverter
    The first inverters on o1 and o2 had a 1-fin lvt pull-down, chosen to
    switch late. At ss_hot a1 then fell 14 ps after o1 crossed mid-supply,
    and q came 82 ps after the clock edge. They are now 3-fin slvt
    inverters, which switch near mid-supply, well above the latch nodes'
    common-mode rise, and the set pmos takes a1 directly. q now comes at
    63 ps.

Decisions read at the clock edge
    The double-tail slicer decides 17 to 27 ps after its clock edge. With
    the model sampling at the clock edge, a first lane run at tt missed 27
    of 512 symbols, each read one level nearer the middle on a symbol that
    differed from both neighbours. The slicer bench now measures the
    sampling delay, and the blocks, lane and short benches add it to the
    model's sampling instants.

Ramp beyond the trip point
    The ramps of +-2.5 mV about 4 times the nominal threshold missed the
    double-tail slicer's trip at code 124 (G about 4.4 with the threshold
    pair's own offset). They now span +-5 mV about 4.5 times the threshold
    in twice the cycles, so the step is unchanged.

Time step at ff_cold
    At ff_cold every run of the slicer deck stopped on too small a time
    step at the bench's clock input 118 ps into the run, with a 2 ps
    largest step. The same decks ran at 1 ps, which is now the retry.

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

q follows the clock edge by 62.8 ps at ss_hot without mismatch, against
the 54.5 ps of the evaluate phase less the untrimmed duty error. The latch
nodes part within 49 ps, and the bench does not measure whether a decision
survives an evaluate phase shortened by 8 ps.

G without mismatch is 4.38 to 4.46, and with mismatch the seeded slicers
reach higher values where the threshold pair cancels a large offset. A
larger G widens the DAC range at the data input but also the referred LSB,
which the threshold-error row counts at half an LSB for G up to 4.

The slicer's noise is 3.2 mV rms at tt and 3.6 mV at ss_hot against the
1.5 mV target (slicer noise notes, section 3).

Each 200 fF hold carries kT/C noise of 0.14 mV rms at room temperature,
0.2 mV differential across the two threshold gates, or about 0.9 mV rms at
the data input for G = 4.4. It lies below about 40 MHz, and the input noise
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
