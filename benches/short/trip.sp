trip: slicer trip points through the CTLE at its short-trace setting
* ------------------------------------------------------------------------
* trip.sp: six slicers on static inputs, CTLE boost off
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* trip.inc holds the pad level of each slicer, the DAC codes and the mux
* select of the run
.include header.spice
.include cells.spice
.include mismatch.inc
.include trip.inc

* ---------------------------------------------------------------- supplies
* DC, so the run starts from an operating point with every DAC output settled
Vdd_ctle vdd_ctle 0  {vdd}
Vdd_dac  vdd_dac  0  {vdd}
Vdd_slc  vdd_slc  0  {vdd}
Vdd_clk  vdd_clk  0  {vdd}

* ---------------------------------------------------------------- bench clock
* 8 GHz with 15 ps edges behind 50 ohm, first rising edge at 20 ps
Vclock  clock_s  0  pulse(0 {vdd} 12.5p 15p 15p 47.5p 125p)
Rclock  clock_s  clock  50
Xphase  clock clk0 clk180 clk4 clk2 clk1 vdd_clk 0 clk_phase
Cclk1   clk1  0  {2f*cspread}   $ logic clock tree

* ---------------------------------------------------------------- ladder
Xladder vdd_dac 0 taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 rx_ladder
* the replica nodes are idle on mux selects 0 and 1
Rcal_up  vcal_up  v50  1
Rcal_dn  vcal_dn  v50  1

