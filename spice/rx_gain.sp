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
Ninpn   outn  inp   vss   vss  nmos_lvt   l=20n nfin=40 delvtrand={dvt_inp}     $ sets gm for 20 GHz at tt with the output capacitance
Ninpp   outn  inp   vdd   vdd  pmos_lvt   l=20n nfin=64 delvtrand={dvt_inp_p}   $ 1.6 x, trip point above v50, as the loop only pulls down
Ninnn   outp  inn   vss   vss  nmos_lvt   l=20n nfin=40 delvtrand={dvt_inn}     $ matches Ninpn
Ninnp   outp  inn   vdd   vdd  pmos_lvt   l=20n nfin=64 delvtrand={dvt_inn_p}   $ matches Ninpp

* ---------------------------------------------------------------- diode loads
Ndpn    outp  outp  vss   vss  nmos_lvt   l=20n nfin=14                         $ 0.35 x the input inverter, gain 2.0 to 2.2 with the output conductance
Ndpp    outp  outp  vdd   vdd  pmos_lvt   l=20n nfin=22                         $ same ratio as the input inverter
Ndnn    outn  outn  vss   vss  nmos_lvt   l=20n nfin=14                         $ matches Ndpn
Ndnp    outn  outn  vdd   vdd  pmos_lvt   l=20n nfin=22                         $ matches Ndpp

* ---------------------------------------------------------------- common-mode clamp
Ncpn    outp  cm    vss   vss  nmos_lvt   l=20n nfin=48                         $ 1.2 x the input inverter, common-mode load 2.7 x the differential
Ncpp    outp  cm    vdd   vdd  pmos_lvt   l=20n nfin=76                         $ same ratio as the input inverter
Ncnn    outn  cm    vss   vss  nmos_lvt   l=20n nfin=48                         $ matches Ncpn
Ncnp    outn  cm    vdd   vdd  pmos_lvt   l=20n nfin=76                         $ matches Ncpp

* ---------------------------------------------------------------- midpoint
* The capacitors carry the midpoint above the corner of the resistors, so the
* clamp gates follow the output common mode at the data rate.
Rmp     outp  cm    {20k*rspread}                                                $ 0.05 mS, 2% of the differential load
Rmn     outn  cm    {20k*rspread}                                                $ matches Rmp
Cmp     outp  cm    {15f*cspread}                                               $ sets the bandwidth and so the noise, 0.40 mV at tt
Cmn     outn  cm    {15f*cspread}                                               $ matches Cmp

* ---------------------------------------------------------------- common-mode loop
* A rising output common mode pulls trim down and raises the current into cm.
* Rdown returns that current to vss. cm settles a few tens of mV above the
* outputs, where the clamp sinks what the input inverters' high trip point
* gives.
Rsp     outp  sense {20k*rspread}                                                $ 2% of the differential load
Rsn     outn  sense {20k*rspread}                                                $ matches Rsp
Nref    diode ref   tail  vss  nmos_slvt  l=20n nfin=4                          $ diode side, sizes as in rx_ctle's loop
Nsense  trim  sense tail  vss  nmos_slvt  l=20n nfin=4                          $ matches Nref
Nmd     diode diode vdd   vdd  pmos_slvt  l=20n nfin=4                          $ mirror, about 15 uA a side
Nmo     trim  diode vdd   vdd  pmos_slvt  l=20n nfin=4                          $ matches Nmd
Rtail   tail  vss   {4k*rspread}                                                $ about 30 uA in the pair, so trim slews in 4 ns at ss_hot
Ccomp   trim  vdd   {150f*cspread}                                              $ dominant pole of the loop
Ntrim   cm    trim  vdd   vdd  pmos_slvt  l=20n nfin=4                          $ same as Nmd, so its current at zero error is near what Rdown needs
Rdown   cm    vss   {35k*rspread}                                                $ cm near v50 with about 10 uA from Ntrim

* ---------------------------------------------------------------- wire loads
Cwcm    cm     vss  {0.15f*wire_scale*cspread}
Cwsense sense  vss  {0.15f*wire_scale*cspread}
Cwdiode diode  vss  {0.15f*wire_scale*cspread}
Cwtrim  trim   vss  {0.15f*wire_scale*cspread}
Cwtail  tail   vss  {0.15f*wire_scale*cspread}
.ends rx_gain
