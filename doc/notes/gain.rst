==========================
rx_gain: shared gain stage
==========================

1. Design
=========

rx_gain is the optional stage between rx_ctle and the six rx_calmux mission gates. It takes the CTLE's two outputs, gives a differential gain near 2 and drives both of its outputs about v50. It is a block on its own and is not part of the lane.

The supply leaves little room at a mid-supply input. A device whose source follows a single-ended swing of 150 mV loses that much of its drain-source voltage, so a differential pair with a tail, or a degenerated inverter as in rx_ctle, runs into triode at the outer levels. Each input therefore drives an lvt inverter whose sources sit on the rails (40 nmos and 64 pmos fins). Three loads share each output.

- A diode-connected inverter of the same flavour and ratio (14 and 22 fins) sets most of the differential load. The gain is then a ratio of like devices and stays between 2.04 and 2.22 over the corners.
- A clamp inverter (48 and 76 fins) takes its gate from cm, the midpoint of the two outputs. It loads only the common mode, at about 2.7 times the differential load, and so moves part of the single-ended swing onto the other output.
- A 20 kohm resistor and a 15 fF capacitor join each output to cm. The capacitors carry cm with the outputs at the data rate and set the output bandwidth, and so the noise.

The common-mode loop is a five-transistor amplifier of about 30 uA. It compares the output common mode, taken through two 20 kohm resistors, with ``ref`` and drives a 4-fin pmos that feeds current into cm. A 35 kohm resistor returns that current to vss. More current lifts the clamp gates and pulls both outputs down, so the inverters are sized with a trip point above v50 and the loop only ever pulls down. The 150 fF on the amplifier output is the loop's dominant pole.

The loop's band ends near 300 MHz at ss_hot and 800 MHz at ff_cold. Below it the loop holds the common mode and the swing is split almost evenly. Above it the clamp alone acts, and the larger output carries about two thirds of the swing (section 4.6).

The block has 17 transistors.

2. Ports
========

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp
     - input
     - CTLE ``outp``, which carries no data, about v50
   * - inn
     - input
     - CTLE ``outn``, which carries the data
   * - ref
     - input
     - v50 from rx_ladder, gate load only
   * - outp
     - output
     - follows ``inp - inn``, about v50
   * - outn
     - output
     - the complement of ``outp``, about v50
   * - vdd, vss
     - supply
     - 0.7 V nominal

``ref`` is added to the architecture's list because the loop needs v50 itself as its target. The inputs carry half the data in their common mode and the CTLE's own common-mode error, so they cannot serve. The subcircuit parameters ``dvt_inp``, ``dvt_inp_p``, ``dvt_inn`` and ``dvt_inn_p`` set ``delvtrand`` on the nmos and pmos of each input inverter.

3. Results
==========

The table below gives the figures printed by ``benches/blocks/rx_gain.sp`` through ``mocpamrx.gain.measure``, one run a corner, at commit 77b3544, schematic. Later commits change no device. The inputs come from two bench sources at vdd/2 (equal to v50) behind 330 ohm, which stand for the CTLE's output resistance and make no noise. ``inp`` is held and ``inn`` carries the signal, as the CTLE drives them. ``ref`` comes from an rx_ladder instance, and each output feeds six rx_calmux instances on mission, each into an rx_slicer held in precharge.

The gain is ``(outp - outn)/(inp - inn)`` at 1 MHz. A linearity ratio is the secant gain between plus and minus the given input over the small-signal gain. The DC ratios come from a DC sweep, in which the loop holds the common mode. The burst ratios come from a transient of 90 ps symbols at the same inputs in pairs of opposite sign, during which the loop holds its trim, as at the data rate. The split is the smaller output's swing over the larger one's between plus and minus 100 mV. The offset is one sigma of 15 mV on each of the four input devices in turn, summed in power and referred to the input. The noise is integrated from 1 MHz to 30 GHz and divided by the gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot
     - ff_cold
   * - gain
     - near 2
     - 2.19
     - 2.04
     - 2.22
   * - -3 dB bandwidth (GHz)
     - well above 8
     - 20.1
     - 13.2
     - 32.6
   * - peaking (dB)
     - none
     - 0
     - 0
     - 0
   * - DC ratio at 50, 100 and 150 mV
     - linear
     - 0.981, 0.918, 0.817
     - 0.976, 0.904, 0.802
     - 0.986, 0.932, 0.831
   * - burst ratio at 100 and 150 mV
     - linear
     - 0.906, 0.782
     - 0.889, 0.770
     - 0.922, 0.794
   * - split at 100 mV, DC
     - 1
     - 0.96
     - 0.93
     - 0.97
   * - split at 100 mV, burst
     - 1
     - 0.50
     - 0.49
     - 0.48
   * - output common mode less v50 (mV)
     - within 3
     - -0.72
     - +0.24
     - -1.17
   * - power (mW)
     - 1.14 at tt
     - 0.94
     - 0.74
     - 1.37
   * - input offset, one sigma (mV)
     - none set
     - 15.6
     - 15.5
     - 15.7
   * - output noise, differential (mV rms)
     - none set
     - 0.89
     - 1.05
     - 0.73
   * - input-referred noise (mV rms)
     - with the CTLE, below
     - 0.40
     - 0.52
     - 0.33

