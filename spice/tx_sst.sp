* ----------------------------------------------------------------
* tx_sst.sp: SST PAM4 driver with binary segments and pre-driver
* ----------------------------------------------------------------

* ---------------------------------------------------------------- unit
* Each leg is a 120 ohm resistor and about 30 ohm of switch at tt. The
* switch share is kept small so that the levels stay linear.
.subckt tx_sst_unit gate pad vdd vss
N1  leg  gate  vdd  vdd  pmos_lvt l=20n nfin=250  $ 30 ohm on, matches the pull-down at tt
N2  leg  gate  vss  vss  nmos_lvt l=20n nfin=182  $ 30 ohm on, matches the pull-up at tt
R1  leg  pad   {120*rspread}
C1  leg  vss   {0.15f*wire_scale*cspread}
.ends tx_sst_unit

.subckt tx_sst msb lsb pad vdd vss

* ---------------------------------------------------------------- msb pre-driver
* Three stages, so the pad follows msb. The msb first stage is more than
* twice the lsb one and the lsb second stage is oversized, which brings
* the msb and lsb delays to the pad within 1 ps of each other.
N1  msb_stage1  msb         vdd  vdd  pmos_lvt l=20n nfin=10   $ fan-out 3.3, sized for skew
N2  msb_stage1  msb         vss  vss  nmos_lvt l=20n nfin=7    $ fan-out 3.3, sized for skew
N3  msb_stage2  msb_stage1  vdd  vdd  pmos_lvt l=20n nfin=32   $ fan-out 3.8
N4  msb_stage2  msb_stage1  vss  vss  nmos_lvt l=20n nfin=24   $ fan-out 3.8
N5  msb_gate    msb_stage2  vdd  vdd  pmos_lvt l=20n nfin=120  $ fan-out 4.1 into two unit gates
N6  msb_gate    msb_stage2  vss  vss  nmos_lvt l=20n nfin=90   $ fan-out 4.1 into two unit gates

* ---------------------------------------------------------------- lsb pre-driver
N7  lsb_stage1  lsb         vdd  vdd  pmos_lvt l=20n nfin=4    $ fan-out 5, light load on tx_ser2
N8  lsb_stage1  lsb         vss  vss  nmos_lvt l=20n nfin=3    $ fan-out 5, light load on tx_ser2
N9  lsb_stage2  lsb_stage1  vdd  vdd  pmos_lvt l=20n nfin=20   $ fan-out 3, slows stage 1 to match msb
N10 lsb_stage2  lsb_stage1  vss  vss  nmos_lvt l=20n nfin=15   $ fan-out 3, slows stage 1 to match msb
N11 lsb_gate    lsb_stage2  vdd  vdd  pmos_lvt l=20n nfin=60   $ fan-out 4.1 into one unit gate
N12 lsb_gate    lsb_stage2  vss  vss  nmos_lvt l=20n nfin=45   $ fan-out 4.1 into one unit gate

* ---------------------------------------------------------------- output units
X1  msb_gate  pad  vdd  vss  tx_sst_unit
X2  msb_gate  pad  vdd  vss  tx_sst_unit
X3  lsb_gate  pad  vdd  vss  tx_sst_unit

* ---------------------------------------------------------------- wire loads
C1  msb_stage1  vss  {0.15f*wire_scale*cspread}
C2  msb_stage2  vss  {0.15f*wire_scale*cspread}
C3  msb_gate    vss  {0.15f*wire_scale*cspread}
C4  lsb_stage1  vss  {0.15f*wire_scale*cspread}
C5  lsb_stage2  vss  {0.15f*wire_scale*cspread}
C6  lsb_gate    vss  {0.15f*wire_scale*cspread}

.ends tx_sst
