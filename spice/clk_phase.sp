* ----------------------------------------------------------------
* clk_phase.sp: 0/180 clock split and synchronous /2 /4 /8
* ----------------------------------------------------------------

* ---------------------------------------------------------------- flop
* Positive-edge master-slave on clk0 and clk180. The keepers close through
* pass gates rather than clocked stacks, so no node is left floating when
* the simulator looks for the power-up operating point. s carries not q.
.subckt clk_phase_flop d q s clk0 clk180 vdd vss
N1   d    clk180  m    vss  nmos_lvt  l=20n  nfin=1
N2   d    clk0    m    vdd  pmos_lvt  l=20n  nfin=1
N3   mb   m       vss  vss  nmos_lvt  l=20n  nfin=2    $ drives s and the output buffer
N4   mb   m       vdd  vdd  pmos_lvt  l=20n  nfin=2
N5   mf   mb      vss  vss  nmos_lvt  l=20n  nfin=1
N6   mf   mb      vdd  vdd  pmos_lvt  l=20n  nfin=1
N7   mf   clk0    m    vss  nmos_lvt  l=20n  nfin=1
N8   mf   clk180  m    vdd  pmos_lvt  l=20n  nfin=1
N9   mb   clk0    s    vss  nmos_lvt  l=20n  nfin=2
N10  mb   clk180  s    vdd  pmos_lvt  l=20n  nfin=2
N11  q    s       vss  vss  nmos_lvt  l=20n  nfin=1
N12  q    s       vdd  vdd  pmos_lvt  l=20n  nfin=1
N13  sf   q       vss  vss  nmos_lvt  l=20n  nfin=1
N14  sf   q       vdd  vdd  pmos_lvt  l=20n  nfin=1
N15  sf   clk180  s    vss  nmos_lvt  l=20n  nfin=1
N16  sf   clk0    s    vdd  pmos_lvt  l=20n  nfin=1
C1   m    vss  {0.15f*wire_scale*cspread}
C2   mb   vss  {0.15f*wire_scale*cspread}
C3   mf   vss  {0.15f*wire_scale*cspread}
C4   sf   vss  {0.15f*wire_scale*cspread}
.ends clk_phase_flop

* ---------------------------------------------------------------- divider output buffer
.subckt clk_phase_obuf s out vdd vss fins=14
N1   x1   s    vss  vss  nmos_lvt  l=20n  nfin=2
N2   x1   s    vdd  vdd  pmos_lvt  l=20n  nfin=2
N3   x2   x1   vss  vss  nmos_lvt  l=20n  nfin=4
N4   x2   x1   vdd  vdd  pmos_lvt  l=20n  nfin=4
N5   out  x2   vss  vss  nmos_lvt  l=20n  nfin={fins}
N6   out  x2   vdd  vdd  pmos_lvt  l=20n  nfin={fins}
C1   x1   vss  {0.15f*wire_scale*cspread}
C2   x2   vss  {0.15f*wire_scale*cspread}
.ends clk_phase_obuf

.subckt clk_phase in clk0 clk180 clk4 clk2 clk1 vdd vss

* ---------------------------------------------------------------- true path
N1   in   vdd  a0   vss  nmos_lvt  l=20n  nfin=2    $ pass gate in place of an inverter delay
N2   in   vss  a0   vdd  pmos_lvt  l=20n  nfin=2
N3   b0   a0   vss  vss  nmos_lvt  l=20n  nfin=4
N4   b0   a0   vdd  vdd  pmos_lvt  l=20n  nfin=4
N5   clk0 b0   vss  vss  nmos_lvt  l=20n  nfin=12   $ six clock pins, wire and the counter
N6   clk0 b0   vdd  vdd  pmos_lvt  l=20n  nfin=12

* ---------------------------------------------------------------- complement path
N7   a1   in   vss  vss  nmos_lvt  l=20n  nfin=2
N8   a1   in   vdd  vdd  pmos_lvt  l=20n  nfin=2
N9   b1   a1   vss  vss  nmos_lvt  l=20n  nfin=4
N10  b1   a1   vdd  vdd  pmos_lvt  l=20n  nfin=4
N11  clk180 b1 vss  vss  nmos_lvt  l=20n  nfin=12
N12  clk180 b1 vdd  vdd  pmos_lvt  l=20n  nfin=12

