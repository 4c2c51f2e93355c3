* ----------------------------------------------------------------
* rx_demux.sp: 1:4 demux with retimed word clock
* ----------------------------------------------------------------

* ---------------------------------------------------------------- flop
* C2MOS master-slave flop, rising edge of ck, dynamic storage.
.subckt rx_demux_flop d ck ckn q vdd vss
Nmp1    mp    d     vdd   vdd  pmos_lvt   l=20n nfin=1  $ minimum, 8 GHz at fan-out two
Nmp2    m     ck    mp    vdd  pmos_lvt   l=20n nfin=1  $ minimum
Nmn2    m     ckn   mn    vss  nmos_lvt   l=20n nfin=1  $ minimum
Nmn1    mn    d     vss   vss  nmos_lvt   l=20n nfin=1  $ minimum
Nsp1    sp    m     vdd   vdd  pmos_lvt   l=20n nfin=1  $ minimum
Nsp2    q     ckn   sp    vdd  pmos_lvt   l=20n nfin=1  $ minimum
Nsn2    q     ck    sn    vss  nmos_lvt   l=20n nfin=1  $ minimum
Nsn1    sn    m     vss   vss  nmos_lvt   l=20n nfin=1  $ minimum

Cmp     mp    vss   {0.15f*wire_scale*cspread}
Cm      m     vss   {0.15f*wire_scale*cspread}
Cmn     mn    vss   {0.15f*wire_scale*cspread}
Csp     sp    vss   {0.15f*wire_scale*cspread}
Csn     sn    vss   {0.15f*wire_scale*cspread}
.ends rx_demux_flop

* ---------------------------------------------------------------- demux
.subckt rx_demux d clk clk4 clk2 q3 q2 q1 q0 vdd vss

* input and clock inverters
Ndp     dn    d     vdd   vdd  pmos_lvt   l=20n nfin=1  $ minimum load on the slicer q
Ndn     dn    d     vss   vss  nmos_lvt   l=20n nfin=1  $ minimum load on the slicer q
Nckp    clkn  clk   vdd   vdd  pmos_lvt   l=20n nfin=3  $ drives 10 flop clock gates
Nckn    clkn  clk   vss   vss  nmos_lvt   l=20n nfin=3  $ matches Nckp

* shift register on clk, holds inverted bits
Xs1     dn    clk   clkn  s1    vdd vss  rx_demux_flop
Xs2     s1    clk   clkn  s2    vdd vss  rx_demux_flop
Xs3     s2    clk   clkn  s3    vdd vss  rx_demux_flop
Xs4     s3    clk   clkn  s4    vdd vss  rx_demux_flop

* word clock
* clk2 is sampled about 15 ps after the falling edge of clk. The delay puts
* the flop aperture midway between the clk2 edges seen from clk0 and from
* clk180, and the word clock lands half a period after the shift register
* moves. clk4 is not needed for a 1:4 word.
Nd1p    clkd1 clkn  vdd   vdd  pmos_rvt   l=20n nfin=1  $ slow on purpose, retime delay
Nd1n    clkd1 clkn  vss   vss  nmos_rvt   l=20n nfin=1  $ matches Nd1p
Nd2p    clkd2 clkd1 vdd   vdd  pmos_rvt   l=20n nfin=1  $ slow on purpose, retime delay
Nd2n    clkd2 clkd1 vss   vss  nmos_rvt   l=20n nfin=1  $ matches Nd2p
Xw      clk2  clkd2 clkd1 wraw  vdd vss  rx_demux_flop
Nwp1    ldn   wraw  vdd   vdd  pmos_lvt   l=20n nfin=1  $ minimum
Nwn1    ldn   wraw  vss   vss  nmos_lvt   l=20n nfin=1  $ minimum
Nwp2    ld    ldn   vdd   vdd  pmos_lvt   l=20n nfin=2  $ drives 8 flop clock gates
Nwn2    ld    ldn   vss   vss  nmos_lvt   l=20n nfin=2  $ matches Nwp2
Nwp3    ldb   ld    vdd   vdd  pmos_lvt   l=20n nfin=2  $ drives 8 flop clock gates
Nwn3    ldb   ld    vss   vss  nmos_lvt   l=20n nfin=2  $ matches Nwp3

* output register and drivers
Xo0     s4    ld    ldb   o0    vdd vss  rx_demux_flop
Xo1     s3    ld    ldb   o1    vdd vss  rx_demux_flop
Xo2     s2    ld    ldb   o2    vdd vss  rx_demux_flop
Xo3     s1    ld    ldb   o3    vdd vss  rx_demux_flop
Nq0p    q0    o0    vdd   vdd  pmos_lvt   l=20n nfin=1  $ one logic input and wire
Nq0n    q0    o0    vss   vss  nmos_lvt   l=20n nfin=1  $ one logic input and wire
Nq1p    q1    o1    vdd   vdd  pmos_lvt   l=20n nfin=1  $ one logic input and wire
Nq1n    q1    o1    vss   vss  nmos_lvt   l=20n nfin=1  $ one logic input and wire
Nq2p    q2    o2    vdd   vdd  pmos_lvt   l=20n nfin=1  $ one logic input and wire
Nq2n    q2    o2    vss   vss  nmos_lvt   l=20n nfin=1  $ one logic input and wire
Nq3p    q3    o3    vdd   vdd  pmos_lvt   l=20n nfin=1  $ one logic input and wire
Nq3n    q3    o3    vss   vss  nmos_lvt   l=20n nfin=1  $ one logic input and wire

* wire loads
Cdn     dn    vss   {0.15f*wire_scale*cspread}
Cclkn   clkn  vss   {0.15f*wire_scale*cspread}
Cs1     s1    vss   {0.15f*wire_scale*cspread}
Cs2     s2    vss   {0.15f*wire_scale*cspread}
Cs3     s3    vss   {0.15f*wire_scale*cspread}
Cs4     s4    vss   {0.15f*wire_scale*cspread}
Cclkd1  clkd1 vss   {0.15f*wire_scale*cspread}
Cclkd2  clkd2 vss   {0.15f*wire_scale*cspread}
Cwraw   wraw  vss   {0.15f*wire_scale*cspread}
Cldn    ldn   vss   {0.15f*wire_scale*cspread}
Cld     ld    vss   {0.15f*wire_scale*cspread}
Cldb    ldb   vss   {0.15f*wire_scale*cspread}
Co0     o0    vss   {0.15f*wire_scale*cspread}
Co1     o1    vss   {0.15f*wire_scale*cspread}
Co2     o2    vss   {0.15f*wire_scale*cspread}
Co3     o3    vss   {0.15f*wire_scale*cspread}
.ends rx_demux
