* ----------------------------------------------------------------
* rx_slicer.sp: StrongARM slicer with threshold pair and SR latch
* ----------------------------------------------------------------

.subckt rx_slicer inp inn thp thn clk q qb vdd vss
+ dvt_inp=0 dvt_inn=0 dvt_thp=0 dvt_thn=0

* tail and input pairs
* Each pair has its own tail at the same fin density, so G follows the fin
* ratio 7/2 (3.8 to 4.1 over the corners). A shift of one pair's threshold
* voltage then moves its own tail node instead of drawing current from the
* other pair, which keeps G above 3.5 under mismatch. slvt keeps both pairs
* in strong inversion at 0.33 V common mode.
Ntaild  taild clk   vss   vss  nmos_lvt   l=20n nfin=2   $ data share of the 9-fin tail
Ntailt  tailt clk   vss   vss  nmos_lvt   l=20n nfin=7   $ threshold share, same density
Ninp    x1    inp   taild vss  nmos_slvt  l=20n nfin=2   delvtrand={dvt_inp}  $ small input capacitance for the CTLE
Ninn    x2    inn   taild vss  nmos_slvt  l=20n nfin=2   delvtrand={dvt_inn}  $ matches Ninp
Nthp    x2    thp   tailt vss  nmos_slvt  l=20n nfin=7   delvtrand={dvt_thp}  $ 3.5 x the data pair sets G
Nthn    x1    ref   tailt vss  nmos_slvt  l=20n nfin=7   delvtrand={dvt_thn}  $ matches Nthp

* regeneration
Nlatn1  a1    a2    x1    vss  nmos_slvt  l=20n nfin=3   $ larger gives no speed, load-limited
Nlatn2  a2    a1    x2    vss  nmos_slvt  l=20n nfin=3   $ matches Nlatn1
Nlatp1  a1    a2    vdd   vdd  pmos_slvt  l=20n nfin=2   $ ends the common-mode dip of a1 and a2
Nlatp2  a2    a1    vdd   vdd  pmos_slvt  l=20n nfin=2   $ matches Nlatp1

* precharge
Npre1   a1    clk   vdd   vdd  pmos_lvt   l=20n nfin=2   $ full reset within the 62.5 ps low phase
Npre2   a2    clk   vdd   vdd  pmos_lvt   l=20n nfin=2   $ matches Npre1
Npre3   x1    clk   vdd   vdd  pmos_lvt   l=20n nfin=1   $ minimum, a1 also pulls x1 up
Npre4   x2    clk   vdd   vdd  pmos_lvt   l=20n nfin=1   $ matches Npre3

* output buffers
* Each latch node drives one inverter and nothing else, so its load at the
* start of evaluation is the same whatever the last decision. A pmos of the
* set-reset latch on a1 or a2 loaded them by the state of q and moved the
* trip point 3.5 mV against the last decision. The first inverters switch
* low, so the common-mode dip of a1 and a2 does not reach the latch.
Nbp1    b1    a1    vdd   vdd  pmos_lvt   l=20n nfin=2   $ weak pull-up, low threshold
Nbn1    b1    a1    vss   vss  nmos_slvt  l=20n nfin=2   $ strong pull-down, low threshold
Nbp2    b2    a2    vdd   vdd  pmos_lvt   l=20n nfin=2   $ matches Nbp1
Nbn2    b2    a2    vss   vss  nmos_slvt  l=20n nfin=2   $ matches Nbn1
Ncp1    c1    b1    vdd   vdd  pmos_slvt  l=20n nfin=1   $ restores c1 in the precharge phase only
Ncn1    c1    b1    vss   vss  nmos_slvt  l=20n nfin=2   $ pulls the set pmos on, light load on b1
Ncp2    c2    b2    vdd   vdd  pmos_slvt  l=20n nfin=1   $ matches Ncp1
Ncn2    c2    b2    vss   vss  nmos_slvt  l=20n nfin=2   $ matches Ncn1

* set-reset latch
* q rises two inverters after a1 falls and falls one inverter after a2
* falls. The keeper only holds q and qb through the precharge phase.
Nsetp   q     c1    vdd   vdd  pmos_slvt  l=20n nfin=3   $ overpowers the rvt keeper quickly
Nsetn   q     b2    vss   vss  nmos_slvt  l=20n nfin=3   $ matches Nsetp
Nrstp   qb    c2    vdd   vdd  pmos_slvt  l=20n nfin=3   $ matches Nsetp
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
Ctaild  taild vss   {0.15f*wire_scale*cspread}
Ctailt  tailt vss   {0.15f*wire_scale*cspread}
Cx1     x1    vss   {0.15f*wire_scale*cspread}
Cx2     x2    vss   {0.15f*wire_scale*cspread}
Ca1     a1    vss   {0.15f*wire_scale*cspread}
Ca2     a2    vss   {0.15f*wire_scale*cspread}
Cb1     b1    vss   {0.15f*wire_scale*cspread}
Cb2     b2    vss   {0.15f*wire_scale*cspread}
Cc1     c1    vss   {0.15f*wire_scale*cspread}
Cc2     c2    vss   {0.15f*wire_scale*cspread}
Cref_w  ref   vss   {0.15f*wire_scale*cspread}
.ends rx_slicer
