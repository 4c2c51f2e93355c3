rx_term and rx_zqcal: trimmed split termination
================================================

1. Design
---------

The data pad and the clock pad are each terminated to mid-supply by an rx_term, a pull-up leg to vdd and a pull-down leg to vss of 100 ohm each. Each leg is a base segment that is always on plus five binary-weighted segments, and each segment is a resistor in series with a switch at the rail. A pmos switches the pull-up and an nmos the pull-down. The base switch has its gate tied on, so a replica built of the same segments matches the leg at every code. A code bit high turns its segment on, so a higher code gives a lower resistance.

The segments are listed below in units of the least significant segment. Resistors are scaled by rspread. The unit switch is sized to about 10% of its segment at tt (460 ohm pmos, 450 ohm nmos), which keeps the legs linear over the PAM4 levels.

.. list-table::
   :header-rows: 1

   * - Segment
     - Units
     - Resistor (ohm)
     - pmos fins
     - nmos fins
   * - base
     - 32
     - 131.25
     - 512
     - 384
   * - bit 4
     - 16
     - 262.5
     - 256
     - 192
   * - bit 3
     - 8
     - 525
     - 128
     - 96
   * - bit 2
     - 4
     - 1050
     - 64
     - 48
   * - bit 1
     - 2
     - 2100
     - 32
     - 24
   * - bit 0
     - 1
     - 4200
     - 16
     - 12

The trim is linear in conductance, so a leg is about R_unit/(32 + code), with R_unit near 4670 ohm at tt. At tt the legs run from 146 ohm at code 0 to 74 ohm at code 31, which corrects a leg that is up to 31% low or 35% high. The range is centred on the spread rather than on 100 ohm, so that 100 ohm falls about five codes inside either end at ss_hot and ff_cold. The up-code inverters of rx_term are minimum size, because the codes are static.

rx_zqcal holds three copies of a leg: a pull-up against the 100 ohm bench reference on rref, a second pull-up, and a pull-down that meets the second pull-up on vcal_dn. Every segment switch is gated by its code bit AND cal_en (a NAND for the pmos gates, a NAND and an inverter for the nmos gates), and the base switches take cal_en directly. With cal_en low every replica segment is open. vcal_up is taken from rref through a 10 ohm sense wire that carries only the comparator gate current, so no switch or drop sits between the reference and the replica.

2. Ports
--------

The ports of rx_term are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - pad
     - inout
     - terminated pad
   * - up4..up0
     - in
     - pull-up code, static CMOS levels, bit high = segment on
   * - dn4..dn0
     - in
     - pull-down code, static CMOS levels, bit high = segment on
   * - vdd, vss
     - supply
     - leg supplies

The ports of rx_zqcal are listed below. The bench or lane places ``Rref rref 0 100`` outside the block, and this resistor is not scaled by rspread.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rref
     - inout
     - replica pull-up output, to the 100 ohm reference
   * - up4..up0, dn4..dn0
     - in
     - codes under search, as for rx_term
   * - cal_en
     - in
     - high enables every replica segment, low opens them all
   * - vcal_up
     - out
     - sense of rref, above v50 when the pull-up is under 100 ohm
   * - vcal_dn
     - out
     - second pull-up against the pull-down, below v50 when the pull-down is under the pull-up
   * - vdd, vss
     - supply
     - replica and gate supplies

3. Calibration
--------------

The comparator compares vcal_up with v50 (vdd/2) while the pull-up code steps up from code 0, one code at a time, and the first code at which the comparison toggles is held. The pull-down code then steps up from code 0 with vcal_dn against v50 and the second pull-up at the held code. Both searches stop on the far side of the crossing, so each leg ends at most one step (2 to 3 ohm) under its target and the termination sits up to about 1.5 ohm under 50 ohm.

The search is the sequencer model's step search (``training.step_search``), which takes its direction from the first comparison. A reference beyond the trim range therefore ends at a code limit with the time-out flag set. A reference that even code 31 cannot reach ends at code 31, and one that code 0 already passes ends at code 0.

