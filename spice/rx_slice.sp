* ------------------------------------------------------------------------
* rx_slice.sp: one receiver slice, input mux to demux word
* ------------------------------------------------------------------------

* The slicer's mismatch comes in through its four parameters, so one slice
* file serves every seed.
.subckt rx_slice ctlep ctlen v50 vcal_up vcal_dn sel1 sel0
+ taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+ taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ clk clk4 clk2 q3 q2 q1 q0 vdd_dac vdd_slc vdd_dmx vss
+ dvt_inp=0 dvt_inn=0 dvt_thp=0 dvt_thn=0

* input mux
Xmux    ctlep ctlen v50 vcal_up vcal_dn sel1 sel0 inp inn vdd_dac vss rx_calmux

* threshold selector
Xth     taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+       code7 code6 code5 code4 code3 code2 code1 code0 vth vdd_dac vss rx_thsel

* slicer
Xslicer inp inn vth v50 clk decision decisionb vdd_slc vss rx_slicer
+       dvt_inp={dvt_inp} dvt_inn={dvt_inn} dvt_thp={dvt_thp} dvt_thn={dvt_thn}

* demux
Xdemux  decision clk clk4 clk2 q3 q2 q1 q0 vdd_dmx vss rx_demux

* wire loads
Cinp        inp        vss  {0.15f*wire_scale*cspread}
Cinn        inn        vss  {0.15f*wire_scale*cspread}
Cvth        vth        vss  {0.15f*wire_scale*cspread}
Cdecision   decision   vss  {0.15f*wire_scale*cspread}
Cdecisionb  decisionb  vss  {0.15f*wire_scale*cspread}
.ends rx_slice
