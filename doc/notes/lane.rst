Lane bench: design failures
===========================

Each entry gives what failed in the lane bench, its cause and its fix.
Section 1 covers the first lane, whose decks were assembled by Python and
whose codes came from a Python training reference. Several of its fixes were
later replaced, as section 2 says. Section 2 covers the lane as plain decks
(``benches/lane/``), trained by the sequencer RTL on the lane's own model.

1. First lane
=============

No operating point for the whole lane
-------------------------------------

The first lane deck stopped before its first time point. Gmin stepping,
source stepping and the transient operating point all failed, and the demux
supply node read NaN. The C2MOS flops of ``rx_demux`` hold their state on
nodes with no DC path, so the DC problem of the whole lane is singular.
Every lane transient now starts from zero with ``uic``, its supplies ramped
up over 50 ps, and initial conditions on the slow nodes: the ladder taps,
v50, each DAC output at its code and the self-biased node of ``clk_rx``.
The slicer trip runs have no demux and still start from their operating
point, because the DAC outputs must be settled exactly there.

Time step too small at a fixed instant
--------------------------------------

The data-eye pre-run stopped at 4.178 ns with a time step of 6e-25 s, at
the same instant whatever the stop time or the integration method. The
instant was a corner of the bench clock source. With a largest step of
1 ps or 2 ps, or a tighter relative tolerance, the run went through. The
lane transients use 2 ps and the slicer trip runs 1 ps.

Trip runs started from a dead supply
------------------------------------

After the supply ramp was added, the slicer trip runs computed their
operating point with every supply at 0 V, and the DAC outputs then had no
time to settle in the 0.75 ns run. Runs that start from their operating
point now use DC supplies.

Lane bench over its time budget
-------------------------------

The first full flow would have taken well over the 45-minute limit of the
bench. A 1.5 ns slice of the whole lane took 137 s at a 1 ps step, the DAC
table with six selectors took over 5 minutes, and each slicer trip run with
the six real selectors took over 2 minutes, nearly all of it in the
operating point of the switch trees. Four changes bring it within budget:

* the 512 checked symbols run as two segments of 256, side by side, each
  with its own 64 warm-up symbols taken from the sequence before it;
* the lane transients use a 2 ps largest step (81 s for the same slice);
* the DAC table is taken on one selector, since each other fine string
  draws under 0.1% of a coarse segment's current;
* the slicer trip runs drive the threshold pair from a bench source behind
  the selector's own hold capacitor, and the DAC enters through its transistor table.
  The offset after trim is measured with the chosen code's voltage from that
  table on the threshold pair.

Clock instants lost at the period wrap
--------------------------------------

The clock pre-run stopped with "code 77 shows 0 edges" at ss_hot. The
sampling instant of that code had moved past the end of the one-period window
in which it was looked for, into the next one. The edges of the last 1.1
periods of each code step are now averaged on the circle of one period, and
each step lasts four periods so that those edges entered the delay line after
the code changed, at the slowest corner and the largest code.

Threshold steps biased by the pattern
-------------------------------------

The first training runs put the middle threshold of the clk180 slicers near
the lowest level. The PRBS15 seeds in use started in the unbalanced stretch
after the all-ones state, and over the 320 symbols of the pre-run the odd
symbols held 145 of levels 0 and 1 against 51 of levels 2 and 3. The seeds
are now chosen so that every level is within 2% of a quarter on both phases
over the pre-run (a test holds this), and the middle threshold is taken at
the centre of its plateau within 1/16 of 1/2 ones, as the outer thresholds
are, since a short count window leaves the plateau a few percent off 1/2.

MSB errors counted on three slicers
-----------------------------------

The coarse delay scan found no error-free code at ss_hot. MSB errors were
counted on the decoded level, which with the outer slicers still at their
reset codes and offsets up to 80 mV depends on all three slicers. The
Gray-coded MSB is the middle slicer's decision alone, and the scan now counts
that.

Trained phase 15 ps off the eye centre
--------------------------------------

The first lane runs at all three corners sampled 9 to 18 ps from the centre
of the transistor eye, and showed 2, 13 and 81 symbol errors at tt, ss_hot
and ff_cold. The clk180 thresholds were trained at the phase that the clk0
slicers chose, a few codes off their own centres, and the scan that counts
the errors of both phases then found only a narrow error-free run. The scan
is now repeated after the thresholds of both phases are trained at its
result. On the same pre-run tables this puts the trained instant within
1.2 ps of the eye centre at all three corners.

Offset after trim above 5 mV
----------------------------

