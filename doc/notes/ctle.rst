==========================
rx_ctle: receive equaliser
==========================

1. Design
=========

The equaliser has two identical branches. The data branch takes the pad (``in``) and drives ``outn``. The reference branch takes the 50% ladder tap (``ref``) and drives ``outp``, so ``outp - outn`` follows ``in - ref`` with the low-frequency gain A. The reference input is a gate only and draws no current from the ladder.

Each branch is a source-degenerated inverter. An nmos (80 fins) and a pmos (96 fins), both slvt, take the same gate, and each has its own 1.9 kohm degeneration resistor with 14 fF in parallel. The branch runs at about 80 uA at tt, where gm x Rs is about 4.

The load of each branch has three parts in parallel:

- a divider of 4.0 kohm to vdd and 2.4 kohm to vss, which sets most of the gain and sits below mid-supply,
- an nmos and a pmos diode of 2 fins each, which conduct more at ff_cold and less at ss_hot,
- a 20-fin pmos trim source that the common-mode loop sets.

The degenerated transconductance rises from ss_hot to ff_cold, and the diodes' conductance rises with it, so the gain from the pad stays between 0.72 and 0.75 at the three corners. Without the diodes the same branch gave 0.65 at ss_hot and 0.76 at ff_cold.

The common-mode loop is a five-transistor amplifier of about 20 uA. It compares ``outp``, which carries no data, with ``ref`` and drives the gates of both trim sources (node ``trim``). A rising ``outp`` raises ``trim`` and cuts the trim current. Its gain is about 17, and 50 fF from ``trim`` to vdd is the dominant pole. The capacitor to vdd also lifts ``trim`` with the supply at power-up, so the trim sources start off. From a supply ramp at tt the common mode is within 4 mV of v50 after 2 ns and within 1.2 mV after 3 ns. The divider sits below mid-supply so that the trim source always carries current (43 uA at ss_hot to 96 uA at ff_cold), and the loop can move the output both ways at every corner.

The ``boost`` bit adds 12 fF to each degeneration node through a 32-fin nmos switch. The pmos-side capacitor returns to vss rather than vdd, so one polarity of the bit drives all four switches. Boost changes only capacitance, so it does not move the gain at low frequency or the common mode. A 6 fF capacitor on each output places the output pole near 9 GHz at tt.

The block has 18 transistors.

2. Ports
========

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - input
     - data pad after rx_term, DC level near vdd/2
   * - ref
     - input
     - 50% ladder tap (v50), gate load only
   * - boost
     - input
     - static register bit, high for the long trace
   * - outp
     - output
     - reference branch output, held on v50 by the common-mode loop
   * - outn
     - output
     - data branch output, falls as ``in`` rises
   * - vdd, vss
     - supply
     - 0.7 V nominal

The subcircuit parameters ``dvt_in`` and ``dvt_ref`` set ``delvtrand`` on the nmos input device of the data and reference branch. ``dvt_in_p`` and ``dvt_ref_p`` do the same for the pmos input devices. The loop amplifier carries no mismatch parameter. Its offset moves both outputs together, so it adds to the common-mode error and not to the differential offset.

3. Results
==========

3.1 Block figures
-----------------

