clk_rx, clk_delay and clk_phase: forwarded clock path
=====================================================

1. Design
---------

The forwarded 8 GHz clock reaches the clock pad at about 160 mV peak-to-peak around a level set by the driver and termination codes. clk_rx couples it through 40 fF onto an inverter that is biased at its own trip point by a 40 kohm feedback resistor. A second inverter of the same ratio slices the amplified sine at that trip point, and two more inverters give a full-swing, non-inverting output. A 100 kohm resistor from the third stage to vss sets a defined output level when no clock is present, because a chain of inverters all resting at their trip points has no operating point that ngspice finds reliably.

clk_delay is a chain of 34 inverters of 4 fins, followed by a 2-fin and a 4-fin output buffer, 36 inverting stages in all, so the line is non-inverting. The chain is split into two half lines of 17 stages that carry the same loads, so every load node in the first half has a twin 17 stages later (an odd number) that moves in the opposite direction. A rising clock edge and a falling clock edge then cross the same set of rising and falling node transitions, which balances the two delays whatever the ratio of pmos to nmos drive at the corner.

Each load is a transmission gate from a line node to an nmos gate capacitor (gate on the switched node, source, drain and bulk on vss). A transmission gate passes the full swing in both directions, so a switched-on load is seen by rising and falling node edges alike. A gate capacitor is used rather than the ideal capacitor because its value does not follow cspread: with the 20% spread of the passive on top of the drive spread, the delay per code at ss_hot is about 2.8 times that at ff_cold, and no step size then meets both the 2.0 ps step at ss_hot and the 110 ps range at ff_cold. Every switched node has 10 Mohm to vss so that it has a DC path while its gate is off.

The upper three code bits are decoded into seven thermometer segments (th1 to th7, th4 being code6 itself) by transmission-gate multiplexers, so that each segment has the same load and a carry into code6 or code5 never compares a large binary weight against the sum of the smaller ones. Every segment loads four nodes (two in each half line) with 29 fins of gate capacitance. code3 loads one node in each half with 29 fins, and code2, code1 and code0 share a further node in each half with 12, 5 and 1 fins. The line has 230 transistors.

clk_phase makes clk0 through a pass gate and two inverters and clk180 through three inverters. Cross-coupled inverter pairs at the three levels pull the two paths into line. A 3-bit synchronous counter of master-slave flops clocked by clk0 and clk180 gives clk4, clk2 and clk1, and every output is driven through the same three-stage buffer, so all three change together after the clk0 rising edge.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Contract as built
   * - clk_rx
     - pad out vdd vss, params dvt_n dvt_p
     - out in phase with the pad clock, full swing
   * - clk_delay
     - in code6 code5 code4 code3 code2 code1 code0 out vdd vss
     - out in phase with in, code6 is the MSB, codes are static levels at 0 or vdd, higher code gives more delay
   * - clk_phase
     - in clk0 clk180 clk4 clk2 clk1 vdd vss
     - clk0 in phase with in, clk180 its complement, clk4 clk2 clk1 change after each clk0 rising edge

The counter has no reset. Every one of its eight states lies on the single counting cycle, so it counts from whatever state it powers up in, and the phase of clk1 against the data is arbitrary until the logic aligns its word.

2. Results
----------

The figures below come from the testbenches in benches/blocks run with the development runner. Duty-cycle error is the high time of out minus half the period.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - clk_rx duty-cycle error, loaded by clk_delay (ps)
     - 1.03
     - 1.15
     - no operating point
   * - clk_rx duty-cycle error, unloaded (ps)
     - 0.3 (before the 100 kohm resistor)
     -
     - 1.2
   * - clk_rx supply current (uA)
     - 25
     - 22
     -
   * - clk0 rising against clk180 falling (ps)
     - -0.15
     - -0.74
     - 0.18
   * - clk0 falling against clk180 rising (ps)
     - 0.13
     - 0.75
     - -0.21
   * - clk4, clk2, clk1 lag after clk0 rising, min to max (ps)
     - 28.8 to 29.8
     - 40.2 to 42.5
     - 20.1 to 22.3
   * - clk_phase supply current (uA)
     - 211
     - 202
     - 229

