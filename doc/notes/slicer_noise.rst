Slicer noise: rx_slicer on its own clock
========================================

1. Method
---------

At a DC operating point a StrongARM slicer is either in precharge or
latched, so a ``.noise`` run does not see its noise. The noise is therefore
measured in transient, on transistors, by benches/blocks/slicer_noise.sp.
The deck holds one rx_slicer driven as in the lane. The clock is an 8 GHz
pulse behind 50 ohm into a two-stage driver of the clk_phase output size,
loaded with 4 fF for the two other slices on the phase. The data pair comes
from PWL sources behind 330 ohm, the CTLE's output resistance. The
threshold pair is held by two taps. thn is v50 from a source behind
1 kohm and 1 pF (the ladder's mid tap), and thp is a second tap behind
1 kohm, vth_offset from v50, through 20 kohm onto 200 fF (the selector's
mean source resistance and hold). At balance vth_offset is 0, and section 7
sets it to an outer threshold. q drives the demux's input inverter. ngspice's devices are silent in transient, so the
only noise in a run is the set of currents that mocpamrx/slicer_noise.py
writes for it.

Channel noise is injected as a current between the drain and the source of
14 devices, which form the three groups below. The output buffers, the
set-reset latch and its keepers switch only after the latch has decided,
so they carry no source.

============ ==================================================
Group        Devices
============ ==================================================
data         Ninp, Ninn, Ntaild
threshold    Nthp, Nthn, Ntailt
latch        Nlatn1, Nlatn2, Nlatp1, Nlatp2, Npre1 to Npre4
============ ==================================================

The density of each source follows its device over the clock period.
benches/blocks/slicer_noise_table.sp runs the kit's own ``.noise`` at
10 GHz on one fin of each flavour (nmos and pmos, lvt and slvt) over a grid
of gate and drain bias at the corner, and prints the drain noise density
and gm at each point. A noise-free profile run of the bench deck, with the
data alternating +-2 mV, gives the voltages at every device's terminals
over four clock periods, two for each decision. Each density is the
table's value at that bias times the device's fins, averaged over the four
periods. This is 4kT gamma gm with both gamma and gm taken from the kit at
the device's bias at each instant. Where a device is in triode (a tail at
the start of evaluation, a precharge device in reset) gm falls towards
zero while the channel still carries 4kT g_ds, and the table gives the
latter, so the precharge's reset noise is counted in the latch group.

The currents are seeded white samples held for 1 ps each, which is the
deck's largest time step, so they are white to 500 GHz. A sample for a
one-sided density S has a standard deviation of sqrt(S / (2 x 1 ps)), with
S taken at the middle of the sample. Python writes one file a run, with
one column a device, and an XSPICE filesource element reads it and drives
each column between the flattened names of the device's nodes (xslicer.x1
and xslicer.taild for Ninp).

Each run holds the data at six offsets, +-0.6, +-1.2 and +-2.0 times an
expected sigma of its group, in blocks of four cycles shuffled with a fixed
seed. q is read 100 ps after each rising clock edge. The decisions are
fitted by maximum likelihood to P(q = 1) = Phi((x - mu) / sigma), where x
is the data offset, so sigma is the slicer's noise referred to its data
input and mu its trip point. The standard error of sigma comes from the
inverse of the expected information at the fit. Four runs are made at each
corner, side by side. The total has every source on, and each group has a
run with only its own sources on. Each run is set by its count of
decisions, as listed below.

========== =========== ================= =====
Run        Decisions   Expected (mV)     Seed
========== =========== ================= =====
total      384         11.0              101
data       192         4.0               202
threshold  192         8.5               303
latch      192         7.5               404
========== =========== ================= =====

The groups are independent, so their powers must add up to the total's.
The difference is printed in standard errors and the bench fails beyond 4.
It also fails on a missing or garbled file, a log with an error or a
fallback operating point, a decision not settled at its read instant,
decisions that never reach the trip point or that separate at one offset,
and decisions that fall as the input rises.