The table below gives the figures printed by ``benches/blocks/rx_ctle.sp``. The pad is driven by a 50 ohm source at vdd/2 into rx_term at the corner's trimmed codes (15 and 15 at tt, 26 and 26 at ss_hot, 5 and 6 at ff_cold), ``ref`` comes from an rx_ladder instance, and each output feeds six rx_calmux instances on mission, each into an rx_slicer held in precharge. A third copy is driven by tx_sst through chan_long with static symbols and gives the DC levels. The gain is ``(outp - outn)/in`` at 1 MHz, the boost is the gain at 8 GHz over the gain at 1 MHz, and the peak is the first maximum of the boost-high response. The common-mode error is each output less v50 with the pad at rest, and the worst of the four outputs is given. The input offset is one sigma of 15 mV on each of the four input devices in turn, summed in power and divided by the gain. The noise is integrated from 1 MHz to 30 GHz with boost high and includes the source, termination and ladder. The outer threshold T is the larger of the two outer decision levels at the CTLE output, half-way between adjacent DC levels, and the DAC slack is the left side of the range inequality less its right side, computed by ``ctle.dac_slack_mv`` with G = 3.5 and e_cm taken as the worst common-mode error itself.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gain from the pad A
     - 0.748
     - 0.744
     - 0.720
   * - boost at 8 GHz, boost = 1 (dB)
     - 5.5
     - 5.7
     - 3.8
   * - boost at 8 GHz, boost = 0 (dB)
     - 2.3
     - 3.0
     - 1.2
   * - first peak of the boost-high response (GHz)
     - 12.5
     - 8.5
     - 18.9
   * - worst output common-mode error (mV)
     - -0.84
     - +1.30
     - -1.11
   * - power (mW)
     - 0.36
     - 0.28
     - 0.50
   * - input offset, one sigma (mV)
     - 15.1
     - 15.0
     - 15.1
   * - input-referred noise (mV rms)
     - 1.41
     - 1.62
     - 1.24
   * - output noise, differential (mV rms)
     - 1.06
     - 1.20
     - 0.89
   * - pad swing from level 0 to level 3 (mV)
     - 298
     - 255
     - 344
   * - DC steps at the output, low, middle and high (mV)
     - 54, 74, 53
     - 40, 62, 49
     - 64, 83, 56
   * - outer threshold T (mV)
     - 64.3
     - 54.0
     - 74.0
   * - DAC range slack at G = 3.5 (mV)
     - 66.0
     - 57.5
     - 74.7
   * - CPU time of the deck (s)
     - 76
     - 60
     - 86

The lane's own noise deck (``lane.front_noise``, through rx_calmux to the slicer input) gives 1.54 mV rms at tt with this equaliser. In the blocks bench's pulse run at tt the linear pulse fit leaves 3.9 mV rms of residue on the long trace and 7.2 mV on the short trace, where the first equaliser left 5.1 mV on the short trace, because the larger gain drives the outer levels further into compression.

The input offset of about 15 mV sigma is below the 21 mV that the DAC range budget assumes, and the budget still uses 21 mV. The divider current is 0.11 mA a branch at tt against 0.5 mA in the first design, and the block's power is within the 1.0 mW budget at every corner.

3.2 Slicer-input eye
--------------------

The eye below is measured at the data input of one slicer in ``benches/blocks/ctle_eye.sp``, with boost high. Two tx_ser2 serialisers and tx_sst send 160 PRBS symbols of the lane's pattern through chan_long into rx_term at the trimmed codes, and the CTLE drives six rx_calmux and rx_slicer instances. The eye is the noise-free, data-aided eye of ``measure.eye_pam4`` over every symbol in the waveform, at the alignment that ``measure.align_eye`` finds, and the worst of the three eyes is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - worst eye height (mV)
     - 40.7
     - 25.1
     - 44.1
   * - worst eye width (UI)
     - 0.70
     - 0.65
     - 0.69
   * - middle eye height (mV)
     - 61.9
     - 54.3
     - 52.9

The ss_hot eye misses the 40 mV target, and its lowest eye sets the figure (section 4.9). The runner ``ctle.main`` repeats the termination trim and runs the three decks of this block and clk_rx in turn. At tt it printed the figures of these tables and took 263 CPU seconds, of which the eye deck takes about half. The first equaliser gave 25.6 mV and 0.73 UI on the same deck at ss_hot, with a middle eye of 39.3 mV.

4. Design notes
===============

4.1 Single nmos branch could not reach mid-supply
-------------------------------------------------

A resistively degenerated nmos with a resistor load to vdd needs about 0.35 V across the load to put its output on vdd/2, while a gain of 0.55 needs a load only about 0.55 times the degeneration. The degeneration voltage would then have to be near 0.6 V. The branch became a degenerated nmos and pmos pair loaded by a divider to both rails, which carries no DC current at balance.

4.2 Boost switch too resistive
------------------------------

