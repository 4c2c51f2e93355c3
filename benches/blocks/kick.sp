kick: six clocked or held slices on the long trace's CTLE output
* ------------------------------------------------------------------------
* kick.sp: slicer kickback on the shared CTLE output
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* kick.inc holds the TX data and clock, the end of the run (run_stop,
* after the last compared decision), the two slicer clock sources (pulses
* in the clocked run, held low in the held run), the termination codes and
* the threshold code bits of each slice
.include header.spice
.include cells.spice
.include kick.inc

* ---------------------------------------------------------------- supplies
Vdd_ser  vdd_ser  0  {vdd}
Vdd_sst  vdd_sst  0  {vdd}
Vdd_term vdd_term 0  {vdd}
Vdd_ctle vdd_ctle 0  {vdd}
Vdd_dac  vdd_dac  0  {vdd}
Vdd_slc  vdd_slc  0  {vdd}
Vdd_clk  vdd_clk  0  {vdd}
Vdd_dmx  vdd_dmx  0  {vdd}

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

* ---------------------------------------------------------------- slicer clocks
* Each phase has a bench source behind 50 ohm into a two-stage driver of
* the clk_phase output size, loaded by the clock pins of its three slices.
Nclk0n1   clock0b   clock0    0        0        nmos_lvt  l=20n nfin=4
Nclk0p1   clock0b   clock0    vdd_clk  vdd_clk  pmos_lvt  l=20n nfin=4
Nclk0n2   clk0      clock0b   0        0        nmos_lvt  l=20n nfin=12
Nclk0p2   clk0      clock0b   vdd_clk  vdd_clk  pmos_lvt  l=20n nfin=12
Nclk180n1 clock180b clock180  0        0        nmos_lvt  l=20n nfin=4
Nclk180p1 clock180b clock180  vdd_clk  vdd_clk  pmos_lvt  l=20n nfin=4
Nclk180n2 clk180    clock180b 0        0        nmos_lvt  l=20n nfin=12
Nclk180p2 clk180    clock180b vdd_clk  vdd_clk  pmos_lvt  l=20n nfin=12

* ---------------------------------------------------------------- slices
* Slices 0 to 2 decide on clk0 and 3 to 5 on clk180, low, middle and high
* eye, each a mux on mission into a slicer with its own selector.
Xmux0     ctlep ctlen v50 v50 v50 0 0 inp0 inn0 vdd_dac 0 rx_calmux
Xth0      taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code0_7 code0_6 code0_5 code0_4 code0_3 code0_2 code0_1 code0_0 vth0 vdd_dac 0 rx_thsel
Xslicer0  inp0 inn0 vth0 v50 clk0 q0 qb0 vdd_slc 0 rx_slicer

Xmux1     ctlep ctlen v50 v50 v50 0 0 inp1 inn1 vdd_dac 0 rx_calmux
Xth1      taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0 vth1 vdd_dac 0 rx_thsel
Xslicer1  inp1 inn1 vth1 v50 clk0 q1 qb1 vdd_slc 0 rx_slicer

Xmux2     ctlep ctlen v50 v50 v50 0 0 inp2 inn2 vdd_dac 0 rx_calmux
Xth2      taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 vth2 vdd_dac 0 rx_thsel
Xslicer2  inp2 inn2 vth2 v50 clk0 q2 qb2 vdd_slc 0 rx_slicer

Xmux3     ctlep ctlen v50 v50 v50 0 0 inp3 inn3 vdd_dac 0 rx_calmux
Xth3      taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code3_7 code3_6 code3_5 code3_4 code3_3 code3_2 code3_1 code3_0 vth3 vdd_dac 0 rx_thsel
Xslicer3  inp3 inn3 vth3 v50 clk180 q3 qb3 vdd_slc 0 rx_slicer

Xmux4     ctlep ctlen v50 v50 v50 0 0 inp4 inn4 vdd_dac 0 rx_calmux
Xth4      taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code4_7 code4_6 code4_5 code4_4 code4_3 code4_2 code4_1 code4_0 vth4 vdd_dac 0 rx_thsel
Xslicer4  inp4 inn4 vth4 v50 clk180 q4 qb4 vdd_slc 0 rx_slicer

Xmux5     ctlep ctlen v50 v50 v50 0 0 inp5 inn5 vdd_dac 0 rx_calmux
Xth5      taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+         code5_7 code5_6 code5_5 code5_4 code5_3 code5_2 code5_1 code5_0 vth5 vdd_dac 0 rx_thsel
Xslicer5  inp5 inn5 vth5 v50 clk180 q5 qb5 vdd_slc 0 rx_slicer

