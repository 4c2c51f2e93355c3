* ----------------------------------------------------------------
* rx_ctle.sp: pseudo-differential degenerated CTLE with boost bit
* ----------------------------------------------------------------

* One branch is a source-degenerated inverter. Its load is a divider in
* parallel with an nmos and a pmos diode, and a pmos trim source that the
* common-mode loop sets. The diodes conduct more at ff_cold and less at
* ss_hot, which offsets the drift of the degenerated transconductance and
* holds the gain from the pad between 0.72 and 0.75 over the corners.
.subckt rx_ctle_branch in out boost trim vdd vss dvt_n=0 dvt_p=0

* ---------------------------------------------------------------- input pair
Nin    out  in     sn   vss  nmos_slvt  l=20n nfin=80 delvtrand={dvt_n}    $ 80 uA and 2.1 mS at tt, so gm x Rs is about 4
Nip    out  in     sp   vdd  pmos_slvt  l=20n nfin=96 delvtrand={dvt_p}    $ matches the nmos transconductance

* ---------------------------------------------------------------- degeneration
* The fixed capacitors alone give about 2 dB at 8 GHz for the short trace.
Rsn    sn   vss    {1900*rspread}
Csn    sn   vss    {14f*cspread}
Rsp    sp   vdd    {1900*rspread}
Csp    sp   vdd    {14f*cspread}

* ---------------------------------------------------------------- boost capacitors
* The pmos-side capacitor returns to vss through an nmos switch so that one
* polarity of the boost bit drives both switches.
Cbn    sn   bn     {12f*cspread}
Cbp    sp   bp     {12f*cspread}
Nbn    bn   boost  vss  vss  nmos_slvt  l=20n nfin=32                      $ 210 ohm at ss_hot keeps its pole above 20 GHz
Nbp    bp   boost  vss  vss  nmos_slvt  l=20n nfin=32                      $ 210 ohm at ss_hot keeps its pole above 20 GHz

* ---------------------------------------------------------------- load
* The divider sits below mid-supply so that the trim source always carries
* current and the loop can move the output both ways at every corner.
Rup    vdd  out    {4000*rspread}
Rdn    out  vss    {2400*rspread}
Ndn    out  out    vss  vss  nmos_slvt  l=20n nfin=2                       $ corner-tracking part of the load, 0.33 mS with Ndp at tt
Ndp    out  out    vdd  vdd  pmos_slvt  l=20n nfin=2
Ntrim  out  trim   vdd  vdd  pmos_slvt  l=20n nfin=20                      $ 65 uA at tt, 43 uA at ss_hot, 96 uA at ff_cold
Cout   out  vss    {6f*cspread}                                            $ output pole near 9 GHz at tt

* ---------------------------------------------------------------- wire loads
Cwsn   sn   vss    {0.15f*wire_scale*cspread}
Cwsp   sp   vss    {0.15f*wire_scale*cspread}
Cwbn   bn   vss    {0.15f*wire_scale*cspread}
Cwbp   bp   vss    {0.15f*wire_scale*cspread}
.ends rx_ctle_branch

* The data branch inverts onto outn and the reference branch onto outp, so
* outp - outn follows in - ref. The loop senses outp, which carries no data,
* against ref and sets the trim source of both branches.
.subckt rx_ctle in ref boost outp outn vdd vss
+ dvt_in=0 dvt_ref=0 dvt_in_p=0 dvt_ref_p=0

* ---------------------------------------------------------------- branches
Xdata  in   outn  boost  trim  vdd  vss  rx_ctle_branch  dvt_n={dvt_in}  dvt_p={dvt_in_p}
Xref   ref  outp  boost  trim  vdd  vss  rx_ctle_branch  dvt_n={dvt_ref} dvt_p={dvt_ref_p}

* ---------------------------------------------------------------- common-mode loop
* A rising outp raises trim and cuts the trim current. The 50 fF to vdd is the
* dominant pole and lifts trim with the supply at power-up, so the trim
* sources start off.
Nsense sense outp   tail vss  nmos_slvt  l=20n nfin=4                      $ diode side, non-inverting to trim
Nset   trim  ref    tail vss  nmos_slvt  l=20n nfin=4
Nmd    sense sense  vdd  vdd  pmos_slvt  l=20n nfin=4
Nmo    trim  sense  vdd  vdd  pmos_slvt  l=20n nfin=4
Rtail  tail  vss    {6k*rspread}                                           $ about 20 uA in the pair
Ccomp  trim  vdd    {50f*cspread}

* ---------------------------------------------------------------- wire loads
Cwtrim  trim   vss  {0.15f*wire_scale*cspread}
Cwsense sense  vss  {0.15f*wire_scale*cspread}
Cwtail  tail   vss  {0.15f*wire_scale*cspread}
.ends rx_ctle
