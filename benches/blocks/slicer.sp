slicer: one receiver slice on its ladder, data from a CTLE-like source
* ------------------------------------------------------------------------
* slicer.sp: slicer memory, kickback, gain and regeneration
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* slicer.inc holds the run's stop time, the slicer's mismatch, the code
* bits and the data waveform of each side
.include header.spice
.include cells.spice
.include ../../spice/rx_slice.sp
.include slicer.inc

* ---------------------------------------------------------------- supplies
Vdd_dac  vdd_dac  0  {vdd}
Vdd_slc  vdd_slc  0  {vdd}
Vdd_dmx  vdd_dmx  0  {vdd}
Vdd_clk  vdd_clk  0  {vdd}

* ---------------------------------------------------------------- clocks
* 8 GHz behind 50 ohm into a two-stage driver of the clk_phase output size,
* first rising edge of clk near 110 ps. clk2 is the word clock of the demux.
Vclock   clock_s  0  pulse(0 {vdd} 90p 15p 15p 47.5p 125p)
Rclock   clock_s  clock  50
Nclkn1   clockb   clock   0        0        nmos_lvt  l=20n nfin=4
Nclkp1   clockb   clock   vdd_clk  vdd_clk  pmos_lvt  l=20n nfin=4
Nclkn2   clk      clockb  0        0        nmos_lvt  l=20n nfin=14
Nclkp2   clk      clockb  vdd_clk  vdd_clk  pmos_lvt  l=20n nfin=14
Vword    word_s   0  pulse(0 {vdd} 130p 15p 15p 235p 500p)
Rword    word_s   clk2  50
Cclk     clk      0  {4f*cspread}   $ two more slices on the same phase
Cclk2    clk2     0  {2f*cspread}   $ five more demuxes

* ---------------------------------------------------------------- ladder
Xladder  vdd_dac 0 taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 rx_ladder
Rcal_up  vcal_up  v50  1
Rcal_dn  vcal_dn  v50  1

* ---------------------------------------------------------------- data
* PWL sources behind the CTLE's output resistance, with the five other
* calmux inputs on each output
Rctlep   ctlep_s  ctlep  330
Rctlen   ctlen_s  ctlen  330
Cctlep   ctlep    0  {1f*cspread}
Cctlen   ctlen    0  {1f*cspread}

* ---------------------------------------------------------------- slice under test
Xslice   ctlep ctlen v50 vcal_up vcal_dn 0 0
+        taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8
+        taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+        code7 code6 code5 code4 code3 code2 code1 code0
+        clk 0 clk2 w3 w2 w1 w0 vdd_dac vdd_slc vdd_dmx 0 rx_slice
+        dvt_inp={dvt_inp} dvt_inn={dvt_inn} dvt_thp={dvt_thp} dvt_thn={dvt_thn}
Cw3      w3  0  {0.5f*cspread}   $ logic flop inputs
Cw2      w2  0  {0.5f*cspread}
Cw1      w1  0  {0.5f*cspread}
Cw0      w0  0  {0.5f*cspread}

* ---------------------------------------------------------------- analysis
* The run starts from an operating point, because under uic the device
* charges of the selector trees start from zero and pull the held
* thresholds by a few mV. The demux flops have no DC path, and a 3 Gohm
* shunt on every node gives them one. It moves thp - thn by about 0.3 mV,
* which the bench reads from the waveforms. 10 Gohm left some codes without
* an operating point. At ss_hot both gmin stepping methods fail at the
* regeneration run and at codes 124 and 132, and source stepping finds the
* point, so this deck needs it.
.option noopiter rshunt=3e9
.control
tran 1p $&tstop 0 2p
let vd    = v(xslice.inp) - v(xslice.inn)
let vt    = v(xslice.vth) - v(xslice.xslicer.ref)
let isl   = i(vdd_slc)
let idac  = i(vdd_dac)
set wr_vecnames
wrdata slicer.dat v(clk) vd vt v(xslice.decision) isl idac
echo run_done
.endc
.end
