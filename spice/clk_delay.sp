* ----------------------------------------------------------------
* clk_delay.sp: inverter line with switched gate-capacitor loads
* ----------------------------------------------------------------
.subckt clk_delay in code6 code5 code4 code3 code2 code1 code0 out vdd vss

* ---------------------------------------------------------------- thermometer decode
* Transmission-gate muxes rather than NAND and NOR stacks, so every decode
* net is driven at DC and no node sits between two off devices.
N1    c5b    code5  vss    vss  nmos_lvt  l=20n  nfin=1  $ static code, speed irrelevant
N2    c5b    code5  vdd    vdd  pmos_lvt  l=20n  nfin=1
N3    c4b    code4  vss    vss  nmos_lvt  l=20n  nfin=1  $ static code, speed irrelevant
N4    c4b    code4  vdd    vdd  pmos_lvt  l=20n  nfin=1
N5    vdd    code5  th2    vss  nmos_lvt  l=20n  nfin=1
N6    vdd    c5b    th2    vdd  pmos_lvt  l=20n  nfin=1
N7    code6  c5b    th2    vss  nmos_lvt  l=20n  nfin=1
N8    code6  code5  th2    vdd  pmos_lvt  l=20n  nfin=1
N9    code6  code5  th6    vss  nmos_lvt  l=20n  nfin=1
N10   code6  c5b    th6    vdd  pmos_lvt  l=20n  nfin=1
N11   vss    c5b    th6    vss  nmos_lvt  l=20n  nfin=1
N12   vss    code5  th6    vdd  pmos_lvt  l=20n  nfin=1
N13   vdd    code4  th1    vss  nmos_lvt  l=20n  nfin=1
N14   vdd    c4b    th1    vdd  pmos_lvt  l=20n  nfin=1
N15   th2    c4b    th1    vss  nmos_lvt  l=20n  nfin=1
N16   th2    code4  th1    vdd  pmos_lvt  l=20n  nfin=1
N17   th2    code4  th3    vss  nmos_lvt  l=20n  nfin=1
N18   th2    c4b    th3    vdd  pmos_lvt  l=20n  nfin=1
N19   code6  c4b    th3    vss  nmos_lvt  l=20n  nfin=1
N20   code6  code4  th3    vdd  pmos_lvt  l=20n  nfin=1
N21   code6  code4  th5    vss  nmos_lvt  l=20n  nfin=1
N22   code6  c4b    th5    vdd  pmos_lvt  l=20n  nfin=1
N23   th6    c4b    th5    vss  nmos_lvt  l=20n  nfin=1
N24   th6    code4  th5    vdd  pmos_lvt  l=20n  nfin=1
N25   th6    code4  th7    vss  nmos_lvt  l=20n  nfin=1
N26   th6    c4b    th7    vdd  pmos_lvt  l=20n  nfin=1
N27   vss    c4b    th7    vss  nmos_lvt  l=20n  nfin=1
N28   vss    code4  th7    vdd  pmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------- switch gate complements
N29   th1b   th1    vss    vss  nmos_lvt  l=20n  nfin=1
N30   th1b   th1    vdd    vdd  pmos_lvt  l=20n  nfin=1
N31   th2b   th2    vss    vss  nmos_lvt  l=20n  nfin=1
N32   th2b   th2    vdd    vdd  pmos_lvt  l=20n  nfin=1
N33   th3b   th3    vss    vss  nmos_lvt  l=20n  nfin=1
N34   th3b   th3    vdd    vdd  pmos_lvt  l=20n  nfin=1
N35   c6b    code6  vss    vss  nmos_lvt  l=20n  nfin=1
N36   c6b    code6  vdd    vdd  pmos_lvt  l=20n  nfin=1
N37   th5b   th5    vss    vss  nmos_lvt  l=20n  nfin=1
N38   th5b   th5    vdd    vdd  pmos_lvt  l=20n  nfin=1
N39   th6b   th6    vss    vss  nmos_lvt  l=20n  nfin=1
N40   th6b   th6    vdd    vdd  pmos_lvt  l=20n  nfin=1
N41   th7b   th7    vss    vss  nmos_lvt  l=20n  nfin=1
N42   th7b   th7    vdd    vdd  pmos_lvt  l=20n  nfin=1
N43   c3b    code3  vss    vss  nmos_lvt  l=20n  nfin=1
N44   c3b    code3  vdd    vdd  pmos_lvt  l=20n  nfin=1
N45   c2b    code2  vss    vss  nmos_lvt  l=20n  nfin=1
N46   c2b    code2  vdd    vdd  pmos_lvt  l=20n  nfin=1
N47   c1b    code1  vss    vss  nmos_lvt  l=20n  nfin=1
N48   c1b    code1  vdd    vdd  pmos_lvt  l=20n  nfin=1
N49   c0b    code0  vss    vss  nmos_lvt  l=20n  nfin=1
N50   c0b    code0  vdd    vdd  pmos_lvt  l=20n  nfin=1

