Lane logic: training sequencer, PRBS and registers
==================================================

1. Design
---------

lane_logic is the synthesisable SystemVerilog of the lane, one module a file under rtl/, clocked by clk1 at 1 GHz with an active-low asynchronous reset on every register. It holds the Gray-coded PAM4 PRBS15 generator that feeds the TX serialisers (pam4_gen), the final 1:2 with the thermometer decode (rx_capture), a self-synchronising PRBS15 checker on each Gray bit (prbs15_check), the training sequencer (train_seq with step_search, sweep_track, scan_track and delay_slew) and the register block (lane_regs).

Each rx_demux delivers a 4-bit word of one slicer every 500 ps. The word on the ports at the falling edge of clk1 is the older half and the word at the next rising edge the newer half, so every cycle brings eight decisions of each slicer (q[0] the oldest). Phase 0 decides the even symbols and phase 1 the odd ones, which gives 16 symbols a cycle. The level of a symbol is the number of its phase's slicers that decided 1. The middle slicer gives the Gray MSB, and the Gray LSB is the MSB XOR the level's parity, which reduces to low XOR high. The received word carries symbol k in bits 2k+1 (MSB) and 2k (LSB), as the TX word does.

The generator runs two PRBS15 streams, b[k] = b[k-14] XOR b[k-15], from the seeds 0x1357 (MSB) and 0x52C9 (LSB), bit-exact with ``pam4.prbs15``. Level 0..3 maps to Gray bits 00, 01, 11, 10. During training every measurement point sends the pattern again from the seeds once the delay code has settled, so every code of a sweep is counted over the same symbols. A short window of a free-running PRBS changes its level mix by several percent from one window to the next, which breaks the 1/16 tolerance of a plateau at random codes.

Each code output is registered. The delay code output moves one code per cycle toward its target, never more, because the delay line clocks this logic and a jump of many codes would shorten one period of clk1 by as much.

2. Ports and registers
----------------------

The ports and registers of lane_logic are listed in section 4 of the mocpamrx 32 Gb/s PAM4 lane datasheet, where the step numbers of STATUS follow the training steps below.

3. Training sequence
--------------------

A write of start runs the steps below in order. Each step has its own time-out of STEP_TIMEOUT cycles. A step that times out, or ends without a result, sets its flag and the sequencer goes on to the next step with the code where it stands. The steps are listed below.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - End and flag
   * - 1 offset
     - every slicer on mux_sel 1, its DAC stepped from code 128 one code a point, up from a majority of ones and down from a majority of zeros
     - the first code whose majority differs is held, flag at a DAC end or after OFFSET_LIMIT codes
   * - 2 termination up
     - cal_en high, slicer 1 at its offset code on mux_sel 2, pull-up code stepped from 16, down from a 1 (vcal_up above v50) and up from a 0
     - the first code whose majority differs is held, flag at code 0 or 31 or after TERM_LIMIT codes
   * - 3 termination down
     - slicer 1 on mux_sel 3 with the pull-up held, pull-down code stepped from 16, up from a 1 and down from a 0
     - as above, then cal_en low and every slicer on mux_sel 0
   * - 4 middle thresholds
     - both middle slicers swept at the delay code of reset
     - middle rule, flag when the ones never reach both sides of 1/2
   * - 5 coarse delay
     - delay codes 0, 4, .. 124, MSB checker errors counted
     - scan rule, flag when no code is error-free
   * - 6 outer thresholds
     - the four outer slicers swept at the coarse delay
     - plateau rule at 3/4 ones (low) and 1/4 ones (high), flag without a plateau
   * - 7 fine delay
     - delay codes 0 to 127, symbol errors of both Gray checkers counted
     - scan rule
   * - 8 final thresholds
     - all six slicers swept at the fine delay
     - middle and plateau rules

