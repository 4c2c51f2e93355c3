clk_rx: forwarded-clock receiver duty cycle with clk_delay as its load
* ----------------------------------------------------------------
* clk_rx.sp: forwarded-clock receiver duty cycle and current
* ----------------------------------------------------------------

* ---------------------------------------------------------------- includes
.include header.spice
.include cells.spice

* ---------------------------------------------------------------- supplies and codes
.param swing=0.32 offset=0
* Ramped from zero with uic, since the receiver chain has no operating point
* that the solver finds.
Vdd   vdd  0    pwl(0 0 50p {vdd})
Vrx   vrx  0    pwl(0 0 50p {vdd})
Vlo   lo   0    0
Vhi   hi   0    pwl(0 0 50p {vdd})

* ---------------------------------------------------------------- clock at the pad
* Sine from a 50 ohm source, about 160 mV peak-to-peak at the pad after the
* split termination, as the forwarded clock arrives after the long trace.
Vsrc  src  0    sin({vdd/2+offset} {swing/2} 8G 0 0 0)
Rsrc  src  pad  50
Cpad  pad  0    {150f*cspread}
Xterm pad hi lo lo lo lo hi lo lo lo lo vdd 0 rx_term

* ---------------------------------------------------------------- receiver and its load
Xrx   pad  out  vrx  0  clk_rx
Xdly  out  lo lo lo lo lo lo lo  dly  vdd  0  clk_delay

* ---------------------------------------------------------------- start
* The pad and the self-biased nodes start at mid-supply, so the coupling
* capacitor starts uncharged and no kick has to settle through R1.
.ic v(pad)={vdd/2} v(xrx.x)={vdd/2} v(xrx.y1)={vdd/2}

* ---------------------------------------------------------------- figures
.meas tran pad_pp_v   pp  v(pad)  from=2n to=3n
.meas tran rx_supply_a avg i(vrx) from=2n to=3n
.meas tran out_min_v min v(out) from=2n to=3n
.meas tran out_max_v max v(out) from=2n to=3n

.control
set wr_vecnames
tran 0.5p 3.2n 0 0.5p uic
wrdata clk_rx.dat v(out)
let half = v(vdd)[length(v(vdd))-1]/2
meas tran rise_at when v(out)=$&half rise=1 td=2n
meas tran fall_at when v(out)=$&half fall=1 td=$&rise_at
meas tran next_at when v(out)=$&half rise=1 td=$&fall_at
let high_ps = (fall_at - rise_at)*1e12
let period_ps = (next_at - rise_at)*1e12
let dce_ps = high_ps - period_ps/2
echo "clk_rx_high_ps = $&high_ps"
echo "clk_rx_period_ps = $&period_ps"
echo "clk_rx_dce_ps = $&dce_ps"
echo run_done
.endc
.end
