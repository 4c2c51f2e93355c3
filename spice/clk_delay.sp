* ----------------------------------------------------------------
* clk_delay.sp: twin half lines with thermometer-switched loads
* ----------------------------------------------------------------

* ---------------------------------------------------------------- line stage
.subckt clk_delay_stage in out vdd vss
Npulldown  out  in  vss  vss  nmos_lvt  l=20n  nfin=4  $ 3.7 ps per fF of node load at tt
Npullup    out  in  vdd  vdd  pmos_lvt  l=20n  nfin=4  $ equal fins, the twins cancel any drive ratio
.ends clk_delay_stage

* ---------------------------------------------------------------- unit load
* One gate capacitor on each twin node, footed to vss by its own switch.
* An off foot floats, so the line sees the gate only in series with the
* small foot capacitance. Feet are never shared, because a foot that joined
* both twins would couple them through two gates in series. The leak
* resistor gives an off foot its DC level and settles it within a few
* periods of a code change. units scales every fin, wire and resistor of
* the cell, so a coarse cell is exactly that many unit cells in parallel.
.subckt clk_delay_load first second enable vss units=1
Ncapfirst    footfirst   first   footfirst   vss  nmos_slvt  l=20n  nfin={4*units}  $ 0.8 ps a code over both twins, range near 100 ps at every corner
Ncapsecond   footsecond  second  footsecond  vss  nmos_slvt  l=20n  nfin={4*units}
Nfootfirst   footfirst   enable  vss         vss  nmos_slvt  l=20n  nfin={units}    $ one fin a unit, so every cell has the same foot time constant
Nfootsecond  footsecond  enable  vss         vss  nmos_slvt  l=20n  nfin={units}
Rleakfirst   footfirst   vss  {1meg*rspread/units}
Rleaksecond  footsecond  vss  {1meg*rspread/units}
Cfootfirst   footfirst   vss  {0.15f*wire_scale*units*cspread}
Cfootsecond  footsecond  vss  {0.15f*wire_scale*units*cspread}
.ends clk_delay_load

* ---------------------------------------------------------------- decode gates
* Minimum fins throughout, because the decode outputs drive only gates and
* change only with the code. Every series node has a leak resistor, since
* with both of its devices off it has no DC level at ff_cold.
.subckt clk_delay_inv a y vdd vss
Npulldown  y  a  vss  vss  nmos_lvt  l=20n  nfin=1
Npullup    y  a  vdd  vdd  pmos_lvt  l=20n  nfin=1
Cwire      y  vss  {0.15f*wire_scale*cspread}
.ends clk_delay_inv

.subckt clk_delay_nand2 a b y vdd vss
Npulldowna  y      a  stack  vss  nmos_lvt  l=20n  nfin=1
Npulldownb  stack  b  vss    vss  nmos_lvt  l=20n  nfin=1
Npullupa    y      a  vdd    vdd  pmos_lvt  l=20n  nfin=1
Npullupb    y      b  vdd    vdd  pmos_lvt  l=20n  nfin=1
Rleak       stack  vss  {10meg*rspread}
Cwire       y      vss  {0.15f*wire_scale*cspread}
Cstack      stack  vss  {0.15f*wire_scale*cspread}
.ends clk_delay_nand2

.subckt clk_delay_nor2 a b y vdd vss
Npulldowna  y      a  vss    vss  nmos_lvt  l=20n  nfin=1
Npulldownb  y      b  vss    vss  nmos_lvt  l=20n  nfin=1
Npullupa    stack  a  vdd    vdd  pmos_lvt  l=20n  nfin=1
Npullupb    y      b  stack  vdd  pmos_lvt  l=20n  nfin=1
Rleak       stack  vdd  {10meg*rspread}
Cwire       y      vss  {0.15f*wire_scale*cspread}
Cstack      stack  vss  {0.15f*wire_scale*cspread}
.ends clk_delay_nor2

