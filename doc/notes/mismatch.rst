===========================================
Slicer offset trim under mismatch (bench notes)
===========================================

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
run for each search step, two side by side.

Each run starts from an operating point, so every threshold is the one
that the ladder and selector settle to at the probed code. The clk0
slicers then make their first decision from a reset latch at about 45 ps,
and the clk180 slicers, which are evaluating at the operating point, make
their first decision on a clock edge at about 110 ps. Each decision is
read before the next edge of its phase. The data input (inp - inn at the
slicer) and the threshold (vth - v50) are read before the first edge.

The trim takes three searches, run for all 48 slicers at once.

1. The offset code. The mux select is 1, so both slicer inputs sit on v50,
   and the code is bisected over 0 to 255 in eight runs, starting at 128.
   The held code is the one at which the sequencer's walk from 128 stops:
   the first code decided 0 when 128 is decided 1, and the first code
   decided 1 below 128 otherwise. A slicer whose bracket ends at a DAC rail
   fails the bench.
2. The residue. The mux select is 0 and the held code is applied. The pad
   is bisected in six runs over 12 mV about v50, and the trip is the middle
   of the data inputs of the last pads decided 0 and 1. The trip at the
   data input is the trimmed offset. The CTLE gain from the pad is the
   slope of data input against pad over the same probes.
3. The gain. A second code about 30 mV away at the data input (ten codes at
   G = 3.5) is applied, downwards for the low slicers, upwards for the high
   ones and alternately for the middle ones, and the pad is bisected in
   five runs over the window that G from 2.5 to 5 would need. G is the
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

The figures below were printed by ``signoff sim signoff/pam4_lane.toml
mismatch --corner CORNER`` (schematic, eight seeds, 48 slicers). Offsets
are at the data input, worst of all slicers.

RESULTS

3. Design failures
==================

CPU_NOTES

4. Open items
=============

OPEN_ITEMS
