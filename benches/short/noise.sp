noise: data path noise at the slicer input, CTLE boost off
* ------------------------------------------------------------------------
* noise.sp: termination, CTLE and input muxes in a .noise run
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* noise.inc holds the termination codes as static levels
.include header.spice
.include cells.spice
.include noise.inc

* ---------------------------------------------------------------- supplies
Vdd_term vdd_term 0  {vdd}
Vdd_ctle vdd_ctle 0  {vdd}
Vdd_dac  vdd_dac  0  {vdd}
Vdd_slc  vdd_slc  0  {vdd}

* ---------------------------------------------------------------- source
* the driver's 50 ohm at mid-level; the trace is left out, because only
* the receiver's own noise is wanted
Vpad   pad_s  0  dc {vdd/2} ac 1
Rpad   pad_s  pad  50
Cpad   pad    0  {150f*cspread}

* ---------------------------------------------------------------- receiver front
Xterm   pad up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 vdd_term 0 rx_term
Xladder vdd_dac 0 taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 rx_ladder
Xctle   pad v50 0 ctlep ctlen vdd_ctle 0 rx_ctle
Cctlep  ctlep  0  {0.15f*wire_scale*cspread}
Cctlen  ctlen  0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- slicer inputs
* six muxes on mission, each into a slicer held in precharge
Xmux0    ctlep ctlen v50 v50 v50 0 0 inp0 inn0 vdd_dac 0 rx_calmux
Xslicer0 inp0 inn0 v50 v50 0 q0 qb0 vdd_slc 0 rx_slicer
Cinp0    inp0  0  {0.15f*wire_scale*cspread}
Cinn0    inn0  0  {0.15f*wire_scale*cspread}
Xmux1    ctlep ctlen v50 v50 v50 0 0 inp1 inn1 vdd_dac 0 rx_calmux
Xslicer1 inp1 inn1 v50 v50 0 q1 qb1 vdd_slc 0 rx_slicer
Cinp1    inp1  0  {0.15f*wire_scale*cspread}
Cinn1    inn1  0  {0.15f*wire_scale*cspread}
Xmux2    ctlep ctlen v50 v50 v50 0 0 inp2 inn2 vdd_dac 0 rx_calmux
Xslicer2 inp2 inn2 v50 v50 0 q2 qb2 vdd_slc 0 rx_slicer
Cinp2    inp2  0  {0.15f*wire_scale*cspread}
Cinn2    inn2  0  {0.15f*wire_scale*cspread}
Xmux3    ctlep ctlen v50 v50 v50 0 0 inp3 inn3 vdd_dac 0 rx_calmux
Xslicer3 inp3 inn3 v50 v50 0 q3 qb3 vdd_slc 0 rx_slicer
Cinp3    inp3  0  {0.15f*wire_scale*cspread}
Cinn3    inn3  0  {0.15f*wire_scale*cspread}
Xmux4    ctlep ctlen v50 v50 v50 0 0 inp4 inn4 vdd_dac 0 rx_calmux
Xslicer4 inp4 inn4 v50 v50 0 q4 qb4 vdd_slc 0 rx_slicer
Cinp4    inp4  0  {0.15f*wire_scale*cspread}
Cinn4    inn4  0  {0.15f*wire_scale*cspread}
Xmux5    ctlep ctlen v50 v50 v50 0 0 inp5 inn5 vdd_dac 0 rx_calmux
Xslicer5 inp5 inn5 v50 v50 0 q5 qb5 vdd_slc 0 rx_slicer
Cinp5    inp5  0  {0.15f*wire_scale*cspread}
Cinn5    inn5  0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- analysis
* The sweep runs to 12 nulls of the slicer's 12 ps window, which Python
* applies. One point a summary keeps each device's own density in noise1,
* and Python groups the devices by instance path.
.noise v(inp0,inn0) Vpad dec 20 10meg 1t 1

* ---------------------------------------------------------------- control
.control
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectrum.dat all
echo run_done
.endc
.end
