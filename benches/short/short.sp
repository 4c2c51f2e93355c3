short: PAM4 over the short trace, CTLE and six slices on transistors
* ------------------------------------------------------------------------
* short.sp: short trace, CTLE and six slices with codes from the logic
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* header.spice and cells.spice are the corner and cells of the run; the
* .inc files are written for each run (symbols, codes, mismatch seed)
.include header.spice
.include cells.spice
.include ../../spice/rx_slice.sp
.include mismatch.inc
.include stimulus.inc
.include codes.inc
.include initial.inc

* ---------------------------------------------------------------- supplies
* Ramped from zero with uic, because the demux flops hold their state on
* nodes with no DC path and the deck has no operating point. A segment run
* starts at vdd from the state that the front run ended in, since v50 and
* the slicers' reference holds take nanoseconds to settle from zero.
Vdd_term  vdd_term  0  pwl(0 {vstart} 50p {vdd})
Vdd_clk   vdd_clk   0  pwl(0 {vstart} 50p {vdd})
Vdd_ctle  vdd_ctle  0  pwl(0 {vstart} 50p {vdd})
Vdd_slc   vdd_slc   0  pwl(0 {vstart} 50p {vdd})
Vdd_dac   vdd_dac   0  pwl(0 {vstart} 50p {vdd})
Vdd_dmx   vdd_dmx   0  pwl(0 {vstart} 50p {vdd})

* ---------------------------------------------------------------- trace
* stimulus.inc drives pad_tx through 50 ohm, the SST driver's impedance
Xchan    pad_tx pad_rx chan_short

* ---------------------------------------------------------------- receiver front
Xterm    pad_rx up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 vdd_term 0 rx_term
Xladder  vdd_dac 0 taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 rx_ladder
Xctle    pad_rx v50 boost ctlep ctlen vdd_ctle 0 rx_ctle
+        dvt_in={mm_ctle_in} dvt_ref={mm_ctle_ref} dvt_in_p={mm_ctle_in_p} dvt_ref_p={mm_ctle_ref_p}
* the replica nodes are idle on mux select 0
Rcal_up  vcal_up  v50  1
Rcal_dn  vcal_dn  v50  1

* ---------------------------------------------------------------- clock path
* stimulus.inc drives clock through 50 ohm in place of the clock receiver
Xdelay   clock delay6 delay5 delay4 delay3 delay2 delay1 delay0 clk_delayed vdd_clk 0 clk_delay
Xphase   clk_delayed clk0 clk180 clk4 clk2 clk1 vdd_clk 0 clk_phase

* ---------------------------------------------------------------- slices
* Slices 0 to 2 decide on clk0 and 3 to 5 on clk180, low, middle and high eye.
Xslice0  ctlep ctlen v50 vcal_up vcal_dn sel0_1 sel0_0
+        taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+        code0_7 code0_6 code0_5 code0_4 code0_3 code0_2 code0_1 code0_0
+        clk0 clk4 clk2 dq0_3 dq0_2 dq0_1 dq0_0 vdd_dac vdd_slc vdd_dmx 0 rx_slice
+        dvt_inp={mm_slice0_inp} dvt_inn={mm_slice0_inn} dvt_thp={mm_slice0_thp} dvt_thn={mm_slice0_thn}
Xslice1  ctlep ctlen v50 vcal_up vcal_dn sel1_1 sel1_0
+        taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+        code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+        clk0 clk4 clk2 dq1_3 dq1_2 dq1_1 dq1_0 vdd_dac vdd_slc vdd_dmx 0 rx_slice
+        dvt_inp={mm_slice1_inp} dvt_inn={mm_slice1_inn} dvt_thp={mm_slice1_thp} dvt_thn={mm_slice1_thn}
Xslice2  ctlep ctlen v50 vcal_up vcal_dn sel2_1 sel2_0
+        taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+        code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+        clk0 clk4 clk2 dq2_3 dq2_2 dq2_1 dq2_0 vdd_dac vdd_slc vdd_dmx 0 rx_slice
+        dvt_inp={mm_slice2_inp} dvt_inn={mm_slice2_inn} dvt_thp={mm_slice2_thp} dvt_thn={mm_slice2_thn}
Xslice3  ctlep ctlen v50 vcal_up vcal_dn sel3_1 sel3_0
+        taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+        code3_7 code3_6 code3_5 code3_4 code3_3 code3_2 code3_1 code3_0
+        clk180 clk4 clk2 dq3_3 dq3_2 dq3_1 dq3_0 vdd_dac vdd_slc vdd_dmx 0 rx_slice
+        dvt_inp={mm_slice3_inp} dvt_inn={mm_slice3_inn} dvt_thp={mm_slice3_thp} dvt_thn={mm_slice3_thn}
Xslice4  ctlep ctlen v50 vcal_up vcal_dn sel4_1 sel4_0
+        taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+        code4_7 code4_6 code4_5 code4_4 code4_3 code4_2 code4_1 code4_0
+        clk180 clk4 clk2 dq4_3 dq4_2 dq4_1 dq4_0 vdd_dac vdd_slc vdd_dmx 0 rx_slice
+        dvt_inp={mm_slice4_inp} dvt_inn={mm_slice4_inn} dvt_thp={mm_slice4_thp} dvt_thn={mm_slice4_thn}
Xslice5  ctlep ctlen v50 vcal_up vcal_dn sel5_1 sel5_0
+        taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+        code5_7 code5_6 code5_5 code5_4 code5_3 code5_2 code5_1 code5_0
+        clk180 clk4 clk2 dq5_3 dq5_2 dq5_1 dq5_0 vdd_dac vdd_slc vdd_dmx 0 rx_slice
+        dvt_inp={mm_slice5_inp} dvt_inn={mm_slice5_inn} dvt_thp={mm_slice5_thp} dvt_thn={mm_slice5_thn}