``slicer_noise.measure(corner, folder)`` returns the figures below, and
``python -m mocpamrx.slicer_noise CORNER`` prints them.

=============================== ============================================
Figure                          Definition
=============================== ============================================
slicer_noise_mv                 sigma of the total run at the data input
slicer_noise_error_mv           its standard error
slicer_noise_data_mv            sigma with the data group's sources only
slicer_noise_threshold_mv       sigma with the threshold group's sources only
slicer_noise_latch_mv           sigma with the latch group's sources only
slicer_noise_*_error_mv         standard error of each group's sigma
slicer_noise_decisions          decisions counted in the total
slicer_noise_parts_mv           root of the summed powers of the groups
slicer_noise_parts_z            summed powers less the total's power, in
                                standard errors
slicer_noise_offset_mv          mu of the total run
slicer_noise_gm_data_us         gm of one data device at its peak in the
                                evaluate phase
slicer_noise_gamma_data         the kit's gamma at that instant
slicer_noise_cpu_seconds        CPU of every ngspice run of the figure
=============================== ============================================

2. Results
----------

The figures below come from a run of the slicer noise deck at tt and at
ss_hot (``slicer_noise.measure`` with two runs at a time, on a shared
machine). ff_cold was not run.

=============================== ============== ==============
Figure                          tt             ss_hot
=============================== ============== ==============
slicer_noise_mv                 12.9 +- 1.0    15.8 +- 1.4
slicer_noise_data_mv            4.0 +- 0.4     5.6 +- 0.7
slicer_noise_threshold_mv       7.2 +- 0.8     9.8 +- 1.1
slicer_noise_latch_mv           6.1 +- 0.7     9.7 +- 1.1
slicer_noise_parts_mv           10.2           14.9
slicer_noise_parts_z            -2.0           -0.5
slicer_noise_decisions          384            384
slicer_noise_offset_mv          0.7            1.5
slicer_noise_gm_data_us         138            89
slicer_noise_gamma_data         0.79           0.74
slicer_noise_cpu_seconds        170            154
=============================== ============== ==============

An earlier run at tt with 480 decisions in the total and 320 in each group
(and expected values of 10, 4, 8 and 5 mV) gave 10.6 +- 0.75 mV in total,
3.6 +- 0.3 mV for the data group, 7.9 +- 0.7 mV for the threshold group and
7.2 +- 0.7 mV for the latch group, 11.3 mV for the parts together. The two
totals at tt differ by 1.8 of their combined standard errors.

The slicer is far above its noise target of 1.5 mV at ss_hot. The
threshold pair and the latch with its precharge are the largest parts, and
the data pair is the smallest, in line with the threshold pair carrying
7/9 of the input current without signal. The latch group's share shows
that the precharge's reset noise and the latch's own noise matter as much
as the threshold pair.

3. Design comparison
--------------------

The first slicer was a StrongARM with its threshold pair beside the data
pair. The table below compares it with the changes tried on it and with
the double-tail latch that followed. Each figure is the total of the
slicer noise deck at ss_hot (``python -m mocpamrx.slicer_noise ss_hot`` on
a copy of spice/rx_slicer.sp with the change, 192 or 256 decisions in the
total only, and the whole measure with 384 in the last row), except the
first row, which comes from the CI run of commit 87fab9c. The power is the
slicer supply of the slicer bench at ss_hot, and the input load is the
data pair's fins, which the CTLE drives through the mux.

=================================================== ============ ========= =========
Slicer                                              Noise (mV)   Power     Data pair
                                                                 (uW)      (fins)
=================================================== ============ ========= =========
StrongARM, data pair 2 fins, threshold pair 7       15.8 +- 1.4  17        2
StrongARM, every fin x 6                            8.6 +- 0.9   not run   12
StrongARM, every fin x 8                            7.6 +- 0.8   not run   16
StrongARM, every fin x 8, lvt latch pmos            7.4 +- 0.7   not run   16
StrongARM, input stage x 4, 10 fF on x1 and x2      8.5 +- 1.7   not run   8
Double-tail, 12 and 42 fins, 8-fin latch inputs     7.6 +- 1.1   not run   12
Double-tail, as above with 32-fin latch inputs      3.0 +- 0.4   not run   12
Double-tail with clock buffer, 18 and 72 fins       3.57 +- 0.29 213       18
=================================================== ============ ========= =========

