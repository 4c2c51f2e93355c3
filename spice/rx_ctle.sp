* ----------------------------------------------------------------
* rx_ctle.sp: pseudo-differential degenerated CTLE with boost bit
* ----------------------------------------------------------------

* One branch is a source-degenerated inverter loaded by a divider to mid-supply,
* which holds its output on vdd/2 without a feedback loop. At a PAM4 outer level
* one half nearly cuts off, so the outer level steps are about 30% smaller.
.subckt rx_ctle_branch in out boost vdd vss dvt_n=0 dvt_p=0

* ---------------------------------------------------------------- input pair
Nin    out  in     sn   vss  nmos_slvt  l=20n nfin=100 delvtrand={dvt_n}   $ Vgs near 0.22 V leaves 0.12 V for degeneration
Nip    out  in     sp   vdd  pmos_slvt  l=20n nfin=112 delvtrand={dvt_p}   $ balances the nmos so the output sits on vdd/2

* ---------------------------------------------------------------- degeneration
Rsn    sn   vss    {800*rspread}
Csn    sn   vss    {25f*cspread}
Rsp    sp   vdd    {800*rspread}
Csp    sp   vdd    {25f*cspread}

* ---------------------------------------------------------------- boost capacitors
* The pmos-side capacitor returns to vss through an nmos switch so that one
* polarity of the boost bit drives both switches.
Cbn    sn   bn     {30f*cspread}
Cbp    sp   bp     {30f*cspread}
Nbn    bn   boost  vss  vss  nmos_slvt  l=20n nfin=32                      $ 210 ohm at ss_hot keeps its pole above 20 GHz
Nbp    bp   boost  vss  vss  nmos_slvt  l=20n nfin=32                      $ 210 ohm at ss_hot keeps its pole above 20 GHz

* ---------------------------------------------------------------- load
Rup    vdd  out    {700*rspread}
Rdn    out  vss    {700*rspread}

* ---------------------------------------------------------------- wire loads
Cwsn   sn   vss    {0.15f*cspread}
Cwsp   sp   vss    {0.15f*cspread}
Cwbn   bn   vss    {0.15f*cspread}
Cwbp   bp   vss    {0.15f*cspread}
.ends rx_ctle_branch

* The data branch inverts onto outn and the reference branch onto outp, so
* outp - outn follows in - ref.
.subckt rx_ctle in ref boost outp outn vdd vss
+ dvt_in=0 dvt_ref=0 dvt_in_p=0 dvt_ref_p=0

Xdata  in   outn  boost  vdd  vss  rx_ctle_branch  dvt_n={dvt_in}  dvt_p={dvt_in_p}
Xref   ref  outp  boost  vdd  vss  rx_ctle_branch  dvt_n={dvt_ref} dvt_p={dvt_ref_p}
.ends rx_ctle