A 4-fin lvt switch in series with the boost capacitor had several kilohms of on resistance, so the boost capacitor barely reached the source at 8 GHz and boost high could give less peaking than boost low. The switch is now a 32-fin slvt device of 210 ohm at ss_hot, which keeps its pole with the boost capacitor above 20 GHz.

4.3 First trace stand-in too steep
----------------------------------

The first stand-in trace took its loss from a dielectric branch that rose with the square of frequency, reaching 22 dB at 16 GHz, and no equaliser setting opened its eye. The eye deck now uses the real TX and chan_long.

4.4 Divider load set neither gain nor common mode
-------------------------------------------------

The first design loaded each branch with a 700/700 ohm divider, which drew 1 mA of the block's 1.33 mA, gave a gain from the pad of 0.56 to 0.64 and left the common mode 7.6 mV below v50 at ff_cold. Its response peaked at 14 to 20 GHz. The divider's Thevenin resistance was raised to about 1.5 kohm and the input devices were enlarged and more heavily degenerated. With the same degenerated inverter alone, the gain then ran from 0.65 at ss_hot to 0.76 at ff_cold, because gm x Rs is limited to about 4 by the headroom between the mid-supply input and the source, and the open-loop common mode moved by 22 mV at ss_hot. The diodes in the load (section 1) flattened the gain, and the common-mode loop took up the rest.

4.5 Common-mode loop with the wrong sense
-----------------------------------------

The first loop took ``outp`` on the output side of the five-transistor amplifier, which inverts, so the loop was positive. ``trim`` ran to 0.15 V and both outputs sat 132 mV above v50 at tt. ``outp`` now drives the diode side of the amplifier.

4.6 Trim source at its end at ss_hot
------------------------------------

With a symmetric divider the trim source was almost off at ss_hot (``trim`` at 0.52 V on a 0.665 V supply) and the common mode stayed 10.4 mV high. The divider was moved below mid-supply (4.0 and 2.4 kohm), so the trim source carries current at every corner. The amplifier's systematic offset, about 3 mV while ``trim`` sat 50 mV below its mirror's diode voltage, was removed by widening the trim source to 20 fins, which brings ``trim`` near that voltage.

4.7 Peaking taken on a lumped load
----------------------------------

The sizes were first chosen with 13 fF on each output in place of the slicer inputs. Behind rx_calmux the slicers load the output less at high frequency, and the same design gave 9.2 dB at 8 GHz with its peak at 11.9 GHz. The benches now load the CTLE with six rx_calmux and rx_slicer instances, and the 6 fF output capacitor brings the peak down.

4.8 Boost of 7 dB closed the outer eyes at ss_hot
-------------------------------------------------

With 34 fF of boost capacitance the boost at 8 GHz was 8.1, 7.2 and 7.2 dB at tt, ss_hot and ff_cold, close to the 7 dB loss of chan_long, but the worst eye at ss_hot was 15.7 mV and 0.50 UI, against 25.6 mV for the first design. The zero near 1.7 GHz lifted the band where the trace loses little, and the outer levels, already compressed (section 4.9), took most of the extra swing. The boost capacitance was stepped down on the eye deck at ss_hot, with the results below, and 14 fF fixed with 12 fF switched (26 fF with boost high) was kept. With boost high it gives 5.5 and 5.7 dB at 8 GHz at tt and ss_hot and 3.8 dB at ff_cold, below the 7 dB of the trace, and with boost low 1.2 to 3.0 dB.

.. list-table::
   :header-rows: 1

   * - Fixed and switched capacitance (fF)
     - worst eye at ss_hot (mV)
     - worst width (UI)
   * - 14 and 34
     - 15.7
     - 0.50
   * - 10 and 24
     - 23.2
     - 0.60
   * - 8 and 18
     - 25.6
     - 0.64
   * - 6 and 12
     - 27.1
     - 0.57
   * - 5 and 6
     - 11.1
     - 0.38

4.9 Outer levels compressed
---------------------------