* ---------------------------------------------------------------- logic inputs
* one flop input of the final 1:2 on each demux bit, and the logic clock tree
Clogic0_3  dq0_3  0  {0.5f*cspread}
Clogic0_2  dq0_2  0  {0.5f*cspread}
Clogic0_1  dq0_1  0  {0.5f*cspread}
Clogic0_0  dq0_0  0  {0.5f*cspread}
Clogic1_3  dq1_3  0  {0.5f*cspread}
Clogic1_2  dq1_2  0  {0.5f*cspread}
Clogic1_1  dq1_1  0  {0.5f*cspread}
Clogic1_0  dq1_0  0  {0.5f*cspread}
Clogic2_3  dq2_3  0  {0.5f*cspread}
Clogic2_2  dq2_2  0  {0.5f*cspread}
Clogic2_1  dq2_1  0  {0.5f*cspread}
Clogic2_0  dq2_0  0  {0.5f*cspread}
Clogic3_3  dq3_3  0  {0.5f*cspread}
Clogic3_2  dq3_2  0  {0.5f*cspread}
Clogic3_1  dq3_1  0  {0.5f*cspread}
Clogic3_0  dq3_0  0  {0.5f*cspread}
Clogic4_3  dq4_3  0  {0.5f*cspread}
Clogic4_2  dq4_2  0  {0.5f*cspread}
Clogic4_1  dq4_1  0  {0.5f*cspread}
Clogic4_0  dq4_0  0  {0.5f*cspread}
Clogic5_3  dq5_3  0  {0.5f*cspread}
Clogic5_2  dq5_2  0  {0.5f*cspread}
Clogic5_1  dq5_1  0  {0.5f*cspread}
Clogic5_0  dq5_0  0  {0.5f*cspread}
Clogic_clk1  clk1  0  {2f*cspread}

* ---------------------------------------------------------------- wire loads
Cctlep       ctlep        0  {0.15f*wire_scale*cspread}
Cctlen       ctlen        0  {0.15f*wire_scale*cspread}
Cvcal_up     vcal_up      0  {0.15f*wire_scale*cspread}
Cvcal_dn     vcal_dn      0  {0.15f*wire_scale*cspread}
Cv50         v50          0  {0.15f*wire_scale*cspread}
Cclock       clock        0  {0.15f*wire_scale*cspread}
Cclk_delayed clk_delayed  0  {0.15f*wire_scale*cspread}
Cclk0        clk0         0  {0.15f*wire_scale*cspread}
Cclk180      clk180       0  {0.15f*wire_scale*cspread}
Cclk4        clk4         0  {0.15f*wire_scale*cspread}
Cclk2        clk2         0  {0.15f*wire_scale*cspread}
Cclk1        clk1         0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- analysis
* stimulus.inc sets tstop, the end of the symbols it holds. KLU takes
* about a tenth less CPU than the default solver on these runs.
.option klu
.csparam tstop={tstop}
.csparam save_state={save_state}
.control
set wr_vecnames
tran 2p $&tstop 0 2p uic
wrdata short.dat v(xslice0.inp,xslice0.inn) v(xslice3.inp,xslice3.inn) v(ctlep) v(clk0) v(clk180) v(clk1) v(dq0_0) v(dq0_1) v(dq0_2) v(dq0_3) v(dq1_0) v(dq1_1) v(dq1_2) v(dq1_3) v(dq2_0) v(dq2_1) v(dq2_2) v(dq2_3) v(dq3_0) v(dq3_1) v(dq3_2) v(dq3_3) v(dq4_0) v(dq4_1) v(dq4_2) v(dq4_3) v(dq5_0) v(dq5_1) v(dq5_2) v(dq5_3)
if save_state > 0
  set filetype=binary
  write state.raw
end
echo run_done
.endc
.end