* ---------------------------------------------------------------- demux inputs
* the data and clock input inverters of each slice's rx_demux
Nq0p      qload0   q0      vdd_dmx  vdd_dmx  pmos_lvt  l=20n nfin=1
Nq0n      qload0   q0      0        0        nmos_lvt  l=20n nfin=1
Nck0p     clkload0 clk0    vdd_dmx  vdd_dmx  pmos_lvt  l=20n nfin=3
Nck0n     clkload0 clk0    0        0        nmos_lvt  l=20n nfin=3
Nq1p      qload1   q1      vdd_dmx  vdd_dmx  pmos_lvt  l=20n nfin=1
Nq1n      qload1   q1      0        0        nmos_lvt  l=20n nfin=1
Nck1p     clkload1 clk0    vdd_dmx  vdd_dmx  pmos_lvt  l=20n nfin=3
Nck1n     clkload1 clk0    0        0        nmos_lvt  l=20n nfin=3
Nq2p      qload2   q2      vdd_dmx  vdd_dmx  pmos_lvt  l=20n nfin=1
Nq2n      qload2   q2      0        0        nmos_lvt  l=20n nfin=1
Nck2p     clkload2 clk0    vdd_dmx  vdd_dmx  pmos_lvt  l=20n nfin=3
Nck2n     clkload2 clk0    0        0        nmos_lvt  l=20n nfin=3
Nq3p      qload3   q3      vdd_dmx  vdd_dmx  pmos_lvt  l=20n nfin=1
Nq3n      qload3   q3      0        0        nmos_lvt  l=20n nfin=1
Nck3p     clkload3 clk180  vdd_dmx  vdd_dmx  pmos_lvt  l=20n nfin=3
Nck3n     clkload3 clk180  0        0        nmos_lvt  l=20n nfin=3
Nq4p      qload4   q4      vdd_dmx  vdd_dmx  pmos_lvt  l=20n nfin=1
Nq4n      qload4   q4      0        0        nmos_lvt  l=20n nfin=1
Nck4p     clkload4 clk180  vdd_dmx  vdd_dmx  pmos_lvt  l=20n nfin=3
Nck4n     clkload4 clk180  0        0        nmos_lvt  l=20n nfin=3
Nq5p      qload5   q5      vdd_dmx  vdd_dmx  pmos_lvt  l=20n nfin=1
Nq5n      qload5   q5      0        0        nmos_lvt  l=20n nfin=1
Nck5p     clkload5 clk180  vdd_dmx  vdd_dmx  pmos_lvt  l=20n nfin=3
Nck5n     clkload5 clk180  0        0        nmos_lvt  l=20n nfin=3

* ---------------------------------------------------------------- wire loads
Cclock0    clock0     0  {0.15f*wire_scale*cspread}
Cclock180  clock180   0  {0.15f*wire_scale*cspread}
Cclock0b   clock0b    0  {0.15f*wire_scale*cspread}
Cclock180b clock180b  0  {0.15f*wire_scale*cspread}
Cclk0      clk0       0  {0.15f*wire_scale*cspread}
Cclk180    clk180     0  {0.15f*wire_scale*cspread}
Cinp0      inp0       0  {0.15f*wire_scale*cspread}
Cinn0      inn0       0  {0.15f*wire_scale*cspread}
Cvth0      vth0       0  {0.15f*wire_scale*cspread}
Cq0        q0         0  {0.15f*wire_scale*cspread}
Cqb0       qb0        0  {0.15f*wire_scale*cspread}
Cinp1      inp1       0  {0.15f*wire_scale*cspread}
Cinn1      inn1       0  {0.15f*wire_scale*cspread}
Cvth1      vth1       0  {0.15f*wire_scale*cspread}
Cq1        q1         0  {0.15f*wire_scale*cspread}
Cqb1       qb1        0  {0.15f*wire_scale*cspread}
Cinp2      inp2       0  {0.15f*wire_scale*cspread}
Cinn2      inn2       0  {0.15f*wire_scale*cspread}
Cvth2      vth2       0  {0.15f*wire_scale*cspread}
Cq2        q2         0  {0.15f*wire_scale*cspread}
Cqb2       qb2        0  {0.15f*wire_scale*cspread}
Cinp3      inp3       0  {0.15f*wire_scale*cspread}
Cinn3      inn3       0  {0.15f*wire_scale*cspread}
Cvth3      vth3       0  {0.15f*wire_scale*cspread}
Cq3        q3         0  {0.15f*wire_scale*cspread}
Cqb3       qb3        0  {0.15f*wire_scale*cspread}
Cinp4      inp4       0  {0.15f*wire_scale*cspread}
Cinn4      inn4       0  {0.15f*wire_scale*cspread}
Cvth4      vth4       0  {0.15f*wire_scale*cspread}
Cq4        q4         0  {0.15f*wire_scale*cspread}
Cqb4       qb4        0  {0.15f*wire_scale*cspread}
Cinp5      inp5       0  {0.15f*wire_scale*cspread}
Cinn5      inn5       0  {0.15f*wire_scale*cspread}
Cvth5      vth5       0  {0.15f*wire_scale*cspread}
Cq5        q5         0  {0.15f*wire_scale*cspread}
Cqb5       qb5        0  {0.15f*wire_scale*cspread}
Cqload0    qload0     0  {0.15f*wire_scale*cspread}
Cclkload0  clkload0   0  {0.15f*wire_scale*cspread}
Cqload1    qload1     0  {0.15f*wire_scale*cspread}
Cclkload1  clkload1   0  {0.15f*wire_scale*cspread}
Cqload2    qload2     0  {0.15f*wire_scale*cspread}
Cclkload2  clkload2   0  {0.15f*wire_scale*cspread}
Cqload3    qload3     0  {0.15f*wire_scale*cspread}
Cclkload3  clkload3   0  {0.15f*wire_scale*cspread}
Cqload4    qload4     0  {0.15f*wire_scale*cspread}
Cclkload4  clkload4   0  {0.15f*wire_scale*cspread}
Cqload5    qload5     0  {0.15f*wire_scale*cspread}
Cclkload5  clkload5   0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- analysis
* The run starts from its operating point, with the TX clock in a valid
* phase and both slicer clocks low, as the pulse decks do. KLU takes about
* a seventh less CPU than the default solver here.
.option klu
.csparam run_stop={run_stop}
.control
set wr_vecnames
tran 2p $&run_stop 0 2p
wrdata kick.dat v(inp0,inn0) v(inp1,inn1) v(inp2,inn2) v(inp3,inn3) v(inp4,inn4) v(inp5,inn5) v(clk0) v(clk180) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
rusage time
echo run_done
.endc
.end