* ---------------------------------------------------------------- slicer 0
Vpad0    pad0_s  0  {pad0}
Rpad0    pad0_s  pad0  50
Xctle0   pad0 v50 0 ctlep0 ctlen0 vdd_ctle 0 rx_ctle
+         dvt_in={mm_ctle_in} dvt_ref={mm_ctle_ref} dvt_in_p={mm_ctle_in_p} dvt_ref_p={mm_ctle_ref_p}
Xmux0    ctlep0 ctlen0 v50 vcal_up vcal_dn sel1 sel0 inp0 inn0 vdd_dac 0 rx_calmux
Xth0     taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code0_7 code0_6 code0_5 code0_4 code0_3 code0_2 code0_1 code0_0 vth0 vdd_dac 0 rx_thsel
Xslicer0 inp0 inn0 vth0 v50 clk0 q0 qb0 vdd_slc 0 rx_slicer
+         dvt_inp={mm_slice0_inp} dvt_inn={mm_slice0_inn} dvt_thp={mm_slice0_thp} dvt_thn={mm_slice0_thn}
Cq0      q0  0  {1f*cspread}   $ demux input and wire
Cw_ctlep0  ctlep0  0  {0.15f*wire_scale*cspread}
Cw_ctlen0  ctlen0  0  {0.15f*wire_scale*cspread}
Cw_inp0    inp0    0  {0.15f*wire_scale*cspread}
Cw_inn0    inn0    0  {0.15f*wire_scale*cspread}
Cw_vth0    vth0    0  {0.15f*wire_scale*cspread}
Cw_qb0     qb0     0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- slicer 1
Vpad1    pad1_s  0  {pad1}
Rpad1    pad1_s  pad1  50
Xctle1   pad1 v50 0 ctlep1 ctlen1 vdd_ctle 0 rx_ctle
+         dvt_in={mm_ctle_in} dvt_ref={mm_ctle_ref} dvt_in_p={mm_ctle_in_p} dvt_ref_p={mm_ctle_ref_p}
Xmux1    ctlep1 ctlen1 v50 vcal_up vcal_dn sel1 sel0 inp1 inn1 vdd_dac 0 rx_calmux
Xth1     taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0 vth1 vdd_dac 0 rx_thsel
Xslicer1 inp1 inn1 vth1 v50 clk0 q1 qb1 vdd_slc 0 rx_slicer
+         dvt_inp={mm_slice1_inp} dvt_inn={mm_slice1_inn} dvt_thp={mm_slice1_thp} dvt_thn={mm_slice1_thn}
Cq1      q1  0  {1f*cspread}   $ demux input and wire
Cw_ctlep1  ctlep1  0  {0.15f*wire_scale*cspread}
Cw_ctlen1  ctlen1  0  {0.15f*wire_scale*cspread}
Cw_inp1    inp1    0  {0.15f*wire_scale*cspread}
Cw_inn1    inn1    0  {0.15f*wire_scale*cspread}
Cw_vth1    vth1    0  {0.15f*wire_scale*cspread}
Cw_qb1     qb1     0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- slicer 2
Vpad2    pad2_s  0  {pad2}
Rpad2    pad2_s  pad2  50
Xctle2   pad2 v50 0 ctlep2 ctlen2 vdd_ctle 0 rx_ctle
+         dvt_in={mm_ctle_in} dvt_ref={mm_ctle_ref} dvt_in_p={mm_ctle_in_p} dvt_ref_p={mm_ctle_ref_p}
Xmux2    ctlep2 ctlen2 v50 vcal_up vcal_dn sel1 sel0 inp2 inn2 vdd_dac 0 rx_calmux
Xth2     taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 vth2 vdd_dac 0 rx_thsel
Xslicer2 inp2 inn2 vth2 v50 clk0 q2 qb2 vdd_slc 0 rx_slicer
+         dvt_inp={mm_slice2_inp} dvt_inn={mm_slice2_inn} dvt_thp={mm_slice2_thp} dvt_thn={mm_slice2_thn}
Cq2      q2  0  {1f*cspread}   $ demux input and wire
Cw_ctlep2  ctlep2  0  {0.15f*wire_scale*cspread}
Cw_ctlen2  ctlen2  0  {0.15f*wire_scale*cspread}
Cw_inp2    inp2    0  {0.15f*wire_scale*cspread}
Cw_inn2    inn2    0  {0.15f*wire_scale*cspread}
Cw_vth2    vth2    0  {0.15f*wire_scale*cspread}
Cw_qb2     qb2     0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- slicer 3
Vpad3    pad3_s  0  {pad3}
Rpad3    pad3_s  pad3  50
Xctle3   pad3 v50 0 ctlep3 ctlen3 vdd_ctle 0 rx_ctle
+         dvt_in={mm_ctle_in} dvt_ref={mm_ctle_ref} dvt_in_p={mm_ctle_in_p} dvt_ref_p={mm_ctle_ref_p}
Xmux3    ctlep3 ctlen3 v50 vcal_up vcal_dn sel1 sel0 inp3 inn3 vdd_dac 0 rx_calmux
Xth3     taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code3_7 code3_6 code3_5 code3_4 code3_3 code3_2 code3_1 code3_0 vth3 vdd_dac 0 rx_thsel
Xslicer3 inp3 inn3 vth3 v50 clk180 q3 qb3 vdd_slc 0 rx_slicer
+         dvt_inp={mm_slice3_inp} dvt_inn={mm_slice3_inn} dvt_thp={mm_slice3_thp} dvt_thn={mm_slice3_thn}
Cq3      q3  0  {1f*cspread}   $ demux input and wire
Cw_ctlep3  ctlep3  0  {0.15f*wire_scale*cspread}
Cw_ctlen3  ctlen3  0  {0.15f*wire_scale*cspread}
Cw_inp3    inp3    0  {0.15f*wire_scale*cspread}
Cw_inn3    inn3    0  {0.15f*wire_scale*cspread}
Cw_vth3    vth3    0  {0.15f*wire_scale*cspread}
Cw_qb3     qb3     0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- slicer 4
Vpad4    pad4_s  0  {pad4}
Rpad4    pad4_s  pad4  50
Xctle4   pad4 v50 0 ctlep4 ctlen4 vdd_ctle 0 rx_ctle
+         dvt_in={mm_ctle_in} dvt_ref={mm_ctle_ref} dvt_in_p={mm_ctle_in_p} dvt_ref_p={mm_ctle_ref_p}
Xmux4    ctlep4 ctlen4 v50 vcal_up vcal_dn sel1 sel0 inp4 inn4 vdd_dac 0 rx_calmux
Xth4     taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code4_7 code4_6 code4_5 code4_4 code4_3 code4_2 code4_1 code4_0 vth4 vdd_dac 0 rx_thsel
Xslicer4 inp4 inn4 vth4 v50 clk180 q4 qb4 vdd_slc 0 rx_slicer
+         dvt_inp={mm_slice4_inp} dvt_inn={mm_slice4_inn} dvt_thp={mm_slice4_thp} dvt_thn={mm_slice4_thn}
Cq4      q4  0  {1f*cspread}   $ demux input and wire
Cw_ctlep4  ctlep4  0  {0.15f*wire_scale*cspread}
Cw_ctlen4  ctlen4  0  {0.15f*wire_scale*cspread}
Cw_inp4    inp4    0  {0.15f*wire_scale*cspread}
Cw_inn4    inn4    0  {0.15f*wire_scale*cspread}
Cw_vth4    vth4    0  {0.15f*wire_scale*cspread}
Cw_qb4     qb4     0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- slicer 5
Vpad5    pad5_s  0  {pad5}
Rpad5    pad5_s  pad5  50
Xctle5   pad5 v50 0 ctlep5 ctlen5 vdd_ctle 0 rx_ctle
+         dvt_in={mm_ctle_in} dvt_ref={mm_ctle_ref} dvt_in_p={mm_ctle_in_p} dvt_ref_p={mm_ctle_ref_p}
Xmux5    ctlep5 ctlen5 v50 vcal_up vcal_dn sel1 sel0 inp5 inn5 vdd_dac 0 rx_calmux
Xth5     taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code5_7 code5_6 code5_5 code5_4 code5_3 code5_2 code5_1 code5_0 vth5 vdd_dac 0 rx_thsel
Xslicer5 inp5 inn5 vth5 v50 clk180 q5 qb5 vdd_slc 0 rx_slicer
+         dvt_inp={mm_slice5_inp} dvt_inn={mm_slice5_inn} dvt_thp={mm_slice5_thp} dvt_thn={mm_slice5_thn}
Cq5      q5  0  {1f*cspread}   $ demux input and wire
Cw_ctlep5  ctlep5  0  {0.15f*wire_scale*cspread}
Cw_ctlen5  ctlen5  0  {0.15f*wire_scale*cspread}
Cw_inp5    inp5    0  {0.15f*wire_scale*cspread}
Cw_inn5    inn5    0  {0.15f*wire_scale*cspread}
Cw_vth5    vth5    0  {0.15f*wire_scale*cspread}
Cw_qb5     qb5     0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- decisions
* q holds each decision from about 40 ps after a clock edge to the next edge.
* The decision of the second edge is read, and the data input before it.
.meas tran q0 find v(q0) at=245p
.meas tran inp0 avg v(inp0) from=100p to=300p
.meas tran inn0 avg v(inn0) from=100p to=300p
.meas tran q1 find v(q1) at=245p
.meas tran inp1 avg v(inp1) from=100p to=300p
.meas tran inn1 avg v(inn1) from=100p to=300p
.meas tran q2 find v(q2) at=245p
.meas tran inp2 avg v(inp2) from=100p to=300p
.meas tran inn2 avg v(inn2) from=100p to=300p
.meas tran q3 find v(q3) at=307.5p
.meas tran inp3 avg v(inp3) from=100p to=300p
.meas tran inn3 avg v(inn3) from=100p to=300p
.meas tran q4 find v(q4) at=307.5p
.meas tran inp4 avg v(inp4) from=100p to=300p
.meas tran inn4 avg v(inn4) from=100p to=300p
.meas tran q5 find v(q5) at=307.5p
.meas tran inp5 avg v(inp5) from=100p to=300p
.meas tran inn5 avg v(inn5) from=100p to=300p

* ---------------------------------------------------------------- analysis
* Direct Newton on the unbiased switch trees of the DAC fails, so the
* operating point goes straight to gmin stepping.
.option noopiter
.control
tran 2p 310p 0 2p
echo run_done
.endc
.end
