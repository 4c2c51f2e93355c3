* ------------------------------------------------------------------------
* rx_thsel.sp: 8-bit coarse and fine threshold selector
* ------------------------------------------------------------------------

* ----------------------------------------------------------------
* two-input pass mux
* ----------------------------------------------------------------
* nmos alone: the taps lie at 35-65% of supply, where an slvt nmos with its
* gate on vdd still has over 0.1 V of overdrive at ss_hot, and the tree
* carries only the fine string's DC current, so a pmos adds nothing but load.
.subckt rx_thsel_mux2 in0 in1 out sel selb vdd vss fins=4
N0  in0  selb  out  vss  nmos_slvt  l=20n nfin={fins}   $ fins set by the instance
N1  in1  sel   out  vss  nmos_slvt  l=20n nfin={fins}   $ matches N0
.ends rx_thsel_mux2

* ----------------------------------------------------------------
* sixteen-input binary tree
* ----------------------------------------------------------------
.subckt rx_thsel_mux16 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 out s3 s2 s1 s0 s3b s2b s1b s0b vdd vss fins=4

* leaves on s0
Xleaf0  in0  in1  a0   s0  s0b  vdd vss rx_thsel_mux2 fins={fins}
Xleaf1  in2  in3  a1   s0  s0b  vdd vss rx_thsel_mux2 fins={fins}
Xleaf2  in4  in5  a2   s0  s0b  vdd vss rx_thsel_mux2 fins={fins}
Xleaf3  in6  in7  a3   s0  s0b  vdd vss rx_thsel_mux2 fins={fins}
Xleaf4  in8  in9  a4   s0  s0b  vdd vss rx_thsel_mux2 fins={fins}
Xleaf5  in10 in11 a5   s0  s0b  vdd vss rx_thsel_mux2 fins={fins}
Xleaf6  in12 in13 a6   s0  s0b  vdd vss rx_thsel_mux2 fins={fins}
Xleaf7  in14 in15 a7   s0  s0b  vdd vss rx_thsel_mux2 fins={fins}

* inner levels
Xmid0   a0   a1   b0   s1  s1b  vdd vss rx_thsel_mux2 fins={fins}
Xmid1   a2   a3   b1   s1  s1b  vdd vss rx_thsel_mux2 fins={fins}
Xmid2   a4   a5   b2   s1  s1b  vdd vss rx_thsel_mux2 fins={fins}
Xmid3   a6   a7   b3   s1  s1b  vdd vss rx_thsel_mux2 fins={fins}
Xupper0 b0   b1   c0   s2  s2b  vdd vss rx_thsel_mux2 fins={fins}
Xupper1 b2   b3   c1   s2  s2b  vdd vss rx_thsel_mux2 fins={fins}
Xroot    c0   c1   out  s3  s3b  vdd vss rx_thsel_mux2 fins={fins}

* wire loads
C1   a0   vss  {0.15f*wire_scale*cspread}
C2   a1   vss  {0.15f*wire_scale*cspread}
C3   a2   vss  {0.15f*wire_scale*cspread}
C4   a3   vss  {0.15f*wire_scale*cspread}
C5   a4   vss  {0.15f*wire_scale*cspread}
C6   a5   vss  {0.15f*wire_scale*cspread}
C7   a6   vss  {0.15f*wire_scale*cspread}
C8   a7   vss  {0.15f*wire_scale*cspread}
C9   b0   vss  {0.15f*wire_scale*cspread}
C10  b1   vss  {0.15f*wire_scale*cspread}
C11  b2   vss  {0.15f*wire_scale*cspread}
C12  b3   vss  {0.15f*wire_scale*cspread}
C13  c0   vss  {0.15f*wire_scale*cspread}
C14  c1   vss  {0.15f*wire_scale*cspread}
.ends rx_thsel_mux16

* ----------------------------------------------------------------
* selector
* ----------------------------------------------------------------
.subckt rx_thsel taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 code7 code6 code5 code4 code3 code2 code1 code0 vth vdd vss

* code inverters
Ninvn0  code0b  code0  vss  vss  nmos_lvt  l=20n nfin=2   $ drives up to 32 tree gates in under 1 ns
Ninvp0  code0b  code0  vdd  vdd  pmos_lvt  l=20n nfin=2   $ matches Ninvn0
Ninvn1  code1b  code1  vss  vss  nmos_lvt  l=20n nfin=2   $ drives up to 32 tree gates in under 1 ns
Ninvp1  code1b  code1  vdd  vdd  pmos_lvt  l=20n nfin=2   $ matches Ninvn1
Ninvn2  code2b  code2  vss  vss  nmos_lvt  l=20n nfin=2   $ drives up to 32 tree gates in under 1 ns
Ninvp2  code2b  code2  vdd  vdd  pmos_lvt  l=20n nfin=2   $ matches Ninvn2
Ninvn3  code3b  code3  vss  vss  nmos_lvt  l=20n nfin=2   $ drives up to 32 tree gates in under 1 ns
Ninvp3  code3b  code3  vdd  vdd  pmos_lvt  l=20n nfin=2   $ matches Ninvn3
Ninvn4  code4b  code4  vss  vss  nmos_lvt  l=20n nfin=2   $ drives up to 32 tree gates in under 1 ns
Ninvp4  code4b  code4  vdd  vdd  pmos_lvt  l=20n nfin=2   $ matches Ninvn4
Ninvn5  code5b  code5  vss  vss  nmos_lvt  l=20n nfin=2   $ drives up to 32 tree gates in under 1 ns
Ninvp5  code5b  code5  vdd  vdd  pmos_lvt  l=20n nfin=2   $ matches Ninvn5
Ninvn6  code6b  code6  vss  vss  nmos_lvt  l=20n nfin=2   $ drives up to 32 tree gates in under 1 ns
Ninvp6  code6b  code6  vdd  vdd  pmos_lvt  l=20n nfin=2   $ matches Ninvn6
Ninvn7  code7b  code7  vss  vss  nmos_lvt  l=20n nfin=2   $ drives up to 32 tree gates in under 1 ns
Ninvp7  code7b  code7  vdd  vdd  pmos_lvt  l=20n nfin=2   $ matches Ninvn7

