* ----------------------------------------------------------------
* rx_ctle.sp: pseudo-differential degenerated CTLE with boost bit
* ----------------------------------------------------------------

* One branch has a degenerated nmos and a degenerated pmos on the same
* gate. Each input device drives a diode, and the two mirror outputs meet
* on a divider with a pmos trim source that the common-mode loop sets.
* The diodes hold both drains near the opposite rail, so the input
* devices stay saturated at the outer PAM4 levels. The branch does not
* invert.
.subckt rx_ctle_branch in out boost trim vdd vss dvt_n=0 dvt_p=0

* ---------------------------------------------------------------- input pair
Nin    dn   in     sn   vss  nmos_slvt  l=20n nfin=40 delvtrand={dvt_n}    $ 49 uA at ss_hot, gm x Rs near 3.3
Nip    dp   in     sp   vdd  pmos_slvt  l=20n nfin=48 delvtrand={dvt_p}    $ matches the nmos current at ss_hot

* ---------------------------------------------------------------- degeneration
Rsn    sn   vss    {2500*rspread}                                          $ source at 0.15 V, which leaves 0.32 V across Nin
Csn    sn   vss    {14f*cspread}
Rsp    sp   vdd    {2500*rspread}
Csp    sp   vdd    {14f*cspread}

* ---------------------------------------------------------------- boost capacitors
* The pmos-side capacitor returns to vss through an nmos switch so that one
* polarity of the boost bit drives both switches.
Cbn    sn   bn     {12f*cspread}
Cbp    sp   bp     {12f*cspread}
Nbn    bn   boost  vss  vss  nmos_slvt  l=20n nfin=32                      $ 210 ohm at ss_hot keeps its pole above 20 GHz
Nbp    bp   boost  vss  vss  nmos_slvt  l=20n nfin=32                      $ 210 ohm at ss_hot keeps its pole above 20 GHz

* ---------------------------------------------------------------- mirrors
Npd    dn   dn     vdd  vdd  pmos_slvt  l=20n nfin=32                      $ wide for a low diode voltage, dn near 0.47 V
Npo    out  dn     vdd  vdd  pmos_slvt  l=20n nfin=32                      $ unity mirror
Nnd    dp   dp     vss  vss  nmos_slvt  l=20n nfin=32                      $ wide for a low diode voltage, dp near 0.21 V
Nno    out  dp     vss  vss  nmos_slvt  l=20n nfin=32                      $ unity mirror

* ---------------------------------------------------------------- load
* The divider sits below mid-supply so that the trim source always carries
* current and the loop can move the output both ways at every corner.
Rup    vdd  out    {4000*rspread}
Rdn    out  vss    {2400*rspread}
Ntrim  out  trim   vdd  vdd  pmos_slvt  l=20n nfin=20                      $ loop range at every corner
Cout   out  vss    {6f*cspread}

* ---------------------------------------------------------------- wire loads
Cwsn   sn   vss    {0.15f*wire_scale*cspread}
Cwsp   sp   vss    {0.15f*wire_scale*cspread}
Cwdn   dn   vss    {0.15f*wire_scale*cspread}
Cwdp   dp   vss    {0.15f*wire_scale*cspread}
Cwbn   bn   vss    {0.15f*wire_scale*cspread}
Cwbp   bp   vss    {0.15f*wire_scale*cspread}
.ends rx_ctle_branch

* The branches do not invert, so the data branch drives outp and the
* reference branch outn, and outp - outn follows in - ref. The loop senses
* outn, which carries no data, against ref and sets the trim source of
* both branches.
.subckt rx_ctle in ref boost outp outn vdd vss
+ dvt_in=0 dvt_ref=0 dvt_in_p=0 dvt_ref_p=0

* ---------------------------------------------------------------- branches
Xdata  in   outp  boost  trim  vdd  vss  rx_ctle_branch  dvt_n={dvt_in}  dvt_p={dvt_in_p}
Xref   ref  outn  boost  trim  vdd  vss  rx_ctle_branch  dvt_n={dvt_ref} dvt_p={dvt_ref_p}

* ---------------------------------------------------------------- common-mode loop
* A rising outn raises trim and cuts the trim current. The 50 fF to vdd is the
* dominant pole and lifts trim with the supply at power-up, so the trim
* sources start off.
Nsense sense outn   tail vss  nmos_slvt  l=20n nfin=4                      $ diode side, non-inverting to trim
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