* y = not(a and (b or c))
.subckt clk_delay_oai21 a b c y vdd vss
Npulldowna  stack  a  vss    vss  nmos_lvt  l=20n  nfin=1
Npulldownb  y      b  stack  vss  nmos_lvt  l=20n  nfin=1
Npulldownc  y      c  stack  vss  nmos_lvt  l=20n  nfin=1
Npullupa    y      a  vdd    vdd  pmos_lvt  l=20n  nfin=1
Npullupb    upper  b  vdd    vdd  pmos_lvt  l=20n  nfin=1
Npullupc    y      c  upper  vdd  pmos_lvt  l=20n  nfin=1
Rleaklower  stack  vss  {10meg*rspread}
Rleakupper  upper  vdd  {10meg*rspread}
Cwire       y      vss  {0.15f*wire_scale*cspread}
Cstack      stack  vss  {0.15f*wire_scale*cspread}
Cupper      upper  vss  {0.15f*wire_scale*cspread}
.ends clk_delay_oai21

* ----------------------------------------------------------------
.subckt clk_delay in code6 code5 code4 code3 code2 code1 code0 out vdd vss

* ---------------------------------------------------------------- coarse decode
* coarse1 to coarse7 are the thermometer of code6 to code4, coarse4 is code6.
Xcode6b         code6 code6b vdd vss clk_delay_inv
Xcoarselow1b    code5 code4 coarselow1b vdd vss clk_delay_nor2
Xcoarselow2b    code5 coarselow2b vdd vss clk_delay_inv
Xcoarselow3b    code5 code4 coarselow3b vdd vss clk_delay_nand2
Xcoarse1        code6b coarselow1b coarse1 vdd vss clk_delay_nand2
Xcoarse2        code6b coarselow2b coarse2 vdd vss clk_delay_nand2
Xcoarse3        code6b coarselow3b coarse3 vdd vss clk_delay_nand2
Xcoarse5        code6b coarselow1b coarse5 vdd vss clk_delay_nor2
Xcoarse6        code6b coarselow2b coarse6 vdd vss clk_delay_nor2
Xcoarse7        code6b coarselow3b coarse7 vdd vss clk_delay_nor2

* ---------------------------------------------------------------- fine decode
* fine1 to fine15 are the thermometer of code3 to code0, fine8 is code3.
* The high pair code3 code2 gives fine4, fine8 and fine12, and each of the
* three codes between them adds the low pair code1 code0.
Xfinehigh1b     code3 code2 finehigh1b vdd vss clk_delay_nor2
Xfinehigh2b     code3 finehigh2b vdd vss clk_delay_inv
Xfinehigh3b     code3 code2 finehigh3b vdd vss clk_delay_nand2
Xfine4          finehigh1b fine4 vdd vss clk_delay_inv
Xfine12         finehigh3b fine12 vdd vss clk_delay_inv
Xfinelow1b      code1 code0 finelow1b vdd vss clk_delay_nor2
Xfinelow2b      code1 finelow2b vdd vss clk_delay_inv
Xfinelow3b      code1 code0 finelow3b vdd vss clk_delay_nand2
Xfine1          finehigh1b finelow1b fine1 vdd vss clk_delay_nand2
Xfine2          finehigh1b finelow2b fine2 vdd vss clk_delay_nand2
Xfine3          finehigh1b finelow3b fine3 vdd vss clk_delay_nand2
Xfine5          finehigh2b finehigh1b finelow1b fine5 vdd vss clk_delay_oai21
Xfine6          finehigh2b finehigh1b finelow2b fine6 vdd vss clk_delay_oai21
Xfine7          finehigh2b finehigh1b finelow3b fine7 vdd vss clk_delay_oai21
Xfine9          finehigh3b finehigh2b finelow1b fine9 vdd vss clk_delay_oai21
Xfine10         finehigh3b finehigh2b finelow2b fine10 vdd vss clk_delay_oai21
Xfine11         finehigh3b finehigh2b finelow3b fine11 vdd vss clk_delay_oai21
Xfine13         finehigh3b finelow1b fine13 vdd vss clk_delay_nor2
Xfine14         finehigh3b finelow2b fine14 vdd vss clk_delay_nor2
Xfine15         finehigh3b finelow3b fine15 vdd vss clk_delay_nor2

