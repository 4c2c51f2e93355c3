delay: clk_delay with its code stepping, rising and falling edges
* ------------------------------------------------------------------------
* delay.sp: one delay line stepped through every code in one transient
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
* delay.inc holds the code steps and tstop
.include header.spice
.include cells.spice
.include delay.inc

* ---------------------------------------------------------------- supply
Vdd_clk  vdd_clk  0  {vdd}

* ---------------------------------------------------------------- bench clock
* 8 GHz with 15 ps edges behind 50 ohm, first rising edge at 20 ps
Vclock  clock_s  0  pulse(0 {vdd} 12.5p 15p 15p 47.5p 125p)
Rclock  clock_s  clock  50

* ---------------------------------------------------------------- line
Xdelay  clock delay6 delay5 delay4 delay3 delay2 delay1 delay0 line vdd_clk 0 clk_delay

* ---------------------------------------------------------------- load
* The input stages of clk_phase as drawn there: a pass gate into a 4-fin
* inverter on the true path, a 2-fin and a 4-fin inverter on the complement.
Npass_n   line    vdd_clk  true     0        nmos_lvt  l=20n  nfin=2
Npass_p   line    0        true     vdd_clk  pmos_lvt  l=20n  nfin=2
Ntrue_n   trueb   true     0        0        nmos_lvt  l=20n  nfin=4
Ntrue_p   trueb   true     vdd_clk  vdd_clk  pmos_lvt  l=20n  nfin=4
Ncomp_n   comp    line     0        0        nmos_lvt  l=20n  nfin=2
Ncomp_p   comp    line     vdd_clk  vdd_clk  pmos_lvt  l=20n  nfin=2
Ncompb_n  compb   comp     0        0        nmos_lvt  l=20n  nfin=4
Ncompb_p  compb   comp     vdd_clk  vdd_clk  pmos_lvt  l=20n  nfin=4
Cline     line    0  {0.15f*wire_scale*cspread}
Ctrue     true    0  {0.15f*wire_scale*cspread}
Ccomp     comp    0  {0.15f*wire_scale*cspread}
Ctrueb    trueb   0  {1f*cspread}
Ccompb    compb   0  {1f*cspread}

* ---------------------------------------------------------------- analysis
.csparam tstop={tstop}
.control
set wr_vecnames
tran 2p $&tstop 0 2p
wrdata delay.dat v(clock) v(line)
echo run_done
.endc
.end
