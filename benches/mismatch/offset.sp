offset: slicer decisions of one mismatch seed at static codes and pads
* ------------------------------------------------------------------------
* offset.sp: six slicers of one mismatch seed at static inputs
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* mismatch.inc holds the delvtrand values of the seed, offset.inc the mux
* select, the pad level and code of every slicer, the solver and the
* largest step
.include header.spice
.include cells.spice
.include mismatch.inc
.include offset.inc

* ---------------------------------------------------------------- channel
* One slicer as in the lane: CTLE copy on its own pad source, input mux,
* threshold selector and slicer. The pad is a DC source behind 50 ohm, and
* the code bits are static register levels.
.subckt mm_channel taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+ taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk q
+ vdd_ctle vdd_dac vdd_slc
+ pad=0 code=128 dvt_inp=0 dvt_inn=0 dvt_thp=0 dvt_thn=0
+ ctle_in=0 ctle_ref=0 ctle_in_p=0 ctle_ref_p=0

* pad and CTLE
Vpad    pad_s  0  {vdd/2+pad}
Rpad    pad_s  pad  50
Xctle   pad v50 vdd_ctle ctlep ctlen vdd_ctle 0 rx_ctle
+       dvt_in={ctle_in} dvt_ref={ctle_ref} dvt_in_p={ctle_in_p} dvt_ref_p={ctle_ref_p}

* input mux, replica inputs idle on selects 0 and 1
Xmux    ctlep ctlen v50 v50 v50 sel1 sel0 inp inn vdd_dac 0 rx_calmux

