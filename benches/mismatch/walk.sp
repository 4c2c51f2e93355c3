walk: offset code walk of six slicers of one mismatch seed in one transient
* ------------------------------------------------------------------------
* walk.sp: offset code walk of six slicers in one transient
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* mismatch.inc holds the delvtrand values of the seed, walk.inc the mux
* select, the code bit sources, the reads, the stop time and the largest step
.include header.spice
.include cells.spice
.include mismatch.inc
.include walk.inc

* ---------------------------------------------------------------- channel
* One slicer as in the offset deck, with its code bits brought out to the
* top-level register sources. The pad sits at mid-supply behind 50 ohm,
* since the mux select keeps both slicer inputs on v50.
.subckt walk_channel taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+ taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk q
+ code7 code6 code5 code4 code3 code2 code1 code0 vdd_ctle vdd_dac vdd_slc
+ dvt_inp=0 dvt_inn=0 dvt_thp=0 dvt_thn=0
+ ctle_in=0 ctle_ref=0 ctle_in_p=0 ctle_ref_p=0

* pad and CTLE
Vpad    pad_s  0  {vdd/2}
Rpad    pad_s  pad  50
Xctle   pad v50 vdd_ctle ctlep ctlen vdd_ctle 0 rx_ctle
+       dvt_in={ctle_in} dvt_ref={ctle_ref} dvt_in_p={ctle_in_p} dvt_ref_p={ctle_ref_p}

* input mux, replica inputs idle on selects 0 and 1
Xmux    ctlep ctlen v50 v50 v50 sel1 sel0 inp inn vdd_dac 0 rx_calmux

* threshold selector and slicer
Xth     taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+       code7 code6 code5 code4 code3 code2 code1 code0 vth vdd_dac 0 rx_thsel
Xslicer inp inn vth v50 clk q qb vdd_slc 0 rx_slicer
+       dvt_inp={dvt_inp} dvt_inn={dvt_inn} dvt_thp={dvt_thp} dvt_thn={dvt_thn}

* loads
Cq      q      0  {1f*cspread}      $ demux input and wire
Cctlep  ctlep  0  {0.15f*wire_scale*cspread}
Cctlen  ctlen  0  {0.15f*wire_scale*cspread}
Cinp    inp    0  {0.15f*wire_scale*cspread}
Cinn    inn    0  {0.15f*wire_scale*cspread}
Cvth    vth    0  {0.15f*wire_scale*cspread}
Cqb     qb     0  {0.15f*wire_scale*cspread}
Ccode7  code7  0  {0.15f*wire_scale*cspread}
Ccode6  code6  0  {0.15f*wire_scale*cspread}
Ccode5  code5  0  {0.15f*wire_scale*cspread}
Ccode4  code4  0  {0.15f*wire_scale*cspread}
Ccode3  code3  0  {0.15f*wire_scale*cspread}
Ccode2  code2  0  {0.15f*wire_scale*cspread}
Ccode1  code1  0  {0.15f*wire_scale*cspread}
Ccode0  code0  0  {0.15f*wire_scale*cspread}
.ends walk_channel

* ---------------------------------------------------------------- supplies
* DC, so the run starts from an operating point with the DAC settled at
* code 128
Vdd_ctle vdd_ctle 0  {vdd}
Vdd_dac  vdd_dac  0  {vdd}
Vdd_slc  vdd_slc  0  {vdd}
Vdd_clk  vdd_clk  0  {vdd}
Vsel1    sel1     0  {sel1}
Vsel0    sel0     0  {sel0}

* ---------------------------------------------------------------- bench clock
* 8 GHz with 15 ps edges behind 50 ohm
Vclock  clock_s  0  pulse(0 {vdd} 12.5p 15p 15p 47.5p 125p)
Rclock  clock_s  clock  50

* ---------------------------------------------------------------- clock phases
Xphase  clock clk0 clk180 clk4 clk2 clk1 vdd_clk 0 clk_phase
Cclk0   clk0    0  {5f*cspread}     $ three demux clock pins and wire
Cclk180 clk180  0  {5f*cspread}     $ three demux clock pins and wire
Cclk4   clk4    0  {8f*cspread}     $ six demux pins and wire
Cclk2   clk2    0  {8f*cspread}     $ six demux pins and wire
Cclk1   clk1    0  {4f*cspread}     $ logic clock tree

