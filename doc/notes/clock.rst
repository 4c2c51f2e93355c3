clk_rx, clk_delay and clk_phase: forwarded clock path
=====================================================

1. Design
---------

The forwarded 8 GHz clock reaches the clock pad at about 160 mV peak-to-peak around a level set by the driver and termination codes. clk_rx couples it through 40 fF onto an inverter that is biased at its own trip point by a 40 kohm feedback resistor. A second inverter of the same ratio slices the amplified sine at that trip point, and two more inverters give a full-swing, non-inverting output. A 100 kohm resistor from the third stage to vss sets a defined output level when no clock is present, because a chain of inverters all resting at their trip points has no operating point that ngspice finds reliably.

clk_delay is an input stage, two half lines of nine stages and an output stage, 20 inverters of 4 fins in all, so the line is non-inverting. Stages 2 to 9 of each half carry loads, and the first and last stage of each half are bare. Every load node in the first half has a twin nine stages later (an odd number) that moves the other way and has the same neighbours, so a rising and a falling clock edge cross the same set of node transitions. This balances the two delays whatever the pmos to nmos drive ratio and whatever the shape of the load capacitance against voltage.

Every load is made of one unit cell: an nmos gate capacitor of 4 fins on each twin node, with its source and drain on a foot that a 1-fin nmos switch ties to vss. With the switch off the foot floats, so the line sees the gate only in series with the small foot capacitance, and an off cell adds only a small share of what an on cell adds. A 1 Mohm leak resistor gives an off foot its DC level. Gate capacitance is used rather than the ideal capacitor because it does not follow cspread. The footed gate also adds less at ss_hot than at ff_cold, which offsets the slower drive, so the range is nearly the same at every corner.

The code is decoded in static CMOS into 15 fine and 7 coarse thermometer lines. code3 to code0 give fine1 to fine15 (fine8 is code3 itself), and code6 to code4 give coarse1 to coarse7 (coarse4 is code6). The 15 fine cells share the first loaded node of each half. Each coarse cell is 16 unit cells in parallel (every fin, wire and resistor of the cell scaled by 16) on a node of its own, so a carry removes 15 unit cells from the fine node and adds 16 on the next coarse node, and no carry compares unlike loads. Every series node of the decode gates has a 10 Mohm leak resistor, because with both of its devices off it has no DC level at ff_cold. The block has 248 transistors: 40 in the line, 88 in the 22 load cells and 120 in the decoder.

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

The clk_delay figures below come from the stepped code table of benches/lane/delay.sp (lane.delay_table, the deck the blocks bench runs), with the line driven from the bench clock through 50 ohm with 15 ps edges and loaded by the input stages of clk_phase. Each code holds five periods, and the edges measured enter one period after the change. The step ratio is the largest step over the mean step, worst of the two edges, and the spacing is half a period plus the fall delay less the rise delay. In a static-code run at tt with the same load the line and its decoder draw 0.16 mW at code 0 and 0.26 mW at code 127.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - delay at code 0, rising edge (ps)
     - 147.3
     - 208.4
     - 104.1
   * - range, code 0 to 127, shorter edge (ps)
     - 98.6
     - 97.0
     - 100.1
   * - largest step, rising / falling edge (ps)
     - 1.41 / 1.46
     - 1.93 / 1.39
     - 1.40 / 1.43
   * - largest step between carries, rising / falling (ps)
     - 0.85 / 0.82
     - 0.84 / 0.96
     - 0.98 / 0.95
   * - step ratio
     - 1.86
     - 2.52
     - 1.81
   * - backward steps
     - 2 (code 111 to 112)
     - 2 (code 111 to 112)
     - 1 (code 111 to 112)
   * - high-phase shift over all codes (ps)
     - 1.12
     - 4.29
     - 0.58
   * - clk0 to clk180 spacing, min to max (ps)
     - 62.69 to 63.81
     - 62.52 to 66.81
     - 62.57 to 63.15
   * - CPU seconds of the table run
     - 455
     - 421
     - 571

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

The LSB can be made as a difference of two loads. A 13-fin and a 1-fin load on the same node, switched by code0 and by its complement, added 0.78 ps at tt. A 3-fin gate with 22 fins on the th1 nodes brought th1 to 14.2 ps. These figures come from 16-code subsets of the delay table deck at tt, and the first line was replaced before its sizes were changed.

3.11 Off feet settling over nanoseconds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first rebuild had 3-fin capacitors, 10 Mohm foot resistors and the fine cells on the first node of each half. At tt it spanned 69.0 ps with a high-phase shift of 0.96 ps, but the stepped table stepped back by 0.49 ps at codes 15 to 16 and by 0.85 ps at codes 111 to 112, and the steps after each carry were up to 1.3 ps. Separate runs at the static codes 15 and 16 stepped forward by 0.7 ps, so the table caught the line while it moved. The rising edge entered 30 ps after the code change and reached the fine node while the decode and the feet were still moving, and an off foot then settled over nanoseconds through 10 Mohm. The loads were moved to stages 2 to 9 and the leak resistor cut to 1 Mohm.

3.12 Nmos pass switches swallow the clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second and third attempts put an nmos switch in series between the line node and a gate capacitor to vss, with 4 and then 3 capacitor fins. With the resistor from the capacitor to vss at 10 Mohm the operating point failed at code 15 at tt, and it was found again with 100 Mohm. The step reached 1.5 ps at tt, one clock edge was lost at the carry into code 64, and at ss_hot the output stopped toggling from code 46. The switch passes a rising node only up to vdd less its threshold, which at 0.665 V lies near mid-supply, so the rising transition of a node is loaded far more than the falling one and the pulse shrinks to nothing within a half line. The footed capacitor was taken back, since it sees both transitions of its node.

