* ----------------------------------------------------------------
* tx_ser2.sp: half-rate 2:1 mux with d1 retiming latch
* ----------------------------------------------------------------

.subckt tx_ser2 d0 d1 clk clkb out vdd vss

* ---------------------------------------------------------------- d1 latch
* Transparent while clk is high, so held settles before the odd half.
* The clocked feedback keeps held_b driven while clk is low, because the
* operating point did not converge at ff_cold with a bare dynamic node.
N1  latch_p  d1      vdd      vdd  pmos_lvt l=20n nfin=2  $ write stack, settles within the high half
N2  held_b   clkb    latch_p  vdd  pmos_lvt l=20n nfin=2  $ write stack, settles within the high half
N3  held_b   clk     latch_n  vss  nmos_lvt l=20n nfin=2  $ write stack, settles within the high half
N4  latch_n  d1      vss      vss  nmos_lvt l=20n nfin=2  $ write stack, settles within the high half
N5  keep_p   held    vdd      vdd  pmos_lvt l=20n nfin=1  $ keeper, clocked off while writing
N6  held_b   clk     keep_p   vdd  pmos_lvt l=20n nfin=1  $ keeper, clocked off while writing
N7  held_b   clkb    keep_n   vss  nmos_lvt l=20n nfin=1  $ keeper, clocked off while writing
N8  keep_n   held    vss      vss  nmos_lvt l=20n nfin=1  $ keeper, clocked off while writing
N9  held     held_b  vdd      vdd  pmos_lvt l=20n nfin=2  $ drives one odd-branch gate pair
N10 held     held_b  vss      vss  nmos_lvt l=20n nfin=2  $ drives one odd-branch gate pair

* ---------------------------------------------------------------- mux
* even branch on while clk is high, odd branch while clk is low
N11 even_p   d0      vdd      vdd  pmos_lvt l=20n nfin=4  $ stack drives mux in about 5 ps
N12 mux      clkb    even_p   vdd  pmos_lvt l=20n nfin=4  $ stack drives mux in about 5 ps
N13 mux      clk     even_n   vss  nmos_lvt l=20n nfin=3  $ stack drives mux in about 5 ps
N14 even_n   d0      vss      vss  nmos_lvt l=20n nfin=3  $ stack drives mux in about 5 ps
N15 odd_p    held    vdd      vdd  pmos_lvt l=20n nfin=4  $ matches even branch
N16 mux      clk     odd_p    vdd  pmos_lvt l=20n nfin=4  $ matches even branch
N17 mux      clkb    odd_n    vss  nmos_lvt l=20n nfin=3  $ matches even branch
N18 odd_n    held    vss      vss  nmos_lvt l=20n nfin=3  $ matches even branch

* ---------------------------------------------------------------- output
N19 out      mux     vdd      vdd  pmos_lvt l=20n nfin=5  $ 10 ps edge at ss_hot into a tx_sst msb input
N20 out      mux     vss      vss  nmos_lvt l=20n nfin=4  $ 10 ps edge at ss_hot into a tx_sst msb input

* ---------------------------------------------------------------- wire loads
C1  latch_p  vss  {0.15f*wire_scale*cspread}
C2  latch_n  vss  {0.15f*wire_scale*cspread}
C3  held_b   vss  {0.15f*wire_scale*cspread}
C4  keep_p   vss  {0.15f*wire_scale*cspread}
C5  keep_n   vss  {0.15f*wire_scale*cspread}
C6  held     vss  {0.15f*wire_scale*cspread}
C7  even_p   vss  {0.15f*wire_scale*cspread}
C8  even_n   vss  {0.15f*wire_scale*cspread}
C9  odd_p    vss  {0.15f*wire_scale*cspread}
C10 odd_n    vss  {0.15f*wire_scale*cspread}
C11 mux      vss  {0.15f*wire_scale*cspread}

.ends tx_ser2
