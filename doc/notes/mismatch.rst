===============================================
Slicer offset trim under mismatch (bench notes)
===============================================

1. Design
=========

The mismatch bench trims the six slicers of a receiver for each of eight
fixed mismatch seeds at one corner, on transistors, and prints the offsets
before and after trim, the threshold gain G and the DAC codes left at each
end. It runs as ``python3 -m mocpamrx.mismatch`` under signoff, once a
corner. Every seed draws 15 mV sigma of delvtrand on the four input devices
of each slicer (dvt_inp, dvt_inn, dvt_thp, dvt_thn) from its own generator.
The CTLE carries no mismatch here, because its input offset belongs to the
lane. The seeds are 11, 23, 37, 41, 53, 67, 79 and 97, and another set can
be given as ``MISMATCH_SEEDS=1,2,3``.

The deck benches/mismatch/offset.sp holds one receiver of one seed: one
rx_ladder, one clk_phase driven by an 8 GHz bench clock with 15 ps edges
behind 50 ohm, and six channels of rx_ctle, rx_calmux, rx_thsel and
rx_slicer, three on clk0 and three on clk180 as in the lane. Each channel
has its own CTLE copy on its own pad source behind 50 ohm, so that every
pad can be bisected on its own. The code bits and the mux select are static
register levels. q is loaded with 1 fF for the demux input, and the clock
phases carry the demux pin loads of the clk_phase testbench. Eight decks
run for each search step, four side by side.

Each run starts from an operating point, so every threshold is the one
that the ladder and selector settle to at the probed code. Every decision
that is read follows a decision of the slicer's own at the same inputs,
as in the sequencer's dwell on one code. The clk0 slicers start from a
reset latch, decide again at their second clock edge (about 170 ps) and
are read at 280 ps, so that a decision near its trip point has time to
regenerate.
The clk180 slicers decide at the operating point, where their clock is
high, and are read after their first clock edge (about 110 ps). The data
input (inp - inn at the slicer) and the threshold (vth - v50) are read
before the first edge. A q within 25% of vdd from vdd/2 at its read
instant fails the run.

The trim takes three searches, run for all 48 slicers at once.

1. The offset code. The mux select is 1, so both slicer inputs sit on v50,
   and the code is bisected over 0 to 255 in eight runs, starting at 128.
   The held code is the one at which the sequencer's walk from 128 stops:
   the first code decided 0 when 128 is decided 1, and the first code
   decided 1 below 128 otherwise. A slicer whose bracket ends at a DAC rail
   fails the bench.
2. The residue. The mux select is 0 and the held code is applied. The pad
   is bisected in seven runs over 30 mV about v50, and the trip is the middle
   of the data inputs of the last pads decided 0 and 1. The trip at the
   data input is the trimmed offset. The CTLE gain from the pad is the
   slope of data input against pad over the same probes.
3. The gain. A second code about 30 mV away at the data input (ten codes at
   G = 3.5) is applied, downwards for the low slicers, upwards for the high
   ones and alternately for the middle ones, and the pad is bisected in
   six runs over the window that G from 2.5 to 7.5 would need, since each
   input pair has its own tail and G reaches 5.6 with mismatch. G is the
   change of trip over the change of the measured threshold.

The untrimmed offset is the trip at code 128, taken as the residue plus G
times the threshold distance from the held code to code 128. The trip at
code 128 itself lies beyond the CTLE's output range for most slicers, since
the offset at the data input has a sigma of 15 mV x sqrt(2 + 2 G^2), about
77 mV.

The outer threshold T at the data input is one level spacing at the pad
(117 mV, two half-spacing level units from the middle) times the largest
CTLE gain of the run. The code that a low slicer needs for -T and a high
slicer for +T is taken on the line through its two trips. The smallest of
the low codes is printed as codes_left_low and 255 less the largest of the
high codes as codes_left_high. A negative figure means that the DAC range
does not close.

The search is the function ``mismatch.trim(folder, groups, vdd)``. groups
holds one mismatch dict for each seed in the form of ``lane.mismatch()``,
CTLE entries included, so the lane bench can trim its own six slicers with
it. It returns one list of six SlicerTrim (held code, untrimmed and trimmed
offset, G, CTLE gain) for each seed, and the number of search steps.

2. Results
==========

The bench completed at ss_hot in the CI run of commit 9a0e4bc (``signoff
run`` on a fresh clone, schematic, eight seeds, 48 slicers), with the
slicer whose input pairs have their own tails and whose reference hold
matches the selector's output. In the same CI run every deck at tt stopped
with a time step too small at the bench clock, and the bench gave no
figure there. With a 2 ps largest step the bench completed at tt and at
ff_cold on commit 5eacdda (``signoff sim signoff/pam4_lane.toml mismatch
--corner CORNER``, schematic, the two corners side by side on one machine).

The table below gives the figures of the three corners.

=============================================== ======= ======== ========
Figure                                          tt      ss_hot   ff_cold
=============================================== ======= ======== ========
worst trimmed offset at the data input (mV)     4.38    5.38     5.29
worst untrimmed offset at the data input (mV)   203.6   209.4    205.1
seeds                                           8       8        8
smallest G with mismatch                        3.39    3.56     3.37
largest G with mismatch                         5.39    5.56     5.17
codes left below the low outer threshold        57      55       59
codes left above the high outer threshold       60      57       63
CTLE gain from the pad                          0.748   0.748    0.733
outer threshold at the data input (mV)          87.6    87.6     85.7
CPU seconds                                     2,644   2,070    3,151
=============================================== ======= ======== ========

