Crossed corners
===============

1. Corners
----------

The sign-off corners pair slow transistors with a hot die, a low supply and
high passives, and fast transistors with a cold die, a high supply and low
passives. The specification's ranges (0.665 to 0.735 V, -40 to 125 C, a
+-20% spread of every resistor and capacitor) also allow the crossings
below, which ``benches/blocks/crossed.toml`` defines for runs outside
sign-off.

============================ ======= ======= ======= ===============
Corner                       process vdd (V) temp (C) rspread, cspread
============================ ======= ======= ======= ===============
ss_cold (slow and cold)      ss      0.665   -40     1.2
ff_hot_low (fast, hot, low)  ff      0.665   125     0.8
ss_hot_rc_low (passives)     ss      0.665   125     0.8
ff_cold_rc_high (passives)   ff      0.735   -40     1.2
============================ ======= ======= ======= ===============

2. Results
----------

Each block was run once on its own shortest deck at each crossing, with
``python3 -m mocpamrx.crossed CORNER`` (``make crossed``) on commit 7614004
and its successors up to 9a0e4bc, schematic. At ss_cold the module stopped
at the CTLE deck, and the rows before it come from the same decks run one
by one with the development runner (``python3 -m mocpamrx.spice``,
``python3 -m mocpamrx.termination`` and ``python3 -m mocpamrx.slicer``);
the DAC figures there are from the selector before its fine string went
from 10 to 6 kohm. The demux deck (15 CPU minutes a corner) was not run;
the lag of its clocks, which sets its retiming margin, is the clk_phase row.

The table below gives the figures read from those runs.

================================== ========= ========== ============= ===============
Figure                             ss_cold   ff_hot_low ss_hot_rc_low ff_cold_rc_high
================================== ========= ========== ============= ===============
TX level 0 / level 3 (mV)          180 / 485 151 / 514  159 / 503     193 / 543
clk_phase clk2, clk4 lag (ps)      35.9-38.1 25.1-28.1  35.2-38.4     23.4-24.1
DAC code 0 / 255 (% of vdd)        35.0/64.8 35.0/64.8  35.1/64.8     35.0/64.8
DAC smallest step (LSB)            0.92      0.91       0.87          0.95
termination (ohm), flags           49.6, 0   48.9, 0    49.8, 0       49.3, 0
slicer memory (mV)                 0.04      0.06       0.09          0.42
slicer G                           3.83      4.00       3.97          3.98
slicer regeneration from 1 mV (ps) 36.8      28.8       39.1          22.8
CTLE gain from the pad             no result 0.72       0.78          0.62
CTLE common mode against v50 (mV)  no result +0.4       -0.9          -0.7
CTLE first peak (GHz)              no result 15.8       14.2          11.7
clk_rx duty-cycle error (ps)       no result -0.31      -0.46         +0.71
largest delay step (ps)            not run   1.96       2.64          1.17
delay range (ps)                   not run   118.3      120.4         84.8
delay high-phase shift (ps)        not run   1.51       3.93          0.56
================================== ========= ========== ============= ===============

3. What failed
--------------

- At ss_cold the CTLE's own deck did not finish within its 20-minute
  time-out, so nothing after it ran there. The cause is not found.
- At ss_hot_rc_low the largest delay step is 2.64 ps, over the 2.5 ps of
  the delay_step row. It is a carry step, 2.8 times the mean step.
- At ff_cold_rc_high the CTLE's gain from the pad is 0.62, below its 0.7
  target, and the delay range is 84.8 ps, below the 90 ps that the line
  aims for at ff_cold (the delay_range row asks for 70 ps). Neither cause
  has been analysed.

These three stand in ``signoff/pending`` under keys of their own.