* ---------------------------------------------------------------- ladder
Xladder vdd_dac 0 taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 rx_ladder

* ---------------------------------------------------------------- slicers
* Three on clk0 and three on clk180, as in the lane. Code bit k of slicer s
* is the net code<s>_<k>, driven by its register source in walk.inc.
Xch0    taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk0 q0
+       code0_7 code0_6 code0_5 code0_4 code0_3 code0_2 code0_1 code0_0
+       vdd_ctle vdd_dac vdd_slc walk_channel
+       dvt_inp={mm0_slice0_inp} dvt_inn={mm0_slice0_inn} dvt_thp={mm0_slice0_thp} dvt_thn={mm0_slice0_thn}
+       ctle_in={mm0_ctle_in} ctle_ref={mm0_ctle_ref} ctle_in_p={mm0_ctle_in_p} ctle_ref_p={mm0_ctle_ref_p}
Xch1    taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk0 q1
+       code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+       vdd_ctle vdd_dac vdd_slc walk_channel
+       dvt_inp={mm0_slice1_inp} dvt_inn={mm0_slice1_inn} dvt_thp={mm0_slice1_thp} dvt_thn={mm0_slice1_thn}
+       ctle_in={mm0_ctle_in} ctle_ref={mm0_ctle_ref} ctle_in_p={mm0_ctle_in_p} ctle_ref_p={mm0_ctle_ref_p}
Xch2    taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk0 q2
+       code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+       vdd_ctle vdd_dac vdd_slc walk_channel
+       dvt_inp={mm0_slice2_inp} dvt_inn={mm0_slice2_inn} dvt_thp={mm0_slice2_thp} dvt_thn={mm0_slice2_thn}
+       ctle_in={mm0_ctle_in} ctle_ref={mm0_ctle_ref} ctle_in_p={mm0_ctle_in_p} ctle_ref_p={mm0_ctle_ref_p}
Xch3    taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk180 q3
+       code3_7 code3_6 code3_5 code3_4 code3_3 code3_2 code3_1 code3_0
+       vdd_ctle vdd_dac vdd_slc walk_channel
+       dvt_inp={mm0_slice3_inp} dvt_inn={mm0_slice3_inn} dvt_thp={mm0_slice3_thp} dvt_thn={mm0_slice3_thn}
+       ctle_in={mm0_ctle_in} ctle_ref={mm0_ctle_ref} ctle_in_p={mm0_ctle_in_p} ctle_ref_p={mm0_ctle_ref_p}
Xch4    taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk180 q4
+       code4_7 code4_6 code4_5 code4_4 code4_3 code4_2 code4_1 code4_0
+       vdd_ctle vdd_dac vdd_slc walk_channel
+       dvt_inp={mm0_slice4_inp} dvt_inn={mm0_slice4_inn} dvt_thp={mm0_slice4_thp} dvt_thn={mm0_slice4_thn}
+       ctle_in={mm0_ctle_in} ctle_ref={mm0_ctle_ref} ctle_in_p={mm0_ctle_in_p} ctle_ref_p={mm0_ctle_ref_p}
Xch5    taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk180 q5
+       code5_7 code5_6 code5_5 code5_4 code5_3 code5_2 code5_1 code5_0
+       vdd_ctle vdd_dac vdd_slc walk_channel
+       dvt_inp={mm0_slice5_inp} dvt_inn={mm0_slice5_inn} dvt_thp={mm0_slice5_thp} dvt_thn={mm0_slice5_thn}
+       ctle_in={mm0_ctle_in} ctle_ref={mm0_ctle_ref} ctle_in_p={mm0_ctle_in_p} ctle_ref_p={mm0_ctle_ref_p}

* ---------------------------------------------------------------- analysis
* The operating point goes straight to gmin stepping, as in the offset
* deck. The transient is run from the control block alone, so that batch
* mode does not run it a second time.
.option noopiter
.control
tran 2p $&tstop 0 $&maxstep
echo run_done
.endc
.end
