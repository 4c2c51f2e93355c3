pulse: PRBS through the long and the short trace to the slicer inputs
* ------------------------------------------------------------------------
* pulse.sp: TX, trace, termination, CTLE and input muxes for each trace
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* stimulus.inc holds the TX data and clock and tstop, codes.inc the
* termination codes
.include header.spice
.include cells.spice
.include stimulus.inc
.include codes.inc

* ---------------------------------------------------------------- supplies
* Ramped from zero with uic, as in the lane deck, because the serialiser
* latches have no operating point of their own.
Vdd_ser  vdd_ser  0  pwl(0 0 50p {vdd})
Vdd_sst  vdd_sst  0  pwl(0 0 50p {vdd})
Vdd_term vdd_term 0  pwl(0 0 50p {vdd})
Vdd_ctle vdd_ctle 0  pwl(0 0 50p {vdd})
Vdd_dac  vdd_dac  0  pwl(0 0 50p {vdd})
Vdd_slc  vdd_slc  0  pwl(0 0 50p {vdd})

* ---------------------------------------------------------------- ladder
Xladder vdd_dac 0 taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 rx_ladder

* ---------------------------------------------------------------- long trace
* boost on, the register setting of this trace
Xser_msb_long  dm0 dm1 tclk tclkb ser_msb_long vdd_ser 0 tx_ser2
Xser_lsb_long  dl0 dl1 tclk tclkb ser_lsb_long vdd_ser 0 tx_ser2
Xsst_long      ser_msb_long ser_lsb_long pad_tx_long vdd_sst 0 tx_sst
Xchan_long     pad_tx_long pad_rx_long chan_long
Xterm_long     pad_rx_long up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 vdd_term 0 rx_term
Xctle_long     pad_rx_long v50 vdd_ctle ctlep_long ctlen_long vdd_ctle 0 rx_ctle
Cser_msb_long  ser_msb_long  0  {0.15f*wire_scale*cspread}
Cser_lsb_long  ser_lsb_long  0  {0.15f*wire_scale*cspread}
Cctlep_long    ctlep_long    0  {0.15f*wire_scale*cspread}
Cctlen_long    ctlen_long    0  {0.15f*wire_scale*cspread}
* six muxes on mission, each into a slicer held in precharge
Xmux0_long    ctlep_long ctlen_long v50 v50 v50 0 0 inp0_long inn0_long vdd_dac 0 rx_calmux
Xslicer0_long inp0_long inn0_long v50 v50 0 q0_long qb0_long vdd_slc 0 rx_slicer
Xmux1_long    ctlep_long ctlen_long v50 v50 v50 0 0 inp1_long inn1_long vdd_dac 0 rx_calmux
Xslicer1_long inp1_long inn1_long v50 v50 0 q1_long qb1_long vdd_slc 0 rx_slicer
Xmux2_long    ctlep_long ctlen_long v50 v50 v50 0 0 inp2_long inn2_long vdd_dac 0 rx_calmux
Xslicer2_long inp2_long inn2_long v50 v50 0 q2_long qb2_long vdd_slc 0 rx_slicer
Xmux3_long    ctlep_long ctlen_long v50 v50 v50 0 0 inp3_long inn3_long vdd_dac 0 rx_calmux
Xslicer3_long inp3_long inn3_long v50 v50 0 q3_long qb3_long vdd_slc 0 rx_slicer
Xmux4_long    ctlep_long ctlen_long v50 v50 v50 0 0 inp4_long inn4_long vdd_dac 0 rx_calmux
Xslicer4_long inp4_long inn4_long v50 v50 0 q4_long qb4_long vdd_slc 0 rx_slicer
Xmux5_long    ctlep_long ctlen_long v50 v50 v50 0 0 inp5_long inn5_long vdd_dac 0 rx_calmux
Xslicer5_long inp5_long inn5_long v50 v50 0 q5_long qb5_long vdd_slc 0 rx_slicer