The power target is what the 1.5 mW budget leaves beside the CTLE's 0.36 mW at tt, and the stage and CTLE together draw 1.30 mW there. The noise target is 0.9 mV rms for the CTLE's data branch and the stage together, referred to the CTLE output. The CTLE's output noise in ``doc/notes/ctle.rst`` (section 3.1) is 1.06, 1.20 and 0.89 mV with both branches, so its data branch gives about 0.75, 0.85 and 0.63 mV, taken as the total over the square root of 2. The sums in power are listed below. They are upper estimates, since the stage's band also cuts the CTLE's noise above 13 to 33 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - CTLE data branch and stage (mV rms)
     - 0.85
     - 0.99
     - 0.71

A scratch deck of the block with its slicer load at commit 3be34fd, schematic, drove a differential current into the outputs and gave 474 ohm a side at 1 MHz and 398 ohm at 8 GHz at ss_hot, and 224 and 214 ohm at ff_cold. The loop changes of commit f61d2ea leave this differential path alone. The same deck, with a copy of the block carrying the loop of commit f61d2ea, ramped the supply in 200 ps, and the output common mode came within 1 mV of v50 5 ns after the ramp at ss_hot and 3 ns after it at ff_cold. Its gain from the input common mode to the output common mode peaks at 0.86 near 280 MHz at ss_hot and 1.04 near 790 MHz at ff_cold and is about 0.8 above the loop's band.

4. Design failures
==================

4.1 Stages whose input device sees the output swing
---------------------------------------------------

Before the first commit, two scratch decks at ss_hot, schematic, with an ideal v50 and 10 fF in place of the slicer load, compared undegenerated inverters with resistor loads, the same with a cross-coupled inverter clamp, a complementary pair with resistor tails and inverters into shunt-feedback inverters. All compressed to between 0.67 and 0.83 at 150 mV in the DC sweep. An inverter that drives its own output sees its drain move against its gate, and at a 0.665 V supply the device that carries the signal reaches triode near the outer levels. A pair with a tail also moves its sources with half of the single-ended swing. The kept design uses inverters with their sources on the rails and puts the gain in a diode load of like devices, which gives 0.80 at ss_hot (section 4.7).

4.2 Linearity sweep about 0 V
-----------------------------

The first runs of the deck (commit 3b97870) took the sweep limits from v(v50) in the AC plot, where it is its small-signal value of zero, so the sweep ran about 0 V and every linearity measure failed. Commit 6530afe takes the limits from the first operating point.

4.3 Gain low at the first sizes
-------------------------------

The first design (commit 3b97870) had diode loads of 16 and 26 fins and 10 fF midpoint capacitors. The block deck, schematic, gave gains of 1.86 and 1.73 at tt and ss_hot, with the -3 dB point at 29.9 and 20.2 GHz and 0.45 and 0.59 mV of input-referred noise. Commit 97e9c3c cut the diode loads to 14 and 22 fins and raised the capacitors to 15 fF. The gain rose to 2.08 and 1.92, the band fell to 21.2 and 13.9 GHz, and the noise fell to 0.41 and 0.53 mV.

4.4 Common mode outside 3 mV at ff_cold
---------------------------------------

At commit 97e9c3c the loop fed its trim pmos straight into cm, which 5 kohm midpoint resistors tied to the outputs. The block deck, schematic, gave an output common mode 4.7 mV below v50 at ff_cold. The trim pmos ran at about 3 uA, where its transconductance is small, and the loop gain was near 2. Widening the clamp pmos to 88 fins (commit ee7adb1) raised the open-loop common mode and gave -3.4 mV. Commit 612ea14 then added the 35 kohm return from cm to vss, so that the trim pmos carries about 10 uA at balance, and raised the midpoint resistors to 20 kohm and the loop capacitor to 300 fF. The error became -0.04 mV at ff_cold and +2.3 mV at ss_hot, where the wide clamp pmos made the loop lift cm 37 mV above the outputs. Commit 3be34fd put the clamp pmos back to 76 fins, and the errors became +0.34, +1.86 and -0.24 mV at tt, ss_hot and ff_cold.