* ---------------------------------------------------------------- half line a
* Half lines a and b carry the same loads on nodes an odd number of stages
* apart, so the rising and falling clock edges see the same line.
N51   n1     in     vss    vss  nmos_lvt  l=20n  nfin=4  $ sets the ps per fF of switched load
N52   n1     in     vdd    vdd  pmos_lvt  l=20n  nfin=4
N53   n2     n1     vss    vss  nmos_lvt  l=20n  nfin=4
N54   n2     n1     vdd    vdd  pmos_lvt  l=20n  nfin=4
N55   n3     n2     vss    vss  nmos_lvt  l=20n  nfin=4
N56   n3     n2     vdd    vdd  pmos_lvt  l=20n  nfin=4
N57   n4     n3     vss    vss  nmos_lvt  l=20n  nfin=4
N58   n4     n3     vdd    vdd  pmos_lvt  l=20n  nfin=4
N59   n5     n4     vss    vss  nmos_lvt  l=20n  nfin=4
N60   n5     n4     vdd    vdd  pmos_lvt  l=20n  nfin=4
N61   n6     n5     vss    vss  nmos_lvt  l=20n  nfin=4
N62   n6     n5     vdd    vdd  pmos_lvt  l=20n  nfin=4
N63   n7     n6     vss    vss  nmos_lvt  l=20n  nfin=4
N64   n7     n6     vdd    vdd  pmos_lvt  l=20n  nfin=4
N65   n8     n7     vss    vss  nmos_lvt  l=20n  nfin=4
N66   n8     n7     vdd    vdd  pmos_lvt  l=20n  nfin=4
N67   n9     n8     vss    vss  nmos_lvt  l=20n  nfin=4
N68   n9     n8     vdd    vdd  pmos_lvt  l=20n  nfin=4
N69   n10    n9     vss    vss  nmos_lvt  l=20n  nfin=4
N70   n10    n9     vdd    vdd  pmos_lvt  l=20n  nfin=4
N71   n11    n10    vss    vss  nmos_lvt  l=20n  nfin=4
N72   n11    n10    vdd    vdd  pmos_lvt  l=20n  nfin=4
N73   n12    n11    vss    vss  nmos_lvt  l=20n  nfin=4
N74   n12    n11    vdd    vdd  pmos_lvt  l=20n  nfin=4
N75   n13    n12    vss    vss  nmos_lvt  l=20n  nfin=4
N76   n13    n12    vdd    vdd  pmos_lvt  l=20n  nfin=4
N77   n14    n13    vss    vss  nmos_lvt  l=20n  nfin=4
N78   n14    n13    vdd    vdd  pmos_lvt  l=20n  nfin=4
N79   n15    n14    vss    vss  nmos_lvt  l=20n  nfin=4
N80   n15    n14    vdd    vdd  pmos_lvt  l=20n  nfin=4
N81   n16    n15    vss    vss  nmos_lvt  l=20n  nfin=4
N82   n16    n15    vdd    vdd  pmos_lvt  l=20n  nfin=4
N83   n17    n16    vss    vss  nmos_lvt  l=20n  nfin=4
N84   n17    n16    vdd    vdd  pmos_lvt  l=20n  nfin=4