4. Results
----------

The figures below come from ``python3 -m mocpamrx.termination``. It runs ``benches/blocks/term.sp`` for the tables, searches them, and runs a check deck (written by ``mocpamrx/termination.py``) with rx_term and rx_zqcal held at the found codes. term_ohm is dV/dI at the pad around vdd/2 from that check deck. The 25% and 75% figures are the same slope at the lowest and highest matched PAM4 level. The 8 GHz figure is the magnitude of the pad impedance without the pad and ESD capacitance. Power is the current drawn from vdd by rx_term averaged over the four matched levels, times vdd.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - up code / dn code
     - 15 / 15
     - 26 / 26
     - 5 / 6
   * - time-out flags
     - none
     - none
     - none
   * - term_ohm (ohm)
     - 49.60
     - 49.46
     - 49.24
   * - slope at 25% / 75% of vdd (ohm)
     - 49.63 / 49.63
     - 49.52 / 49.48
     - 49.25 / 49.28
   * - impedance at 8 GHz (ohm)
     - 49.50
     - 49.38
     - 49.08
   * - pull-up / pull-down leg at the codes (ohm)
     - 99.30 / 99.11
     - 99.70 / 98.15
     - 99.54 / 97.46
   * - termination at code 31 and code 0 (ohm)
     - 37.0 to 72.9
     - 45.5 to 89.6
     - 29.3 to 57.7
   * - rx_term supply power (mW)
     - 2.47
     - 2.23
     - 2.72
   * - rx_zqcal leakage, cal_en low (nA)
     - 120
     - 4794
     - 2.5

The table deck obtains vcal_dn for every pair of codes from the two replica leg currents swept against a forced vcal_dn (the node voltage where the pull-up copy current equals the pull-down current). At the found codes the check deck solves vcal_dn directly, and the two agree within 1 uV at every corner. A table run takes about 12 s of CPU a corner and the check run about 1 s. The table reader rejects a leg or vcal_up table that is not monotonic in the code and leg curves that do not cross inside the sweep, so a run that settled on a false solution raises an error instead of giving codes.

rx_term has 22 transistors (12 switches and 5 inverters) and rx_zqcal has 70 (18 switches and 52 in the gates). The lane holds two rx_term and one rx_zqcal, 114 transistors in all. The rx_term supply power at tt counts against the 4.3 mW budget for the TX SST and the RX termination.

5. Design notes
---------------

Code stepping between operating points
   The first table deck set the code with ``alter`` and ran ``op`` for every entry, more than 1,000 operating points a corner because vcal_dn was solved for every pair of codes. Each one started from zero bias, where the BSIM-CMG matrix is singular, and fell back to gmin stepping, so a corner took about 4 minutes. vcal_dn is now found from the two replica leg curves swept against a forced vcal_dn, so one sweep a code is enough.

Code changes inside a dc sweep
   Stepping all 1,024 code pairs inside one nested dc sweep fell back to gmin stepping at most code changes and still took about 2 minutes a corner. Raising the iteration limit only made each failure slower. A nested sweep over the 32 codes took 10 s, but at ff_cold one code change settled on a false solution with leg currents near 1e7 A, which the table checks rejected. Each code now gets its own sweep from a fresh operating point, about 12 s a corner.

Loose first point of a sweep
   The first point of a sweep from a fresh start settled loosely on some codes, which moved the leg slope at 25% of vdd by up to 1%. Every sweep now starts two points early and drops them.

One instance per code
   Hard-wiring 32 copies of each block removed the code changes but gave a 2,900-transistor deck that took over 2 minutes a corner, so it was dropped.

Loop variables in the control block
   Vectors made with ``let`` belong to the current plot and disappear when an analysis makes a new one, which ended the first loops with "no such variable". The loop counters are now shell variables (``set``).
