Lane bench: design failures
===========================

Each entry gives what failed in the lane bench at the typical corner, its
cause and the fix now in ``mocpamrx/lane.py``.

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