The clk_phase testbench loads clk0 and clk180 with three rx_slicer instances each, plus 3 fF of demux clock pins and 2 fF of wire. clk4 and clk2 carry 6 fF of pins and 2 fF of wire, and clk1 carries 4 fF. The lag at ff_cold sits only 0.05 ps above the 20 ps floor.

3. Design failures
------------------

3.1 Floating stack nodes in the divider flops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first flops held their state with clocked tristate inverters, and the count logic used a NAND gate. At ff_cold the nodes between stacked devices that were both off left the matrix singular, and the operating point failed. The keepers now close through pass gates from always-driven inverters, and the AND term is a pass gate with a pull-down, so no node is left floating.

3.2 Slave keeper closed around a single inverter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first slave latch fed q straight back to s, which is one inversion and biased both nodes at mid-supply. A second inverter now drives the keeper pass gate.

3.3 Divider outputs too slow at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single four-fin inverter on the slave node drove the six demux clock pins, and the lag after clk0 reached 56 ps at ss_hot. A tapered buffer of three stages (2, 4 and 14 fins, 5 fins for clk1) brought the lag to 21 ps at ff_cold and 43 ps at ss_hot with the stand-in loads.

3.4 Receiver chain with no operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the delay line attached, every inverter from the self-biased stage to the end of the line rests at its trip point at DC, and the operating point failed. A 100 kohm resistor from the third receiver stage to vss now defines the DC level. It costs about 0.7 ps of duty cycle at tt, so the receiver meets the 1 ps target only without it.

3.5 Varactor loads stall the solver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first line loaded its nodes with pmos varactors whose source and drain sat on a code bit. ngspice reported a singular matrix at their internal drain nodes, and transients stopped within the first femtoseconds. The varactors were replaced by switched loads.

3.6 Nmos switches unbalance the edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single nmos switch in front of each capacitor passes a falling node edge fully but a rising one only up to about vdd minus its threshold. With one segment on the first two nodes the rising delay exceeded the falling delay by 21 ps at tt. Transmission gates now switch the loads.

3.7 Off switches leave floating nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the switch off, the capacitor node connects only to the internal source nodes of the switch, which carry no gmin. At tt the operating point was still found after gmin stepping, with singular-matrix warnings, and at ff_cold it failed. A 10 Mohm resistor from every switched node to vss, and a decoder without series stacks, give a clean operating point at every corner in the code-table deck.

3.8 Capacitor spread against the step and range targets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ideal capacitors, codes 0 to 127 spanned 105 ps at ff_cold, but the same line spanned 298 ps at ss_hot, a ratio of 2.8. A ratio above 2.3 cannot meet the 2.0 ps step at ss_hot and the 110 ps range at ff_cold with any step. Gate capacitors brought the ratio to 1.75.

3.9 Pulse shrinking in heavily loaded stages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With all loads on 16 nodes, the node edges at tt did not settle within the 62.5 ps half period. A 250 ps pulse crossed the line at code 127 with rise and fall delays within 0.4 ps, but the 8 GHz half-period pulse came out 24 ps short. The loads were spread over 32 nodes. With 29-fin segments the half-period pulse still comes out 8.5 ps short at code 127 at ss_hot, so the loads must be spread further.

3.10 Smallest switched load above one LSB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lower four code bits did not step in a binary ratio, because the smallest load a bit can switch is already heavier than one LSB. A 1-fin transmission gate with a 1-fin gate capacitor on one node in each half adds 1.30 ps at tt, against the 0.875 ps that a 14 ps segment divided by 16 needs. Most of this is the channel of the gate when it is on, so adding capacitor fins behind it changes the weight only slowly.

Loads also interact. With code2 on n16 and code3 on n15, code2 was worth 3.9 ps alone and 5.4 ps with code3 on. The th1 segment adds 11.8 ps while th2, th3 and th4 add 13.8 to 14.3 ps, so code 15 to 16 steps back even with exact binary bits. A bit whose weight is mostly gate channel and a bit whose weight is mostly shielded capacitor also scale differently once every segment is on, and at codes 112 to 127 one such mix stepped 2.9 ps at tt.

The LSB can be made as a difference of two loads. A 13-fin and a 1-fin load on the same node, switched by code0 and by its complement, added 0.78 ps at tt. A 3-fin gate with 22 fins on the th1 nodes brought th1 to 14.2 ps. These figures come from 16-code subsets of the delay table deck at tt. No layout has yet been run over all 128 codes at every corner, so the deck still carries the earlier sizes.

