* ----------------------------------------------------------------
* rx_zqcal.sp: termination replicas for the calibration comparator
* ----------------------------------------------------------------
.subckt rx_zqcal rref up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 cal_en vcal_up vcal_dn
+ vdd vss

* --------------------------------------------------------- enable
N1   cal_b      cal_en    vss       vss  nmos_lvt  l=20n  nfin=1    $ static enable
N2   cal_b      cal_en    vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static enable

* -------------------------- pull-up gates, low when up and cal_en
N3   up_gate4   up4       vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N4   up_gate4   cal_en    vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N5   up_gate4   up4       up_stack4 vss  nmos_lvt  l=20n  nfin=1    $ static code
N6   up_stack4  cal_en    vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N7   up_gate3   up3       vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N8   up_gate3   cal_en    vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N9   up_gate3   up3       up_stack3 vss  nmos_lvt  l=20n  nfin=1    $ static code
N10  up_stack3  cal_en    vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N11  up_gate2   up2       vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N12  up_gate2   cal_en    vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N13  up_gate2   up2       up_stack2 vss  nmos_lvt  l=20n  nfin=1    $ static code
N14  up_stack2  cal_en    vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N15  up_gate1   up1       vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N16  up_gate1   cal_en    vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N17  up_gate1   up1       up_stack1 vss  nmos_lvt  l=20n  nfin=1    $ static code
N18  up_stack1  cal_en    vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N19  up_gate0   up0       vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N20  up_gate0   cal_en    vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N21  up_gate0   up0       up_stack0 vss  nmos_lvt  l=20n  nfin=1    $ static code
N22  up_stack0  cal_en    vss       vss  nmos_lvt  l=20n  nfin=1    $ static code

* ----------------------- pull-down gates, high when dn and cal_en
N23  dn_nand4   dn4       vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N24  dn_nand4   cal_en    vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N25  dn_nand4   dn4       dn_stack4 vss  nmos_lvt  l=20n  nfin=1    $ static code
N26  dn_stack4  cal_en    vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N27  dn_gate4   dn_nand4  vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N28  dn_gate4   dn_nand4  vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N29  dn_nand3   dn3       vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N30  dn_nand3   cal_en    vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N31  dn_nand3   dn3       dn_stack3 vss  nmos_lvt  l=20n  nfin=1    $ static code
N32  dn_stack3  cal_en    vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N33  dn_gate3   dn_nand3  vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N34  dn_gate3   dn_nand3  vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N35  dn_nand2   dn2       vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N36  dn_nand2   cal_en    vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N37  dn_nand2   dn2       dn_stack2 vss  nmos_lvt  l=20n  nfin=1    $ static code
N38  dn_stack2  cal_en    vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N39  dn_gate2   dn_nand2  vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N40  dn_gate2   dn_nand2  vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N41  dn_nand1   dn1       vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N42  dn_nand1   cal_en    vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N43  dn_nand1   dn1       dn_stack1 vss  nmos_lvt  l=20n  nfin=1    $ static code
N44  dn_stack1  cal_en    vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N45  dn_gate1   dn_nand1  vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N46  dn_gate1   dn_nand1  vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N47  dn_nand0   dn0       vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N48  dn_nand0   cal_en    vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code
N49  dn_nand0   dn0       dn_stack0 vss  nmos_lvt  l=20n  nfin=1    $ static code
N50  dn_stack0  cal_en    vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N51  dn_gate0   dn_nand0  vss       vss  nmos_lvt  l=20n  nfin=1    $ static code
N52  dn_gate0   dn_nand0  vdd       vdd  pmos_lvt  l=20n  nfin=1    $ static code

* ---------------------------------- pull-up against the reference
N53  ref_base   cal_b     vdd       vdd  pmos_lvt  l=20n  nfin=512  $ matches rx_term pull-up
N54  ref4       up_gate4  vdd       vdd  pmos_lvt  l=20n  nfin=256  $ matches rx_term pull-up
N55  ref3       up_gate3  vdd       vdd  pmos_lvt  l=20n  nfin=128  $ matches rx_term pull-up
N56  ref2       up_gate2  vdd       vdd  pmos_lvt  l=20n  nfin=64   $ matches rx_term pull-up
N57  ref1       up_gate1  vdd       vdd  pmos_lvt  l=20n  nfin=32   $ matches rx_term pull-up
N58  ref0       up_gate0  vdd       vdd  pmos_lvt  l=20n  nfin=16   $ matches rx_term pull-up
R1   ref_base   rref      {131.25*rspread}
R2   ref4       rref      {262.5*rspread}
R3   ref3       rref      {525*rspread}
R4   ref2       rref      {1050*rspread}
R5   ref1       rref      {2100*rspread}
R6   ref0       rref      {4200*rspread}

