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
  the selector's own 50 fF, and the DAC enters through its transistor table.
  The offset after trim is measured with the chosen code's voltage from that
  table on the threshold pair.