* ---------------------------------------------------------------- half line b
N85   n18    n17    vss    vss  nmos_lvt  l=20n  nfin=4
N86   n18    n17    vdd    vdd  pmos_lvt  l=20n  nfin=4
N87   n19    n18    vss    vss  nmos_lvt  l=20n  nfin=4
N88   n19    n18    vdd    vdd  pmos_lvt  l=20n  nfin=4
N89   n20    n19    vss    vss  nmos_lvt  l=20n  nfin=4
N90   n20    n19    vdd    vdd  pmos_lvt  l=20n  nfin=4
N91   n21    n20    vss    vss  nmos_lvt  l=20n  nfin=4
N92   n21    n20    vdd    vdd  pmos_lvt  l=20n  nfin=4
N93   n22    n21    vss    vss  nmos_lvt  l=20n  nfin=4
N94   n22    n21    vdd    vdd  pmos_lvt  l=20n  nfin=4
N95   n23    n22    vss    vss  nmos_lvt  l=20n  nfin=4
N96   n23    n22    vdd    vdd  pmos_lvt  l=20n  nfin=4
N97   n24    n23    vss    vss  nmos_lvt  l=20n  nfin=4
N98   n24    n23    vdd    vdd  pmos_lvt  l=20n  nfin=4
N99   n25    n24    vss    vss  nmos_lvt  l=20n  nfin=4
N100  n25    n24    vdd    vdd  pmos_lvt  l=20n  nfin=4
N101  n26    n25    vss    vss  nmos_lvt  l=20n  nfin=4
N102  n26    n25    vdd    vdd  pmos_lvt  l=20n  nfin=4
N103  n27    n26    vss    vss  nmos_lvt  l=20n  nfin=4
N104  n27    n26    vdd    vdd  pmos_lvt  l=20n  nfin=4
N105  n28    n27    vss    vss  nmos_lvt  l=20n  nfin=4
N106  n28    n27    vdd    vdd  pmos_lvt  l=20n  nfin=4
N107  n29    n28    vss    vss  nmos_lvt  l=20n  nfin=4
N108  n29    n28    vdd    vdd  pmos_lvt  l=20n  nfin=4
N109  n30    n29    vss    vss  nmos_lvt  l=20n  nfin=4
N110  n30    n29    vdd    vdd  pmos_lvt  l=20n  nfin=4
N111  n31    n30    vss    vss  nmos_lvt  l=20n  nfin=4
N112  n31    n30    vdd    vdd  pmos_lvt  l=20n  nfin=4
N113  n32    n31    vss    vss  nmos_lvt  l=20n  nfin=4
N114  n32    n31    vdd    vdd  pmos_lvt  l=20n  nfin=4
N115  n33    n32    vss    vss  nmos_lvt  l=20n  nfin=4
N116  n33    n32    vdd    vdd  pmos_lvt  l=20n  nfin=4
N117  n34    n33    vss    vss  nmos_lvt  l=20n  nfin=4
N118  n34    n33    vdd    vdd  pmos_lvt  l=20n  nfin=4

* ---------------------------------------------------------------- output buffer
N119  ob     n34    vss    vss  nmos_lvt  l=20n  nfin=2
N120  ob     n34    vdd    vdd  pmos_lvt  l=20n  nfin=2
N121  out    ob     vss    vss  nmos_lvt  l=20n  nfin=4  $ drives the clk_phase input
N122  out    ob     vdd    vdd  pmos_lvt  l=20n  nfin=4

