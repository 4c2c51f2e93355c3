cal: calibration slicer on the termination replicas
* ------------------------------------------------------------------------
* cal.sp: calibration slicer deciding on v50 and the replica nodes
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* cal.inc holds the DAC code, the mux select and the trim codes of the run
.include header.spice
.include cells.spice
.include mismatch.inc
.include cal.inc

* ---------------------------------------------------------------- supplies
* DC, so the run starts from an operating point with the DAC output settled
Vdd_ctle  vdd_ctle  0  {vdd}
Vdd_dac   vdd_dac   0  {vdd}
Vdd_slc   vdd_slc   0  {vdd}
Vdd_clk   vdd_clk   0  {vdd}
Vdd_term  vdd_term  0  {vdd}

* ---------------------------------------------------------------- bench clock
* 8 GHz with 15 ps edges behind 50 ohm, first rising edge at 20 ps
Vclock  clock_s  0  pulse(0 {vdd} 12.5p 15p 15p 47.5p 125p)
Rclock  clock_s  clock  50
Xphase  clock clk0 clk180 clk4 clk2 clk1 vdd_clk 0 clk_phase
Cclk1   clk1  0  {2f*cspread}   $ logic clock tree

* ---------------------------------------------------------------- ladder and replicas
Xladder vdd_dac 0 taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 rx_ladder
Rref    rref  0  100   $ fixed bench reference, no spread
Vcal_en cal_en  0  {vdd}
Xzqcal  rref up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 cal_en vcal_up vcal_dn vdd_term 0 rx_zqcal

* ---------------------------------------------------------------- front
* The CTLE sits at rest behind a matched pad, as in the lane during
* calibration, so the mission gates of the mux see their real nodes.
Vpad     pad_s  0  {vdd/2}
Rpad     pad_s  pad  50
Xctle    pad v50 vdd_ctle ctlep ctlen vdd_ctle 0 rx_ctle
+        dvt_in={mm_ctle_in} dvt_ref={mm_ctle_ref} dvt_in_p={mm_ctle_in_p} dvt_ref_p={mm_ctle_ref_p}

* ---------------------------------------------------------------- calibration slice
Xmux     ctlep ctlen v50 vcal_up vcal_dn sel1 sel0 inp inn vdd_dac 0 rx_calmux
Xth      taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+        code7 code6 code5 code4 code3 code2 code1 code0 vth vdd_dac 0 rx_thsel
Xslicer  inp inn vth v50 clk0 q qb vdd_slc 0 rx_slicer
+        dvt_inp={mm_slice1_inp} dvt_inn={mm_slice1_inn} dvt_thp={mm_slice1_thp} dvt_thn={mm_slice1_thn}
Cq       q  0  {1f*cspread}   $ demux input and wire
Cw_ctlep ctlep  0  {0.15f*wire_scale*cspread}
Cw_ctlen ctlen  0  {0.15f*wire_scale*cspread}
Cw_inp   inp    0  {0.15f*wire_scale*cspread}
Cw_inn   inn    0  {0.15f*wire_scale*cspread}
Cw_vth   vth    0  {0.15f*wire_scale*cspread}
Cw_qb    qb     0  {0.15f*wire_scale*cspread}
Cw_up    vcal_up  0  {0.15f*wire_scale*cspread}
Cw_dn    vcal_dn  0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- decision
* The decision of the second clk0 edge is read, and the inputs before it.
.meas tran q    find v(q) at=245p
.meas tran inp  avg v(inp) from=100p to=300p
.meas tran inn  avg v(inn) from=100p to=300p

* ---------------------------------------------------------------- analysis
* Direct Newton on the unbiased switch trees of the DAC fails, so the
* operating point goes straight to gmin stepping.
.option noopiter
.control
tran 2p 310p 0 2p
echo run_done
.endc
.end