4.5 Slow start of the loop
--------------------------

At commit 3be34fd the loop's 300 fF capacitor to vdd held the trim pmos off after a supply ramp, and the amplifier slewed it on with about 8 uA. In the scratch loop deck, schematic, the output common mode was still 114 mV above v50 5 ns after the ramp at ss_hot and 5.9 mV above it after 10 ns. Commit f61d2ea cut the amplifier's tail resistor from 6 to 4 kohm and the capacitor to 150 fF. The common mode is now within 1 mV of v50 after 5 ns at ss_hot and 3 ns at ff_cold, and the common-mode response peaks at 1.04 rather than 0.90 at ff_cold.

4.6 Swing split only below the loop's band
------------------------------------------

The DC sweep at commit 3be34fd gave a split of 0.94 at ss_hot, but the scratch loop deck showed a common-mode gain of about 0.8 from the inputs above the loop's band. The clamp's common-mode load is only about 2.7 times the differential load, so half of the single-ended input's common mode reaches the outputs, and the burst of commit 77b3544 gives a split of 0.48 to 0.50. The larger output then swings about 160 mV for 150 mV in. A split of 0.8 at the data rate needs a common-mode load about nine times the differential load, which by the present sizes takes about 2.5 times the stage's power. This has not been fixed.

4.7 Compression at 150 mV
-------------------------

At 150 mV the stage's secant gain is 0.80 of its small-signal gain at ss_hot in the DC sweep and 0.77 in the burst, against 0.90 and 0.89 at 100 mV. A scratch deck at commit 3be34fd, schematic, swept six versions of the block with 8 fF loads at ss_hot, as listed below. None raised the ratio at 150 mV by more than 0.01 without lowering the gain, and all were rejected.

.. list-table::
   :header-rows: 1

   * - Version
     - gain
     - DC ratio at 100 and 150 mV
     - split at 100 mV, DC
   * - kept design
     - 2.04
     - 0.904, 0.802
     - 0.94
   * - slvt input inverters of 30 and 40 fins
     - 1.68
     - 0.915, 0.823
     - 0.93
   * - slvt clamp of 36 and 46 fins
     - 1.96
     - 0.900, 0.799
     - 0.92
   * - clamp halved to 24 and 38 fins
     - 2.16
     - 0.893, 0.780
     - 0.88
   * - input 48 and 77 fins, diode 18 and 29 fins
     - 1.97
     - 0.906, 0.807
     - 0.92
   * - slvt diode loads of 10 and 14 fins
     - 2.26
     - 0.893, 0.783
     - 0.94

4.8 Noise at ss_hot
-------------------

A copy of the deck with a per-device noise summary at commit ee7adb1, schematic, gave the share of the output noise power at tt as 48% for the clamp, 37% for the input inverters and 13% for the diode loads, with under 3% for the resistors, the loop and the slicer load. The clamp's share is the price of the split. At ss_hot the stage gives 0.52 mV, and the CTLE's data branch and the stage together give about 0.99 mV against 0.9 mV. More output capacitance would lower it only with the band, which is already 13.2 GHz there.

5. Open items
=============

- The compression at 150 mV (section 4.7) and the split at the data rate (section 4.6) miss the architecture's aim of a linear stage whose swing is split over both outputs. A common-mode load of about nine times the differential load would split the swing at the data rate. The compression stays near 0.80 even where the loop splits the swing, so it needs more headroom than a 0.665 V supply leaves about a mid-supply input, or a lower gain.
- The noise of the CTLE's data branch and the stage is about 0.99 mV at ss_hot against 0.9 mV (section 4.8).
- The offset counts only the four input devices. The diode loads and clamp add a differential offset, and the loop amplifier's offset moves the output common mode directly. Neither carries a mismatch parameter yet.
- Before the comparison with the front end that has no stage, three figures remain. The slicer's noise must be measured with the stage ahead of it, at its own operating point and at G near 6. The kick of six clocked slicers must be measured on the stage's outputs, whose differential resistance of 474 ohm a side at ss_hot is above the 330 ohm that the benches use for the CTLE. The DAC range must be checked at G near 6 with the stage's offset of about 15.5 mV at its input, doubled at its output.
- The stage's common mode settles 5 ns after the supply at ss_hot, against the 4 ns that v50 and the thresholds take to recover at the start of a lane run. The lane's warm-up would need to cover it if the stage went into the lane.
