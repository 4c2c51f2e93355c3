Front-end noise at the slicer input, by part
============================================

1. Method
---------

The front end's noise is taken from a ``.noise`` run of the termination, the CTLE, the ladder and the six input muxes, with every slicer held in precharge, read differentially at the data input of one slicer (inp0 against inn0). The lane deck keeps the CTLE's boost on and the short deck keeps it off. The 50 ohm source and the 150 fF pad sit ahead of rx_term, and the trace is left out, so only the receiver's own noise is counted.

The sweep runs from 10 MHz to 1 THz at 20 points a decade with one point a summary, so ngspice keeps each device's own output density in its noise1 plot beside the total (``onoise_spectrum``). The deck writes the whole plot with ``wrdata``, and Python keeps the one vector of each device, leaving out the vectors of its separate generators. Each device is assigned to a part by the longest prefix of its instance path that matches, as listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Instances
   * - term
     - Rpad (the 50 ohm source) and Xterm
   * - ctle_data
     - Xctle.Xdata
   * - ctle_reference
     - Xctle.Xref and the common-mode loop of Xctle
   * - mux
     - Xmux0 to Xmux5
   * - other
     - every other device (ladder, slicers in precharge)

The slicer reads its input through its integration window, taken as a 12 ps boxcar, so every power density is weighted by sinc^2(f x 12 ps) and integrated over the sweep. The weighted noise bandwidth is 41.7 GHz. The density is interpolated in power against log frequency on a grid of 2,000 points a decade. Below 10 MHz it is held at its first value, and past 1 THz at its last value, which bounds the small share that the window passes there. The total is integrated from ngspice's own total density, and the run fails when the root of the sum of the parts' powers differs from it by more than 1%. A missing or unreadable spectrum, a column that is not finite, a negative density, a sweep that does not reach 1 THz, a noise vector that belongs to no device or a part that holds no device also fails the run.

The figures below are printed by the benches, in mV rms.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - front_noise_mv
     - total at the slicer data input over the window
   * - front_noise_term_mv
     - source resistor and rx_term
   * - front_noise_ctle_data_mv
     - CTLE data branch
   * - front_noise_ctle_reference_mv
     - CTLE reference branch and common-mode loop
   * - front_noise_mux_mv
     - rx_calmux, all six
   * - front_noise_other_mv
     - ladder and slicers in precharge

The lane and short benches carry the total in volts rms into the model, as before. One run costs 2.2 to 2.8 CPU seconds of ngspice and about 0.5 s of Python, which reads a spectrum file of about 10 MB.

2. Results
----------

The figures below were measured outside sign-off on the first lane's blocks with termination codes 16/16, in mV rms. The last column is the flat integral from 10 MHz to 40 GHz that the benches used before, taken from the same spectrum.

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - term
     - ctle_data
     - ctle_reference
     - mux
     - other
     - Total
     - Flat to 40 GHz
   * - lane, tt
     - 0.127
     - 0.734
     - 0.731
     - 1.100
     - 0.052
     - 1.517
     - 1.544
   * - lane, ss_hot
     - 0.134
     - 0.823
     - 0.820
     - 1.507
     - 0.056
     - 1.908
     - 1.936
   * - short, tt
     - 0.098
     - 0.710
     - 0.707
     - 1.100
     - 0.050
     - 1.492
     - 1.516
   * - short, ss_hot
     - 0.107
     - 0.800
     - 0.797
     - 1.506
     - 0.055
     - 1.886
     - 1.913

In the lane deck at ss_hot the mux gates give 1.51 mV against 1.5 mV for the first lane in the noise table of the lane architecture (section 3.1), the CTLE gives 1.16 mV (both branches together) against 1.2 mV, and the termination and source give 0.13 mV against 0.14 mV. The mux gates hold 62% of the power at ss_hot and 53% at tt, and almost all of it is Xmux0's own mission gates (1.50 mV of the 1.51 mV). The reference branch gives within 0.4% of the data branch at both corners, as finding C2 of the design review of the lane plan (section 3) says, and the common-mode loop adds under 0.01 mV. The window gives 1.5 to 1.8% less than the flat 40 GHz cut, because the mux gates stay white well past 40 GHz while the CTLE's density falls above about 5 GHz.

3. Verification
---------------

The tests read a flat density through the window and get S/(2 x 12 ps) within 0.1%, read 4kTR/(1 + (2 pi f RC)^2) with RC = 1 ns and get kT/C within 1%, and run a small ngspice deck of five 5 kohm resistors, one in each part, across 1 pF, which gives kT/C in total and a fifth of the power in each part within 1%. Parts are assigned in both orders of the prefix table and of the file's columns, and a missing, stale or garbled spectrum fails. The tests take under 2 CPU seconds.

4. Design failures
------------------

4.1 Sweep stopped short of its stop frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first deck swept to 200 GHz at 20 points a decade from 10 MHz, and the reader refused its spectrum, which ended at 199.5 GHz. ngspice places a decade sweep's points at whole steps from the start and leaves out a stop frequency that falls between them. The sweep now ends at 1 THz, which is a whole number of steps, and the held tail past it carries under 0.1% of the power, against 1.8% past 200 GHz.

4.2 Grouping cost ten CPU seconds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first reader found each device's vector by comparing every pair of the 4,800 distinct noise vector names, which took 9.9 CPU seconds, four times the ngspice run. Each name is now split at its underscores and the pieces are looked up among the names, which takes 0.1 s.
