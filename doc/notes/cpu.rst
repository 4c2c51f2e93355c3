=========================================
CPU time of the benches (design notes)
=========================================

1. Design
=========

CI runs the lane, short, blocks, mismatch and pulse benches at three corners
each, side by side on eight cores, so the sum of their CPU seconds sets its
wall time. Every ngspice run's own CPU time is read from its wait status
(``spice.ngspice``) and added to a part named after its deck, or ``front``
and ``segments`` for the lane and short transients. Each bench prints these
as ``cpu_<part>_seconds`` beside its total.

The following table gives the parts of the lane bench at tt, from one run of
the lane bench on commit 632fd64 (schematic), with the mismatch bench running
beside it.

============================  ===========  ==========================================
Part                          CPU s        Runs
============================  ===========  ==========================================
segments                      2,515        two transients of 344 symbols, 2 ps step
delay                         487          one line stepped through 128 codes
front                         450          112 symbols from zero, anchor codes
trip                          451          25 trip decks of 310 ps
calibration (cal)             89           20 decisions of the calibration slicer
dac_table, term, noise        102          DC and ``.noise`` decks
total                         4,103        against 5,750 in the CI run of 8594977
============================  ===========  ==========================================

The blocks bench at tt on commit 632fd64 took 2,932 s, of which the settled
pulse runs (1,104 symbols a trace) took 1,797 s, the delay table 542 s and the
slicer noise decks 142 s. The mismatch bench at tt took 1,903 s for 168
offset decks.

2. Cuts
=======

Three cuts leave every figure of the runs as it was:

* The lane and short transients and the offset decks of the mismatch bench
  run with KLU. On one lane segment at tt (1,109 s with the default solver)
  KLU took 10% less CPU and moved no vector by more than 0.04 mV, and on one
  offset deck it took 36% less, with the same decisions and inputs to seven
  digits. The mismatch bench's figures at tt were unchanged (4.377 mV worst
  trimmed offset, G 3.39).
* The lane's 512 checked symbols run as two segments of 256 and the short
  trace's 256 as one, so each pays the 64-symbol warm-up once. The lane at
  tt gave 0 errors, a 43.3 mV eye and the same trained codes as with four
  segments.
* The delay table and the calibration slicer's decks are made once a corner
  for every bench that asks for the same deck, includes and cells
  (``deck.shared_run``), and copied to the others. The lane, short and blocks
  benches take the same delay table, and the blocks and pulse benches the
  same calibration. Every transistor bench but the mismatch bench names the
  same cells, so their netlists agree.

3. Failures
===========

KLU broke the calibration deck's operating point. With KLU on the
calibration and trip decks (10% and 25% less CPU on one run of each), the
lane bench at tt stopped at the calibration decision ``sel2_code109_up14``
with "Transient op failed, timestep too small". Those decks have no second
attempt, so they run with the default solver again. The offset decks of the
mismatch bench try KLU with a 2 ps step, then the default solver and KLU
again with 1 ps, because each solver finds the operating point at code sets
where the other does not.

A larger step does not hold the figures. On one lane segment at tt a 4 ps
largest step took 28% less CPU but moved the slicer input by 1.1 mV rms, and
on the delay table it moved the delays by 1.3 ps rms (4 ps) and 3.1 ps rms
(6 ps), more than one delay step. Steps of 6 and 8 ps stopped the lane at
128 ps with "timestep too small" at the data pad, as did gear integration
at 6 ps.

4. Open
=======

The benches still exceed the CPU budget of the architecture's second
revision. The blocks bench cannot reach 1,200 s while it fits 1,024 symbols
a trace, since its pulse runs alone take about 1,800 s at tt. The warm-up of
every segment is 4 ns because the transistors' internal nodes start at zero
under uic; a segment started from a full operating point would need only the
channel's memory.
