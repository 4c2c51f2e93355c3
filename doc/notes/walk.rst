==================================================
Offset walk in one running transient (bench notes)
==================================================

1. Design
=========

The walk target runs the sequencer's offset step on transistors for the
six slicers of the lane's mismatch seed 7 (``lane.mismatch()``) at tt, in
one running transient. ``make walk`` runs ``python -m mocpamrx.walk tt``
outside sign-off, and ``python -m mocpamrx.walk CORNER DWELL_PS`` runs it
with another dwell of whole clock periods.

The run takes two steps. The bisection of the mismatch bench
(``mismatch.code_search`` on benches/mismatch/offset.sp, eight runs with
both slicer inputs on v50) gives each slicer's decision at code 128 and
its held code. Each slicer then walks in one transient from code 128 in
the direction that its decision at 128 gives (up from a 1, down from a 0),
one code a dwell, to three codes beyond its bisection's held code, and
holds that code until the longest walk ends. The held code of the walk is
the first code whose decision differs from that of the first dwell, as in
rtl/step_search.sv. A slicer whose first decision in the walk differs from
its decision at the operating point walked the wrong way and fails the
run. A slicer that never toggles is listed, and the target exits with an
error after printing the other figures.

The deck benches/mismatch/walk.sp holds the receiver of the offset deck:
one rx_ladder, one clk_phase driven by an 8 GHz bench clock with 15 ps
edges behind 50 ohm, and six channels of rx_ctle, rx_calmux (select 1),
rx_thsel and rx_slicer, three on clk0 and three on clk180. The code bits
are PWL register levels behind 1 kohm with 15 ps edges, so the ladder and
selector trees settle from the previous code while the slicers keep
deciding. The run starts from an operating point at code 128 and takes a
2 ps largest step.

Every code changes on the clk180 rising edge. A clk180 slicer is read
15 ps ahead of the change, about 110 ps after its last decision. A clk0
slicer is read 95 ps ahead, 100 ps after its second-to-last decision,
because its last decision comes only 55 ps before the change. The
threshold is read at the same instant as vth less the slicer's internal
reference node (ref), which is v50 through 20 kohm and 200 fF and is the
node that the threshold pair compares against. After the walk one more
offset-deck run gives the static threshold at every end code, and the
bisection's probes give it at the codes they visited.

The printed figures are listed in the table below.

=============================  ==============================================
Figure                         Content
=============================  ==============================================
walk_held_code_k               held code of slicer k in the walk
bisection_held_code_k          held code of slicer k by bisection
trip_difference_lsb_k          threshold at the walk's toggle (mean of the
                               reads before and at it) less the static trip
                               (mean of the static thresholds at the
                               bisection's held code and its neighbour
                               towards 128), in LSB of 0.82 mV
walk_difference_max            largest difference of held codes, printed
                               only when every slicer toggled
walk_untoggled                 slicers that never toggled
first_dwell_error_lsb          threshold at the end of the first dwell less
                               its static value, worst slicer
walk_lag_lsb                   threshold at the first dwell on each end code
                               less its static value, worst slicer
dac_time_constant_ns           decay of the threshold error over the
                               longest hold of an end code
cpu_seconds                    CPU of every ngspice run of the target
=============================  ==============================================

2. Results
==========

With the walk taken twelve codes past each bisection's held code, the
target ran at tt on commit 89df608 (``make walk``, schematic, mismatch seed 7,
dwell 500 ps, 41 dwells, 850 CPU seconds) and every slicer toggled. The
table below gives its held codes.

======  ==========  ==========  ===========
Slicer  Bisection   Walk held   Trip diff.
        held code   code        (LSB)
======  ==========  ==========  ===========
0       119         112         +0.67
1       109         99          +0.67
2       142         149         -0.10
3       156         164         -0.04
4       115         106         -0.54
5       123         114         -0.82
======  ==========  ==========  ===========

The walk held codes 7 to 10 codes beyond the bisection's
(walk_difference_max 10), with a lag of 9.7 LSB when a walk reached its
end code and a threshold error of 0.06 LSB at the end of the first dwell.
The threshold at each toggle lies within 0.82 LSB of the static trip.

The first runs took the walk three codes past the held code. The target ran at tt on commit 910a0f1 (``make walk``, schematic, mismatch
seed 7, dwell 500 ps, 32 dwells). It took 615 CPU seconds, and the
bisection alone took 108 CPU seconds in a run of its own. Two slicers never toggled, so the target ended
with an error. The same walk with a 2 ns dwell ran on commit f202aaf
(``python -m mocpamrx.walk tt 2000``) in 1,968 CPU seconds. That revision
checked the static threshold at the walk's held codes rather than at the
end codes, and its trip differences and lag were read from the run's
logs with ``walk.read_walk``, ``walk.held_code``, ``walk.settle_errors``
and ``walk.trip_difference`` of commit 910a0f1. The bisection held the
same codes in both runs. The table below gives the held codes.