Every point runs through four phases. The codes of the point are registered (apply). The sequencer then waits until the delay output has reached its target, restarts the pattern, and waits 6 + DWELL cycles (settle). Four of the six cycles are the logic's own stages from the restart to the counters, and two are left for the path from a TX word to its decisions at the capture registers. With that two-cycle path, as in the logic bench, the first checker word counted is word 1 + DWELL of the restarted pattern, with the word before it as history, and the first word of level counts is word 2 + DWELL. DWELL must cover the DAC settling and any analog latency beyond two cycles. Ones and errors are then summed over the window (count), and the searches and trackers take the sums (evaluate). A point in a sweep at which every swept code lies beyond the DAC costs one cycle.

A middle slicer sweeps from MIDDLE_SPAN below its offset code to MIDDLE_SPAN above it. A low slicer sweeps the OUTER_SPAN codes below its offset code and a high slicer those above it, because the CTLE output common mode lies within a few millivolts of v50 and each outer plateau therefore lies on its own side of the offset code. Every sweep goes up in code.

The rules follow ``mocpamrx.training`` and count ones out of N = 8 x COUNT_WINDOW decisions.

- Plateau rule: codes whose ones lie within N/16 of the target form runs. The widest run wins, the lower codes on a tie, and a run of at least 3 codes gives its centre, rounded down. Otherwise the code nearest the target is taken (the first of equals) and the flag is set.
- Middle rule: the plateau rule at N/2, with the flag set only when no code has at least N/2 ones or none has at most N/2. Without a plateau the RTL takes the nearest code, where ``training.middle_threshold`` takes the centre of the codes within 1/64 of the nearest.
- Scan rule: in the coarse scan the widest error-free run that touches neither end of the scan wins, else the widest run. The fine scan takes the widest run. The run's centre, rounded down, is taken. Without an error-free code the code with the fewest errors is taken and the flag is set.

4. PRBS checker
---------------

The checker predicts every bit from the 15 received before it and counts a bit as an error when the prediction fails or when the bit ends a run of more than 15 ones or more than 14 zeros. An all-zero stream satisfies the predictor, so the run limits are what make a dead stream fail. A clean stream passes with no error over a whole period, which holds the legal runs of 15 ones and 14 zeros. One flipped bit counts three errors (its own and the two predictions that use it). After reset only bits with 15 received bits behind them are judged. The fine scan counts a symbol once when either of its Gray bits is in error.

5. Verification
---------------

The logic bench is ``python3 -m mocpamrx.logic``. It works in ``$SIGNOFF_DIR`` (build/logic when that is unset), runs the reset test and every case under tests/cases/logic/, and prints one line a case, then ``failures``, ``cases``, ``reset_unknown_outputs`` and ``cpu_seconds``. It exits non-zero when a simulation does not run or a case file cannot be read. A case that runs and fails is counted in failures.

The reset test (benches/logic/reset_tb.sv) drives every input of lane_logic to a known value, holds reset for four cycles and releases it, and counts the output bits that are x or z in reset or eight cycles after it. With ``DEMUX_UNDRIVEN`` defined the demux words are left unknown, and the count must then be exactly the 32 bits of rx_word.

The bench is cocotb 2.1 on Icarus. Its testbench (benches/logic/logic_tb.sv) holds lane_logic and a demux stand-in, which takes one write of 48 bits a cycle and puts each 4-bit word on demux_words half a cycle ahead of the edge that captures it. Every cycle the bench reads the codes and the TX word after the falling edge, asks ``LinkModel.decide`` for the decisions of those 16 symbols, and writes them. The decisions reach the capture registers on the second rising edge after, which is the two-cycle path that the settling allows for.