The worst trimmed offset of each seed at ss_hot was 2.60, 4.00, 2.61, 4.01,
4.00, 5.38, 3.99 and 4.34 mV (seeds 11, 23, 37, 41, 53, 67, 79 and 97), at
tt 4.38, 1.58, 3.32, 2.27, 3.33, 3.32, 3.67 and 2.29 mV, and at ff_cold
5.29, 3.61, 3.19, 3.19, 2.19, 3.15, 4.90 and 2.86 mV. The DAC range closes
with more than 50 codes to spare at each end at every corner. G falls below
3.5 on at least one slicer at tt and at ff_cold. The CPU seconds at tt and
ff_cold were counted with both runs and a short-trace run sharing eight
cores.

An earlier run at tt, with the slicer of one shared tail and the reference
hold on v50 alone, gave residues of up to 7.59 mV (7 of 48 slicers over
5 mV) and stopped in its G search, because 14 slicers lay outside the
window of G from 2.5 to 5 that it then had.

3. Design failures
==================

Four receivers in one deck
    The operating point of a deck of four receivers took 42 to 65 s of
    CPU (392 iterations of gmin stepping), against about 4 s for one
    receiver alone. The deck now holds one receiver, and the runs of a
    search step are separate decks.

Node sets on the selector trees
    With .nodeset on every tree node at its ideal level and direct Newton
    allowed, the operating point of four receivers took 574 s. With .ic on
    the same nodes it did not finish in 600 s. Both were dropped, and the
    operating point goes straight to gmin stepping as in the trip deck.

Transient run twice
    A deck with a .tran line and a control block that calls run performs
    the transient twice in batch mode, once in the block and once after
    it. The offset deck calls tran from the control block alone, which
    halved its CPU time. benches/lane/trip.sp still has both.

Operating point and time step failures
    At one code set (91, 119, 109, 145, 147, 111) the default solver's gmin
    and source stepping failed at tt, and KLU found the operating point.
    With a 5 ps largest step every deck at tt stopped with a time step too
    small at the bench clock node at 35 ps, and in a CI run a repeat with
    KLU and a 2 ps step also failed once, so the bench gave no figure at
    tt. A 5 ps step with Gear integration, a larger transient tolerance or
    2 fF on the clock node failed the same way, and a 2 ps step ran the
    same deck in 12 s against 22 s for the failed one. Every deck now runs
    with a 2 ps largest step, and a failed run is repeated once with KLU
    and a 1 ps step and fails the bench if it fails again.

A latch that had not resolved
    In the clean-clone CI run of commit 0957d7a the ss_hot run stopped at
    its 19th search step, where a clk180 slicer's q read 0.358 V at its
    read instant: the pad bisection had put its data input so close to the
    trip that the latch had not regenerated in the 90 ps before the read.
    Such a probe has found the trip within the latch's resolution, so the
    pad search now takes its data input as the trip and holds the pad
    there. The code search still fails on a probe without a decision. The
    bench then completed at ss_hot on commit 330880c with 5.38 mV, G from
    3.56 to 5.43 and 2,908 CPU seconds.

First decisions read
    The first tt run read each slicer's first decision on a clock edge,
    from a reset latch for clk0 and after the decision at the operating
    point for clk180, with a residue window of 12 mV at the pad (7.3 mV at
    the data input, CTLE gain 0.61). Two clk180 slicers (seed 41 slicer 3
    at held code 177, seed 67 slicer 4 at held code 113) decided 1 down to
    -7.1 mV at the data input on the mission path, although one code
    either side of the held code gave opposite decisions on the v50 path.
    The two reads start from different latch histories, and the slicer's
    trip moves with its last decision by 2.4 to 4.2 mV, so every read now
    follows a decision of the slicer's own and the window is 30 mV.

4. Open items
=============

The worst trimmed offset is 5.38 mV at ss_hot and 5.29 mV at ff_cold
against the specification's 5 mV, and 4.38 mV at tt. The walk holds the first code at which the slicer toggles, so the
residue can reach one referred LSB, and with G up to 5.43 (CI run of
commit b8e5b40) one LSB is up to 4.4 mV at the data input. A residue over one LSB comes from the
difference between the v50 path of the search and the mission path of the
residue. No run has yet separated the slicer's remaining decision memory,
the two paths' source impedance and the CTLE's common mode.

The smallest G with mismatch is 3.39 at tt and 3.37 at ff_cold, below the
3.5 that the trim's referred LSB and the DAC range assume. G is the ratio of
the two pairs' transconductances, and with each pair on its own tail a
threshold-pair device that mismatch makes stronger lowers it.

The CPU time of one corner was 984 to 1,103 s against the 1,200 s budget in the CI run of commit b8e5b40 on 8 cores, AMD EPYC.
A deck costs about 13 s, of which the operating point of the selector
trees under gmin stepping takes about 4 s (KLU cuts it to 3 s but not the
whole run), and a search takes 21 steps of eight decks.

The slicer q is loaded with 1 fF for the demux input and the clock phases
with the demux pin capacitance of the clk_phase testbench, as in the trip
deck, rather than with rx_demux itself.
