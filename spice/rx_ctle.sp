* ----------------------------------------------------------------
* rx_ctle.sp: pseudo-differential degenerated CTLE with boost bit
* ----------------------------------------------------------------

* One branch has a degenerated nmos and a degenerated pmos on the same
* gate. Each input device drives a diode, and the two mirror outputs meet
* on a divider with a pmos trim source that the common-mode loop sets.
* The diodes hold both drains near the opposite rail, so the input
* devices stay saturated at the outer PAM4 levels. The branch does not
* invert.
*
* Every capacitor that sets the response is a gate in inversion. Its
* value falls at ss and rises at ff by about as much as the resistors rise
* and fall, so the peak stays near 8 GHz at every corner.
.subckt rx_ctle_branch in out boost boostb trim vdd vss dvt_n=0 dvt_p=0

* ---------------------------------------------------------------- input pair
Nin    dn   in     sn   vss  nmos_slvt  l=20n nfin=40 delvtrand={dvt_n}    $ 49 uA at ss_hot with 0.18 V from gate to source
Nip    dp   in     sp   vdd  pmos_slvt  l=20n nfin=48 delvtrand={dvt_p}    $ 54 uA at ss_hot, close to the nmos

* ---------------------------------------------------------------- degeneration
Rsn    sn   vss    {2500*rspread}                                          $ source at 0.15 V, which leaves 0.32 V across Nin
Ncsn   vdd  sn     vdd  vdd  pmos_slvt  l=20n nfin=200                     $ 10 fF at ss_hot, 2.8 dB at 8 GHz with the bit low
Rsp    sp   vdd    {2500*rspread}
Ncsp   vss  sp     vss  vss  nmos_slvt  l=20n nfin=200                     $ same as Ncsn

* ---------------------------------------------------------------- boost capacitors
* A switch off leaves its capacitor on a floating node, and the leak
* resistor gives that node its DC level.
Ncbn   bn   sn     bn   vdd  pmos_slvt  l=20n nfin=420                     $ 22 fF at ss_hot, 7 dB at 8 GHz with the bit high
Nsbn   bn   boostb vdd  vdd  pmos_slvt  l=20n nfin=40                      $ more fins than Nsbp for about its resistance
Rlbn   bn   vdd    {1meg*rspread}
Ncbp   bp   sp     bp   vss  nmos_slvt  l=20n nfin=420                     $ same as Ncbn
Nsbp   bp   boost  vss  vss  nmos_slvt  l=20n nfin=32                      $ 210 ohm at ss_hot, pole with Ncbp near 34 GHz
Rlbp   bp   vss    {1meg*rspread}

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
Ncout  vss  out    vss  vss  nmos_slvt  l=20n nfin=60                      $ output pole, peak near 7 GHz at ss_hot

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

* ---------------------------------------------------------------- boost inverter
Nbn    boostb boost vss  vss  nmos_slvt  l=20n nfin=2                      $ static bit, drives gates only
Nbp    boostb boost vdd  vdd  pmos_slvt  l=20n nfin=2

* ---------------------------------------------------------------- branches
Xdata  in   outp  boost  boostb  trim  vdd  vss  rx_ctle_branch  dvt_n={dvt_in}  dvt_p={dvt_in_p}
Xref   ref  outn  boost  boostb  trim  vdd  vss  rx_ctle_branch  dvt_n={dvt_ref} dvt_p={dvt_ref_p}

* ---------------------------------------------------------------- common-mode loop
* A rising outn raises trim and cuts the trim current. The capacitance on
* trim is the dominant pole. It is split two to one between vdd and vss,
* so that trim starts near its working level at power-up.
Nsense sense outn   tail vss  nmos_slvt  l=20n nfin=4                      $ diode side, non-inverting to trim
Nset   trim  ref    tail vss  nmos_slvt  l=20n nfin=4
Nmd    sense sense  vdd  vdd  pmos_slvt  l=20n nfin=4
Nmo    trim  sense  vdd  vdd  pmos_slvt  l=20n nfin=4
Rtail  tail  vss    {6k*rspread}                                           $ about 20 uA in the pair
Ccompu trim  vdd    {200f*cspread}                                         $ dominant pole, below the pole of Cref
Ccompd trim  vss    {100f*cspread}

* ---------------------------------------------------------------- reference filter
* outn carries no data, so a large capacitor filters the reference
* branch's noise. Half of it goes to vdd, so that outn starts near
* mid-supply at power-up.
Crefu  outn  vdd    {250f*cspread}                                         $ 0.3 mV of reference noise at the slicer input
Crefd  outn  vss    {250f*cspread}

* ---------------------------------------------------------------- wire loads
Cwboost boostb vss  {0.15f*wire_scale*cspread}
Cwtrim  trim   vss  {0.15f*wire_scale*cspread}
Cwsense sense  vss  {0.15f*wire_scale*cspread}
Cwtail  tail   vss  {0.15f*wire_scale*cspread}
.ends rx_ctle