At a PAM4 outer level the input device's source follows its gate while its drain moves the other way by A times the input step, so its drain-source voltage falls by about 1.75 times the step. At the lowest pad level the nmos is near cut-off while the pmos runs out of headroom, and the reverse holds at the highest level. The outer DC steps are 27% to 35% smaller than the middle step, and the lowest eye is the worst eye at ss_hot. At ss_hot the lowest step is 40 mV, the same as in the first design at its lower gain, so the extra gain reaches only the middle eye. Three changes were tried on an operating-point deck with a 149 mV input step at ss_hot, where the ratio of outer to middle step was 0.73 and 0.76. Branches coupled at their sources through a resistor, which splits the output swing between ``outp`` and ``outn``, gave 0.69 and 0.74. Input devices of 30 and 36 fins with 1.5 kohm of degeneration gave 0.80 and 0.81, but the boost at 8 GHz fell from 7.2 to 4.8 dB with the same capacitors. With the final capacitors, 1.4 kohm on the pmos side only, which raises the pmos source, gave 0.70 and 0.75. Finally 1.65 kohm on the nmos side and 2.2 kohm on the pmos side balanced the two ratios at 0.755 and 0.748, but the eye deck at ss_hot gave 25.3 mV, no better than the 25.1 mV of the symmetric design. This limit is open, and the ss_hot eye stays at 25 mV against the 40 mV target.

4.10 DC sweep of the driver singular at ff_cold
-----------------------------------------------

A nested DC sweep of both tx_sst inputs stopped with a singular matrix at ff_cold. The deck now takes one operating point a symbol, with the driver inputs changed by ``alter``.

4.11 Peak frequency follows the passive spread
----------------------------------------------

The zero, the source pole and the output pole are all set by resistor and capacitor products, which move by 0.64 to 1.44 times between ff_cold and ss_hot. The first peak of the boost-high response is therefore at 8.5 GHz at ss_hot, 12.5 GHz at tt and 18.9 GHz at ff_cold, and only ss_hot peaks near 8 GHz. The maximum lies 0.6 dB above the gain at 8 GHz at tt and 1.9 dB above it at ff_cold. Gate capacitors, whose value does not follow cspread, would hold the capacitor half of each product (as in clk_delay) and narrow the spread to that of the resistors, 0.8 to 1.2 times. An slvt gate biased into inversion gives about 0.065 fF a fin at tt, so the 14 fF of each degeneration node would take about 215 fins. Section 5 tries it.

5. Linear CTLE study
====================

The candidate of this study is not in the lane, which keeps the design of sections 1 to 4. Its commits are on a branch merged into the history without its changes (merge commit 4b32dc0), so each attempt below can be checked out by its commit.

5.1 Targets
-----------

The study set out to make the equaliser linear over the four PAM4 levels and to hold its peak near 8 GHz at every corner. The targets are listed below in their order of priority.

.. list-table::
   :header-rows: 1

   * - Target
     - Aim
   * - linearity
     - outer DC steps at least 0.9 of the middle step at ss_hot
   * - peak
     - first peak of the boost-high response within 6.4 to 9.6 GHz at every corner
   * - boost
     - about 7 dB at 8 GHz with boost high at ss_hot, for chan_long
   * - gain, common mode and power
     - gain from the pad 0.7 or more, each output within 3 mV of v50, 1 mW or less
   * - reference noise
     - reference branch near 0.2 mV rms at the slicer input, with about 100 fF on its output as the first step

5.2 Design
----------

Each branch keeps the degenerated nmos and pmos on one gate, but each input device now drives a diode instead of the output. A 32-fin pmos diode takes the nmos drain (``dn``) and a 32-fin nmos diode takes the pmos drain (``dp``), and unity mirrors of the two diodes meet on the output with the 4.0 and 2.4 kohm divider and the 20-fin trim source. The diodes hold ``dn`` near 0.47 V and ``dp`` near 0.21 V at ss_hot, so the input devices keep 0.30 to 0.33 V across them at rest and stay saturated at the outer levels, where the first design's data branch went into triode. The input devices are 40 fins (nmos) and 48 fins (pmos) on 2.5 kohm of degeneration, which puts each source 0.15 V from its rail and runs each device at 49 to 54 uA at ss_hot.