* --------------------------------------------------- pull-up copy
N59  copy_base  cal_b     vdd       vdd  pmos_lvt  l=20n  nfin=512  $ matches rx_term pull-up
N60  copy4      up_gate4  vdd       vdd  pmos_lvt  l=20n  nfin=256  $ matches rx_term pull-up
N61  copy3      up_gate3  vdd       vdd  pmos_lvt  l=20n  nfin=128  $ matches rx_term pull-up
N62  copy2      up_gate2  vdd       vdd  pmos_lvt  l=20n  nfin=64   $ matches rx_term pull-up
N63  copy1      up_gate1  vdd       vdd  pmos_lvt  l=20n  nfin=32   $ matches rx_term pull-up
N64  copy0      up_gate0  vdd       vdd  pmos_lvt  l=20n  nfin=16   $ matches rx_term pull-up
R7   copy_base  vcal_dn   {131.25*rspread}
R8   copy4      vcal_dn   {262.5*rspread}
R9   copy3      vcal_dn   {525*rspread}
R10  copy2      vcal_dn   {1050*rspread}
R11  copy1      vcal_dn   {2100*rspread}
R12  copy0      vcal_dn   {4200*rspread}

* ------------------------------------------------------ pull-down
N65  pd_base    cal_en    vss       vss  nmos_lvt  l=20n  nfin=384  $ matches rx_term pull-down
N66  pd4        dn_gate4  vss       vss  nmos_lvt  l=20n  nfin=192  $ matches rx_term pull-down
N67  pd3        dn_gate3  vss       vss  nmos_lvt  l=20n  nfin=96   $ matches rx_term pull-down
N68  pd2        dn_gate2  vss       vss  nmos_lvt  l=20n  nfin=48   $ matches rx_term pull-down
N69  pd1        dn_gate1  vss       vss  nmos_lvt  l=20n  nfin=24   $ matches rx_term pull-down
N70  pd0        dn_gate0  vss       vss  nmos_lvt  l=20n  nfin=12   $ matches rx_term pull-down
R13  pd_base    vcal_dn   {131.25*rspread}
R14  pd4        vcal_dn   {262.5*rspread}
R15  pd3        vcal_dn   {525*rspread}
R16  pd2        vcal_dn   {1050*rspread}
R17  pd1        vcal_dn   {2100*rspread}
R18  pd0        vcal_dn   {4200*rspread}

* ------------------------------------------------------ sense tap
* vcal_up carries only comparator gate current, so this wire drops no DC
* voltage and the reference sees the replica with no switch in series.
R19  rref       vcal_up   {10*rspread}

* ----------------------------------------------------- wire loads
C1   cal_b      vss       {0.15f*wire_scale*cspread}
C2   up_gate4   vss       {0.15f*wire_scale*cspread}
C3   up_gate3   vss       {0.15f*wire_scale*cspread}
C4   up_gate2   vss       {0.15f*wire_scale*cspread}
C5   up_gate1   vss       {0.15f*wire_scale*cspread}
C6   up_gate0   vss       {0.15f*wire_scale*cspread}
C7   up_stack4  vss       {0.15f*wire_scale*cspread}
C8   up_stack3  vss       {0.15f*wire_scale*cspread}
C9   up_stack2  vss       {0.15f*wire_scale*cspread}
C10  up_stack1  vss       {0.15f*wire_scale*cspread}
C11  up_stack0  vss       {0.15f*wire_scale*cspread}
C12  dn_nand4   vss       {0.15f*wire_scale*cspread}
C13  dn_nand3   vss       {0.15f*wire_scale*cspread}
C14  dn_nand2   vss       {0.15f*wire_scale*cspread}
C15  dn_nand1   vss       {0.15f*wire_scale*cspread}
C16  dn_nand0   vss       {0.15f*wire_scale*cspread}
C17  dn_stack4  vss       {0.15f*wire_scale*cspread}
C18  dn_stack3  vss       {0.15f*wire_scale*cspread}
C19  dn_stack2  vss       {0.15f*wire_scale*cspread}
C20  dn_stack1  vss       {0.15f*wire_scale*cspread}
C21  dn_stack0  vss       {0.15f*wire_scale*cspread}
C22  dn_gate4   vss       {0.15f*wire_scale*cspread}
C23  dn_gate3   vss       {0.15f*wire_scale*cspread}
C24  dn_gate2   vss       {0.15f*wire_scale*cspread}
C25  dn_gate1   vss       {0.15f*wire_scale*cspread}
C26  dn_gate0   vss       {0.15f*wire_scale*cspread}
C27  ref_base   vss       {0.15f*wire_scale*cspread}
C28  ref4       vss       {0.15f*wire_scale*cspread}
C29  ref3       vss       {0.15f*wire_scale*cspread}
C30  ref2       vss       {0.15f*wire_scale*cspread}
C31  ref1       vss       {0.15f*wire_scale*cspread}
C32  ref0       vss       {0.15f*wire_scale*cspread}
C33  copy_base  vss       {0.15f*wire_scale*cspread}
C34  copy4      vss       {0.15f*wire_scale*cspread}
C35  copy3      vss       {0.15f*wire_scale*cspread}
C36  copy2      vss       {0.15f*wire_scale*cspread}
C37  copy1      vss       {0.15f*wire_scale*cspread}
C38  copy0      vss       {0.15f*wire_scale*cspread}
C39  pd_base    vss       {0.15f*wire_scale*cspread}
C40  pd4        vss       {0.15f*wire_scale*cspread}
C41  pd3        vss       {0.15f*wire_scale*cspread}
C42  pd2        vss       {0.15f*wire_scale*cspread}
C43  pd1        vss       {0.15f*wire_scale*cspread}
C44  pd0        vss       {0.15f*wire_scale*cspread}

.ends rx_zqcal
