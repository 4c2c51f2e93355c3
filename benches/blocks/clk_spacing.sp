clk_spacing: forwarded-clock path from the TX serialiser to clk0 and clk180
* ------------------------------------------------------------------------
* clk_spacing.sp: clk0 to clk180 spacing of one clk_rx mismatch draw
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* mismatch.inc holds the clk_rx delvtrand values of the draw, clock.inc the
* TX clock, tstart and tstop, codes.inc the termination and delay codes
.include header.spice
.include cells.spice
.include mismatch.inc
.include clock.inc
.include codes.inc

* ---------------------------------------------------------------- supplies
Vdd_csst   vdd_csst   0  {vdd}
Vdd_cterm  vdd_cterm  0  {vdd}
Vdd_clk    vdd_clk    0  {vdd}
Vdd_slc    vdd_slc    0  {vdd}
Vdd_dmx    vdd_dmx    0  {vdd}

* ---------------------------------------------------------------- clock transmitter and trace
* The forwarded clock is the 1010 pattern of a serialiser, as in the lane.
Xser_clk   vdd_csst 0 tclk tclkb ser_clk vdd_csst 0 tx_ser2
Xsst_clk   ser_clk ser_clk padc_tx vdd_csst 0 tx_sst
Xchan_clk  padc_tx padc_rx chan_long

* ---------------------------------------------------------------- clock path
Xterm_clk  padc_rx up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 vdd_cterm 0 rx_term
Xclk_rx    padc_rx clk_rx vdd_clk 0 clk_rx dvt_n={mm_crx_n} dvt_p={mm_crx_p}
Xdelay     clk_rx delay6 delay5 delay4 delay3 delay2 delay1 delay0 clk_delayed vdd_clk 0 clk_delay
Xphase     clk_delayed clk0 clk180 clk4 clk2 clk1 vdd_clk 0 clk_phase

* ---------------------------------------------------------------- clock pins of three slices
* Each clk_phase output drives the gates that its three slices hang on it,
* not the slices themselves. Six rx_slicer and six rx_demux took twice the
* transient CPU of this load and ten times its operating point, and they
* change no gate on the clock nets. Every gate keeps its flavour, with the
* fins of the three slices in one device and its source and drain on the
* rail it is tied to while it conducts. The demux clock inverter is kept
* with the gates that its output drives, so that its input sees the same
* Miller charge. A subcircuit for each slice gave the same spacing within
* 0.001 ps but stalled the solver for minutes on some runs.
.subckt phase_clock_pins clk vdd_slc vdd_dmx vss
Ntail     vss      clk   vss      vss      nmos_lvt  l=20n  nfin=27  $ rx_slicer tails, 9 fins a slicer
Nprecharge vdd_slc clk   vdd_slc  vdd_slc  pmos_lvt  l=20n  nfin=18  $ rx_slicer precharge, 6 fins a slicer
Ninvp     clkn     clk   vdd_dmx  vdd_dmx  pmos_lvt  l=20n  nfin=9   $ rx_demux clock inverters
Ninvn     clkn     clk   vss      vss      nmos_lvt  l=20n  nfin=9
Nflopp    vdd_dmx  clk   vdd_dmx  vdd_dmx  pmos_lvt  l=20n  nfin=12  $ rx_demux flops on clk, 4 a demux
Nflopn    vss      clk   vss      vss      nmos_lvt  l=20n  nfin=12
Nflopbp   vdd_dmx  clkn  vdd_dmx  vdd_dmx  pmos_lvt  l=20n  nfin=12  $ rx_demux flops on clkn, 4 a demux
Nflopbn   vss      clkn  vss      vss      nmos_lvt  l=20n  nfin=12
Nretimep  retime   clkn  vdd_dmx  vdd_dmx  pmos_rvt  l=20n  nfin=3   $ rx_demux word clock delay
Nretimen  retime   clkn  vss      vss      nmos_rvt  l=20n  nfin=3
Cclkn     clkn     vss   {0.45f*wire_scale*cspread}
Cretime   retime   vss   {0.45f*wire_scale*cspread}
.ends phase_clock_pins

* ---------------------------------------------------------------- loads
* Slices 0 to 2 on clk0 and 3 to 5 on clk180. clk2 reaches the word flop's
* data gates of six demuxes, clk4 no gate, and clk1 the logic clock tree.
Xpins0        clk0    vdd_slc vdd_dmx 0 phase_clock_pins
Xpins180      clk180  vdd_slc vdd_dmx 0 phase_clock_pins
Nwordp        vdd_dmx clk2 vdd_dmx vdd_dmx pmos_lvt l=20n nfin=6
Nwordn        0       clk2 0       0       nmos_lvt l=20n nfin=6
Clogic_clk1   clk1         0  {2f*cspread}
Cser_clk      ser_clk      0  {0.15f*wire_scale*cspread}
Cclk_rx       clk_rx       0  {0.15f*wire_scale*cspread}
Cclk_delayed  clk_delayed  0  {0.15f*wire_scale*cspread}
Cclk0         clk0         0  {0.15f*wire_scale*cspread}
Cclk180       clk180       0  {0.15f*wire_scale*cspread}
Cclk4         clk4         0  {0.15f*wire_scale*cspread}
Cclk2         clk2         0  {0.15f*wire_scale*cspread}
Cclk1         clk1         0  {0.15f*wire_scale*cspread}

* ---------------------------------------------------------------- start
* The run starts from an operating point found with three nodes held and
* released at time zero. y2 held low puts the receiver chain, the delay
* line and clk_phase at the rails, where the solver finds them, while the
* first receiver stage finds its own bias with its mismatch. Both pads
* held at mid-supply start the trace near the mean of the clock it is
* about to carry, so that its first edges kick that bias as little as
* possible.
.ic v(padc_tx)={vdd/2} v(padc_rx)={vdd/2} v(xclk_rx.y2)=0

* ---------------------------------------------------------------- analysis
* A 4 ps largest step moved one draw's spacing by 0.85 ps against a 1 ps
* run, and 2 ps by 0.05 ps, so the step stays at 2 ps.
.csparam tstart={tstart}
.csparam tstop={tstop}
.control
set wr_vecnames
save v(clk0) v(clk180)
tran 2p $&tstop $&tstart 2p
wrdata clk_spacing.dat v(clk0) v(clk180)
echo run_done
.endc
.end
