Planted faults and the pulse bench
==================================

1. Design
---------

Three slips that a designer could make are kept as patches under ``tests/faults/``, and ``signoff run`` plants each in a copy of the project and requires that it turns a passing item into a failing one. Each patch opens with text that ``patch -p1`` skips, which says that it is a deliberate test bug and what slip it makes. The product carries no switch for any of them.

The faults run after every other check of CI, with two cores each, so each is aimed at a cheap bench. The table below lists them.

.. list-table::
   :header-rows: 1

   * - Fault
     - Block
     - Slip
     - Caught by
   * - ``lsb_odd_decode``
     - rx_capture (RTL)
     - the Gray LSB of clk180 is decoded as low XOR middle in place of low XOR high
     - row logic_failures (logic bench)
   * - ``ctle_boost_open``
     - rx_ctle
     - the data branch's boost pin is wired to vss, so the boost register is ignored
     - row pulse_eye_height (pulse bench, every corner)
   * - ``slicer_threshold_crossed``
     - rx_slicer
     - the drains of the threshold pair are crossed, so the threshold adds to the data input
     - own test ``python3 -m mocpamrx.polarity tt``, which prints "threshold polarity reversed"

2. Pulse bench
--------------

The blocks bench is too costly to be re-run by a fault at three corners, so the pulse bench (``mocpamrx/pulse.py``) runs only what the model needs to judge the equalised data path. It finds the trim codes on the calibration slicer with the blocks bench's own calibration runs, and then runs ``benches/blocks/pulse_long.sp`` and ``benches/blocks/pulse_short.sp`` at those codes side by side. Each starts from its operating point and sends 296 symbols of the lane's PRBS15 through TX, trace, termination, CTLE and the slicer input muxes. The pulse response, mid level and compression table are fitted over 256 symbols from a start chosen by residue (``doc/notes/pulse.rst``), and the model's noise-free waveform gives the eye of each trace.

The eye is taken over one whole period of the lane's PRBS15 (32,767 symbols after 64 that only add their ISI), at the phase of the largest worst-eye height, and the worst of the three eyes is printed. The lane bench compares the model with transistors on 512 symbols, but those leave out patterns that close the long trace's eye by a further 3.2 mV at ss_hot. The own rows pulse_eye_height and pulse_eye_width hold the long trace's eye to the specification's slicer-input eye (20 mV and 0.30 UI) at every corner. The transistor lane meets that eye at ss_hot with 28.7 mV and 0.626 UI, so a noise-free model eye that misses it points at a block of the data path.

The figures of the clean design are listed below (PULSE_RUN, model from schematic pulse runs).

PULSE_TABLE

The CPU count depends on the load of the machine. The pulse runs are about five sixths of it and the calibration decisions the rest, and the bench stands above its 300 seconds a corner (``cpu_budget`` in ``signoff/pending``).

3. Logic fault
--------------

The thermometer decode of rx_capture forms the Gray LSB as low XOR high of each phase's slicers. The patch takes the middle slicer's byte of clk180 in place of the upper one's, so every level-2 symbol of the odd phase decodes with LSB 0 while the MSB stays right. The coarse scan counts MSB errors only and does not flag, but the fine phase step, which counts symbol errors, finds no error-free run and flags, the trained delay code lands away from the reference, and the check after training counts symbol errors. The logic bench on a patched copy of commit 3b6d01b gave 12 failures of 14 cases (124 CPU seconds), against 0 of 14 on the clean commit ed86b52 (129 CPU seconds). Only dead_stream and stuck_slicer, which expect those flags anyway, still pass.

4. CTLE boost fault
-------------------

The data branch of rx_ctle takes boost from the register, and the patch wires that pin to vss, as if copied from a branch without boost. The boost capacitors of the data path never switch in, so the long trace is equalised by the fixed degeneration capacitors alone, and the reference branch, which carries no data, still follows the register. The short trace runs with boost off and does not move. The figures with the patch are listed below (pulse bench on a patched copy of commit c377c19 with the 256-symbol fit, beside the clean runs of the same revision, model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, clean
     - tt, patched
     - ss_hot, clean
     - ss_hot, patched
   * - long trace eye height (mV)
     - 44.2 (1,024 symbols)
     - 21.3
     - 29.2
     - 17.6
   * - long trace eye width (UI)
     - 0.716 (1,024 symbols)
     - 0.493
     - 0.637
     - 0.483

The settled fit no longer carries the start-up kick of the former 112-symbol run under uic, which had closed the patched eyes further (16.9 mV at tt and 7.8 mV at ss_hot). The patched eye now misses the limit at ss_hot only, by 2.4 mV. A fit of 128 symbols stopped at ss_hot with the patch planted, because the residue still fell at its last fit start, which would also have failed the row but not by a measured eye.

5. Slicer threshold fault
-------------------------

The threshold pair of rx_slicer must pull the opposite latch node from the data pair on its side (Nthp on x2, Nthn on x1). The patch crosses the two drains, so a higher DAC code lowers the trip point. The pulse bench holds every slicer in precharge and cannot see this, and the mismatch and blocks benches are too costly to be re-run by a fault. The own test ``mocpamrx/polarity.py`` therefore runs two decisions of the calibration slicer deck (``benches/lane/cal.sp``) at tt with both inputs on v50, at codes 64 and 192, which put the threshold about 52 mV below and above v50 at the threshold pair. A correct slicer decides 1 and then 0. The test prints "threshold polarity reversed" for 0 and then 1 and "threshold sense stuck" for equal decisions, and exits with 1 in both cases.

On the clean design (commit ed86b52) the test printed "ok" and exited with 0 after 12 CPU seconds at tt, and on a patched copy it printed "threshold polarity reversed" and exited with 1 after 14 CPU seconds.