Scaling the StrongARM lowers its noise only as the square root of its
size, because the threshold pair carries four fifths of the current and
none of the signal and the latch takes over about 5 ps into the
evaluation. By that law, 1.5 mV would take some 100 times the first
slicer's fins and clock load. The double-tail latch integrates on 10 fF
for about 20 ps before its latch starts, so the pairs' noise falls to
about 2 mV at the same G, and wide latch inputs divide the latch's noise
by the integrator's gain. It is the StrongARM's two-stage form: the input
pairs and precharge make an integrator, and the cross-coupled latch gets a
tail of its own on the complementary clock. A continuous-time summer for
each slicer was not built. By a hand estimate, with the threshold pair's
current in its load it leaves no headroom for a gain above about 1.5 at
0.665 V, and it would draw static current in six slicers.

The first double-tail candidate is not in the repository. A second one
was built in the lane in commits b9610a1 to c6f8030 and taken out again in
commit a7256b2, so the lane runs on the StrongARM above. Its slicer had an
18-fin data pair and a 76-fin threshold pair on their own tails, 10 fF on
each integrator node, 24-fin precharge devices, a latch with 32-fin inputs
and a 16-fin tail on the inverted clock, and a local buffer of two
inverters. rx_calmux had 12-fin mission and calibration gates and 24-fin
gates where two sit in series. The lane, short and blocks benches placed
each decision at the clock edge plus the slicer's sampling delay, which the
slicer bench measured by a sweep of data steps across the clock edge. The
table below gives its clean-clone CI run of commit 475749f (schematic,
model for the margins and the BER at the trained codes).

================================= ============ ============ ============
Figure                            tt           ss_hot       ff_cold
================================= ============ ============ ============
Slicer noise (mV rms)             3.15         3.59         2.95
Front-end noise (mV rms)          1.15         1.43         0.94
G without mismatch                4.41         4.38         4.46
Sampling delay (ps)               20.3         27.2         13.9
Slicer power (uW)                 186          206          229
Long-trace margin (UI)            -0.116       -0.648       -0.555
Long-trace BER at trained codes   1e-11.3      1e-5.8       1e-5.9
Short-trace margin (UI)           -0.240       -0.739       -0.234
Short-trace BER at trained codes  1e-10.1      1e-4.1       1e-9.6
Lane symbol errors (512)          0            0            1
Lane threshold error (mV)         5.87         7.62         6.64
Lane eye height (mV)              40.6         23.7         29.0
Energy (pJ/bit)                   0.342        0.298        0.404
Trimmed offset, worst of 48 (mV)  4.03         4.00         5.22
Smallest G with mismatch          3.69         3.64         3.70
================================= ============ ============ ============

The short trace carried its 256 symbols with no error at every corner.
The candidate is out of the lane because it lost two rows that the
StrongARM lane meets: lane_threshold_error at ss_hot and ff_cold, and
prbs_corners at ff_cold, where one level-2 symbol was decided 3 by the
upper slicer of clk180. The training's outer thresholds sat 3 to 5 mV
inside the model's noise-free eye centres at tt and ff_cold, about one
referred LSB, which is 3.6 mV at G = 4.4 against 3.2 mV at the StrongARM's
G. At ss_hot the transistor middle eye's centre lay 5.5 mV below the
model's. Training on the low-BER eye, which would centre the thresholds on
the eyes, is not built.