The trimmed offsets of two slicers were 5.7 and 6.2 mV. The trim code was
predicted from the offset and from G measured 25 mV above mid-code, but G
differs on the two sides of mid-code (about 3.5 against 4), so the
prediction missed by two codes. The code is now searched by bisection on
transistor decisions with the DAC voltage of each probed code on the
threshold pair, and G is taken from trip points 20 codes either side of the
trimmed code, so each slicer's threshold table is piecewise linear through
three measured points.

2. Plain decks and training on the model
========================================

Static switches cost as much as active devices
----------------------------------------------

A trip run of six slicers with their real selectors took 25 to 45 s of CPU
for 310 to 560 ps of transient. ngspice evaluates every BSIM-CMG device at
every Newton iteration whether or not its terminals move, at about 12 us a
device, so the 1,176 static transistors of the six selector trees cost more
than the slicers. The tree switches are now single slvt nmos devices, since
the taps lie at 35 to 65% of supply and the trees carry only the fine
string's DC current. This cuts the selector from 196 to 106 devices and the lane
by 588 devices, to 2,077. The DAC still spans 35.0 to 64.8% with a
smallest step of 0.94 LSB at ss_hot (``python -m mocpamrx.dac``, schematic).
The coarse trees went from 12 to 16 fins, which brings the largest step at
ss_hot from 2.08 back to 1.83 LSB.

Operating point of the trip runs
--------------------------------

Each trip run spends about 6 s of its CPU in gmin stepping, because direct
Newton fails on the selector trees and the latches. Node sets with the exact
tree voltages of each code did not make direct Newton converge, so the deck
keeps ``noopiter`` and goes straight to gmin stepping.

Trip points out of the CTLE's reach
-----------------------------------

The first trip tables took their second point 36 codes from mid-code. Five of
six slicers never changed their decision there within 0.3 V of the pad: the
CTLE's differential output saturates near 90 mV, and a slicer with 66 mV of
offset needed 170 mV. The second point is now aimed 50 mV from the first
towards zero at the data input, which every slicer can reach, and G is taken
between the two points.

Delay bits do not add
---------------------

The first front run took the delay of every code as the sum of the weights of
its bits, measured at the single-bit codes. Code 127 came out 10.7 ps from
its measured instant at tt, and three small codes of clk180 sat earlier than
code 0. The switched loads of clk_delay do not add, and its small bits are
not binary. The sampling instant of every code now comes from the line's own
table (``benches/lane/delay.sp``, every code for four clock periods in one
transient), placed by the instants that the front run measures at eight
anchor codes in the whole lane.

Line edges paired across a period
---------------------------------

The first reader of the line table paired each entering edge with the next
edge out of the line. The line's delay runs from about 119 to 227 ps at tt,
longer than a clock period, so from code 13 on it paired the edge of the
clock period before. Each code's edge is now paired with the output edge
nearest the entering edge plus the delay of the code before, which moves by
a few ps a code.

First anchor before the clock receiver settles
----------------------------------------------

The front run's first anchor, 1.5 ns after the supplies came up, sat 3.3 ps
(clk0) and 4.8 ps (clk180) from the line table, where the other anchors sat
within 1.5 ps. The clock receiver's self-bias and duty cycle had not
settled. The anchors now start after 20 clock periods (2.5 ns) and visit the
codes in an order that mixes large and small steps.

Noise read as its own square root
---------------------------------

The first noise run printed 38.5 mV rms at the slicer input. ngspice's
``onoise_total`` is already the integrated rms voltage, and the deck took
its square root again. The deck now prints it as it is: 1.41 mV rms at tt
from 10 MHz to 40 GHz, mostly the thermal noise of the CTLE's degeneration
and load resistors.

Falling edge still in the line at the next code
-----------------------------------------------

The delay table first held each code for three clock periods. At ss_hot the
falling edge of code 110, which enters 92.5 ps after the code changes, had
not left the line when the next code arrived 375 ps later: the line's delay
there is near 300 ps. Each code now holds four periods.

Second trip point outside its window at ss_hot
----------------------------------------------

The first model-case run at ss_hot stopped with "slicers [1] never changed
decision within 30 mV of the pad" in the second trip bisection. That slicer
has 68 mV of offset and a G above 4.5, so its trip at the second code lay
more than 30 mV of pad below the point that a G of 3.5 predicts. The window
is now 60 mV with one more step, which covers G from 1.5 to 5.5.

Trained phase 9 ps late on swapped phase pairs
----------------------------------------------

