=========================================
Pulse runs of the model (design notes)
=========================================

1. Design
=========

The blocks bench and the pulse bench take the pulse response, mid level and
compression of each trace from the same pulse runs (``blocks.pulse_run``).
Each trace has its own deck, ``benches/blocks/pulse_long.sp`` and
``benches/blocks/pulse_short.sp``, and the two run side by side. A deck holds
the two TX serialisers and the SST driver, the trace, the termination at the
trimmed codes, the CTLE at the trace's boost setting, and six slicer input
muxes on mission, each into a slicer held in precharge, with a ladder of its
own for v50.

A run starts from its operating point with its supplies and register bits at
their full level. The TX clock is in a valid phase from time zero (tclk low,
tclkb high), which gives the serialisers' latches an operating point, and the
first symbol is sent one clock period in. The run sends 1,064 symbols of the
lane's PRBS15 and writes the differential slicer input of mux 0.

The fit (``extract.fit_stream``) takes the waveform as a compression table
applied to the linear sum of pulses. A linear fit of 24 cursors finds the
trace's delay, and the pulse then takes 14 cursors from two UI before its
peak, zero before them. The pulse and mid level are the linear least-squares
fit of each of the 32 offsets in a UI, and the compression is a table
through the mean waveform sample of each of 17 bins of equal count along that
fit's prediction. Where the CTLE clips, neighbouring bins can fall by a
fraction of a mV, and a fall within three standard errors pools the two bins.
A larger fall is a compression pass bent backwards. It is counted as a
rejected pass, and the link is then kept linear with a straight table.

The fit start is chosen by residue alone. Candidates are 8 symbols apart from
the first symbol with a whole history, each leaving at least 1,024 fitted
symbols, and the earliest is kept whose output-domain residue is within 2% of
every later candidate's. A residue that still falls at the last candidate
raises, since the run has then not settled. The fitted rows are then split at
their middle and each half is fitted on its own, so that the margins of the
two halves can be compared at the codes trained on the whole run.

2. Figures
==========

Each trace's fit carries the figures below, which the benches print as
``pulse_<trace>_<name>``.

=====================  ====================================================
Name                   Meaning
=====================  ====================================================
fit_start_symbol       first fitted symbol
fitted_symbols         symbols fitted on the whole run
lead_ui                whole UI of the trace's delay, held at zero
residue_mv             rms of the waveform less the fitted model (mV)
cursor_stderr_mv       largest standard error of a pulse sample (mV)
rejected_passes        compression passes bent backwards (0 or 1)
half1_residue_mv       residue of the first half on its own (mV)
half2_residue_mv       residue of the second half on its own (mV)
half1_rejected_passes  rejected passes of the first half
half2_rejected_passes  rejected passes of the second half
analysis_seconds       ngspice's analysis time of the run (elapsed s)
=====================  ====================================================

A log that holds "stepping failed" voids the run, as does a log without the
analysis time.

3. Results
==========

