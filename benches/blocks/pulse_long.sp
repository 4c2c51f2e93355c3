pulse_long: PRBS through the long trace to the slicer inputs
* ------------------------------------------------------------------------
* pulse_long.sp: TX, long trace, termination, CTLE and input muxes
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* stimulus.inc holds the TX data and clock and tstop, codes.inc the
* termination codes
.include header.spice
.include cells.spice
.include stimulus.inc
.include codes.inc

* ---------------------------------------------------------------- supplies
Vdd_ser  vdd_ser  0  {vdd}
Vdd_sst  vdd_sst  0  {vdd}
Vdd_term vdd_term 0  {vdd}
Vdd_ctle vdd_ctle 0  {vdd}
Vdd_dac  vdd_dac  0  {vdd}
Vdd_slc  vdd_slc  0  {vdd}

* ---------------------------------------------------------------- ladder
Xladder  vdd_dac 0 taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 rx_ladder

* ---------------------------------------------------------------- TX and trace
Xser_msb  dm0 dm1 tclk tclkb ser_msb vdd_ser 0 tx_ser2
Xser_lsb  dl0 dl1 tclk tclkb ser_lsb vdd_ser 0 tx_ser2
Xsst      ser_msb ser_lsb pad_tx vdd_sst 0 tx_sst
Xchan     pad_tx pad_rx chan_long
Cser_msb  ser_msb  0  {0.15f*wire_scale*cspread}
Cser_lsb  ser_lsb  0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- termination and CTLE
* boost on, the register setting of this trace
Xterm     pad_rx up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 vdd_term 0 rx_term
Xctle     pad_rx v50 vdd_ctle ctlep ctlen vdd_ctle 0 rx_ctle
Cctlep    ctlep  0  {0.15f*wire_scale*cspread}
Cctlen    ctlen  0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- muxes and slicers
* six muxes on mission, each into a slicer held in precharge
Xmux0     ctlep ctlen v50 v50 v50 0 0 inp0 inn0 vdd_dac 0 rx_calmux
Xslicer0  inp0 inn0 v50 v50 0 q0 qb0 vdd_slc 0 rx_slicer
Xmux1     ctlep ctlen v50 v50 v50 0 0 inp1 inn1 vdd_dac 0 rx_calmux
Xslicer1  inp1 inn1 v50 v50 0 q1 qb1 vdd_slc 0 rx_slicer
Xmux2     ctlep ctlen v50 v50 v50 0 0 inp2 inn2 vdd_dac 0 rx_calmux
Xslicer2  inp2 inn2 v50 v50 0 q2 qb2 vdd_slc 0 rx_slicer
Xmux3     ctlep ctlen v50 v50 v50 0 0 inp3 inn3 vdd_dac 0 rx_calmux
Xslicer3  inp3 inn3 v50 v50 0 q3 qb3 vdd_slc 0 rx_slicer
Xmux4     ctlep ctlen v50 v50 v50 0 0 inp4 inn4 vdd_dac 0 rx_calmux
Xslicer4  inp4 inn4 v50 v50 0 q4 qb4 vdd_slc 0 rx_slicer
Xmux5     ctlep ctlen v50 v50 v50 0 0 inp5 inn5 vdd_dac 0 rx_calmux
Xslicer5  inp5 inn5 v50 v50 0 q5 qb5 vdd_slc 0 rx_slicer

* ---------------------------------------------------------------- analysis
* The run starts from its operating point, not from zero with uic, because
* under uic the internal drain and thermal nodes of the devices start at
* zero and their kick settles in v50 and the CTLE outputs over nanoseconds.
* The TX clock starts in a valid phase, so the serialisers have one.
.csparam tstop={tstop}
.control
set wr_vecnames
tran 2p $&tstop 0 2p
wrdata pulse.dat v(inp0,inn0)
rusage time
echo run_done
.endc
.end