The first lane trained by the RTL on its own model made 43 symbol errors in
512 at tt, all on the clk0 upper slicer deciding level 3 (``lane`` bench,
schematic). The trained delay code sampled 8.3 ps (clk0) and 10.3 ps (clk180)
after the transistor eye's centre, although the table instants matched the
lane's own clock edges within 0.5 ps and the model's eye centre lay within
0.4 ps of the transistor eye's. The model gave each clock phase's sample to a
symbol of its own parity. Where clk0 sampled the centre of an odd symbol, its
decision passed from one even symbol to the next three codes after clk180's
did, so over those codes the model returned clk180 decisions a period early.
The checker then failed every symbol there, the error-free run of the fine
scan split in two, and the sequencer centred on the wider half. The model now
gives clk180 the symbol after clk0's, spaced by the measured clk0 to clk180
instants, so the two phases never swap. On the same model the training
reference then picked code 64, 6.2 ps after the pulse peak, against a
transistor eye centre 6.1 ps after it.

Linear pulse fit left 3 mV of residue
-------------------------------------

The first pulse fits took 24 cursors from the start of each symbol and left
about 3 mV rms of residue on the long trace. Six of those cursors lay inside
the trace's delay and held only the fit's noise, which the statistical eye
then counted as ISI, and the CTLE's compression of the outer levels was
fitted only after the linear fit. The fit now finds the trace's delay first,
takes 14 cursors from two UI before the peak, and fits the pulse and the
compression curve in turn. At ff_cold the long trace's residue fell from
3.3 to 2.2 mV rms. On the short trace the second pass bends the curve back,
so the fit keeps the first pass there, with 5.1 mV rms of residue at tt.

Upper slicer 20 mV above its table
----------------------------------

The first CI run of the lane trained by the RTL made 36 symbol errors at tt
and 20 at ff_cold, every one a level 3 that the clk0 upper slicer decided
low, with the trained phase 0.2 ps and that slicer's table threshold 1.2 mV
from the eye centres (``lane`` bench, schematic). A trip run at the trained
codes on transistors showed why: at code 164 that slicer still decided 0
with 74 mV at its data input, where its table gave 55 mV, and the clk180
upper slicer likewise at code 138. G grows as the threshold pair moves off
balance, and the table had been a line through two points near zero,
carried out to the upper eye. Each slicer's table now takes a third point
where it works, 45 mV out for the outer slicers and at zero for the middle
ones, and is piecewise linear through the three.

Third trip point past the CTLE's reach
--------------------------------------

The first CI run with three-point tables stopped at tt with "third: slicers
[2] never changed decision within 60 mV of the pad". The third code of the
clk0 upper slicer came from the line through its first two points, and with
G grown off balance its trip there lay past the 75 mV or so that the CTLE
can put on the slicer's input. Where a slicer's third point is out of
reach, its code now moves halfway back to its second code and the
bisection runs again, up to three tries.

Start-up errors at ss_hot
-------------------------

At ss_hot every segment of the lane misdecided some of its first six checked
symbols, on all six slicers at once (CI run of commit ff67345, schematic):
in segment 1, for example, symbols 0 to 5 read 3, 0, 0, 0, 0 against 2, 2,
3, 3, 1. The segments start their checked symbols after 24 warm-up symbols,
1.5 ns, while the front run's anchors at ss_hot needed 20 clock periods,
2.5 ns, for the clock receiver to settle. The fix, a warm-up of 40 symbols,
is not applied yet, and the errors stand in the pending row of the corner
PRBS.

The four tt segment decks of that run were run again with the selector of
transmission gates in place of the nmos-only one, at the same codes. They
made 81 errors against 23, every one again a level 2 decided as 3 by an
upper slicer. The selector's output impedance therefore moves the upper
slicers' thresholds in the lane, which points at kickback into the 200 fF
hold node of thp, a node that thn, on the stiff 50% tap, does not have
(L2 of the design review). The trip deck runs each slicer with a static
input, where its decision and so its kickback differ from those in the
lane. Equal source impedance on thp and thn is the fix that the review
asks for, and it is not built yet.

3. Settled start and the three corners
======================================

Thresholds away from their tables at the start of a segment
-----------------------------------------------------------