* code register, bit k of the code
Vcode7  code7  0  {vdd*(floor(code/128)-2*floor(code/256))}
Vcode6  code6  0  {vdd*(floor(code/64)-2*floor(code/128))}
Vcode5  code5  0  {vdd*(floor(code/32)-2*floor(code/64))}
Vcode4  code4  0  {vdd*(floor(code/16)-2*floor(code/32))}
Vcode3  code3  0  {vdd*(floor(code/8)-2*floor(code/16))}
Vcode2  code2  0  {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1  code1  0  {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0  code0  0  {vdd*(code-2*floor(code/2))}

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
.ends mm_channel

* ---------------------------------------------------------------- receiver
* The six slicers of one seed on one ladder and one clock phase splitter,
* three on clk0 and three on clk180, as in the lane.
.subckt mm_receiver clock sel1 sel0 vdd_ctle vdd_dac vdd_slc vdd_clk
+ pad0=0 pad1=0 pad2=0 pad3=0 pad4=0 pad5=0
+ code0=128 code1=128 code2=128 code3=128 code4=128 code5=128
+ inp0=0 inn0=0 thp0=0 thn0=0 inp1=0 inn1=0 thp1=0 thn1=0
+ inp2=0 inn2=0 thp2=0 thn2=0 inp3=0 inn3=0 thp3=0 thn3=0
+ inp4=0 inn4=0 thp4=0 thn4=0 inp5=0 inn5=0 thp5=0 thn5=0
+ ctle_in=0 ctle_ref=0 ctle_in_p=0 ctle_ref_p=0

* clock phases and their demux loads
Xphase  clock clk0 clk180 clk4 clk2 clk1 vdd_clk 0 clk_phase
Cclk0   clk0    0  {5f*cspread}     $ three demux clock pins and wire
Cclk180 clk180  0  {5f*cspread}     $ three demux clock pins and wire
Cclk4   clk4    0  {8f*cspread}     $ six demux pins and wire
Cclk2   clk2    0  {8f*cspread}     $ six demux pins and wire
Cclk1   clk1    0  {4f*cspread}     $ logic clock tree

* ladder
Xladder vdd_dac 0 taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 rx_ladder

* slicers
Xch0    taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk0 q0
+       vdd_ctle vdd_dac vdd_slc mm_channel pad={pad0} code={code0}
+       dvt_inp={inp0} dvt_inn={inn0} dvt_thp={thp0} dvt_thn={thn0}
+       ctle_in={ctle_in} ctle_ref={ctle_ref} ctle_in_p={ctle_in_p} ctle_ref_p={ctle_ref_p}
Xch1    taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk0 q1
+       vdd_ctle vdd_dac vdd_slc mm_channel pad={pad1} code={code1}
+       dvt_inp={inp1} dvt_inn={inn1} dvt_thp={thp1} dvt_thn={thn1}
+       ctle_in={ctle_in} ctle_ref={ctle_ref} ctle_in_p={ctle_in_p} ctle_ref_p={ctle_ref_p}
Xch2    taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk0 q2
+       vdd_ctle vdd_dac vdd_slc mm_channel pad={pad2} code={code2}
+       dvt_inp={inp2} dvt_inn={inn2} dvt_thp={thp2} dvt_thn={thn2}
+       ctle_in={ctle_in} ctle_ref={ctle_ref} ctle_in_p={ctle_in_p} ctle_ref_p={ctle_ref_p}
Xch3    taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk180 q3
+       vdd_ctle vdd_dac vdd_slc mm_channel pad={pad3} code={code3}
+       dvt_inp={inp3} dvt_inn={inn3} dvt_thp={thp3} dvt_thn={thn3}
+       ctle_in={ctle_in} ctle_ref={ctle_ref} ctle_in_p={ctle_in_p} ctle_ref_p={ctle_ref_p}
Xch4    taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk180 q4
+       vdd_ctle vdd_dac vdd_slc mm_channel pad={pad4} code={code4}
+       dvt_inp={inp4} dvt_inn={inn4} dvt_thp={thp4} dvt_thn={thn4}
+       ctle_in={ctle_in} ctle_ref={ctle_ref} ctle_in_p={ctle_in_p} ctle_ref_p={ctle_ref_p}
Xch5    taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+       taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 sel1 sel0 clk180 q5
+       vdd_ctle vdd_dac vdd_slc mm_channel pad={pad5} code={code5}
+       dvt_inp={inp5} dvt_inn={inn5} dvt_thp={thp5} dvt_thn={thn5}
+       ctle_in={ctle_in} ctle_ref={ctle_ref} ctle_in_p={ctle_in_p} ctle_ref_p={ctle_ref_p}
.ends mm_receiver

* ---------------------------------------------------------------- supplies
* DC, so every run starts from an operating point with the DAC settled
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

* ---------------------------------------------------------------- receiver
Xseed0  clock sel1 sel0 vdd_ctle vdd_dac vdd_slc vdd_clk mm_receiver
+       pad0={pad0_0} pad1={pad0_1} pad2={pad0_2} pad3={pad0_3} pad4={pad0_4} pad5={pad0_5}
+       code0={code0_0} code1={code0_1} code2={code0_2} code3={code0_3} code4={code0_4} code5={code0_5}
+       inp0={mm0_slice0_inp} inn0={mm0_slice0_inn} thp0={mm0_slice0_thp} thn0={mm0_slice0_thn}
+       inp1={mm0_slice1_inp} inn1={mm0_slice1_inn} thp1={mm0_slice1_thp} thn1={mm0_slice1_thn}
+       inp2={mm0_slice2_inp} inn2={mm0_slice2_inn} thp2={mm0_slice2_thp} thn2={mm0_slice2_thn}
+       inp3={mm0_slice3_inp} inn3={mm0_slice3_inn} thp3={mm0_slice3_thp} thn3={mm0_slice3_thn}
+       inp4={mm0_slice4_inp} inn4={mm0_slice4_inn} thp4={mm0_slice4_thp} thn4={mm0_slice4_thn}
+       inp5={mm0_slice5_inp} inn5={mm0_slice5_inn} thp5={mm0_slice5_thp} thn5={mm0_slice5_thn}
+       ctle_in={mm0_ctle_in} ctle_ref={mm0_ctle_ref} ctle_in_p={mm0_ctle_in_p} ctle_ref_p={mm0_ctle_ref_p}

* ---------------------------------------------------------------- decisions
* Every decision read follows a decision of the slicer's own at the same
* inputs, as in the sequencer's dwell on one code. The clk0 slicers start
* from a reset latch, decide at about 45 ps and again at about 170 ps
* (185 ps at ss_hot), and are read about 95 ps later to give a decision near
* its trip point time to regenerate. The clk180 slicers decide at the
* operating point and then on a clock edge at about 110 ps. Each decision is read before the
* next edge of its phase, and the data input and threshold before any edge.
.meas tran q0_0 find v(xseed0.q0) at=280p
.meas tran q0_1 find v(xseed0.q1) at=280p
.meas tran q0_2 find v(xseed0.q2) at=280p
.meas tran q0_3 find v(xseed0.q3) at=200p
.meas tran q0_4 find v(xseed0.q4) at=200p
.meas tran q0_5 find v(xseed0.q5) at=200p
.meas tran d0_0 avg par('v(xseed0.xch0.inp)-v(xseed0.xch0.inn)') from=2p to=40p
.meas tran d0_1 avg par('v(xseed0.xch1.inp)-v(xseed0.xch1.inn)') from=2p to=40p
.meas tran d0_2 avg par('v(xseed0.xch2.inp)-v(xseed0.xch2.inn)') from=2p to=40p
.meas tran d0_3 avg par('v(xseed0.xch3.inp)-v(xseed0.xch3.inn)') from=2p to=40p
.meas tran d0_4 avg par('v(xseed0.xch4.inp)-v(xseed0.xch4.inn)') from=2p to=40p
.meas tran d0_5 avg par('v(xseed0.xch5.inp)-v(xseed0.xch5.inn)') from=2p to=40p
.meas tran t0_0 avg par('v(xseed0.xch0.vth)-v(xseed0.v50)') from=2p to=40p
.meas tran t0_1 avg par('v(xseed0.xch1.vth)-v(xseed0.v50)') from=2p to=40p
.meas tran t0_2 avg par('v(xseed0.xch2.vth)-v(xseed0.v50)') from=2p to=40p
.meas tran t0_3 avg par('v(xseed0.xch3.vth)-v(xseed0.v50)') from=2p to=40p
.meas tran t0_4 avg par('v(xseed0.xch4.vth)-v(xseed0.v50)') from=2p to=40p
.meas tran t0_5 avg par('v(xseed0.xch5.vth)-v(xseed0.v50)') from=2p to=40p

* ---------------------------------------------------------------- analysis
* Direct Newton on the unbiased switch trees fails, so the operating point
* goes straight to gmin stepping. At some codes both gmin stepping
* methods fail (code 2 of one seed at ss_hot, a second search step at tt)
* and source stepping finds the point, so this deck needs it. Several
* receivers in one deck made the
* operating point slower than the same receivers run apart. The transient
* is run from the control block alone, because a .tran line beside it
* would run a second time after the block in batch mode.
.option noopiter
.control
tran 2p 285p 0 $&maxstep
echo run_done
.endc
.end