A third variant (commit 71afeb4) took the threshold pair to 68 fins, which
gave G of 3.96 at tt and a referred LSB of 3.2 mV, and made the lane's front
run again at the sequencer's termination codes wherever they differed from
the calibration slicer's (26/26 trained against 25/26 at ss_hot, 4/4
against 5/6 at ff_cold). Its lane at ss_hot and ff_cold (``signoff sim`` on that commit,
schematic) made no error, with threshold errors of 5.65 and 6.01 mV, but
at ff_cold the model's middle eye was 46.2 mV high against 35.7 mV on
transistors, so model_height missed with 29.3% (25.7% before the second
front run). At the pulse peak the transistor waveform of that run fell up
to 12 mV below the model on level-0 symbols that followed a level 2, and
its lowest level-2 sample lay 9 mV below the model's. That is a
transition-dependent response, which the lane's model, a linear pulse from
64 front-run symbols with a compression table, does not carry, and the
CTLE of this variant drives 12-fin mission gates and 18-fin data pairs in
place of 6-fin gates and 2-fin pairs.

Two more runs were made on uncommitted copies of commit 71afeb4, with the
lane bench alone (``signoff sim``, schematic). With 6-fin mission gates the
lane at ff_cold made no error and its worst eye grew from 29.1 to 35.2 mV,
but the transistor middle eye (43.8 mV) stayed far below the model's
(58.2 mV), and model_height missed with 33.0%; at ss_hot the threshold
error was 6.17 mV and model_height 14.4%. The StrongARM lane at ff_cold
gives 52.8, 52.1 and 41.4 mV for the three eyes against 51.3, 60.2 and
43.9 mV from its model (CI run of commit a9ea465), so the double-tail
slicers close the transistor eyes by 8 to 17 mV in a way that the model
does not follow. The pulse runs, whose slicers sit in precharge, show the
CTLE's own transition-dependent response of about 5 mV alike with either
slicer, so the extra closure is not the CTLE's, and the slicers' kick on
the shared CTLE output is the likelier cause. It was not measured apart. Dummy devices
of half the data pair's fins from each input to the other integrator node,
added to cancel that kick, made ss_hot worse: worst eye 19.2 mV, model
height 24.0% and phase error 3.75 ps. These copies are not kept.

A sweep of the training's plateau rule, by a script not kept that took the
ones fraction of each code from the model's noise-free slicer inputs and
its noise, on the model of the first variant's lane at tt showed the outer and middle thresholds moving by whole codes
between tolerances of 1/16 and 1/128, so with 11 codes across a 40 mV eye
the plateau's centre, rounded down to a code, carries up to one referred
LSB of error.

The candidate's own design failures were these:

- With 8-fin precharge devices the integrator nodes rose only to 0.635 and
  0.630 V of 0.7 V by the next clock edge at tt, and the trip point moved
  3.7 mV with the last decision. 24 fins brought the memory to 0.34 mV.
- With a 1-fin lvt pull-down in the first output inverters, q came 82 ps
  after the clock edge at ss_hot, and 63 ps with 3-fin slvt inverters. The
  latch nodes parted 49 ps after the edge.
- The slicer bench's ramps of +-2.5 mV about 4 times the nominal threshold
  missed the trip at code 124, and were widened to +-5 mV about 4.5 times.
- At ff_cold the slicer, calibration and mismatch decks stopped on too
  small a time step at the bench clock input with a 2 ps largest step. They
  ran at 1 ps, and one mismatch deck, run by hand, also with Gear's
  integration at 2 ps.
- A triple fit in the pulse extraction (the three symbols around the peak
  fitted as a table and projected over a full factorial) brought the
  blocks bench's halves at tt from 0.035 to 0.015 UI, but the pulse bench's
  halves of 128 symbols do not hold all 64 triples. With 1,024 fitted
  symbols the halves at ff_cold came 0.021 UI apart, and with 2,048 0.015.
- The threshold fault patch had to follow the new device lines.

4. Checks
---------

