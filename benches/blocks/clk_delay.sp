* ----------------------------------------------------------------
* clk_delay.sp: delay line end codes behind the clock receiver
* ----------------------------------------------------------------

* ---------------------------------------------------------------- supplies and codes
Vdd   vdd  0    {vdd}
Vdl   vdl  0    {vdd}
Vlo   lo   0    0
Vhi   hi   0    {vdd}

* ---------------------------------------------------------------- forwarded clock
Vsrc  src  0    sin({vdd/2} 0.16 8G 0 0 0)
Rsrc  src  pad  50
Cpad  pad  0    {150f*cspread}
Xterm pad hi lo lo lo lo hi lo lo lo lo vdd 0 rx_term
Xrx   pad  clk  vdd  0  clk_rx

* ---------------------------------------------------------------- lines at code 0 and code 127
Xmin  clk  lo lo lo lo lo lo lo  dmin  vdl  0  clk_delay
Xmax  clk  hi hi hi hi hi hi hi  dmax  vdd  0  clk_delay
Xpmin dmin p0a p180a p4a p2a p1a vdd 0 clk_phase
Xpmax dmax p0b p180b p4b p2b p1b vdd 0 clk_phase

* ---------------------------------------------------------------- figures
.meas tran delay_supply_a avg i(vdl) from=2n to=3n
.tran 0.5p 3.2n 0 0.5p

.control
run
let half = v(vdd)[0]/2
meas tran in_at when v(clk)=$&half rise=1 td=2n
meas tran min_at when v(dmin)=$&half rise=1 td=$&in_at
meas tran max_at when v(dmax)=$&half rise=1 td=$&in_at
meas tran max_fall when v(dmax)=$&half fall=1 td=$&max_at
meas tran clk_fall when v(clk)=$&half fall=1 td=$&in_at
let span_ps = (max_at - min_at)*1e12
let shift_ps = ((max_fall - max_at) - (clk_fall - in_at))*1e12
echo "delay_span_mod_period_ps = $&span_ps"
echo "delay_max_duty_shift_ps = $&shift_ps"
echo run_done
.endc
