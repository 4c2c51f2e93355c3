chan_long and chan_short: package trace ladders
===============================================

1. Design
---------

Both channels model one single-ended 50 ohm stripline in an organic package, a copper line of 8 by 8 um between two planes. The line is set in scikit-rf as a per-unit-length RLGC line whose series impedance and shunt admittance are

.. code-block:: text

   Z'(f) = jw L + sqrt(R_dc^2 + 2j R_s^2 f)
   Y'(f) = jw C eps(f)

The square root gives R_dc at DC and (1 + j) R_s sqrt(f) above the skin corner, so the skin loss comes with its internal inductance. eps(f) is a wideband Debye permittivity between 1 kHz and 1 THz, normalised to a real part of 1 at 8 GHz, which keeps the loss tangent near 0.015 (G near w C tan delta) and keeps the line causal. The external inductance is reduced by the internal inductance at 8 GHz, so that Z0 is 50 ohm there.

The parameters of the line are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Note
   * - Z0
     - 50 ohm
     - at 8 GHz
   * - Delay
     - 6.2 ps/mm
     - at 8 GHz (eps_eff 3.46)
   * - tan delta
     - 0.015
     - wideband Debye, 1 kHz to 1 THz
   * - Copper
     - 8 x 8 um
     - rho 17.2 nohm m
   * - Return factor
     - 1.4
     - planes and roughness, on the skin resistance
   * - R at DC
     - 0.269 ohm/mm
     -
   * - R at 8 GHz
     - 1.04 ohm/mm
     -
   * - L external, C
     - 0.290 nH/mm, 0.124 pF/mm
     -
   * - Pad and ESD
     - 150 fF
     - each end, on-die, written {150f*cspread}

Each length is solved so that the trace alone, between 50 ohm ports with the pads excluded, loses 7 dB (chan_long) or 2 dB (chan_short) at 8 GHz.

2. Ladder
---------

Each subcircuit holds a pad capacitance on in, eight pi sections, a lossless 50 ohm T line (rel=10) and a pad capacitance on out. The series branch of a section is a resistor and an inductor in series with parallel R-L branches, and the shunt branch is a capacitor in parallel with series R-C branches. The two end nodes carry half a shunt branch each. The poles of the R-L branches are fixed at six frequencies from 0.1 to 100 GHz and those of the R-C branches at seven from 10 MHz to 100 GHz, and a branch whose fitted weight is zero is left out. chan_long has no plain shunt capacitor, because its R-C branch at 100 GHz takes that role. The shortest time constant is 1.6 ps, well above the 0.5 ps step of the lane. Only the pads take cspread. The trace is off-die and the same at every corner, so the ladder has no wire loads.

The ladder stands for 16 ps of line that carries all of the trace's loss and dispersion, and the T line carries the rest of the delay. R0 is fixed at R_dc times the length, so DC is exact. Every pass of the fit solves the branch weights by non-negative least squares on the branch targets, puts the best delay behind, and adds the remaining error d = ln(S21_ladder / S21_trace) to both targets as Z0 d in series and d / Z0 in shunt. Every section therefore stays matched to 50 ohm as it gains loss. A shunt conductance of R0 / Z0^2 above 30 MHz balances R0 in the same way. Ten passes are run from 1 MHz to 24 GHz.

``python3 channel/fit_channel.py`` (or ``make channel``) rewrites both .sp files and plots/channel_loss.png. It uses no random numbers, and two runs give identical files.

3. Ports
--------

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - transmitter pad, 150 fF to node 0
   * - out
     - output
     - receiver pad, 150 fF to node 0

4. Results
----------

The traces and the fit are summarised below. The ladder model column is the Python evaluation of the element values written to the netlist, which agrees with the ngspice AC run at tt to within 1e-6 dB and 1e-5 deg at every point. The ngspice column comes from the bench in tests/test_channel.py at tt, with 50 ohm source and load and 150 fF pads on both sides of the ladder and of the scikit-rf reference. Errors are the worst over 0.1 to 24 GHz, and the phase error is that of the ratio of the two S21, so the common delay is taken out.

.. list-table::
   :header-rows: 1

   * - Figure
     - chan_long
     - chan_short
   * - Length
     - 63.428 mm
     - 18.129 mm
   * - Delay at 8 GHz
     - 393.3 ps
     - 112.4 ps
   * - T line td
     - 372.015 ps
     - 94.790 ps
   * - Loss at DC
     - 1.37 dB
     - 0.41 dB
   * - Loss at 8 GHz, trace alone (scikit-rf)
     - 7.00 dB
     - 2.00 dB
   * - Loss at 8 GHz, pads included (scikit-rf)
     - 7.31 dB
     - 2.45 dB
   * - Loss at 24 GHz, trace alone (scikit-rf)
     - 13.66 dB
     - 3.90 dB
   * - Fit error, trace alone (ladder model)
     - -0.027 dB, +0.22 deg
     - -0.013 dB, -0.13 deg
   * - Fit error, pads included (ngspice, tt)
     - +0.066 dB, -0.59 deg
     - +0.084 dB, -0.85 deg
   * - Elements, internal nodes
     - 173, 93
     - 150, 77