* coarse trees
* Each coarse path (four gates) must stay small against one fine
* resistor, so the fins are wide to keep the boundary step near 2 LSB
* (2.3 LSB at ss_hot).
Xlow   taps0 taps1 taps2 taps3 taps4 taps5 taps6 taps7 taps8 taps9 taps10 taps11 taps12 taps13 taps14 taps15
+      fine0  code7 code6 code5 code4 code7b code6b code5b code4b vdd vss
+      rx_thsel_mux16 fins=16
Xhigh  taps1 taps2 taps3 taps4 taps5 taps6 taps7 taps8 taps9 taps10 taps11 taps12 taps13 taps14 taps15 taps16
+      fine16 code7 code6 code5 code4 code7b code6b code5b code4b vdd vss
+      rx_thsel_mux16 fins=16

* fine string
* 6 kohm units settle vth to 0.1 LSB within 31 ns at ss_hot after a one-code
* step in the middle of the string, inside the sequencer's 32-cycle dwell.
Rfine0   fine0    fine1   {6k*rspread}
Rfine1   fine1   fine2   {6k*rspread}
Rfine2   fine2   fine3   {6k*rspread}
Rfine3   fine3   fine4   {6k*rspread}
Rfine4   fine4   fine5   {6k*rspread}
Rfine5   fine5   fine6   {6k*rspread}
Rfine6   fine6   fine7   {6k*rspread}
Rfine7   fine7   fine8   {6k*rspread}
Rfine8   fine8   fine9   {6k*rspread}
Rfine9   fine9   fine10  {6k*rspread}
Rfine10  fine10  fine11  {6k*rspread}
Rfine11  fine11  fine12  {6k*rspread}
Rfine12  fine12  fine13  {6k*rspread}
Rfine13  fine13  fine14  {6k*rspread}
Rfine14  fine14  fine15  {6k*rspread}
Rfine15  fine15  fine16   {6k*rspread}

* fine tree
Xfine  fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+      vth   code3 code2 code1 code0 code3b code2b code1b code0b vdd vss
+      rx_thsel_mux16 fins=4

* output hold
Cvth     vth     vss     {200f*cspread}   $ keeps the kickback of a 7-fin threshold gate under 1 mV

* wire loads
Cw1   code0b  vss  {0.15f*wire_scale*cspread}
Cw2   code1b  vss  {0.15f*wire_scale*cspread}
Cw3   code2b  vss  {0.15f*wire_scale*cspread}
Cw4   code3b  vss  {0.15f*wire_scale*cspread}
Cw5   code4b  vss  {0.15f*wire_scale*cspread}
Cw6   code5b  vss  {0.15f*wire_scale*cspread}
Cw7   code6b  vss  {0.15f*wire_scale*cspread}
Cw8   code7b  vss  {0.15f*wire_scale*cspread}
Cw9   fine0    vss  {0.15f*wire_scale*cspread}
Cw10  fine16   vss  {0.15f*wire_scale*cspread}
Cw11  fine1   vss  {0.15f*wire_scale*cspread}
Cw12  fine2   vss  {0.15f*wire_scale*cspread}
Cw13  fine3   vss  {0.15f*wire_scale*cspread}
Cw14  fine4   vss  {0.15f*wire_scale*cspread}
Cw15  fine5   vss  {0.15f*wire_scale*cspread}
Cw16  fine6   vss  {0.15f*wire_scale*cspread}
Cw17  fine7   vss  {0.15f*wire_scale*cspread}
Cw18  fine8   vss  {0.15f*wire_scale*cspread}
Cw19  fine9   vss  {0.15f*wire_scale*cspread}
Cw20  fine10  vss  {0.15f*wire_scale*cspread}
Cw21  fine11  vss  {0.15f*wire_scale*cspread}
Cw22  fine12  vss  {0.15f*wire_scale*cspread}
Cw23  fine13  vss  {0.15f*wire_scale*cspread}
Cw24  fine14  vss  {0.15f*wire_scale*cspread}
Cw25  fine15  vss  {0.15f*wire_scale*cspread}

.ends rx_thsel