* ---------------------------------------------------------------- switched loads
* Each cap node has 10 Mohm to vss, because an off transmission gate leaves
* it with no DC path at ff_cold and the operating point goes singular.
N123  n1     th1    s1_th1 vss  nmos_lvt  l=20n  nfin=2
N124  n1     th1b   s1_th1 vdd  pmos_lvt  l=20n  nfin=2
N125  n2     th1    s2_th1 vss  nmos_lvt  l=20n  nfin=2
N126  n2     th1b   s2_th1 vdd  pmos_lvt  l=20n  nfin=2
N127  n3     th2    s3_th2 vss  nmos_lvt  l=20n  nfin=2
N128  n3     th2b   s3_th2 vdd  pmos_lvt  l=20n  nfin=2
N129  n4     th2    s4_th2 vss  nmos_lvt  l=20n  nfin=2
N130  n4     th2b   s4_th2 vdd  pmos_lvt  l=20n  nfin=2
N131  n5     th3    s5_th3 vss  nmos_lvt  l=20n  nfin=2
N132  n5     th3b   s5_th3 vdd  pmos_lvt  l=20n  nfin=2
N133  n6     th3    s6_th3 vss  nmos_lvt  l=20n  nfin=2
N134  n6     th3b   s6_th3 vdd  pmos_lvt  l=20n  nfin=2
N135  n7     code6  s7_c6  vss  nmos_lvt  l=20n  nfin=2
N136  n7     c6b    s7_c6  vdd  pmos_lvt  l=20n  nfin=2
N137  n8     code6  s8_c6  vss  nmos_lvt  l=20n  nfin=2
N138  n8     c6b    s8_c6  vdd  pmos_lvt  l=20n  nfin=2
N139  n9     th5    s9_th5 vss  nmos_lvt  l=20n  nfin=2
N140  n9     th5b   s9_th5 vdd  pmos_lvt  l=20n  nfin=2
N141  n10    th5    s10_th5 vss  nmos_lvt  l=20n  nfin=2
N142  n10    th5b   s10_th5 vdd  pmos_lvt  l=20n  nfin=2
N143  n11    th6    s11_th6 vss  nmos_lvt  l=20n  nfin=2
N144  n11    th6b   s11_th6 vdd  pmos_lvt  l=20n  nfin=2
N145  n12    th6    s12_th6 vss  nmos_lvt  l=20n  nfin=2
N146  n12    th6b   s12_th6 vdd  pmos_lvt  l=20n  nfin=2
N147  n13    th7    s13_th7 vss  nmos_lvt  l=20n  nfin=2
N148  n13    th7b   s13_th7 vdd  pmos_lvt  l=20n  nfin=2
N149  n14    th7    s14_th7 vss  nmos_lvt  l=20n  nfin=2
N150  n14    th7b   s14_th7 vdd  pmos_lvt  l=20n  nfin=2
N151  n15    code3  s15_c3 vss  nmos_lvt  l=20n  nfin=2
N152  n15    c3b    s15_c3 vdd  pmos_lvt  l=20n  nfin=2
N153  n16    code2  s16_c2 vss  nmos_lvt  l=20n  nfin=1
N154  n16    c2b    s16_c2 vdd  pmos_lvt  l=20n  nfin=1
N155  n16    code1  s16_c1 vss  nmos_lvt  l=20n  nfin=1
N156  n16    c1b    s16_c1 vdd  pmos_lvt  l=20n  nfin=1
N157  n16    code0  s16_c0 vss  nmos_lvt  l=20n  nfin=1
N158  n16    c0b    s16_c0 vdd  pmos_lvt  l=20n  nfin=1
N159  n18    th1    s18_th1 vss  nmos_lvt  l=20n  nfin=2
N160  n18    th1b   s18_th1 vdd  pmos_lvt  l=20n  nfin=2
N161  n19    th1    s19_th1 vss  nmos_lvt  l=20n  nfin=2
N162  n19    th1b   s19_th1 vdd  pmos_lvt  l=20n  nfin=2
N163  n20    th2    s20_th2 vss  nmos_lvt  l=20n  nfin=2
N164  n20    th2b   s20_th2 vdd  pmos_lvt  l=20n  nfin=2
N165  n21    th2    s21_th2 vss  nmos_lvt  l=20n  nfin=2
N166  n21    th2b   s21_th2 vdd  pmos_lvt  l=20n  nfin=2
N167  n22    th3    s22_th3 vss  nmos_lvt  l=20n  nfin=2
N168  n22    th3b   s22_th3 vdd  pmos_lvt  l=20n  nfin=2
N169  n23    th3    s23_th3 vss  nmos_lvt  l=20n  nfin=2
N170  n23    th3b   s23_th3 vdd  pmos_lvt  l=20n  nfin=2
N171  n24    code6  s24_c6 vss  nmos_lvt  l=20n  nfin=2
N172  n24    c6b    s24_c6 vdd  pmos_lvt  l=20n  nfin=2
N173  n25    code6  s25_c6 vss  nmos_lvt  l=20n  nfin=2
N174  n25    c6b    s25_c6 vdd  pmos_lvt  l=20n  nfin=2
N175  n26    th5    s26_th5 vss  nmos_lvt  l=20n  nfin=2
N176  n26    th5b   s26_th5 vdd  pmos_lvt  l=20n  nfin=2
N177  n27    th5    s27_th5 vss  nmos_lvt  l=20n  nfin=2
N178  n27    th5b   s27_th5 vdd  pmos_lvt  l=20n  nfin=2
N179  n28    th6    s28_th6 vss  nmos_lvt  l=20n  nfin=2
N180  n28    th6b   s28_th6 vdd  pmos_lvt  l=20n  nfin=2
N181  n29    th6    s29_th6 vss  nmos_lvt  l=20n  nfin=2
N182  n29    th6b   s29_th6 vdd  pmos_lvt  l=20n  nfin=2
N183  n30    th7    s30_th7 vss  nmos_lvt  l=20n  nfin=2
N184  n30    th7b   s30_th7 vdd  pmos_lvt  l=20n  nfin=2
N185  n31    th7    s31_th7 vss  nmos_lvt  l=20n  nfin=2
N186  n31    th7b   s31_th7 vdd  pmos_lvt  l=20n  nfin=2
N187  n32    code3  s32_c3 vss  nmos_lvt  l=20n  nfin=2
N188  n32    c3b    s32_c3 vdd  pmos_lvt  l=20n  nfin=2
N189  n33    code2  s33_c2 vss  nmos_lvt  l=20n  nfin=1
N190  n33    c2b    s33_c2 vdd  pmos_lvt  l=20n  nfin=1
N191  n33    code1  s33_c1 vss  nmos_lvt  l=20n  nfin=1
N192  n33    c1b    s33_c1 vdd  pmos_lvt  l=20n  nfin=1
N193  n33    code0  s33_c0 vss  nmos_lvt  l=20n  nfin=1
N194  n33    c0b    s33_c0 vdd  pmos_lvt  l=20n  nfin=1


