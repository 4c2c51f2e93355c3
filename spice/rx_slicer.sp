* ----------------------------------------------------------------
* rx_slicer.sp: double-tail slicer with threshold pair and SR latch
* ----------------------------------------------------------------

.subckt rx_slicer inp inn thp thn clk q qb vdd vss
+ dvt_inp=0 dvt_inn=0 dvt_thp=0 dvt_thn=0

* local clock buffer
* clkb turns the latch tail on one inverter before clkd starts the
* integration, so the latch is ready when the integrator nodes part.
Ncb1n   clkb  clk   vss   vss  nmos_lvt   l=20n nfin=8   $ drives the latch tail and Ncb2
Ncb1p   clkb  clk   vdd   vdd  pmos_lvt   l=20n nfin=12  $ balanced edges
Ncb2n   clkd  clkb  vss   vss  nmos_lvt   l=20n nfin=24  $ 94 tail fins switch within 5 ps
Ncb2p   clkd  clkb  vdd   vdd  pmos_lvt   l=20n nfin=32  $ precharge and tail gates, 6 ps rise

* integrator tails and input pairs
* Each pair has its own tail at the same fin density, so G follows the fin
* ratio 68/18. The data pair is sized for noise, and the threshold pair
* for a referred LSB near that of the first slicer.
Ntaild  taild clkd  vss   vss  nmos_lvt   l=20n nfin=18  $ data share, same density as the pair
Ntailt  tailt clkd  vss   vss  nmos_lvt   l=20n nfin=68  $ threshold share, same density
Ninp    x1    inp   taild vss  nmos_slvt  l=20n nfin=18  delvtrand={dvt_inp}  $ 1 mV of pair noise at ss_hot
Ninn    x2    inn   taild vss  nmos_slvt  l=20n nfin=18  delvtrand={dvt_inn}  $ matches Ninp
Nthp    x2    thp   tailt vss  nmos_slvt  l=20n nfin=68  delvtrand={dvt_thp}  $ G near 3.9, a 3.2 mV referred LSB
Nthn    x1    ref   tailt vss  nmos_slvt  l=20n nfin=68  delvtrand={dvt_thn}  $ matches Nthp

* integration capacitors
* 10 fF holds the integration for about 20 ps before the latch inputs
* release, which averages the pairs' channel noise.
Cint1   x1    vss   {10f*cspread}
Cint2   x2    vss   {10f*cspread}
Npre1   x1    clkd  vdd   vdd  pmos_lvt   l=20n nfin=24  $ resets 20 fF to within 0.5 mV of vdd in the low phase
Npre2   x2    clkd  vdd   vdd  pmos_lvt   l=20n nfin=24  $ matches Npre1

* latch
* The wide inputs hold o1 and o2 low until their integrator node has
* fallen, so the latch sees the integrated difference with gain and its
* own noise is divided by that gain.
Nlati1  o1    x1    vss   vss  nmos_slvt  l=20n nfin=32  $ divides the latch noise
Nlati2  o2    x2    vss   vss  nmos_slvt  l=20n nfin=32  $ matches Nlati1
Ntaill  taill clkb  vdd   vdd  pmos_lvt   l=20n nfin=16  $ latch current, on while clk is high
Nlatp1  o1    o2    taill vdd  pmos_slvt  l=20n nfin=8   $ regeneration
Nlatp2  o2    o1    taill vdd  pmos_slvt  l=20n nfin=8   $ matches Nlatp1
Nlatn1  o1    o2    vss   vss  nmos_slvt  l=20n nfin=4   $ pulls the loser back to ground
Nlatn2  o2    o1    vss   vss  nmos_slvt  l=20n nfin=4   $ matches Nlatn1

* output buffers
* a1 and a2 are high in reset and one falls with the decision. The
* inverters from o1 and o2 switch near mid-supply, well above the
* common-mode rise of both latch nodes before they part.
Nap1    a1    o1    vdd   vdd  pmos_slvt  l=20n nfin=3   $ holds a1 through the common-mode rise
Nan1    a1    o1    vss   vss  nmos_slvt  l=20n nfin=3   $ switches near mid-supply
Nap2    a2    o2    vdd   vdd  pmos_slvt  l=20n nfin=3   $ matches Nap1
Nan2    a2    o2    vss   vss  nmos_slvt  l=20n nfin=3   $ matches Nan1
Nbp1    b1    a1    vdd   vdd  pmos_lvt   l=20n nfin=2   $ weak pull-up, low threshold
Nbn1    b1    a1    vss   vss  nmos_slvt  l=20n nfin=2   $ strong pull-down, low threshold
Nbp2    b2    a2    vdd   vdd  pmos_lvt   l=20n nfin=2   $ matches Nbp1
Nbn2    b2    a2    vss   vss  nmos_slvt  l=20n nfin=2   $ matches Nbn1

* set-reset latch
* q rises one inverter after o1 rises and falls two inverters after o2
* rises. The keeper only holds q and qb through the precharge phase.
Nsetp   q     a1    vdd   vdd  pmos_slvt  l=20n nfin=3   $ overpowers the rvt keeper quickly
Nsetn   q     b2    vss   vss  nmos_slvt  l=20n nfin=3   $ matches Nsetp
Nrstp   qb    a2    vdd   vdd  pmos_slvt  l=20n nfin=3   $ matches Nsetp
Nrstn   qb    b1    vss   vss  nmos_slvt  l=20n nfin=3   $ matches Nsetp
Nkp1    q     qb    vdd   vdd  pmos_rvt   l=20n nfin=1   $ weakest keeper
Nkn1    q     qb    vss   vss  nmos_rvt   l=20n nfin=1   $ weakest keeper
Nkp2    qb    q     vdd   vdd  pmos_rvt   l=20n nfin=1   $ weakest keeper
Nkn2    qb    q     vss   vss  nmos_rvt   l=20n nfin=1   $ weakest keeper

* reference hold
* thn reaches its gate through a copy of the network that holds the
* selector output (200 fF behind the trees and up to 24 kohm of string), so
* both threshold gates see the same capacitance at the clock rate and the
* kickback of the two gates stays common-mode. Decks that start from uic
* must set ref.
Rref    thn   ref   {20k*rspread}    $ selector's mean source resistance over the fine codes
Cref    ref   vss   {200f*cspread}   $ equal to Cvth of rx_thsel

* wire loads
Cclkb   clkb  vss   {0.15f*wire_scale*cspread}
Cclkd   clkd  vss   {0.15f*wire_scale*cspread}
Ctaild  taild vss   {0.15f*wire_scale*cspread}
Ctailt  tailt vss   {0.15f*wire_scale*cspread}
Ctaill  taill vss   {0.15f*wire_scale*cspread}
Co1     o1    vss   {0.15f*wire_scale*cspread}
Co2     o2    vss   {0.15f*wire_scale*cspread}
Ca1     a1    vss   {0.15f*wire_scale*cspread}
Ca2     a2    vss   {0.15f*wire_scale*cspread}
Cb1     b1    vss   {0.15f*wire_scale*cspread}
Cb2     b2    vss   {0.15f*wire_scale*cspread}
Cref_w  ref   vss   {0.15f*wire_scale*cspread}
.ends rx_slicer
