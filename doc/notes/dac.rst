=================================================
Threshold DAC and slicer input mux (design notes)
=================================================

1. Design
=========

The threshold DAC is one resistor ladder (rx_ladder) shared by six selectors
(rx_thsel), one per slicer. The ladder runs from vdd to vss with an end
resistor of 1400 ohm at each side and 16 coarse segments of 75 ohm between
them, so taps0 sits at 35% and taps16 at 65% of the supply. The mid tap
taps8 is strapped to the v50 port, which carries a 1 pF decoupling capacitor
because it feeds the CTLE reference, the six muxes and the six slicer
threshold inputs. All resistors scale with rspread, so the tap ratios hold at
every corner.

Each selector uses code = 16 * coarse + fine. Two 16:1 pass trees driven by
code[7:4] pick taps[coarse] and taps[coarse+1]. Every switch is a single slvt
nmos device, since the taps lie at 35 to 65% of supply and the trees carry
only the fine string's DC current. A fine string
of 16 equal 6 kohm resistors is placed across the two tree outputs, and a
third tree on code[3:0] picks one of its lower 16 nodes onto vth. The trees
are driven by the code bits and their inverses, so no decoder is needed and
every step is positive by construction. The coarse tree gates are 16 fins
wide, which keeps the four series gates of a coarse path small against one
fine resistor and holds the step at a segment boundary to 2.33 LSB at
ss_hot. vth has no DC load and holds on a 200 fF capacitor against slicer
kickback.

rx_calmux places one 6-fin slvt transmission gate between each CTLE output and
its slicer input for mission mode. Calibration levels reach inp through a
two-level tree on sel0 and sel1, and inn reaches v50 through a gate that is
always on followed by the same enable gate, so both inputs see equal series
resistance from v50 when the offset is searched. A NOR and three inverters
decode sel.

2. Ports
========

The ports of rx_ladder are listed below. Bus bits are written as separate
nodes, most significant first.

============  =========  =================================================
Port          Direction  Function
============  =========  =================================================
vdd, vss      supply     ladder ends
taps16..0     output     coarse taps, taps0 = 35%, taps16 = 65% of vdd
v50           output     50% tap (same node as taps8), 1 pF decoupling
============  =========  =================================================

The ports of rx_thsel are listed below.

============  =========  =================================================
Port          Direction  Function
============  =========  =================================================
taps16..0     input      ladder taps, in the order of rx_ladder
code7..code0  input      DC levels 0 or vdd, code = 16 * coarse + fine
vth           output     threshold, drives slicer gates only
vdd, vss      supply     code inverters and switch bulks
============  =========  =================================================

The ports and settings of rx_calmux are listed below.

==========================  =========  ===================================
Port                        Direction  Function
==========================  =========  ===================================
ctlep, ctlen                input      CTLE outputs
v50                         input      50% tap
vcal_up, vcal_dn            input      termination calibration nodes
sel1, sel0                  input      DC levels 0 or vdd
inp, inn                    output     slicer data inputs
vdd, vss                    supply
==========================  =========  ===================================

The four settings of sel1 and sel0 connect the slicer inputs as follows.

=====  =====  ========  ======
sel1   sel0   inp       inn
=====  =====  ========  ======
0      0      ctlep     ctlen
0      1      v50       v50
1      0      vcal_up   v50
1      1      vcal_dn   v50
=====  =====  ========  ======

3. Results
==========

The DAC figures below come from the testbench benches/blocks/dac.sp
through mocpamrx.dac, with six selectors on one ladder (five held at codes
16, 72, 136, 184 and 240) and the table taken on the first. The settling
times are the last time vth lies outside half an LSB of its table value,
after a step from code 8 to 248 (full) and from 248 to 247 (one LSB). Power
is the supply draw of the ladder and all six selectors.

=======================  ========  ========  ========  =============
Figure                   tt        ss_hot    ff_cold   Limit
=======================  ========  ========  ========  =============
dac_low_pct (%)          35.028    35.032    35.025    at most 36
dac_high_pct (%)         64.848    64.842    64.853    at least 64
dac_min_step_lsb         0.958     0.951     0.965     at least 0.1
dac_max_step_lsb         1.591     1.698     1.498
dac_lsb_pct (%)          0.1169    0.1169    0.1170    at most 0.12
fine tree error (LSB)    0.0002    0.0004    0.0002
dac_settle_full_ns       18.3      26.7      11.8
dac_settle_lsb_ns        0.21      0.48      0.13
power (uW)               123       92        169       300 at tt
=======================  ========  ========  ========  =============

The mux figures below come from the testbench benches/blocks/calmux.sp, with
the mux loaded by an rx_slicer instance in reset plus 1.5 fF on each input
and both CTLE sources behind 50 ohm at mid-supply. In every setting each
slicer input was within 1 uV of its selected source at every corner.

=======================  ========  ========  ========
Figure                   tt        ss_hot    ff_cold
=======================  ========  ========  ========
mission on-resistance    908 ohm   1341 ohm  615 ohm
mission -3 dB (GHz)      90        54        154
time constant (ps)       1.76      2.94      1.03
inp to inn mismatch      0         0         0
=======================  ========  ========  ========

Device counts are 106 transistors for rx_thsel, 28 for rx_calmux and none
for rx_ladder. The selector had 196 with transmission gates, which made its
static trees the largest share of every lane deck's device evaluations.

4. Design failures
==================

Operating point in the code loop
--------------------------------

Every op of the table loop failed its direct Newton iterations on the switch
trees and reached the answer only through gmin stepping, so each code cost
about 135 iterations. The deck sets ``noopiter`` to go straight to gmin
stepping, which cuts the table to about a quarter of the time with the same
values.

Transient cost
--------------

With a 1 ps step limit the settling transient of the six-selector deck ran at
about 25 s per simulated ns. The limit is 10 ps instead. On a 3 ns window
after a code step at tt the two runs differ by under 0.1 LSB from 0.5 ns
after the step on.

Settling of vth at ss_hot
-------------------------

With a 100 fF hold capacitor the step from code 8 to code 248 had not entered
the 0.5 LSB band after 50 ns at ss_hot, because vth charges through the
middle of the fine string (about 8 ns time constant). The capacitor is now
50 fF, which halves the time constant.

Settling step on a low-impedance node
-------------------------------------

The first step sequence ended on codes 128, 0 and 255, whose fine nodes sit
at or next to a coarse switch, so it understated the settling time by
several times. The steps now end on codes 248 and 247, near the middle of
the fine string, where the source resistance of vth is highest.

Threshold hold capacitor raised to 200 fF
-----------------------------------------

In a lane run at tt, 8 of the 9 symbol errors were level 3 read as level 2
on the clk180 phase, so its high slicer (G of 4.25) decided 0, while the
trained threshold was within 5 mV of the eye centre in a 38 mV eye. The
likely cause, not yet shown by a run of its own, is the threshold pair's
kickback into vth at every decision: with 50 fF behind the 40 kohm fine
string, the pattern-dependent part of that kick, multiplied by G at the data
input, takes a large share of the margin. The hold capacitor is now 200 fF. Full-scale settling grows about fourfold, so the settling bench now
steps at 1 ns and 201 ns and allows 200 ns and 80 ns.

Settling to 0.1 LSB within the dwell
------------------------------------

With 10 kohm string units, vth took 41.8 ns at ss_hot to come within 0.1 LSB
after the step from code 248 to 247, against the 32 ns of the sequencer's
default dwell. The units are now 6 kohm, which gives 30.6 ns, and the step
at a segment boundary grew from 1.83 to 2.33 LSB. The settling bench still
reports the time to 0.5 LSB.
