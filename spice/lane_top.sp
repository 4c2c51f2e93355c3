* ------------------------------------------------------------------------
* lane_top.sp: data and forwarded-clock lane, long trace, six slices
* ------------------------------------------------------------------------

* Mismatch enters as global parameters (mm_ctle_*, mm_crx_*, mm_slice*_*),
* which every deck that includes this file must define.
.subckt lane_top dm0 dm1 dl0 dl1 tclk tclkb rref
+ up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 cal_en boost
+ delay6 delay5 delay4 delay3 delay2 delay1 delay0
+ sel0_1 sel0_0 code0_7 code0_6 code0_5 code0_4 code0_3 code0_2 code0_1 code0_0
+ sel1_1 sel1_0 code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ sel2_1 sel2_0 code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ sel3_1 sel3_0 code3_7 code3_6 code3_5 code3_4 code3_3 code3_2 code3_1 code3_0
+ sel4_1 sel4_0 code4_7 code4_6 code4_5 code4_4 code4_3 code4_2 code4_1 code4_0
+ sel5_1 sel5_0 code5_7 code5_6 code5_5 code5_4 code5_3 code5_2 code5_1 code5_0
+ dq0_3 dq0_2 dq0_1 dq0_0 dq1_3 dq1_2 dq1_1 dq1_0 dq2_3 dq2_2 dq2_1 dq2_0 dq3_3 dq3_2 dq3_1 dq3_0 dq4_3 dq4_2 dq4_1 dq4_0 dq5_3 dq5_2 dq5_1 dq5_0 clk1
+ vdd_ser vdd_sst vdd_term vdd_csst vdd_cterm vdd_clk vdd_ctle vdd_slc vdd_dac vdd_dmx vss

* ---------------------------------------------------------------- data transmitter
Xser_msb  dm0 dm1 tclk tclkb ser_msb vdd_ser vss tx_ser2
Xser_lsb  dl0 dl1 tclk tclkb ser_lsb vdd_ser vss tx_ser2
Xsst      ser_msb ser_lsb pad_tx vdd_sst vss tx_sst
Xchan     pad_tx pad_rx chan_long

* ---------------------------------------------------------------- clock transmitter
* The forwarded clock is the 1010 pattern of a third serialiser.
Xser_clk  vdd_csst vss tclk tclkb ser_clk vdd_csst vss tx_ser2
Xsst_clk  ser_clk ser_clk padc_tx vdd_csst vss tx_sst
Xchan_clk padc_tx padc_rx chan_long

* ---------------------------------------------------------------- data receiver front
Xterm     pad_rx up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 vdd_term vss rx_term
Xzqcal    rref up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 cal_en vcal_up vcal_dn vdd_term vss rx_zqcal
Xladder   vdd_dac vss taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 rx_ladder
Xctle     pad_rx v50 boost ctlep ctlen vdd_ctle vss rx_ctle
+         dvt_in={mm_ctle_in} dvt_ref={mm_ctle_ref} dvt_in_p={mm_ctle_in_p} dvt_ref_p={mm_ctle_ref_p}

* ---------------------------------------------------------------- clock path
Xterm_clk padc_rx up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 vdd_cterm vss rx_term
Xclk_rx   padc_rx clk_rx vdd_clk vss clk_rx dvt_n={mm_crx_n} dvt_p={mm_crx_p}
Xdelay    clk_rx delay6 delay5 delay4 delay3 delay2 delay1 delay0 clk_delayed vdd_clk vss clk_delay
Xphase    clk_delayed clk0 clk180 clk4 clk2 clk1 vdd_clk vss clk_phase