The cases are JSON files written by ``python -m mocpamrx.logic_cases``. Every case sets DWELL 2, COUNT_WINDOW 32, ERROR_WINDOW 16, MIDDLE_SPAN 20 and OUTER_SPAN 64, which reaches about 180 mV from the offset at a G of 3.5. Cases that differ only in their checks after training share one simulation. The cases are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Link
     - Expected
   * - model_tt_long, model_ss_hot_long, model_ff_cold_long, model_tt_short
     - tests/cases/model/ case of that corner and trace, written from the transistor pre-runs
     - no flag, reference match, no error after training. A missing file fails the case
   * - skew_000, skew_025, skew_050, skew_075
     - synthetic link, instants moved 0, 0.25, 0.5 and 0.75 UI later
     - no flag, reference match, no error after training
   * - rref_high, rref_low
     - synthetic link, 200 ohm and 40 ohm reference
     - termination up flagged, termination down may be, the rest trains with no error
   * - dead_stream
     - synthetic link, every slicer stuck at 0
     - every step flagged, MSB errors after training
   * - stuck_slicer
     - synthetic link, the middle slicer of clk180 stuck at 1
     - offset, middle, both delay and final steps flagged (outer may be), MSB errors after training
   * - clean_period
     - synthetic link
     - 2050 cycles (32,800 symbols) after training with no MSB or symbol error
   * - delay_move
     - synthetic link
     - the delay output steps one code a cycle to a manual target 60 codes away

The synthetic link is a two-pole pulse with a package tail, about 65 mV a level unit at the slicer input, 1 mV of noise and 0.9 ps a delay code (mocpamrx/logic_cases.py). Code 0 samples the eye crossing at no skew.

A case passes when training finishes within 60,000 cycles with its expected flags, the delay output never moves more than one code in a cycle, and the PRBS after training is as expected. Where the case asks for it, the codes are compared with the Python reference. The delay line spans about 1.7 to 1.8 UI, so the fine scan holds the same eye twice and the noise can decide between two error-free runs of nearly equal width. The trained delay must therefore lie within 2 codes of the centre of an error-free run of the reference's fine scan that is at most 2 codes narrower than the widest, and every threshold must lie within 3 codes of the reference's final thresholds trained at that run. Where the widest run leads every other by more than 2 codes, this is the reference's own delay. Each trim code must lie within 1 code of the reference, and every flag outside the case's optional ones must equal the reference's, with the final-threshold flag taken at the chosen run. A missing or garbled fine scan fails the case.

The reference (``logic.reference_training``) makes the same steps in the same order with ``training.step_search``, ``middle_threshold``, ``plateau_threshold``, ``widest_run`` and ``prbs_checker_errors``, on its own instance of the same model, fed 16 symbols a call with the pattern restarted at every point. It keeps the error count of every fine code and, after its own final thresholds, trains them again at the centre of every other run that the delay may take. Its own result therefore sees the same noise draws as a reference without the extra runs.

``mocpamrx.logic.train_on_model(case, workdir, rref_ohm, seed)`` runs the same bench on one model case and returns the codes that lane_logic drives at the end of training with the flags by step name. It raises LogicError when the simulation fails or training does not finish.

tests/test_rtl.py synthesises lane_logic with Yosys and its slang front end and fails on any error, latch or register without reset. It compiles the RTL and both testbenches with Icarus, compares the generator with ``pam4.prbs15``, and checks the checker and the trackers against the reference steps. tests/test_logic.py covers the bench's parsing and judgement, the reset test and ``train_on_model``.

6. Design failures
------------------

Fine delay on a run that noise cut out
    On the short trace's model at tt (case model_tt_short) the RTL trained the delay to code 75 and the reference to code 30. The reference's fine scan had error-free runs at codes 0 to 61 and 74 to 127, with errors at 62 to 73. In the RTL's own run the model's noise put one error on either side of codes 74 to 76, so that a run of three codes touched neither end of the scan, and the rule that preferred such a run over any run touching an end put the delay one code from the eye's edge. The fine scan now takes the widest run, as the coarse scan's result is only a starting phase for the outer thresholds. The RTL then trained code 30 and every case passed (logic bench on commit 439ed53).