* ---------------------------------------------------------------- short trace
* boost off, the register setting of this trace
Xser_msb_short  dm0 dm1 tclk tclkb ser_msb_short vdd_ser 0 tx_ser2
Xser_lsb_short  dl0 dl1 tclk tclkb ser_lsb_short vdd_ser 0 tx_ser2
Xsst_short      ser_msb_short ser_lsb_short pad_tx_short vdd_sst 0 tx_sst
Xchan_short     pad_tx_short pad_rx_short chan_short
Xterm_short     pad_rx_short up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 vdd_term 0 rx_term
Xctle_short     pad_rx_short v50 0 ctlep_short ctlen_short vdd_ctle 0 rx_ctle
Cser_msb_short  ser_msb_short  0  {0.15f*wire_scale*cspread}
Cser_lsb_short  ser_lsb_short  0  {0.15f*wire_scale*cspread}
Cctlep_short    ctlep_short    0  {0.15f*wire_scale*cspread}
Cctlen_short    ctlen_short    0  {0.15f*wire_scale*cspread}
* six muxes on mission, each into a slicer held in precharge
Xmux0_short    ctlep_short ctlen_short v50 v50 v50 0 0 inp0_short inn0_short vdd_dac 0 rx_calmux
Xslicer0_short inp0_short inn0_short v50 v50 0 q0_short qb0_short vdd_slc 0 rx_slicer
Xmux1_short    ctlep_short ctlen_short v50 v50 v50 0 0 inp1_short inn1_short vdd_dac 0 rx_calmux
Xslicer1_short inp1_short inn1_short v50 v50 0 q1_short qb1_short vdd_slc 0 rx_slicer
Xmux2_short    ctlep_short ctlen_short v50 v50 v50 0 0 inp2_short inn2_short vdd_dac 0 rx_calmux
Xslicer2_short inp2_short inn2_short v50 v50 0 q2_short qb2_short vdd_slc 0 rx_slicer
Xmux3_short    ctlep_short ctlen_short v50 v50 v50 0 0 inp3_short inn3_short vdd_dac 0 rx_calmux
Xslicer3_short inp3_short inn3_short v50 v50 0 q3_short qb3_short vdd_slc 0 rx_slicer
Xmux4_short    ctlep_short ctlen_short v50 v50 v50 0 0 inp4_short inn4_short vdd_dac 0 rx_calmux
Xslicer4_short inp4_short inn4_short v50 v50 0 q4_short qb4_short vdd_slc 0 rx_slicer
Xmux5_short    ctlep_short ctlen_short v50 v50 v50 0 0 inp5_short inn5_short vdd_dac 0 rx_calmux
Xslicer5_short inp5_short inn5_short v50 v50 0 q5_short qb5_short vdd_slc 0 rx_slicer

* ---------------------------------------------------------------- analysis
* The slicers' reference holds start at v50, because twelve 200 fF holds
* charged from zero would pull v50 down for nanoseconds.
.ic v(v50)={vdd/2}
.ic v(xslicer0_long.ref)={vdd/2} v(xslicer1_long.ref)={vdd/2} v(xslicer2_long.ref)={vdd/2} v(xslicer3_long.ref)={vdd/2} v(xslicer4_long.ref)={vdd/2} v(xslicer5_long.ref)={vdd/2} v(xslicer0_short.ref)={vdd/2} v(xslicer1_short.ref)={vdd/2} v(xslicer2_short.ref)={vdd/2} v(xslicer3_short.ref)={vdd/2} v(xslicer4_short.ref)={vdd/2} v(xslicer5_short.ref)={vdd/2}
.csparam tstop={tstop}
.control
set wr_vecnames
tran 2p $&tstop 0 2p uic
wrdata pulse.dat v(inp0_long,inn0_long) v(inp0_short,inn0_short)
echo run_done
.endc
.end
