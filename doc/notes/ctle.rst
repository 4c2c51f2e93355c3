==========================
rx_ctle: receive equaliser
==========================

1. Design
=========

The equaliser has two identical branches. The data branch takes the pad (``in``) and drives ``outn``. The reference branch takes the 50% ladder tap (``ref``) and drives ``outp``, so ``outp - outn`` follows ``in - ref`` with the low-frequency gain A. The reference input is a gate only and draws no current from the ladder.

Each branch is a source-degenerated inverter. An nmos (100 fins) and a pmos (112 fins), both slvt, take the same gate, and each has its own 800 ohm degeneration resistor with 25 fF in parallel. The load is a 700/700 ohm divider from the output to the rails. Because the nmos and pmos currents cancel at the divider's mid point, the output sits on vdd/2 without a common-mode loop, and its residual error comes only from the nmos and pmos strengths drifting apart over corners. The divider and the degeneration resistors are built from the same resistor type, so rspread moves the gain very little.

The ``boost`` bit adds 30 fF to each degeneration node through a 32-fin nmos switch. The pmos-side capacitor returns to vss rather than vdd, so one polarity of the bit drives all four switches. Boost changes only capacitance, so it does not move the DC operating point or the common mode.

The block has 8 transistors.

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
     - reference branch output, about v50
   * - outn
     - output
     - data branch output, falls as ``in`` rises
   * - vdd, vss
     - supply
     - 0.7 V nominal

The subcircuit parameters ``dvt_in`` and ``dvt_ref`` set ``delvtrand`` on the nmos input device of the data and reference branch. ``dvt_in_p`` and ``dvt_ref_p`` do the same for the pmos input devices. A +10 mV ``dvt_in`` moves ``outp - outn`` by +3.2 mV at tt and a +10 mV ``dvt_in_p`` moves it by -3.0 mV (operating point, no input). Each input device therefore carries about half of its branch's transconductance. With 15 mV sigma on all four devices, the input-referred offset is about 16 mV sigma.

3. Results
==========

The table below gives the figures printed by ``benches/blocks/rx_ctle.sp``. The pad is driven by a 50 ohm source against a 100/100 ohm split termination, ``ref`` comes from an rx_ladder instance, and each output carries 10 fF (six rx_calmux gates and six slicer data pairs) plus 3 fF of route. Gain is ``(outp - outn)/in`` at 1 MHz. Peaking is the gain at 8 GHz over the gain at 1 MHz. The common-mode error is the output voltage minus v50 with the pad at rest. The noise is integrated from 1 MHz to 30 GHz and includes the source, termination and ladder resistors. The input-referred figure is the output noise divided by the DC gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - DC gain A
     - 0.612
     - 0.560
     - 0.640
   * - peaking, boost = 1 (dB)
     - 5.6
     - 6.1
     - 4.0
   * - peaking, boost = 0 (dB)
     - 2.2
     - 3.2
     - 1.1
   * - output common-mode error, both outputs, both boost values (mV)
     - -2.6
     - +3.6
     - -7.6
   * - supply current (mA)
     - 1.33
     - 1.08
     - 1.71
   * - power (mW)
     - 0.93
     - 0.72
     - 1.26
   * - output noise, differential (mV rms)
     - 0.70
     - 0.80
     - 0.59
   * - input-referred noise (mV rms)
     - 1.14
     - 1.42
     - 0.92
   * - DC step between the two low levels (mV)
     - 51.3
     - 40.2
     - 60.6
   * - DC step between the two middle levels (mV)
     - 70.5
     - 60.9
     - 77.7
   * - DC step between the two high levels (mV)
     - 49.7
     - 45.2
     - 51.9

The eye below is measured on the output of ``benches/blocks/ctle_eye.sp`` with boost high. The transmitter stand-in steps through 0, 1/3, 2/3 and 1 of vdd behind 50 ohm with 12 ps edges, sending 200 Gray-coded PRBS7 symbols at 62.5 ps. The trace is a 40-section ladder standing in for chan_long (7.0 dB at 8 GHz with its pads), terminated 100/100 ohm at the far pad. The noise-free eye of ``outp - outn`` is taken over symbols 24 to 184. Height is the best vertical opening of each eye, and width is the span of sampling phases over which that eye stays open. The worst of the three eyes is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - worst eye height (mV)
     - 41.0
     - 33.5
     - 34.6
   * - worst eye width (UI)
     - 0.70
     - 0.70
     - 0.65
   * - pad eye before the equaliser
     - closed
     - closed
     - closed

These eyes come from the stand-in trace, not from chan_long, and must be taken again once the generated trace is in spice/.

4. Design notes
===============

4.1 Single nmos branch could not reach mid-supply
-------------------------------------------------

A resistively degenerated nmos with a resistor load to vdd needs about 0.35 V across the load to put its output on vdd/2, while a gain of 0.55 needs a load only about 0.55 times the degeneration. The degeneration voltage would then have to be near 0.6 V. The branch became a degenerated nmos and pmos pair loaded by a divider to both rails, which carries no DC current at balance.

4.2 Boost switch too resistive
------------------------------

A 4-fin lvt switch in series with the boost capacitor had several kilohms of on resistance, so the boost capacitor barely reached the source at 8 GHz and boost high could give less peaking than boost low. The switch is now a 32-fin slvt device of 210 ohm at ss_hot, which keeps its pole with the 36 fF boost capacitor above 20 GHz.

4.3 Over-boost closed the eye
-----------------------------

With 7 to 9 dB of peaking and its zero near 1 GHz, the equaliser lifted the band between 1 and 4 GHz, where the trace loses little, and left a long tail of residual ISI. The eye closed further as the boost rose. The zero was moved up by cutting the boost capacitance, and boost high now gives 5.6 dB at tt and 6.1 dB at ss_hot, below the 7 dB first planned, with an eye width of 0.70 UI at ss_hot.

4.4 Outer levels compressed
---------------------------

At a PAM4 outer level one device of the data branch nearly cuts off while the other is held near its degeneration limit, so the total transconductance falls. The outer DC steps are 25% to 35% smaller than the middle step, and the lowest eye is the worst eye at every corner. Less degeneration widens the linear range but lowers the peaking, and the chosen values favour the eye on the stand-in trace. This limit is open. The worst eye at ss_hot is 33.5 mV, below the 60 mV target for the slicer input. With A near 0.56 at ss_hot the ideal middle step is only 62 mV, so the 60 mV target cannot be met at that gain even with a linear stage. Note that the compression also pulls the outer thresholds toward the middle, which eases the DAC range.

4.5 First trace stand-in too steep
----------------------------------

The first stand-in trace took its loss from a dielectric branch that rose with the square of frequency, reaching 22 dB at 16 GHz. No equaliser setting opened its eye. The stand-in now combines skin-like R-L branches with a small dielectric branch and loses 4.3, 7.0 and 11.8 dB at 4, 8 and 16 GHz.