======  =========  ==========  ===========  ===========  ===========  ===========
Slicer  Direction  Bisection   Walk held    Walk held    Trip diff.   Trip diff.
                   held code   at 500 ps    at 2 ns      at 500 ps    at 2 ns
                                                         (LSB)        (LSB)
======  =========  ==========  ===========  ===========  ===========  ===========
0       down       119         116          117          +0.30        +0.74
1       down       109         none         107                       +0.16
2       up         142         145          144          -0.06        +0.72
3       up         156         none         158                       -0.16
4       down       115         112          113          -0.95        -0.06
5       down       123         120          120          -0.33        -0.47
======  =========  ==========  ===========  ===========  ===========  ===========

The other figures of the two runs are given below.

=============================  ========  ========
Figure                         500 ps    2 ns
=============================  ========  ========
walk_difference_max            over 3    3
walk_untoggled                 2         0
first_dwell_error_lsb          0.06      0.08
walk_lag_lsb                   8.94      2.62
dac_time_constant_ns           6.8
cpu_seconds                    615       1,968
=============================  ========  ========

The lag at 2 ns is the worst of the three slicers (0, 4 and 5) whose end
codes had a static threshold in that run.

The threshold lags the code by up to 9 LSB at 500 ps and 2.6 LSB at 2 ns
when a walk reaches its end code, so every slicer passes its trip code
before its decision changes. At 500 ps the four slicers that toggled did
so while holding their end code, as the threshold caught up, and their
held codes are therefore the end codes. At 2 ns every walk held a code
two or three beyond the bisection's. In both runs the threshold at the
toggle lies within 0.95 LSB of the static trip, which is about the
resolution of the comparison (one dwell's change of threshold, up to one
LSB, and one static step, up to 1.6 LSB). The decision therefore follows
the threshold that the DAC has reached, and the held code is moved by DAC
settling alone, with no decision memory visible at this resolution. The
threshold error over a hold at 500 ps decays with 6.8 ns at code 120, in
the middle of a fine string, and with about 2 ns at code 112, on a coarse
tap. At 500 ps slicers 1 and 3 walked furthest (22 and 31 codes) and were
still 4.5 and 8.4 LSB short of their end codes' static thresholds at the
last dwell.

3. Dwell
========

The dwell was started at four clock periods (500 ps) to keep the target
near 10 CPU minutes. The threshold of a slicer that walks one code a dwell
lags by about exp(-D/tau) / (1 - exp(-D/tau)) LSB, which gives 9 LSB at
500 ps and 2.9 LSB at 2 ns with the measured 6.8 ns, close to the 8.9 and
2.6 LSB read. A lag below 0.5 LSB needs a dwell of 1.1 tau (7.5 ns) and
below 0.1 LSB 2.4 tau (16 ns), against the 32 ns of the sequencer's
default dwell. The longest walk of this seed then takes 0.24 to 0.5 us of
transient, 2 to 4 CPU hours at the 29 to 31 CPU seconds a simulated
nanosecond of this deck. The target therefore keeps 500 ps, which fits the
budget, and reports the trip difference, which does not depend on the
lag. A longer dwell can be given on the command line.

4. Design failures
==================

Measures of the threshold
    The first deck read vth - v50 with one par() expression a read, and
    ngspice stopped with more than 99 par() calls in the input file. vth
    and ref are now separate measures and their difference is taken in
    mocpamrx/walk.py.

Threshold against v50
    In a 3 ns trial, v50 rang by +11 mV and -3 mV at the change from 128
    to 127, where all selector bits switch, and it recovered over several
    nanoseconds. The slicer's data inputs follow v50 as common mode and
    its reference gate sees v50 through 20 kohm and 200 fF, so vth - v50
    showed an error that the slicer does not see. The threshold is read
    against ref instead.

Walk ends short of the toggle
    At a 500 ps dwell slicers 1 and 3 never changed their decision within
    three codes beyond their bisection's held codes, because the threshold
    lagged by more than three LSB (section 3). With a 2 ns dwell every
    slicer toggled. The walk now goes twelve codes past the held code, and
    every slicer toggles at 500 ps.

5. Open items
=============

The walk has not been run with a dwell that settles the DAC, so the held
code of a settled walk is known only through the trip difference. The trip difference
resolves about one LSB (0.82 mV at the threshold, 3 to 4.6 mV at the data
input with G of 3.5 to 5.6), which is larger than the slicer's decision
memory of 0.41 mV at the data input at tt. A finer check needs a dwell
that settles the DAC and a walk near the trip only, or several walks that
start a fraction of a code apart.