The mirrors do not invert. The data branch therefore drives ``outp`` and the reference branch ``outn``, so ``outp - outn`` still follows ``in - ref`` and the port list is unchanged. The common-mode loop is the same five-transistor amplifier and now senses ``outn``.

Every capacitor that shapes the response is a gate in inversion. An slvt gate gave 0.052, 0.064 and 0.081 fF a fin at ss_hot, tt and ff_cold on an uncommitted characterisation deck, which is 0.81 and 1.27 times the tt value. Against rspread of 1.2 and 0.8 the RC products move by 0.98 and 1.01 times, against 1.44 and 0.64 times with the kit's capacitors. Each degeneration node carries a 200-fin gate to the far rail and a 420-fin boost gate. The boost gate's source and drain go to the far rail through a switch (32-fin nmos on the pmos side, 40-fin pmos on the nmos side, driven by an inverter of the boost bit), and a 1 Mohm leak gives the node its level while the switch is off. A 60-fin gate on each output sets the output pole.

The reference output carries 500 fF and the loop node ``trim`` 300 fF, both of the kit's capacitors, since neither shapes the data response. Both are split between vdd and vss, 250 and 250 fF on ``outn`` and 200 and 100 fF on ``trim``, so that both nodes start near their working levels when the supplies ramp up from zero. With the reference capacitor all to vss, ``outp`` was still 42 mV from v50 2 ns after the ramp at ss_hot, on an uncommitted start-up deck.

The block has 34 transistors, of which 10 are gate capacitors.

The port functions that change are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - First design
     - This design
   * - outp
     - reference branch output, held on v50 by the loop
     - data branch output, rises as ``in`` rises
   * - outn
     - data branch output, falls as ``in`` rises
     - reference branch output, held on v50 by the loop, 500 fF to the rails

5.3 Figures of the candidate
----------------------------

The figures below come from ``benches/blocks/rx_ctle.sp`` at the named corner on commit 1b9966c, schematic, with the trimmed termination codes (14 and 15 at tt, 25 and 26 at ss_hot, 5 and 6 at ff_cold). Commit b3e84e1 changed only comments and the fault patch. The deck now also prints the first peak of the boost-low response. The ratios are the lowest and the highest step over the middle step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gain from the pad
     - 0.800
     - 0.765
     - 0.813
   * - boost at 8 GHz, boost high (dB)
     - 8.0
     - 7.0
     - 8.9
   * - boost at 8 GHz, boost low (dB)
     - 3.2
     - 2.8
     - 3.6
   * - first peak, boost high (GHz)
     - 7.79
     - 7.03
     - 8.59
   * - first peak, boost low (GHz)
     - 13.1
     - 11.4
     - 15.0
   * - pad swing, level 0 to level 3 (mV)
     - 300
     - 256
     - 344
   * - DC steps at the output, low, middle and high (mV)
     - 76.8, 80.2, 73.5
     - 61.7, 65.6, 61.1
     - 90.7, 93.3, 83.4
   * - outer step ratios
     - 0.957, 0.916
     - 0.941, 0.932
     - 0.973, 0.894
   * - common-mode error, outp and outn (mV)
     - -1.95, -0.32
     - -2.74, -0.70
     - -1.63, -0.02
   * - power (mW)
     - 0.46
     - 0.38
     - 0.61
   * - input offset, one sigma (mV)
     - 15.1
     - 15.1
     - 15.0
   * - output noise, differential, 1 MHz to 30 GHz (mV rms)
     - 1.46
     - 1.69
     - 1.28
   * - input-referred noise (mV rms)
     - 1.83
     - 2.21
     - 1.58
   * - outer threshold T (mV)
     - 80.4
     - 67.3
     - 92.9
   * - DAC range slack at G = 3.5 (mV)
     - 48.1
     - 42.5
     - 54.1