4. Open items
-------------

The line as it stands does not meet its targets. The figures below come from a deck of eleven lines side by side, each at its own code, fed with one 8 GHz half-period pulse through a two-inverter buffer and loaded by a 4-fin inverter, with the line at the sizes given in section 1. The delay is input 50% crossing to output 50% crossing.

.. list-table::
   :header-rows: 1

   * - Code
     - ff_cold rise (ps)
     - ff_cold fall (ps)
     - ss_hot rise (ps)
     - ss_hot fall (ps)
   * - 0
     - 86.1
     - 86.1
     - 157.2
     - 158.0
   * - 7
     - 90.2
     - 90.2
     - 165.2
     - 165.9
   * - 8
     - 89.8
     - 89.7
     - 163.7
     - 164.3
   * - 15
     - 95.5
     - 95.5
     - 174.8
     - 175.0
   * - 16
     - 95.1
     - 95.1
     - 172.9
     - 173.2
   * - 64
     - 129.1
     - 128.9
     - 230.7
     - 227.8
   * - 127
     - 173.3
     - 173.7
     - 309.8
     - 301.3

The range at ff_cold is 87 ps against the 110 ps needed. The line steps backwards at codes 7 to 8 and 15 to 16 at both corners, because code3 and each segment are lighter than the sum of the smaller bits, whose fixed transmission-gate and wire load is a larger share of their weight. The full 128-code table has not been run at any corner with these sizes, and the clk_rx duty cycle has not been measured with this line attached at tt or ss_hot. The table deck runs at about 6 to 7 s of CPU a line at ss_hot, so all 128 codes take about 15 minutes a corner, well above the couple of minutes intended. The clk_rx testbench at ff_cold, with this line as its load, still finds no operating point ("Transient solution failed"), so the receiver chain resting at its trip points remains unsolved.

5. clk_rx bias without the pull-down resistor
---------------------------------------------

5.1 Design
~~~~~~~~~~

clk_rx is now biased by its first stage alone. R1 (20 kohm) holds that inverter on its own trip point, and the second inverter has the same ratio, so it slices the amplified sine at that point. The 100 kohm resistor from the third stage to vss is removed. It loaded only the falling side of that node and cost about 0.7 ps of duty cycle.

Without the resistor the chain and the delay line behind it rest at their trip points at DC, and ngspice finds no operating point through them (gmin and source stepping both fail). Every deck that holds clk_rx must therefore start from a supply ramp with uic and with x and y1 set to mid-supply, as the lane deck already does. The receiver deck also sets the pad to mid-supply, so that the coupling capacitor starts uncharged. A pad that starts at zero kicks x by about 0.3 V as the supply comes up, and with the former 40 kohm R1 that kick took about 3.5 ns to settle at ss_hot. With 20 kohm the bias settles within 2 ns. A smaller R1 loads y1 further, and 10 kohm gave -0.46 ps of duty-cycle error at tt against -0.19 ps for 20 kohm, on a bench with a two-inverter load in place of the delay line.

5.2 Results
~~~~~~~~~~~

The figures below come from ``benches/blocks/clk_rx.sp``, with clk_delay at code 0 as the load, a 320 mV sine behind 50 ohm into rx_term at code 16 on both legs, and the pad at about 154 mV peak-to-peak. The duty-cycle error is the mean high time less half the mean period over four periods from 2 ns, taken at half the supply by ``ctle.duty_error_ps``. The deck's own single-period figure agrees within 0.01 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - duty-cycle error (ps)
     - -0.18
     - -0.39
     - +0.26
   * - output low and high, including overshoot (mV)
     - -26 and 733
     - -18 and 691
     - -31 and 773
   * - CPU time of the deck (s)
     - 55
     - 55
     - 61

Mismatch on N1 and N2 (``dvt_n``, ``dvt_p``) moves the first stage's trip point against the second's. With ``dvt_n`` at 15 mV (one sigma) the duty-cycle error at tt is +1.20 ps, 1.38 ps from the matched figure, so the receiver meets 1 ps only without mismatch. The bias point and the slicing point must come from the same devices to remove this term, which the present stage arrangement does not do.
