* ----------------------------------------------------------------
* rx_term.sp: split pad termination with 5-bit leg trim
* ----------------------------------------------------------------
.subckt rx_term pad up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 vdd vss

* ---------------------------------------------------------------- up-code inverters
N1   up4_b  up4  vss  vss  nmos_lvt  l=20n  nfin=1    $ static code, speed irrelevant
N2   up4_b  up4  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ static code, speed irrelevant
N3   up3_b  up3  vss  vss  nmos_lvt  l=20n  nfin=1    $ static code, speed irrelevant
N4   up3_b  up3  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ static code, speed irrelevant
N5   up2_b  up2  vss  vss  nmos_lvt  l=20n  nfin=1    $ static code, speed irrelevant
N6   up2_b  up2  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ static code, speed irrelevant
N7   up1_b  up1  vss  vss  nmos_lvt  l=20n  nfin=1    $ static code, speed irrelevant
N8   up1_b  up1  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ static code, speed irrelevant
N9   up0_b  up0  vss  vss  nmos_lvt  l=20n  nfin=1    $ static code, speed irrelevant
N10  up0_b  up0  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ static code, speed irrelevant

* ---------------------------------------------------------------- pull-up leg
N11  pu_base  vss    vdd  vdd  pmos_lvt  l=20n  nfin=512  $ 32 units, always on
N12  pu4      up4_b  vdd  vdd  pmos_lvt  l=20n  nfin=256  $ 16 units
N13  pu3      up3_b  vdd  vdd  pmos_lvt  l=20n  nfin=128  $ 8 units
N14  pu2      up2_b  vdd  vdd  pmos_lvt  l=20n  nfin=64   $ 4 units
N15  pu1      up1_b  vdd  vdd  pmos_lvt  l=20n  nfin=32   $ 2 units
N16  pu0      up0_b  vdd  vdd  pmos_lvt  l=20n  nfin=16   $ unit switch near 10% of its segment at tt
R1   pu_base  pad    {131.25*rspread}
R2   pu4      pad    {262.5*rspread}
R3   pu3      pad    {525*rspread}
R4   pu2      pad    {1050*rspread}
R5   pu1      pad    {2100*rspread}
R6   pu0      pad    {4200*rspread}

* ---------------------------------------------------------------- pull-down leg
N17  pd_base  vdd  vss  vss  nmos_lvt  l=20n  nfin=384  $ 32 units, always on
N18  pd4      dn4  vss  vss  nmos_lvt  l=20n  nfin=192  $ 16 units
N19  pd3      dn3  vss  vss  nmos_lvt  l=20n  nfin=96   $ 8 units
N20  pd2      dn2  vss  vss  nmos_lvt  l=20n  nfin=48   $ 4 units
N21  pd1      dn1  vss  vss  nmos_lvt  l=20n  nfin=24   $ 2 units
N22  pd0      dn0  vss  vss  nmos_lvt  l=20n  nfin=12   $ unit switch near 10% of its segment at tt
R7   pd_base  pad    {131.25*rspread}
R8   pd4      pad    {262.5*rspread}
R9   pd3      pad    {525*rspread}
R10  pd2      pad    {1050*rspread}
R11  pd1      pad    {2100*rspread}
R12  pd0      pad    {4200*rspread}

* ---------------------------------------------------------------- wire loads
C1   up4_b    vss  {0.15f*wire_scale*cspread}
C2   up3_b    vss  {0.15f*wire_scale*cspread}
C3   up2_b    vss  {0.15f*wire_scale*cspread}
C4   up1_b    vss  {0.15f*wire_scale*cspread}
C5   up0_b    vss  {0.15f*wire_scale*cspread}
C6   pu_base  vss  {0.15f*wire_scale*cspread}
C7   pu4      vss  {0.15f*wire_scale*cspread}
C8   pu3      vss  {0.15f*wire_scale*cspread}
C9   pu2      vss  {0.15f*wire_scale*cspread}
C10  pu1      vss  {0.15f*wire_scale*cspread}
C11  pu0      vss  {0.15f*wire_scale*cspread}
C12  pd_base  vss  {0.15f*wire_scale*cspread}
C13  pd4      vss  {0.15f*wire_scale*cspread}
C14  pd3      vss  {0.15f*wire_scale*cspread}
C15  pd2      vss  {0.15f*wire_scale*cspread}
C16  pd1      vss  {0.15f*wire_scale*cspread}
C17  pd0      vss  {0.15f*wire_scale*cspread}

.ends rx_term