The front end's noise at the slicer input, by part, is given below in mV rms. It comes from the lane's noise deck (``benches/lane/noise.sp``, read by ``front_noise.measure``) at each corner on commit 1b9966c, schematic, with the trimmed codes. The first design's figures at ss_hot are those of the front-end noise notes (section 2), taken with codes 16 and 16.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_hot
     - ff_cold
     - first design, ss_hot
   * - term
     - 0.16
     - 0.15
     - 0.16
     - 0.13
   * - ctle_data
     - 1.38
     - 1.59
     - 1.21
     - 0.82
   * - ctle_reference
     - 0.29
     - 0.27
     - 0.33
     - 0.82
   * - mux
     - 1.11
     - 1.52
     - 0.83
     - 1.51
   * - total
     - 1.81
     - 2.22
     - 1.52
     - 1.91

The slicer-input eye of ``benches/blocks/ctle_eye.sp`` (``ctle.eye_run``, boost high, long trace) on commit 1b9966c is given below, with the first design's figures of section 3.2 beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - worst eye height (mV)
     - 40.6 (40.7)
     - 39.6 (25.1)
     - 37.1 (44.1)
   * - worst eye width (UI)
     - 0.57 (0.70)
     - 0.56 (0.65)
     - 0.58 (0.69)
   * - middle eye height (mV)
     - 49.7 (61.9)
     - 45.4 (54.3)
     - 53.8 (52.9)

Against the targets, the outer steps are 0.94 and 0.93 of the middle step at ss_hot, the peak lies between 7.0 and 8.6 GHz, the boost at ss_hot is 7.0 dB, the gain is 0.765 or more, both outputs are within 2.74 mV of v50 and the power is 0.61 mW or less. The reference branch gives 0.27 to 0.33 mV at the slicer input, against about 0.2 mV.

5.4 Attempts
------------

Each attempt is a committed change with its runs, listed below in order. The figures are from the block deck at the corner named, schematic, unless the row names the lane noise deck.

.. list-table::
   :header-rows: 1

   * - Commit
     - Change
     - Key figures
     - Outcome
   * - 9df8f55
     - deck prints the first peak of the boost-low response
     - none of its own
     - kept
   * - e254641
     - input devices into diodes and mirrors, data branch on ``outp``, kit capacitors as before
     - ss_hot steps 61.7, 65.6 and 61.1 mV (0.94, 0.93), gain 0.765, boost 5.8 dB, peak 6.2 GHz at ss_hot and 12.9 GHz at ff_cold
     - kept for linearity, peak spread unchanged
   * - 4ed402a
     - gate capacitors for degeneration, boost and output, 200 and 420 fins
     - peak 7.10, 7.89 and 8.71 GHz at ss_hot, tt and ff_cold, boost 7.2 dB at ss_hot, ratios unchanged
     - kept
   * - 369aafe
     - 1.2 kohm source resistors in the mirrors, 64-fin mirrors
     - ss_hot output noise 1.96 against 2.34 mV, ratios 0.88 and 0.92, peak 6.2 GHz
     - rejected, taken out in f743ac8
   * - 8eee1f4
     - 100 fF from ``outn`` to vss
     - ss_hot boost 7.0 dB, peak 7.0 GHz, reference branch 0.59 mV of 2.28 mV at the slicer input (lane noise deck)
     - kept as a step, reference noise too high
   * - 1b9966c
     - 500 fF on ``outn`` and 300 fF on ``trim``, each split between the rails
     - figures of section 5.3
     - candidate

The sizes inside each attempt were chosen on an uncommitted screening deck, which drives the pad from an ideal source and runs several variants as separate circuits in one ngspice run. On the first design it gave the same steps within 1.5 mV and the same peaks within 0.1 GHz as the block deck.

5.5 Failures
------------

5.5.1 Triode at the outer levels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drain on the output, the nmos sees its source rise and its drain fall at the highest level, so its drain-source voltage of about 0.18 V at rest collapses (section 4.9). No sizing of the first branch fixed this, because the degeneration voltage, the gate-source voltage and the output swing share the 0.33 V between the input level and the source rail. The diodes move the drain to about 0.47 V, and the remaining compression at ss_hot is the two devices' share of the current near the outer levels.