* ---------------------------------------------------------------- gate capacitors
* Gate capacitance rather than the ideal capacitor, because the 20% spread
* of the passive on top of the drive spread leaves no code step that meets
* the range at ff_cold and the step at ss_hot together.
N195  vss    s1_th1 vss    vss  nmos_lvt  l=20n  nfin=29
N196  vss    s2_th1 vss    vss  nmos_lvt  l=20n  nfin=29
N197  vss    s3_th2 vss    vss  nmos_lvt  l=20n  nfin=29
N198  vss    s4_th2 vss    vss  nmos_lvt  l=20n  nfin=29
N199  vss    s5_th3 vss    vss  nmos_lvt  l=20n  nfin=29
N200  vss    s6_th3 vss    vss  nmos_lvt  l=20n  nfin=29
N201  vss    s7_c6  vss    vss  nmos_lvt  l=20n  nfin=29
N202  vss    s8_c6  vss    vss  nmos_lvt  l=20n  nfin=29
N203  vss    s9_th5 vss    vss  nmos_lvt  l=20n  nfin=29
N204  vss    s10_th5 vss    vss  nmos_lvt  l=20n  nfin=29
N205  vss    s11_th6 vss    vss  nmos_lvt  l=20n  nfin=29
N206  vss    s12_th6 vss    vss  nmos_lvt  l=20n  nfin=29
N207  vss    s13_th7 vss    vss  nmos_lvt  l=20n  nfin=29
N208  vss    s14_th7 vss    vss  nmos_lvt  l=20n  nfin=29
N209  vss    s15_c3 vss    vss  nmos_lvt  l=20n  nfin=29
N210  vss    s16_c2 vss    vss  nmos_lvt  l=20n  nfin=12
N211  vss    s16_c1 vss    vss  nmos_lvt  l=20n  nfin=5
N212  vss    s16_c0 vss    vss  nmos_lvt  l=20n  nfin=1
N213  vss    s18_th1 vss    vss  nmos_lvt  l=20n  nfin=29
N214  vss    s19_th1 vss    vss  nmos_lvt  l=20n  nfin=29
N215  vss    s20_th2 vss    vss  nmos_lvt  l=20n  nfin=29
N216  vss    s21_th2 vss    vss  nmos_lvt  l=20n  nfin=29
N217  vss    s22_th3 vss    vss  nmos_lvt  l=20n  nfin=29
N218  vss    s23_th3 vss    vss  nmos_lvt  l=20n  nfin=29
N219  vss    s24_c6 vss    vss  nmos_lvt  l=20n  nfin=29
N220  vss    s25_c6 vss    vss  nmos_lvt  l=20n  nfin=29
N221  vss    s26_th5 vss    vss  nmos_lvt  l=20n  nfin=29
N222  vss    s27_th5 vss    vss  nmos_lvt  l=20n  nfin=29
N223  vss    s28_th6 vss    vss  nmos_lvt  l=20n  nfin=29
N224  vss    s29_th6 vss    vss  nmos_lvt  l=20n  nfin=29
N225  vss    s30_th7 vss    vss  nmos_lvt  l=20n  nfin=29
N226  vss    s31_th7 vss    vss  nmos_lvt  l=20n  nfin=29
N227  vss    s32_c3 vss    vss  nmos_lvt  l=20n  nfin=29
N228  vss    s33_c2 vss    vss  nmos_lvt  l=20n  nfin=12
N229  vss    s33_c1 vss    vss  nmos_lvt  l=20n  nfin=5
N230  vss    s33_c0 vss    vss  nmos_lvt  l=20n  nfin=1
R1    s1_th1    vss  {10meg*rspread}
R2    s2_th1    vss  {10meg*rspread}
R3    s3_th2    vss  {10meg*rspread}
R4    s4_th2    vss  {10meg*rspread}
R5    s5_th3    vss  {10meg*rspread}
R6    s6_th3    vss  {10meg*rspread}
R7    s7_c6     vss  {10meg*rspread}
R8    s8_c6     vss  {10meg*rspread}
R9    s9_th5    vss  {10meg*rspread}
R10   s10_th5   vss  {10meg*rspread}
R11   s11_th6   vss  {10meg*rspread}
R12   s12_th6   vss  {10meg*rspread}
R13   s13_th7   vss  {10meg*rspread}
R14   s14_th7   vss  {10meg*rspread}
R15   s15_c3    vss  {10meg*rspread}
R16   s16_c2    vss  {10meg*rspread}
R17   s16_c1    vss  {10meg*rspread}
R18   s16_c0    vss  {10meg*rspread}
R19   s18_th1   vss  {10meg*rspread}
R20   s19_th1   vss  {10meg*rspread}
R21   s20_th2   vss  {10meg*rspread}
R22   s21_th2   vss  {10meg*rspread}
R23   s22_th3   vss  {10meg*rspread}
R24   s23_th3   vss  {10meg*rspread}
R25   s24_c6    vss  {10meg*rspread}
R26   s25_c6    vss  {10meg*rspread}
R27   s26_th5   vss  {10meg*rspread}
R28   s27_th5   vss  {10meg*rspread}
R29   s28_th6   vss  {10meg*rspread}
R30   s29_th6   vss  {10meg*rspread}
R31   s30_th7   vss  {10meg*rspread}
R32   s31_th7   vss  {10meg*rspread}
R33   s32_c3    vss  {10meg*rspread}
R34   s33_c2    vss  {10meg*rspread}
R35   s33_c1    vss  {10meg*rspread}
R36   s33_c0    vss  {10meg*rspread}