Every segment started from zero with ramped supplies and initial
conditions on the ladder, v50 and the selector nodes only. The nodes that
v50 feeds (the CTLE's reference branch and common-mode loop, and, once thn
got its own 20 kohm and 200 fF hold in rx_slicer, the six reference holds)
charged from v50, which dipped by about 30 mV and came back with a time
constant near 1 ns (short bench, tt, schematic). The DAC outputs held
their initial values meanwhile, so each threshold pair saw the difference
times G, and the upper slicers decided level 2 as 3 in the first checked
symbols. A warm-up long enough to wait this out would take about 100
symbols a segment. The front run now writes every node of the lane at its
end, and each segment starts from that state with its supplies at vdd. The
delay line's nodes are left out, since the front run ends at another code
and an off foot settles over nanoseconds, and the selector nodes and DAC
outputs are set for the trained codes as before. With this start and the
slicer of equal reference impedance the lane made no error in 512 symbols
at tt (``signoff sim signoff/pam4_lane.toml lane --corner tt`` on commit
ed25be0, schematic), against 23 before.

A kick from the transistors' internal nodes
-------------------------------------------

The settled start did not remove every start-up error. The one error of the
lane at ss_hot (commit a6fe9ca) fell on the fourth checked symbol of a
segment, and the short bench at tt made all of its 12 errors in the first
16 checked symbols of its segments, on levels 81 to 92 mV at the slicer
input against upper thresholds of 63 to 70 mV. A segment of the short
bench at tt, run again with v50, the CTLE outputs and two slicers'
threshold and reference nodes written out, showed the cause. The BSIM-CMG
devices have internal drain and thermal nodes, which the raw file lists
but ``.ic`` rejects as non-existent, so under ``uic`` they start at zero.
In the first 0.6 ps the CTLE's outputs jump by about 200 mV, and through
the reference branch's input devices this pulls v50 down by 29 mV at
0.2 ns. v50 recovers with a time constant near 1.2 ns (10 mV low at 1 ns,
3.6 mV at 2 ns, 1.5 mV at 3 ns), and the data input follows it through
the CTLE. A start from an operating point instead, with the state as
``.ic`` or as ``.nodeset``, did not run: with ``.ic`` the transient stopped
at its first time point (time step too small at the delay line's stack
node, or at the clock node with a 1 Tohm shunt on every node), and with
``.nodeset`` neither gmin nor source stepping found an operating point.
At ss_hot the short bench still misdecided symbols 3.6 ns after a
segment's start. The segments now begin their checked symbols after 64
warm-up symbols (4 ns) in the lane and in the short bench. With it the lane
and the short bench made no error at any corner in the clean-clone CI run
of commit 0957d7a (schematic), and the lane's eyes at ss_hot grew to 28.7,
53.5 and 40.6 mV from 28.7, 52.6 and 35.7 mV.

Model eyes smaller than the transistor eyes at ss_hot
----------------------------------------------------

Once the warm-up kept the start-up kick out of the checked symbols, the
transistor eyes at ss_hot grew and the model's middle and upper eyes came
out 20.5 and 21.9% smaller than them (lane bench on commit 5eacdda, model
against schematic), against the 20% of model_height. The front run, from
which the model's pulse response comes, also starts from zero, and its fit
from symbol 24 took the settling of v50 and the CTLE common mode into the
pulse. Refitting the same front run from symbols 24, 40, 48 and 56 gave
errors of 21.9, 15.7, 12.7 and 13.7% at ss_hot, and the fit now starts at
symbol 48. The lane then gave 5.2, 12.7 and 13.6% at tt, ss_hot and
ff_cold (clean-clone CI run of commit 0957d7a). The blocks bench keeps its
fit from symbol 24, because its 112-symbol pulse run leaves too few symbols
after 48 for the 24 cursors, and the short trace's margin at tt fell from
0.33 to -0.19 UI on such a fit.

Transients run twice
--------------------

The trip and calibration decks carried a ``.tran`` line beside a control
block that called ``run``, and in batch mode ngspice ran the transient once
for the line and again for the block. Every trip run cost twice its CPU
time. The transient is now started from the control block alone.

Reference holds in the pulse deck
---------------------------------

The pulse deck holds twelve slicers in precharge and starts from zero. With
the reference hold inside rx_slicer, their twelve 200 fF holds charged from
v50, and the first blocks run with the new slicer fitted a mid-level of
46 mV and a residue of 14 mV rms on both traces (blocks bench at tt,
schematic). The holds now start at v50.

A link that no cubic can follow
-------------------------------

With the CTLE's gain raised to 0.75, the compression that a cubic fitted to
the linear prediction bent backwards on the first pass, and the blocks
bench stopped on it. Where that happens the link is now kept linear: the
linear pulse fit with a straight curve. The model then gives the outer
eyes without compression for that trace, which the model agreement rows
show.