* ---------------------------------------------------------------- slices
* Slices 0 to 2 decide on clk0 and 3 to 5 on clk180, low, middle and high eye.
Xslice0  ctlep ctlen v50 vcal_up vcal_dn sel0_1 sel0_0
+         taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code0_7 code0_6 code0_5 code0_4 code0_3 code0_2 code0_1 code0_0
+         clk0 clk4 clk2 dq0_3 dq0_2 dq0_1 dq0_0 vdd_dac vdd_slc vdd_dmx vss rx_slice
+         dvt_inp={mm_slice0_inp} dvt_inn={mm_slice0_inn} dvt_thp={mm_slice0_thp} dvt_thn={mm_slice0_thn}
Xslice1  ctlep ctlen v50 vcal_up vcal_dn sel1_1 sel1_0
+         taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+         clk0 clk4 clk2 dq1_3 dq1_2 dq1_1 dq1_0 vdd_dac vdd_slc vdd_dmx vss rx_slice
+         dvt_inp={mm_slice1_inp} dvt_inn={mm_slice1_inn} dvt_thp={mm_slice1_thp} dvt_thn={mm_slice1_thn}
Xslice2  ctlep ctlen v50 vcal_up vcal_dn sel2_1 sel2_0
+         taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+         clk0 clk4 clk2 dq2_3 dq2_2 dq2_1 dq2_0 vdd_dac vdd_slc vdd_dmx vss rx_slice
+         dvt_inp={mm_slice2_inp} dvt_inn={mm_slice2_inn} dvt_thp={mm_slice2_thp} dvt_thn={mm_slice2_thn}
Xslice3  ctlep ctlen v50 vcal_up vcal_dn sel3_1 sel3_0
+         taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code3_7 code3_6 code3_5 code3_4 code3_3 code3_2 code3_1 code3_0
+         clk180 clk4 clk2 dq3_3 dq3_2 dq3_1 dq3_0 vdd_dac vdd_slc vdd_dmx vss rx_slice
+         dvt_inp={mm_slice3_inp} dvt_inn={mm_slice3_inn} dvt_thp={mm_slice3_thp} dvt_thn={mm_slice3_thn}
Xslice4  ctlep ctlen v50 vcal_up vcal_dn sel4_1 sel4_0
+         taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code4_7 code4_6 code4_5 code4_4 code4_3 code4_2 code4_1 code4_0
+         clk180 clk4 clk2 dq4_3 dq4_2 dq4_1 dq4_0 vdd_dac vdd_slc vdd_dmx vss rx_slice
+         dvt_inp={mm_slice4_inp} dvt_inn={mm_slice4_inn} dvt_thp={mm_slice4_thp} dvt_thn={mm_slice4_thn}
Xslice5  ctlep ctlen v50 vcal_up vcal_dn sel5_1 sel5_0
+         taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code5_7 code5_6 code5_5 code5_4 code5_3 code5_2 code5_1 code5_0
+         clk180 clk4 clk2 dq5_3 dq5_2 dq5_1 dq5_0 vdd_dac vdd_slc vdd_dmx vss rx_slice
+         dvt_inp={mm_slice5_inp} dvt_inn={mm_slice5_inn} dvt_thp={mm_slice5_thp} dvt_thn={mm_slice5_thn}

* ---------------------------------------------------------------- logic inputs
* one flop input of the final 1:2 on each demux bit, and the logic clock tree
Clogic0_3  dq0_3  vss  {0.5f*cspread}
Clogic0_2  dq0_2  vss  {0.5f*cspread}
Clogic0_1  dq0_1  vss  {0.5f*cspread}
Clogic0_0  dq0_0  vss  {0.5f*cspread}
Clogic1_3  dq1_3  vss  {0.5f*cspread}
Clogic1_2  dq1_2  vss  {0.5f*cspread}
Clogic1_1  dq1_1  vss  {0.5f*cspread}
Clogic1_0  dq1_0  vss  {0.5f*cspread}
Clogic2_3  dq2_3  vss  {0.5f*cspread}
Clogic2_2  dq2_2  vss  {0.5f*cspread}
Clogic2_1  dq2_1  vss  {0.5f*cspread}
Clogic2_0  dq2_0  vss  {0.5f*cspread}
Clogic3_3  dq3_3  vss  {0.5f*cspread}
Clogic3_2  dq3_2  vss  {0.5f*cspread}
Clogic3_1  dq3_1  vss  {0.5f*cspread}
Clogic3_0  dq3_0  vss  {0.5f*cspread}
Clogic4_3  dq4_3  vss  {0.5f*cspread}
Clogic4_2  dq4_2  vss  {0.5f*cspread}
Clogic4_1  dq4_1  vss  {0.5f*cspread}
Clogic4_0  dq4_0  vss  {0.5f*cspread}
Clogic5_3  dq5_3  vss  {0.5f*cspread}
Clogic5_2  dq5_2  vss  {0.5f*cspread}
Clogic5_1  dq5_1  vss  {0.5f*cspread}
Clogic5_0  dq5_0  vss  {0.5f*cspread}
Clogic_clk1  clk1  vss  {2f*cspread}

* ---------------------------------------------------------------- wire loads
Cser_msb     ser_msb      vss  {0.15f*wire_scale*cspread}
Cser_lsb     ser_lsb      vss  {0.15f*wire_scale*cspread}
Cser_clk     ser_clk      vss  {0.15f*wire_scale*cspread}
Cctlep       ctlep        vss  {0.15f*wire_scale*cspread}
Cctlen       ctlen        vss  {0.15f*wire_scale*cspread}
Cvcal_up     vcal_up      vss  {0.15f*wire_scale*cspread}
Cvcal_dn     vcal_dn      vss  {0.15f*wire_scale*cspread}
Cv50         v50          vss  {0.15f*wire_scale*cspread}
Cclk_rx      clk_rx       vss  {0.15f*wire_scale*cspread}
Cclk_delayed clk_delayed  vss  {0.15f*wire_scale*cspread}
Cclk0        clk0         vss  {0.15f*wire_scale*cspread}
Cclk180      clk180       vss  {0.15f*wire_scale*cspread}
Cclk4        clk4         vss  {0.15f*wire_scale*cspread}
Cclk2        clk2         vss  {0.15f*wire_scale*cspread}
Cclk1        clk1         vss  {0.15f*wire_scale*cspread}
.ends lane_top
