* ----------------------------------------------------------------
* rx_gain.sp: shared differential gain stage of gain two
* ----------------------------------------------------------------

* Each input drives an lvt inverter whose sources sit on the rails, so no
* source node follows the single-ended swing from the CTLE. A diode-connected
* inverter of the same type sets the differential gain as a ratio of like
* devices. The clamp inverters take their gates from cm, the midpoint of the
* outputs, so they load only the common mode and split the swing over both
* outputs. The loop holds the output common mode on ref by a small current
* into cm, which lifts the clamp gates and pulls both outputs down.
.subckt rx_gain inp inn ref outp outn vdd vss
+ dvt_inp=0 dvt_inp_p=0 dvt_inn=0 dvt_inn_p=0

* ---------------------------------------------------------------- input inverters
Ninpn   outn  inp   vss   vss  nmos_lvt   l=20n nfin=40 delvtrand={dvt_inp}     $ 5.6 mS with Ninpp at tt, sets the noise
Ninpp   outn  inp   vdd   vdd  pmos_lvt   l=20n nfin=64 delvtrand={dvt_inp_p}   $ 1.6 x the nmos puts the trip point above v50
Ninnn   outp  inn   vss   vss  nmos_lvt   l=20n nfin=40 delvtrand={dvt_inn}     $ matches Ninpn
Ninnp   outp  inn   vdd   vdd  pmos_lvt   l=20n nfin=64 delvtrand={dvt_inn_p}   $ matches Ninpp

* ---------------------------------------------------------------- diode loads
Ndpn    outp  outp  vss   vss  nmos_lvt   l=20n nfin=14                         $ 0.4 x the input inverter, gain near 2 with the output conductance
Ndpp    outp  outp  vdd   vdd  pmos_lvt   l=20n nfin=22                         $ same ratio as the input inverter
Ndnn    outn  outn  vss   vss  nmos_lvt   l=20n nfin=14                         $ matches Ndpn
Ndnp    outn  outn  vdd   vdd  pmos_lvt   l=20n nfin=22                         $ matches Ndpp

* ---------------------------------------------------------------- common-mode clamp
Ncpn    outp  cm    vss   vss  nmos_lvt   l=20n nfin=48                         $ 1.2 x the input inverter, common-mode load three times the differential
Ncpp    outp  cm    vdd   vdd  pmos_lvt   l=20n nfin=76                         $ same ratio as the input inverter
Ncnn    outn  cm    vss   vss  nmos_lvt   l=20n nfin=48                         $ matches Ncpn
Ncnp    outn  cm    vdd   vdd  pmos_lvt   l=20n nfin=76                         $ matches Ncpp

* ---------------------------------------------------------------- midpoint
* The capacitors carry the midpoint above the corner of the resistors, so the
* clamp gates follow the output common mode at the data rate.
Rmp     outp  cm    {20k*rspread}                                                $ 0.2 mS, a small share of the differential load
Rmn     outn  cm    {20k*rspread}
Cmp     outp  cm    {15f*cspread}                                               $ output pole near 18 GHz at tt with the slicer load
Cmn     outn  cm    {15f*cspread}

* ---------------------------------------------------------------- common-mode loop
* A rising output common mode pulls trim down and raises the current into cm.
Rsp     outp  sense {20k*rspread}
Rsn     outn  sense {20k*rspread}
Nref    diode ref   tail  vss  nmos_slvt  l=20n nfin=4                          $ diode side
Nsense  trim  sense tail  vss  nmos_slvt  l=20n nfin=4
Nmd     diode diode vdd   vdd  pmos_slvt  l=20n nfin=4
Nmo     trim  diode vdd   vdd  pmos_slvt  l=20n nfin=4
Rtail   tail  vss   {4k*rspread}                                                $ about 30 uA in the pair, so trim slews in 4 ns at ss_hot
Ccomp   trim  vdd   {150f*cspread}                                              $ dominant pole of the loop
Ntrim   cm    trim  vdd   vdd  pmos_slvt  l=20n nfin=4                          $ mirrors Nmd, 10 uA at balance
Rdown   cm    vss   {35k*rspread}

* ---------------------------------------------------------------- wire loads
Cwcm    cm     vss  {0.15f*wire_scale*cspread}
Cwsense sense  vss  {0.15f*wire_scale*cspread}
Cwdiode diode  vss  {0.15f*wire_scale*cspread}
Cwtrim  trim   vss  {0.15f*wire_scale*cspread}
Cwtail  tail   vss  {0.15f*wire_scale*cspread}
.ends rx_gain