tests/test_slicer_noise.py runs three benches at tt, side by side, in
about 100 CPU seconds. A self-similar copy of the slicer, with every fin and
capacitor scaled by 4 and every resistor by 1/4 (generated from the text
of spice/rx_slicer.sp) and the bench's drivers, loads and source
impedances scaled alike, gave 5.52 +- 0.68 mV against 12.06 +- 1.22 mV for
the slicer itself, with 240 decisions each. The ratio is 0.457 +- 0.073
against 0.5. A resistor of 20 kohm with 2 fF inside a subcircuit, driven
through its flattened node name by the same writer with 4kT/R, read
1.412 +- 0.026 mV against sqrt(kT/C) = 1.435 mV. A second cell on a steady
1 uA reads exactly R x I, which shows that a source on a name such as
xcell.hold reaches the node inside the subcircuit. A run whose current file
is missing fails. The rest of the tests check the writer's density, the
probit fit on synthetic decisions of known sigma and offset of both signs,
and the failures on garbled input.

The sample of 1 ps was checked at tt with 320 decisions of the total. A
run with 0.5 ps samples and a 0.5 ps largest step, whose pairs of samples
average to the samples of a 1 ps run, gave exactly the decisions of that
1 ps run, so the noise between 500 GHz and 1 THz moved none of them. A run
with 2 ps samples and a 2 ps largest step changed 14 of the 320 decisions
and moved the trip point by 1.2 mV, so the deck keeps 1 ps.

5. Limits
---------

The sources are the channel noise of the kit's model at 10 GHz. Flicker
noise and the noise induced at the gates are left out. The resistors of the
bench and of the slicer's reference feed are silent, so the kT/C of the
200 fF threshold holds (about 0.8 mV at the data input, Sampler: rx_slicer
and rx_demux, section 5) is not in these figures. rx_calmux is not in the deck, and its
mission gates belong to the front end's ``.noise`` run. The densities
follow a profile taken at +-2 mV, while the latch resolves a few ps sooner
at the larger offsets of a run. With 384 decisions the total carries a
standard error of about 8%, and the parts about 11%.

6. Design failures
------------------

PWL current sources
    Independent PWL sources with a corner every 1 ps needed 23,000 time
    points for a 5 ns run, four times the noise-free run, and 56,000 with
    held samples, because ngspice puts a time point on every corner and
    cuts its next step to a tenth of the gap to the following corner. A
    behavioural source with a pwl function of time set no breakpoints but
    spent 71 s expanding a 400-cycle deck before the transient began. The
    samples are now read by a filesource element, which sets no
    breakpoints, and a run takes the noise-free run's time points.

filesource parameters
    The first filesource model stopped the deck because amploffset has no
    default. The model now gives amploffset and amplscale with one entry
    for each column.

Unequal latch densities
    The first profile used three periods, two of one decision and one of
    the other, and the densities of Nlatn1 and Nlatn2 came out unequal
    (peaks of 4.0e-24 and 6.9e-24 A^2/Hz at tt). The profile now averages
    four periods, two of each decision.

CPU over budget
    The first full run at tt, with 480 decisions in the total and 320 in
    each group, took 257 CPU seconds on the shared machine against 200.
    The counts are now 384 and 192, which took 170 s at tt and 154 s at
    ss_hot.

7. Outer threshold
------------------

The outer slicers set every margin, and their G rises off balance, so
``slicer_noise.measure_outer(corner, folder, threshold_v, timeout, table)``
measures the slicer at an outer threshold. threshold_v is thp less v50 at
the DAC, which the blocks bench takes from the DAC table at the trained
outer code of each side. The kit's table of the balance run is passed in
where one bench makes both, and the function runs its own otherwise.

The trip at the data input is first found without noise. A coarse
staircase of 28 data offsets spans 2.5 to 9 times the threshold, and a fine
one of 16 offsets spans 1.5 coarse steps about the coarse trip, which gives
a resolution of 0.48 mV at 20 mV. Each offset is held for two cycles and
only the second is read, so that its decision follows one at the same
offset. The profile run then takes the device densities at the trip, with
the data at +-2 mV about it, and one total run of 384 decisions is centred
on the trip. Its offsets are those of section 1 about an expected sigma of
11 mV times G/4. The measurement fails when the trip lies outside either
staircase, when more than two staircase decisions fall on the wrong side of
the trip, or when the profile's decisions after its warm cycles do not
follow its data. The last check applies to the balance profile too.
``python -m mocpamrx.slicer_noise CORNER THRESHOLD_MV`` prints the balance
and the outer figures of one corner, with one kit table for both.

