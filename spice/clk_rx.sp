* ----------------------------------------------------------------
* clk_rx.sp: AC-coupled self-biased forwarded-clock receiver
* ----------------------------------------------------------------

* The first inverter is held on its own trip point by R1, and the others
* follow at the same ratio, so the bias costs no duty cycle. The chain has no
* DC path that fixes its output, and a DC operating point through it is not
* found by the solver: every deck that holds it starts from a supply ramp
* with uic and x and y1 set to mid-supply.
.subckt clk_rx pad out vdd vss dvt_n=0 dvt_p=0

* ---------------------------------------------------------------- input coupling
C1   pad  x    {40f*cspread}
R1   x    y1   {20k*rspread}                        $ settles the bias within 2 ns and loads y1 less than 10k

* ---------------------------------------------------------------- self-biased amplifier
N1   y1   x    vss  vss  nmos_lvt  l=20n  nfin=3  delvtrand={dvt_n}  $ bias current 15 uA at tt
N2   y1   x    vdd  vdd  pmos_lvt  l=20n  nfin=3  delvtrand={dvt_p}

* ---------------------------------------------------------------- slicing and drive
N3   y2   y1   vss  vss  nmos_lvt  l=20n  nfin=3    $ same ratio as N1 and N2, so it trips at their bias
N4   y2   y1   vdd  vdd  pmos_lvt  l=20n  nfin=3
N5   y3   y2   vss  vss  nmos_lvt  l=20n  nfin=2
N6   y3   y2   vdd  vdd  pmos_lvt  l=20n  nfin=2
N7   out  y3   vss  vss  nmos_lvt  l=20n  nfin=4    $ drives the clk_delay input
N8   out  y3   vdd  vdd  pmos_lvt  l=20n  nfin=4

* ---------------------------------------------------------------- wire loads
C2   x    vss  {0.15f*wire_scale*cspread}
C3   y1   vss  {0.15f*wire_scale*cspread}
C4   y2   vss  {0.15f*wire_scale*cspread}
C5   y3   vss  {0.15f*wire_scale*cspread}

.ends clk_rx