The pulse runs at tt and ss_hot outside sign-off gave the figures below
(schematic, termination codes 14 and 15 at tt, and 25 and 26 from the
pulse bench's own calibration at ss_hot). The noise-free model eyes are those of
``pulse.eye_figures`` over one period of the PRBS15, against 33.7 mV and
0.680 UI (tt) and 28.5 mV and 0.617 UI (ss_hot) for the long trace from the
former 112-symbol run started under uic.

.. list-table::
   :header-rows: 1

   * - Figure
     - long, tt
     - short, tt
     - long, ss_hot
     - short, ss_hot
   * - fit start (symbol)
     - 18
     - 13
     - 18
     - 14
   * - residue (mV rms)
     - 3.11
     - 3.12
     - 3.20
     - 3.20
   * - largest cursor standard error (mV)
     - 0.17
     - 0.25
     - 0.17
     - 0.23
   * - rejected passes
     - 0
     - 0
     - 0
     - 0
   * - noise-free eye height (mV)
     - 44.2
     - 45.5
     - 30.2
     - 31.0
   * - noise-free eye width (UI)
     - 0.716
     - 0.816
     - 0.653
     - 0.768
   * - eye height of the halves (mV)
     - 42.9, 44.9
     - 45.7, 43.5
     - 29.6, 29.3
     - 28.3, 29.9

The margins of the halves were taken at codes trained on the whole fit, with
the tables and noise of the committed model cases, which come from an older
clock path. At tt they were 0.307 and 0.308 UI for the long trace (0.308
whole) and 0.510 and 0.509 UI for the short trace (0.516 whole). At ss_hot
the long trace gave -0.273 and -0.238 UI (-0.215 whole), 0.035 UI apart, so
the halves must be checked again on the blocks bench's own tables there.

With the fault ``ctle_boost_open`` planted, the long trace's eye came to
22.9 mV and 0.493 UI at tt and 19.0 mV and 0.479 UI at ss_hot. The row
pulse_eye_height therefore still fails with the fault, but at ss_hot only
and by 1.0 mV.

4. CPU
======

ngspice's analysis time of one trace's deck, which is elapsed time, was
0.6 s a symbol with few other runs on the machine and up to 2.2 s a symbol
with the whole sign-off beside it, and its operating point takes about 4 s.
In the blocks bench at tt on commit c377c19, with few other runs, the two
runs took 632 and 628 s, and the whole blocks bench 2,296 CPU seconds against
1,229 before, of which the slicer noise deck is about 280. The floor of a fit
of 1,024 symbols on these decks is therefore about 600 CPU seconds a trace,
against the blocks bench's budget of 1,200 s a corner in all. A deck holding
both traces costs 1.57 s a symbol, 16% less than the two decks together, but
takes twice the wall time.

The planted faults run the pulse bench again at every corner, so its runs
fit 256 symbols of the same settled stream (296 symbols sent). The whole
pulse bench then took 582 to 606 CPU seconds a corner with two other pulse
benches beside it (tt and ss_hot, commit c377c19 with this count), against
its budget of 300 s. Its noise-free long-trace eye at ss_hot was 29.2 mV and
0.637 UI, against 30.2 mV and 0.653 UI from the 1,024-symbol fit. With the
CTLE boost fault planted, the long eye fell to 21.3 mV at tt and 17.6 mV at
ss_hot, so the fault fails pulse_eye_height at ss_hot only. A fit of 128
symbols stopped at ss_hot with the fault planted, because the residue still
fell at its last fit start.

5. Design failures
==================

Operating point with both TX clocks low
---------------------------------------

The first settled runs kept the TX clocks of the uic runs, which are both low
until the first clock period. The serialisers' mux node then floats, both
gmin steppings failed and source stepping found the operating point in
3,700 iterations (40 CPU seconds a run, and "stepping failed" in the log). A
TX clock that starts with tclkb high gives the operating point by dynamic
gmin stepping in about 400 iterations (4 CPU seconds), with no shunt
resistance on the nodes.

Differenced isolated pulses
---------------------------

A pair of runs from the same operating point, the second with eight symbols
changed by one level 14 UI apart, was tried as the cheaper method. The
differenced responses depend strongly on their context, because the CTLE
compresses. At tt the long trace's peak was 75 mV for a change between the
inner levels and 53 to 64 mV for a change at an outer level, and the
noise-free eye of each response on its own ranged from 0.57 to 0.77 UI wide.
Means of four responses gave 0.70 to 0.75 UI, so halves of two responses
each could not agree within 0.02 UI. The pulse runs fit a long settled stream
instead.

Short fits biased low
---------------------

On a settled run of 1,100 symbols at tt, the former fit over 88 symbols gave
long-trace eyes of 33 to 42 mV against 40.8 mV over the whole run. With the
present fit, 512 fitted symbols still left short-trace margins whose halves
stood up to 0.32 UI apart, while 1,024 symbols brought the halves of both
traces within 0.01 UI.

Cubic compression on the short trace
------------------------------------

The short trace's CTLE output clips near 97 mV from mid level. A cubic from
the linear prediction to the waveform bent backwards there on the first
pass, which left the link linear with a residue of 7.6 mV (the former fit
then dropped the pass without a flag). The table of bin means follows the
clip and leaves 3.1 mV.

Further passes through the compression
--------------------------------------

Gauss-Newton passes of the pulse through the table lowered the residue of
both traces from 3.1 to 2.4 mV, but over five passes they moved the short
trace's margin from 0.51 to 0.15 UI and its halves up to 0.17 UI apart. The
fit therefore stops after the first compression pass.

Larger time steps
-----------------

A largest step of 3 ps or 4 ps saved at most 10% of the CPU and moved the
short trace's waveform by up to 7.8 mV and 14.9 mV against the 2 ps run, so
the decks keep 2 ps.

Two runs a trace
----------------

In the clean-clone CI run of commit 8594977 the blocks bench held three of
sign-off's eight slots for about an hour, most of it in one 1,064-symbol run
a trace, which took 2,150 to 2,390 s of analysis time under the load of the
whole sign-off, and the short-trace benches started only once it ended. The
blocks bench now sends its 1,024 fitted symbols as two runs a trace of 552
symbols, each from its own operating point with its own stretch of the
PRBS15, side by side. ``extract.fit_runs`` fits them together from one fit
start, and the two runs are the halves. At tt, under the same load, the two
runs of a trace took about 835 s each, and the fit gave noise-free eyes of
44.2 and 45.4 mV (long and short, halves 42.8 and 44.7, 45.7 and 43.9 mV)
against 44.2 and 45.5 mV from one run (run of ``blocks.pulse_run`` at tt on
commit c5a1159, schematic). The pulse bench keeps one run a trace.