* ---------------------------------------------------------------- wire loads
C1    c5b       vss  {0.15f*cspread}
C2    c4b       vss  {0.15f*cspread}
C3    th1       vss  {0.15f*cspread}
C4    th2       vss  {0.15f*cspread}
C5    th3       vss  {0.15f*cspread}
C6    th5       vss  {0.15f*cspread}
C7    th6       vss  {0.15f*cspread}
C8    th7       vss  {0.15f*cspread}
C9    th1b      vss  {0.15f*cspread}
C10   th2b      vss  {0.15f*cspread}
C11   th3b      vss  {0.15f*cspread}
C12   c6b       vss  {0.15f*cspread}
C13   th5b      vss  {0.15f*cspread}
C14   th6b      vss  {0.15f*cspread}
C15   th7b      vss  {0.15f*cspread}
C16   c3b       vss  {0.15f*cspread}
C17   c2b       vss  {0.15f*cspread}
C18   c1b       vss  {0.15f*cspread}
C19   c0b       vss  {0.15f*cspread}
C20   n1        vss  {0.15f*cspread}
C21   n2        vss  {0.15f*cspread}
C22   n3        vss  {0.15f*cspread}
C23   n4        vss  {0.15f*cspread}
C24   n5        vss  {0.15f*cspread}
C25   n6        vss  {0.15f*cspread}
C26   n7        vss  {0.15f*cspread}
C27   n8        vss  {0.15f*cspread}
C28   n9        vss  {0.15f*cspread}
C29   n10       vss  {0.15f*cspread}
C30   n11       vss  {0.15f*cspread}
C31   n12       vss  {0.15f*cspread}
C32   n13       vss  {0.15f*cspread}
C33   n14       vss  {0.15f*cspread}
C34   n15       vss  {0.15f*cspread}
C35   n16       vss  {0.15f*cspread}
C36   n17       vss  {0.15f*cspread}
C37   n18       vss  {0.15f*cspread}
C38   n19       vss  {0.15f*cspread}
C39   n20       vss  {0.15f*cspread}
C40   n21       vss  {0.15f*cspread}
C41   n22       vss  {0.15f*cspread}
C42   n23       vss  {0.15f*cspread}
C43   n24       vss  {0.15f*cspread}
C44   n25       vss  {0.15f*cspread}
C45   n26       vss  {0.15f*cspread}
C46   n27       vss  {0.15f*cspread}
C47   n28       vss  {0.15f*cspread}
C48   n29       vss  {0.15f*cspread}
C49   n30       vss  {0.15f*cspread}
C50   n31       vss  {0.15f*cspread}
C51   n32       vss  {0.15f*cspread}
C52   n33       vss  {0.15f*cspread}
C53   n34       vss  {0.15f*cspread}
C54   ob        vss  {0.15f*cspread}
C55   s1_th1    vss  {0.15f*cspread}
C56   s2_th1    vss  {0.15f*cspread}
C57   s3_th2    vss  {0.15f*cspread}
C58   s4_th2    vss  {0.15f*cspread}
C59   s5_th3    vss  {0.15f*cspread}
C60   s6_th3    vss  {0.15f*cspread}
C61   s7_c6     vss  {0.15f*cspread}
C62   s8_c6     vss  {0.15f*cspread}
C63   s9_th5    vss  {0.15f*cspread}
C64   s10_th5   vss  {0.15f*cspread}
C65   s11_th6   vss  {0.15f*cspread}
C66   s12_th6   vss  {0.15f*cspread}
C67   s13_th7   vss  {0.15f*cspread}
C68   s14_th7   vss  {0.15f*cspread}
C69   s15_c3    vss  {0.15f*cspread}
C70   s16_c2    vss  {0.15f*cspread}
C71   s16_c1    vss  {0.15f*cspread}
C72   s16_c0    vss  {0.15f*cspread}
C73   s18_th1   vss  {0.15f*cspread}
C74   s19_th1   vss  {0.15f*cspread}
C75   s20_th2   vss  {0.15f*cspread}
C76   s21_th2   vss  {0.15f*cspread}
C77   s22_th3   vss  {0.15f*cspread}
C78   s23_th3   vss  {0.15f*cspread}
C79   s24_c6    vss  {0.15f*cspread}
C80   s25_c6    vss  {0.15f*cspread}
C81   s26_th5   vss  {0.15f*cspread}
C82   s27_th5   vss  {0.15f*cspread}
C83   s28_th6   vss  {0.15f*cspread}
C84   s29_th6   vss  {0.15f*cspread}
C85   s30_th7   vss  {0.15f*cspread}
C86   s31_th7   vss  {0.15f*cspread}
C87   s32_c3    vss  {0.15f*cspread}
C88   s33_c2    vss  {0.15f*cspread}
C89   s33_c1    vss  {0.15f*cspread}
C90   s33_c0    vss  {0.15f*cspread}

.ends clk_delay
