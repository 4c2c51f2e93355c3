lane: PAM4 over the long trace, every block on transistors
* ------------------------------------------------------------------------
* lane.sp: whole lane with bench TX data, codes from the logic
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* header.spice and cells.spice are the corner and cells of the run; the
* .inc files are written for each run (symbols, codes, mismatch seed)
.include header.spice
.include cells.spice
.include ../../spice/rx_slice.sp
.include ../../spice/lane_top.sp
.include mismatch.inc
.include stimulus.inc
.include codes.inc
.include initial.inc

* ---------------------------------------------------------------- supplies
* Ramped from zero with uic, because the demux flops hold their state on
* nodes with no DC path and the lane has no operating point. A segment run
* starts at vdd from the state that the front run ended in, since v50, the
* slicers' reference holds and the CTLE's common-mode loop take nanoseconds
* to settle from zero.
Vdd_ser    vdd_ser    0  pwl(0 {vstart} 50p {vdd})
Vdd_sst    vdd_sst    0  pwl(0 {vstart} 50p {vdd})
Vdd_term   vdd_term   0  pwl(0 {vstart} 50p {vdd})
Vdd_csst   vdd_csst   0  pwl(0 {vstart} 50p {vdd})
Vdd_cterm  vdd_cterm  0  pwl(0 {vstart} 50p {vdd})
Vdd_clk    vdd_clk    0  pwl(0 {vstart} 50p {vdd})
Vdd_ctle   vdd_ctle   0  pwl(0 {vstart} 50p {vdd})
Vdd_slc    vdd_slc    0  pwl(0 {vstart} 50p {vdd})
Vdd_dac    vdd_dac    0  pwl(0 {vstart} 50p {vdd})
Vdd_dmx    vdd_dmx    0  pwl(0 {vstart} 50p {vdd})

* ---------------------------------------------------------------- lane
Xlane  dm0 dm1 dl0 dl1 tclk tclkb rref
+      up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 cal_en boost
+      delay6 delay5 delay4 delay3 delay2 delay1 delay0
+      sel0_1 sel0_0 code0_7 code0_6 code0_5 code0_4 code0_3 code0_2 code0_1 code0_0
+      sel1_1 sel1_0 code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+      sel2_1 sel2_0 code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+      sel3_1 sel3_0 code3_7 code3_6 code3_5 code3_4 code3_3 code3_2 code3_1 code3_0
+      sel4_1 sel4_0 code4_7 code4_6 code4_5 code4_4 code4_3 code4_2 code4_1 code4_0
+      sel5_1 sel5_0 code5_7 code5_6 code5_5 code5_4 code5_3 code5_2 code5_1 code5_0
+      dq0_3 dq0_2 dq0_1 dq0_0 dq1_3 dq1_2 dq1_1 dq1_0 dq2_3 dq2_2 dq2_1 dq2_0 dq3_3 dq3_2 dq3_1 dq3_0 dq4_3 dq4_2 dq4_1 dq4_0 dq5_3 dq5_2 dq5_1 dq5_0 clk1
+      vdd_ser vdd_sst vdd_term vdd_csst vdd_cterm vdd_clk vdd_ctle vdd_slc vdd_dac vdd_dmx 0
+      lane_top
Rref   rref  0  100   $ bench reference resistor, fixed at every corner

* ---------------------------------------------------------------- analysis
* stimulus.inc sets tstop, the end of the symbols it holds. KLU takes
* about a tenth less CPU than the default solver on these runs.
.option klu
.csparam tstop={tstop}
.csparam save_state={save_state}
.control
set wr_vecnames
tran 2p $&tstop 0 2p uic
wrdata lane.dat v(xlane.xslice0.inp,xlane.xslice0.inn) v(xlane.xslice3.inp,xlane.xslice3.inn) v(xlane.ctlep) v(xlane.clk0) v(xlane.clk180) v(clk1) v(xlane.clk2) v(xlane.clk4) v(dq0_0) v(dq0_1) v(dq0_2) v(dq0_3) v(dq1_0) v(dq1_1) v(dq1_2) v(dq1_3) v(dq2_0) v(dq2_1) v(dq2_2) v(dq2_3) v(dq3_0) v(dq3_1) v(dq3_2) v(dq3_3) v(dq4_0) v(dq4_1) v(dq4_2) v(dq4_3) v(dq5_0) v(dq5_1) v(dq5_2) v(dq5_3) i(vdd_ser) i(vdd_sst) i(vdd_term) i(vdd_csst) i(vdd_cterm) i(vdd_clk) i(vdd_ctle) i(vdd_slc) i(vdd_dac) i(vdd_dmx)
if save_state > 0
  set filetype=binary
  write state.raw
end
echo run_done
.endc
.end