The function returns the figures below.

=================================== ==========================================
Figure                              Definition
=================================== ==========================================
slicer_noise_outer_mv               sigma of the total run at the data input
slicer_noise_outer_error_mv         its standard error
slicer_noise_outer_trip_mv          noise-free trip at the data input
slicer_noise_outer_threshold_mv     thp less v50 as set
slicer_noise_outer_gain             trip over threshold, the G there
slicer_noise_outer_resolution_mv    step of the fine staircase
slicer_noise_outer_offset_mv        mu of the total run less the trip
slicer_noise_outer_decisions        decisions counted in the total run
slicer_noise_outer_gm_data_us       gm of Ninp at its peak in the evaluate
                                    phase
slicer_noise_outer_cpu_seconds      CPU of its ngspice runs, a shared kit
                                    table left out
=================================== ==========================================

The figures below come from schematic runs of this deck on this machine
(8 cores, AMD EPYC, ngspice 45) outside sign-off, at thresholds of +20 and
-20 mV, with 384 decisions in each total run. A kit table takes under
0.6 CPU s, so whether a side shared the balance run's table moves its CPU
by less than 1%. The balance run is ``slicer_noise.measure`` with two runs
at a time on this deck, and at tt and ss_hot it gave the figures of
section 2 again.

=============================== ============ ============ ============
Figure                          tt           ss_hot       ff_cold
=============================== ============ ============ ============
Balance noise (mV)              12.9 +- 1.0  15.8 +- 1.4  10.0 +- 0.8
Balance CPU (s)                 106          104          105
G at +-5 mV                     3.90         4.02         3.82
Upper trip at +20 mV (mV)       86.6         89.5         84.7
Upper G                         4.33         4.47         4.23
Upper noise (mV)                19.0 +- 1.7  17.5 +- 1.5  12.3 +- 1.0
Upper CPU (s)                   49           56           49
Lower trip at -20 mV (mV)       -80.8        -83.2        -79.4
Lower G                         4.04         4.16         3.97
Lower noise (mV)                11.5 +- 0.9  15.4 +- 1.3  10.2 +- 0.8
Lower CPU (s)                   60           54           58
=============================== ============ ============ ============

Each outer measurement took 49 to 60 CPU s. The two staircases take about
10 s of it, the profile about 1 s and the total run the rest. G at +-5 mV
is the difference of the two noise-free trips over 10 mV.

Two more seeds were run on each side at each corner, with the trips above,
and the table below gives the probit fit of all 1,152 decisions of a side.

=============================== ============ ============ ============
Three seeds pooled (mV)         tt           ss_hot       ff_cold
=============================== ============ ============ ============
Upper, +20 mV                   15.8 +- 0.8  17.9 +- 0.9  13.2 +- 0.6
Lower, -20 mV                   13.4 +- 0.6  15.6 +- 0.8  10.6 +- 0.5
Upper less lower                2.4 +- 1.0   2.3 +- 1.2   2.6 +- 0.8
=============================== ============ ============ ============

The upper slicer is the noisier at every corner, by 15 to 25%, and the
lower one lies within a standard error of balance. G rises off balance on
both sides, and more on the upper, where thp also raises the threshold
pair's common mode by 10 mV. The upper side's pooled noise is 1.13 to 1.32
times the balance figure. Both sides should therefore be measured, each
for its own outer slicers, at about 55 CPU s a side. The upper side alone,
given to all four outer slicers, would overstate the lower ones by about
2.4 mV.

At tt the upper side's three runs gave 19.0, 16.4 and 12.2 mV, a wider
spread than their standard errors. Over all eighteen outer runs the scatter
about each side's pooled figure is 1.5 times the stated errors, most of it
from that side, so the error of a single run is better read as up to 1.5
times the printed one. Even so, the upper side exceeds the lower at all
three corners. The trip moved with the last decision by 1.5 mV on the
upper side and 1.0 mV on the lower at tt, and not at balance, which is too
small against these sigmas to explain the spread.
