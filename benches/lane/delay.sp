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
* The first stages of clk_phase: a pass gate and an inverter on the true
* path and an inverter on the complement path, four fins each.
Nload_n  load  line  0        0        nmos_lvt  l=20n  nfin=4
Nload_p  load  line  vdd_clk  vdd_clk  pmos_lvt  l=20n  nfin=4
Ncomp_n  comp  line  0        0        nmos_lvt  l=20n  nfin=2
Ncomp_p  comp  line  vdd_clk  vdd_clk  pmos_lvt  l=20n  nfin=2
Cline    line  0  {0.15f*cspread}
Cload    load  0  {1f*cspread}
Ccomp    comp  0  {1f*cspread}

* ---------------------------------------------------------------- analysis
.csparam tstop={tstop}
.control
set wr_vecnames
tran 2p $&tstop 0 2p
wrdata delay.dat v(clock) v(line)
echo run_done
.endc
.end
