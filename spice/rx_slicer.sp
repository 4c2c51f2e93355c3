* ----------------------------------------------------------------
* rx_slicer.sp: StrongARM slicer with threshold pair and SR latch
* ----------------------------------------------------------------

.subckt rx_slicer inp inn thp thn clk q qb vdd vss
+ dvt_inp=0 dvt_inn=0 dvt_thp=0 dvt_thn=0

* tail and input pairs
* Both pairs share one tail at equal current density, so G is the fin ratio
* 7/2 = 3.5. slvt keeps them in strong inversion at 0.33 V common mode.
Ntail   tail  clk   vss   vss  nmos_lvt   l=20n nfin=10  $ tail sized for 35 ps from 1 mV at ss_hot
Ninp    x1    inp   tail  vss  nmos_slvt  l=20n nfin=2   delvtrand={dvt_inp}  $ small input capacitance for the CTLE
Ninn    x2    inn   tail  vss  nmos_slvt  l=20n nfin=2   delvtrand={dvt_inn}  $ matches Ninp
Nthp    x2    thp   tail  vss  nmos_slvt  l=20n nfin=7   delvtrand={dvt_thp}  $ 3.5 x the data pair sets G
Nthn    x1    thn   tail  vss  nmos_slvt  l=20n nfin=7   delvtrand={dvt_thn}  $ matches Nthp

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
* The buffers keep the latch load on a1 and a2 independent of the last
* decision. Their threshold is skewed low so the common-mode dip of a1 and
* a2 at the start of evaluation does not reach the reset drivers.
Nbp1    b1    a1    vdd   vdd  pmos_lvt   l=20n nfin=2   $ weak pull-up, low threshold
Nbn1    b1    a1    vss   vss  nmos_slvt  l=20n nfin=2   $ strong pull-down, low threshold
Nbp2    b2    a2    vdd   vdd  pmos_lvt   l=20n nfin=2   $ matches Nbp1
Nbn2    b2    a2    vss   vss  nmos_slvt  l=20n nfin=2   $ matches Nbn1

* set-reset latch
* q rises straight from a1 and falls one buffer later from a2. The keeper
* only holds q and qb through the precharge phase.
Nsetp   q     a1    vdd   vdd  pmos_slvt  l=20n nfin=3   $ overpowers the rvt keeper quickly
Nsetn   q     b2    vss   vss  nmos_slvt  l=20n nfin=3   $ matches Nsetp
Nrstp   qb    a2    vdd   vdd  pmos_slvt  l=20n nfin=3   $ matches Nsetp
Nrstn   qb    b1    vss   vss  nmos_slvt  l=20n nfin=3   $ matches Nsetp
Nkp1    q     qb    vdd   vdd  pmos_rvt   l=20n nfin=1   $ weakest keeper
Nkn1    q     qb    vss   vss  nmos_rvt   l=20n nfin=1   $ weakest keeper
Nkp2    qb    q     vdd   vdd  pmos_rvt   l=20n nfin=1   $ weakest keeper
Nkn2    qb    q     vss   vss  nmos_rvt   l=20n nfin=1   $ weakest keeper

* wire loads
Ctail   tail  vss   {0.15f*cspread}
Cx1     x1    vss   {0.15f*cspread}
Cx2     x2    vss   {0.15f*cspread}
Ca1     a1    vss   {0.15f*cspread}
Ca2     a2    vss   {0.15f*cspread}
Cb1     b1    vss   {0.15f*cspread}
Cb2     b2    vss   {0.15f*cspread}
.ends rx_slicer