* ---------------------------------------------------------------- alignment
N13  a1   a0   vss  vss  nmos_lvt  l=20n  nfin=1    $ cross-coupled pairs pull the two paths together
N14  a1   a0   vdd  vdd  pmos_lvt  l=20n  nfin=1
N15  a0   a1   vss  vss  nmos_lvt  l=20n  nfin=1
N16  a0   a1   vdd  vdd  pmos_lvt  l=20n  nfin=1
N17  b1   b0   vss  vss  nmos_lvt  l=20n  nfin=3
N18  b1   b0   vdd  vdd  pmos_lvt  l=20n  nfin=3
N19  b0   b1   vss  vss  nmos_lvt  l=20n  nfin=3
N20  b0   b1   vdd  vdd  pmos_lvt  l=20n  nfin=3
N21  clk180 clk0 vss vss nmos_lvt  l=20n  nfin=2
N22  clk180 clk0 vdd vdd pmos_lvt  l=20n  nfin=2
N23  clk0 clk180 vss vss nmos_lvt  l=20n  nfin=2
N24  clk0 clk180 vdd vdd pmos_lvt  l=20n  nfin=2

* ---------------------------------------------------------------- count logic
* d0 = not q0, d1 = q1 xor q0, d2 = q2 xor (q0 and q1)
N25  d1   q0   s1   vss  nmos_lvt  l=20n  nfin=1
N26  d1   s0   s1   vdd  pmos_lvt  l=20n  nfin=1
N27  d1   s0   q1   vss  nmos_lvt  l=20n  nfin=1
N28  d1   q0   q1   vdd  pmos_lvt  l=20n  nfin=1
N29  cy   q0   q1   vss  nmos_lvt  l=20n  nfin=1    $ and gate as a pass gate, so cy is never left floating
N30  cy   s0   q1   vdd  pmos_lvt  l=20n  nfin=1
N31  cy   s0   vss  vss  nmos_lvt  l=20n  nfin=1
N32  nc   cy   vss  vss  nmos_lvt  l=20n  nfin=1
N33  nc   cy   vdd  vdd  pmos_lvt  l=20n  nfin=1
N34  d2   cy   s2   vss  nmos_lvt  l=20n  nfin=1
N35  d2   nc   s2   vdd  pmos_lvt  l=20n  nfin=1
N36  d2   nc   q2   vss  nmos_lvt  l=20n  nfin=1
N37  d2   cy   q2   vdd  pmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------- counter and buffers
Xf0  s0   q0   s0   clk0 clk180 vdd vss clk_phase_flop
Xf1  d1   q1   s1   clk0 clk180 vdd vss clk_phase_flop
Xf2  d2   q2   s2   clk0 clk180 vdd vss clk_phase_flop
Xb0  s0   clk4 vdd  vss  clk_phase_obuf fins=14  $ six demux clock pins and wire
Xb1  s1   clk2 vdd  vss  clk_phase_obuf fins=14
Xb2  s2   clk1 vdd  vss  clk_phase_obuf fins=5   $ half the load of clk4, same delay

* ---------------------------------------------------------------- wire loads
C1   a0   vss  {0.15f*wire_scale*cspread}
C2   a1   vss  {0.15f*wire_scale*cspread}
C3   b0   vss  {0.15f*wire_scale*cspread}
C4   b1   vss  {0.15f*wire_scale*cspread}
C5   q0   vss  {0.15f*wire_scale*cspread}
C6   q1   vss  {0.15f*wire_scale*cspread}
C7   q2   vss  {0.15f*wire_scale*cspread}
C8   s0   vss  {0.15f*wire_scale*cspread}
C9   s1   vss  {0.15f*wire_scale*cspread}
C10  s2   vss  {0.15f*wire_scale*cspread}
C11  d1   vss  {0.15f*wire_scale*cspread}
C12  d2   vss  {0.15f*wire_scale*cspread}
C13  nc   vss  {0.15f*wire_scale*cspread}
C14  cy   vss  {0.15f*wire_scale*cspread}

.ends clk_phase