3.13 Carry transients against a four-period hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 5-fin capacitors and 1 Mohm feet the line spanned 131 ps at tt with steps of 0.85 to 1.3 ps between carries. The rising edge that entered 30 ps after a carry still came out 4 to 5 ps late (codes 15 to 17 stepped +5.25 and -2.87 ps), and at ss_hot the delay at the upper codes, about 410 ps, left no room in the four-period hold, so the table run stopped at code 80. Each code was given six periods, and the edges measured now enter one period after the change.

3.14 Loaded nodes that no longer settle at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the six-period hold and 5-fin capacitors the line spanned 131 ps at tt and 133 ps at ff_cold, but at ss_hot its delay stopped growing above code 115 and it lost clock edges from code 123, so the table run failed. The nodes at the upper codes no longer settled within the half period. Because the range hardly changes with corner, 4 fins still leave the range at ff_cold above 90 ps, and at ss_hot the line then runs through all 128 codes. Its delay at ss_hot stays below 310 ps, so the hold was cut back to five periods.

4. Open items
-------------

The line meets its range at every corner (at least 97 ps, and 100 ps at ff_cold), its largest step at ss_hot is 1.93 ps, and between carries the step stays within 1.3 times the mean at all three corners. It misses its targets at the carries and in the high phase.

- The step at a carry from the fine to the coarse segment is 1.4 to 2.5 times the mean step, and the carry into coarse7 at code 111 to 112 steps back, so the step ratio limit of 1.3 is missed at every corner. The step after each carry is 0.1 to 0.7 ps smaller than the mean, which shows that the fifteen fine feet switched off at the carry are still settling through their leak resistors when the measured edges pass, five periods later as well. A stronger leak settles them sooner but lets an off cell add more. coarse7 sits on the last node of each half, whose twins are followed by different stages (the next half line and the output stage), which is the likely cause of the backward step there.
- The high-phase shift over all codes is 1.12 ps at tt and 4.29 ps at ss_hot, against 1 ps, and the clk0 to clk180 spacing moves by as much. At ff_cold it is 0.58 ps. The twins cancel the shape of the gate capacitance only while every node settles within the half period, and the heavily loaded nodes at the upper codes do not settle at ss_hot.
- The table run takes 420 to 570 CPU seconds a corner with the five-period hold, most of the 10 CPU minutes of the whole blocks bench. A four-period hold leaves no room for edges measured one period after the change at ss_hot.

Four attempts have been recorded for this rebuild (sections 3.11 to 3.14), and the figures above are the best reached.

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
6. clk0 to clk180 spacing under mismatch
----------------------------------------

6.1 Method
~~~~~~~~~~

Until duty training is built, the spacing between clk0 and clk180 that
clk_rx's mismatch leaves stands outside the bathtub in the margin, at 3
sigma. ``benches/blocks/clk_spacing.sp`` carries the forwarded clock from a
tx_ser2 and tx_sst through chan_long and rx_term into clk_rx, clk_delay at
the trained delay code and clk_phase. Each clk_phase output drives the
clock gates of its three slices (slicer tails and precharge devices, the
demux flops and their clock inverter), lumped by flavour, in place of the
slices themselves, which cost twice the transient CPU and ten times the
operating point and change no gate on the clock nets. The run starts from an
operating point with y2 held low and both pads at mid-supply, released at
time zero.

clk_rx's two input devices (N1 and N2) carry delvtrand values drawn from
15 mV sigma, for each of the mismatch bench's eight seeds, from a stream of
the seed of their own, and one run has none. Each run gives the mean spacing
(clk180 rise after clk0 rise, less one UI) over eight clk0 periods from
3.7 ns, and fails when that mean moves by more than 0.25 ps from the eight
periods before. The bench prints the nominal spacing, the mean and sample
sigma over the seeds, and spacing_spread_ps, three times that sigma, which
the margin takes as its spacing term.

6.2 Results
~~~~~~~~~~~

The figures below come from the blocks bench at ss_hot (``make blocks
CORNER=ss_hot``) of commit d9817f8, schematic, at the trained delay code, on
an 8-core AMD EPYC machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
   * - nominal spacing (ps)
     - +0.10
   * - spacing over the eight seeds (ps)
     - -10.8 to +16.0
   * - sigma over the seeds (ps)
     - 8.45
   * - spacing_spread_ps, 3 sigma
     - 25.4
   * - CPU of the nine runs (s)
     - 201

The spacings follow the draws linearly. A least-squares fit over the seeds
gives +0.40 ps per mV on N1 and -0.30 ps per mV on N2 with a residue of
0.5 ps rms, so 15 mV on each device gives 7.4 ps sigma, and the eight seeds
happen to hold two draws beyond 2 sigma. A threshold shift of the first
inverter moves its output's bias against the second inverter's trip point,
and at ss_hot the first stage's output swing at 8 GHz is small, so each mV
moves both edges. The spread is 0.41 UI, about three times the 2.8 ps a sigma of a
first estimate, and it alone takes 0.81 UI off each margin. It
must be trimmed by duty training before the margin can close.

A slower tail of the bias still moves every run by 0.05 to 0.11 ps between
the two groups of eight periods at ss_hot, the nominal run with the others,
so it hardly enters the spread.