5.5.2 Peak with the kit's capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirror branch with the kit's capacitors peaked at 6.2 GHz at ss_hot and 12.9 GHz at ff_cold (commit e254641), the same spread as the first design, because every pole and the zero follow rspread times cspread. Gate capacitors cancel most of that product (section 5.2).

5.5.3 Noise of the mirrors
~~~~~~~~~~~~~~~~~~~~~~~~~~

The four mirror devices of the data branch carry undegenerated current noise into the output, and they give most of its 1.59 mV at the slicer input at ss_hot, against 0.82 mV for the first data branch. Source resistors in the mirrors (commit 369aafe) cut the output noise from 2.34 to 1.96 mV at ss_hot, but their 60 mV drop took back the diodes' headroom, and the lowest step fell to 0.88 of the middle step.

5.5.4 Reference filter and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 100 fF the reference branch still gave 0.59 mV at ss_hot (commit 8eee1f4), because the mirrors raise its density to about 14 nV/rtHz and the loop added a peak near 300 MHz. An estimated 900 fF would be needed for 0.2 mV. A larger capacitor slows the output and the loop at power-up, and with 500 fF all to vss ``outp`` was still 42 mV from v50 2 ns after the supply ramp. Splitting both capacitors between the rails removed that (section 5.2), and 500 fF was kept as the compromise.

5.6 What remains
----------------

The candidate meets the first four targets at the block level and comes within 0.13 mV of the reference-noise aim. The open items are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - lane, short, kick and mismatch benches
     - see section 5.7
   * - eye width
     - The worst eye is 0.56 to 0.58 UI wide against 0.65 to 0.70 UI for the first design, and the ff_cold eye fell from 44.1 to 37.1 mV. The boost rises to 8.9 dB at ff_cold against the 7 dB trace.
   * - front-end noise
     - 2.22 mV at ss_hot against 1.91 mV, from the mirrors of the data branch
   * - reference noise
     - 0.27 to 0.33 mV at the slicer input against about 0.2 mV
   * - supply coupling
     - The 250 fF from ``outn`` to vdd couples supply steps into the differential output. The decks use ideal supplies and do not show it.
   * - common mode
     - ``outp`` is 2.74 mV below v50 at ss_hot, because the pad's rest level below v50 now adds to the loop's own 0.70 mV
   * - highest step at ff_cold
     - 0.894 of the middle step, outside the ss_hot target
   * - DAC range slack
     - 42.5 mV at ss_hot against 57.5 mV, because the linear outer levels raise T
   * - crossed corners
     - ss_cold and ff_cold_rc_high not run

A calibrated capacitor code was not used, because the cell has no port for one.

5.7 Trial in the lane benches
-----------------------------

The candidate of commit 1b9966c, with the main line of commit 50ab981 merged
(commit 3a89766), was run through the sign-off's benches one corner at a
time outside CI. The pulse bench at ss_hot met its rows with a model eye of
36.8 mV and 0.535 UI (29.2 mV and 0.637 UI with the lane's CTLE). Two other
benches stopped, so the cell did not go into the lane.

- The blocks bench at tt stopped in the calibration slicer's deck
  ``sel2_code127_up00_dn00``, whose operating point failed with a singular
  matrix at the internal nodes of the reference branch's gate capacitors.
  Gmin and source stepping both failed, and the transient operating point
  failed too. The gate capacitors whose sources and drains hang on a 1 Mohm
  leak or an open switch give the solver a node with almost no conductance
  to the rest of the circuit. A stronger leak or a source and drain tied
  to the rail they face is the likely fix.
- The lane bench at ss_hot stopped in its trip table, where slicer 3 never
  changed its decision over 200 mV of pad voltage at the middle code. The
  cause is not found yet. The swapped roles of the outputs (the data branch
  now on ``outp``) and the reference output's 500 fF are the first suspects.

The lane at ff_cold and the short bench at ss_hot were stopped before they
finished, because the first two results already kept the cell out of the
lane.