* ---------------------------------------------------------------- line
* Two half lines of nine stages carry the same loads at the same places.
* Each load node in the first half has a twin nine stages later that moves
* the other way, with the same neighbours, so the rising and the falling
* clock edge cross the same set of node transitions.
Xinput     in       line     vdd vss clk_delay_stage
Xfirst1    line     first1   vdd vss clk_delay_stage
Xfirst2    first1   first2   vdd vss clk_delay_stage
Xfirst3    first2   first3   vdd vss clk_delay_stage
Xfirst4    first3   first4   vdd vss clk_delay_stage
Xfirst5    first4   first5   vdd vss clk_delay_stage
Xfirst6    first5   first6   vdd vss clk_delay_stage
Xfirst7    first6   first7   vdd vss clk_delay_stage
Xfirst8    first7   first8   vdd vss clk_delay_stage
Xfirst9    first8   first9   vdd vss clk_delay_stage
Xsecond1   first9   second1  vdd vss clk_delay_stage
Xsecond2   second1  second2  vdd vss clk_delay_stage
Xsecond3   second2  second3  vdd vss clk_delay_stage
Xsecond4   second3  second4  vdd vss clk_delay_stage
Xsecond5   second4  second5  vdd vss clk_delay_stage
Xsecond6   second5  second6  vdd vss clk_delay_stage
Xsecond7   second6  second7  vdd vss clk_delay_stage
Xsecond8   second7  second8  vdd vss clk_delay_stage
Xsecond9   second8  second9  vdd vss clk_delay_stage
Xoutput    second9  out      vdd vss clk_delay_stage

* ---------------------------------------------------------------- loads
* The fine cells share the first node of each half. Each coarse cell is
* sixteen unit cells on a node of its own, and the fine node with its 15
* cells is the same node one code short.
Xloadfine1     first2 second2 fine1   vss clk_delay_load
Xloadfine2     first2 second2 fine2   vss clk_delay_load
Xloadfine3     first2 second2 fine3   vss clk_delay_load
Xloadfine4     first2 second2 fine4   vss clk_delay_load
Xloadfine5     first2 second2 fine5   vss clk_delay_load
Xloadfine6     first2 second2 fine6   vss clk_delay_load
Xloadfine7     first2 second2 fine7   vss clk_delay_load
Xloadfine8     first2 second2 code3   vss clk_delay_load
Xloadfine9     first2 second2 fine9   vss clk_delay_load
Xloadfine10    first2 second2 fine10  vss clk_delay_load
Xloadfine11    first2 second2 fine11  vss clk_delay_load
Xloadfine12    first2 second2 fine12  vss clk_delay_load
Xloadfine13    first2 second2 fine13  vss clk_delay_load
Xloadfine14    first2 second2 fine14  vss clk_delay_load
Xloadfine15    first2 second2 fine15  vss clk_delay_load
Xloadcoarse1   first3 second3 coarse1 vss clk_delay_load units=16
Xloadcoarse2   first4 second4 coarse2 vss clk_delay_load units=16
Xloadcoarse3   first5 second5 coarse3 vss clk_delay_load units=16
Xloadcoarse4   first6 second6 code6   vss clk_delay_load units=16
Xloadcoarse5   first7 second7 coarse5 vss clk_delay_load units=16
Xloadcoarse6   first8 second8 coarse6 vss clk_delay_load units=16
Xloadcoarse7   first9 second9 coarse7 vss clk_delay_load units=16

* ---------------------------------------------------------------- wire loads
Cline     line     vss  {0.15f*wire_scale*cspread}
Cfirst1   first1   vss  {0.15f*wire_scale*cspread}
Cfirst2   first2   vss  {0.15f*wire_scale*cspread}
Cfirst3   first3   vss  {0.15f*wire_scale*cspread}
Cfirst4   first4   vss  {0.15f*wire_scale*cspread}
Cfirst5   first5   vss  {0.15f*wire_scale*cspread}
Cfirst6   first6   vss  {0.15f*wire_scale*cspread}
Cfirst7   first7   vss  {0.15f*wire_scale*cspread}
Cfirst8   first8   vss  {0.15f*wire_scale*cspread}
Cfirst9   first9   vss  {0.15f*wire_scale*cspread}
Csecond1  second1  vss  {0.15f*wire_scale*cspread}
Csecond2  second2  vss  {0.15f*wire_scale*cspread}
Csecond3  second3  vss  {0.15f*wire_scale*cspread}
Csecond4  second4  vss  {0.15f*wire_scale*cspread}
Csecond5  second5  vss  {0.15f*wire_scale*cspread}
Csecond6  second6  vss  {0.15f*wire_scale*cspread}
Csecond7  second7  vss  {0.15f*wire_scale*cspread}
Csecond8  second8  vss  {0.15f*wire_scale*cspread}
Csecond9  second9  vss  {0.15f*wire_scale*cspread}

.ends clk_delay