The pulse responses to one 1 V pulse of 62.5 ps at the 50 % points with 15 ps linear edges, starting at 100 ps behind 50 ohm, are listed below. The reference is the inverse FFT of the scikit-rf S21 with pads, to 100 GHz on a 10 MHz grid. The ngspice run is the same tt bench with a 0.5 ps maximum step. Cursors are taken at the peak plus whole UI.

.. list-table::
   :header-rows: 1

   * - Figure
     - chan_long IFFT
     - chan_long ngspice
     - chan_short IFFT
     - chan_short ngspice
   * - Peak time
     - 546.50 ps
     - 546.75 ps
     - 271.00 ps
     - 270.75 ps
   * - Cursor -1
     - 3.87 mV
     - 4.08 mV
     - -0.02 mV
     - 0.65 mV
   * - Peak
     - 313.28 mV
     - 313.81 mV
     - 442.04 mV
     - 442.41 mV
   * - Cursor +1
     - 55.80 mV
     - 55.43 mV
     - 18.90 mV
     - 18.64 mV
   * - Cursor +2
     - 20.47 mV
     - 19.80 mV
     - 6.04 mV
     - 5.58 mV
   * - Cursor +3
     - 10.64 mV
     - 10.50 mV
     - -0.09 mV
     - -0.97 mV

A 40 ns transient of chan_long alone, driven by a pulse train at 0.5 ps steps, took 2.2 s of wall time at tt and 2.1 s at ss_hot on this machine.

5. Verification
---------------

tests/test_channel.py runs in about 2 s. It checks the netlists against a fresh fit, simulates both subcircuits in one ngspice deck at tt through the project runner, and compares them with scikit-rf. The limits that it holds are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - Trace alone at 8 GHz (scikit-rf, at the length in the netlist)
     - within 0.01 dB of 7 and 2 dB
   * - Ladder model against the trace alone, 1 MHz to 24 GHz
     - 0.10 dB and 0.5 deg, DC within 1e-4
   * - ngspice AC against scikit-rf, pads included, 0.1 to 24 GHz
     - 0.15 dB and 1.5 deg
   * - ngspice pulse against the IFFT, peak time
     - 1 ps
   * - ngspice pulse against the IFFT, peak and cursors -1 to +3
     - 0.5 % of the peak
   * - Netlist values against a fresh fit
     - 1e-4 relative

The measurement functions have known-answer tests. The S21 comparison returns signed worst errors (0.5 dB and 2 deg planted, the opposite sign in the other order, 6.02 dB for a factor of 2), the IFFT returns a quarter volt and the right area for a gain of 0.5 and a delay of 200 ps, and the cursor function returns the exact values of an asymmetric alpha pulse. Each function raises on NaN, wrong-length, empty or out-of-window input.

6. Design failures
------------------

Loss concentrated in a short ladder
   The first fit put the skin loss in the series branches and the dielectric loss in the shunt branches, as on the line. With all of the loss in 16 ps of ladder, chan_long came out 0.44 dB light at 8 GHz (ladder model). Correction passes that feed the remaining S21 error back into the branch targets were added.

Ladder far from 50 ohm
   With its starting targets still split as on the line, the corrected ladder matched the trace alone within 0.06 dB, but its reflection against the 150 fF pads across the T line gave 0.68 dB and 2.8 deg of error at tt in ngspice (chan_long). The correction is now shared as Z0 d in series and d / Z0 in shunt, and R0 is balanced by a shunt conductance above 30 MHz, so every section stays near 50 ohm. With this and the two fixes below, the error with pads is 0.07 dB and 0.6 deg at tt in ngspice.

DC loss moved into the shunt branches
   The shared correction at low frequency asked for shunt conductance that the R-C branches cannot give at DC, so chan_long came out 0.53 dB light at 1 MHz (ladder model). R0 is now fixed at R_dc times the length and left out of the fit.

Line above 50 ohm
   The external inductance was first set to Z0 times the delay, and the internal inductance of the skin then raised the line to 51.6 ohm at 8 GHz. Its own reflection against the pads, which the matched ladder does not have, left 0.16 dB of error with pads on chan_short (ladder model). The external inductance is now reduced by the internal inductance at 8 GHz, which brought the error to 0.08 dB.
