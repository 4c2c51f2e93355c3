* ------------------------------------------------------------------------
* rx_calmux.sp: slicer input mux for mission and calibration
* ------------------------------------------------------------------------

.subckt rx_calmux ctlep ctlen v50 vcal_up vcal_dn sel1 sel0 inp inn vdd vss

* select decode
Nsel0n    sel0b     sel0      vss      vss  nmos_lvt   l=20n nfin=1   $ DC control, four gates of load
Nsel0p    sel0b     sel0      vdd      vdd  pmos_lvt   l=20n nfin=1   $ matches Nsel0n
Nsel1n    sel1b     sel1      vss      vss  nmos_lvt   l=20n nfin=1   $ DC control, four gates of load
Nsel1p    sel1b     sel1      vdd      vdd  pmos_lvt   l=20n nfin=1   $ matches Nsel1n
Nnorn1    mission   sel1      vss      vss  nmos_lvt   l=20n nfin=1   $ DC control
Nnorn0    mission   sel0      vss      vss  nmos_lvt   l=20n nfin=1   $ DC control
Nnorp1    norstack  sel1      vdd      vdd  pmos_lvt   l=20n nfin=2   $ two in series, doubled
Nnorp0    mission   sel0      norstack vdd  pmos_lvt   l=20n nfin=2   $ two in series, doubled
Nmisn     missionb  mission   vss      vss  nmos_lvt   l=20n nfin=1   $ DC control
Nmisp     missionb  mission   vdd      vdd  pmos_lvt   l=20n nfin=1   $ matches Nmisn

* mission path
Nmpn      ctlep     mission   inp      vss  nmos_slvt  l=20n nfin=6   $ 1.3 kohm at ss_hot, 4 ps with the slicer gate
Nmpp      ctlep     missionb  inp      vdd  pmos_slvt  l=20n nfin=6   $ pairs with Nmpn near mid-supply
Nmnn      ctlen     mission   inn      vss  nmos_slvt  l=20n nfin=6   $ same as Nmpn, matched paths
Nmnp      ctlen     missionb  inn      vdd  pmos_slvt  l=20n nfin=6   $ same as Nmpp

* calibration tree on inp
Nupn      vcal_up   sel0b     pick     vss  nmos_lvt   l=20n nfin=2   $ DC path, drives gates only
Nupp      vcal_up   sel0      pick     vdd  pmos_lvt   l=20n nfin=2   $ matches Nupn
Ndnn      vcal_dn   sel0      pick     vss  nmos_lvt   l=20n nfin=2   $ matches Nupn
Ndnp      vcal_dn   sel0b     pick     vdd  pmos_lvt   l=20n nfin=2   $ matches Nupn
Nmidn     v50       sel1b     calp     vss  nmos_lvt   l=20n nfin=2   $ matches Nupn
Nmidp     v50       sel1      calp     vdd  pmos_lvt   l=20n nfin=2   $ matches Nupn
Npickn    pick      sel1      calp     vss  nmos_lvt   l=20n nfin=2   $ matches Nupn
Npickp    pick      sel1b     calp     vdd  pmos_lvt   l=20n nfin=2   $ matches Nupn
Ncalpn    calp      missionb  inp      vss  nmos_lvt   l=20n nfin=2   $ small, it loads the mission node when off
Ncalpp    calp      mission   inp      vdd  pmos_lvt   l=20n nfin=2   $ matches Ncalpn

* calibration path on inn
* The gate tied on repeats the sel1 gate of the inp tree, so with both
* inputs on v50 the kickback of each slicer input recovers through equal
* resistance and the trimmed offset holds.
Nrepn     v50       vdd       caln     vss  nmos_lvt   l=20n nfin=2   $ same as Nmidn, always on
Nrepp     v50       vss       caln     vdd  pmos_lvt   l=20n nfin=2   $ same as Nmidp, always on
Ncalnn    caln      missionb  inn      vss  nmos_lvt   l=20n nfin=2   $ same as Ncalpn
Ncalnp    caln      mission   inn      vdd  pmos_lvt   l=20n nfin=2   $ same as Ncalpp

* wire loads
Cw1       sel0b     vss  {0.15f*wire_scale*cspread}
Cw2       sel1b     vss  {0.15f*wire_scale*cspread}
Cw3       mission   vss  {0.15f*wire_scale*cspread}
Cw4       missionb  vss  {0.15f*wire_scale*cspread}
Cw5       norstack  vss  {0.15f*wire_scale*cspread}
Cw6       pick      vss  {0.15f*wire_scale*cspread}
Cw7       calp      vss  {0.15f*wire_scale*cspread}
Cw8       caln      vss  {0.15f*wire_scale*cspread}

.ends rx_calmux
