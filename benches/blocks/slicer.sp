* ---------------------------------------------------------------- sources
.param vcm={vdd/2} vthr=0 rstart=0 rstop=0 od=0
.csparam vmid={vdd/2}
.csparam vsup={vdd}

Vdd     vdd     0       {vdd}
Vsl     vdds    0       {vdd}

* clock through a clk_phase-sized buffer
Vclk    clksrc  0       pulse(0 {vdd} 94p 12p 12p 50.5p 125p)
Nc1n    clkm    clksrc  0     0    nmos_lvt  l=20n nfin=4
Nc1p    clkm    clksrc  vdd   vdd  pmos_lvt  l=20n nfin=4
Nc2n    clk     clkm    0     0    nmos_lvt  l=20n nfin=12
Nc2p    clk     clkm    vdd   vdd  pmos_lvt  l=20n nfin=12

* data: a slow ramp for trip points plus a toggle of +-od/2 each period
Vpr     pramp   0       pwl(0 {vcm+rstart/2} 0.6n {vcm+rstart/2} 7.6n {vcm+rstop/2})
Vnr     nramp   0       pwl(0 {vcm-rstart/2} 0.6n {vcm-rstart/2} 7.6n {vcm-rstop/2})
Vpt     psrc    pramp   pulse({od/2} {-od/2} 150p 12p 12p 113p 250p)
Vnt     nsrc    nramp   pulse({-od/2} {od/2} 150p 12p 12p 113p 250p)
Rp      psrc    inp     1k
Rn      nsrc    inn     1k

* threshold from rx_thsel and v50 from rx_ladder
Vth     thsrc   0       {vcm+vthr}
Rth     thsrc   thp     10k
Cth     thp     0       {100f*cspread}
V50     v50src  0       {vcm}
R50     v50src  thn     1k
C50     thn     0       {1p*cspread}

* ---------------------------------------------------------------- slicer and loads
Xslice  inp inn thp thn clk q qb vdds 0 rx_slicer
Xdemux  q clk 0 0 w3 w2 w1 w0 vdd 0 rx_demux

* two more slicers and three demuxes on the same clock, inputs of the
* other five slicers on the data nets, demux-sized load on qb
Cclk    clk     0       {6f*cspread}
Cinp    inp     0       {5f*cspread}
Cinn    inn     0       {5f*cspread}
Cqb     qb      0       {0.5f*cspread}

* ---------------------------------------------------------------- analysis
* The runs start from .ic because the operating point of the dynamic demux
* does not converge. The threshold nodes are set so their RC needs no settling.
.ic v(thp)={vcm+vthr} v(thn)={vcm}

.control
* trip point, rising and falling ramps
alterparam rstart = -3m
alterparam rstop = 3m
reset
tran 0.5p 7.7n 0 0.5p uic
let vd = v(inp) - v(inn)
meas tran t_up when v(q)=$&vmid rise=1 from=0.6n to=7.6n
meas tran e_up when v(clk)=$&vmid rise=last from=0.6n to=$&t_up
meas tran v_up find vd at=$&e_up
alterparam rstart = 3m
alterparam rstop = -3m
reset
tran 0.5p 7.7n 0 0.5p uic
let vd = v(inp) - v(inn)
meas tran t_down when v(q)=$&vmid fall=1 from=0.6n to=7.6n
meas tran e_down when v(clk)=$&vmid rise=last from=0.6n to=$&t_down
meas tran v_down find vd at=$&e_down
let offset = (tran1.v_up + v_down)/2
let offset_mv = offset*1e3
let hysteresis_mv = (tran1.v_up - v_down)*1e3
set offset = "$&offset"
print offset_mv hysteresis_mv

* trip points at thp - thn = +-20 mV
alterparam vthr = 20m
alterparam rstart = 55m
alterparam rstop = 85m
reset
tran 0.5p 7.7n 0 0.5p uic
let vd = v(inp) - v(inn)
meas tran t_pos when v(q)=$&vmid rise=1 from=0.6n to=7.6n
meas tran e_pos when v(clk)=$&vmid rise=last from=0.6n to=$&t_pos
meas tran v_pos find vd at=$&e_pos
alterparam vthr = -20m
alterparam rstart = -85m
alterparam rstop = -55m
reset
tran 0.5p 7.7n 0 0.5p uic
let vd = v(inp) - v(inn)
meas tran t_neg when v(q)=$&vmid rise=1 from=0.6n to=7.6n
meas tran e_neg when v(clk)=$&vmid rise=last from=0.6n to=$&t_neg
meas tran v_neg find vd at=$&e_neg
let threshold_gain = (tran3.v_pos - v_neg)/40e-3
print threshold_gain

* clk to q with 1 mV and 50 mV about the trip point
alterparam vthr = 0
alterparam rstart = $offset
alterparam rstop = $offset
alterparam od = 2m
reset
tran 0.5p 3.1n 0 0.5p uic
meas tran q_rise when v(q)=$&vmid rise=6 from=1n to=3.1n
meas tran q_fall when v(q)=$&vmid fall=6 from=1n to=3.1n
meas tran c_rise when v(clk)=$&vmid rise=last from=1n to=$&q_rise
meas tran c_fall when v(clk)=$&vmid rise=last from=1n to=$&q_fall
let tcq_rise = q_rise - c_rise
let tcq_fall = q_fall - c_fall
let tcq_1mv_ps = ((tcq_rise + tcq_fall)/2 + abs(tcq_rise - tcq_fall)/2)*1e12
meas tran thp_max max v(thp) from=1n to=3.1n
meas tran thp_min min v(thp) from=1n to=3.1n
let vt = v(thp) - v(thn)
meas tran dth_max max vt from=1n to=3.1n
meas tran dth_min min vt from=1n to=3.1n
meas tran isl avg i(vsl) from=1n to=3n
let kickback_thp_mv = (thp_max - thp_min)*1e3
let kickback_diff_mv = (dth_max - dth_min)*1e3
let power_uw = -isl*vsup*1e6
let power_six_mw = 6*power_uw*1e-3
print tcq_1mv_ps kickback_thp_mv kickback_diff_mv power_uw power_six_mw

alterparam od = 100m
reset
tran 0.5p 3.1n 0 0.5p uic
meas tran q_rise when v(q)=$&vmid rise=6 from=1n to=3.1n
meas tran q_fall when v(q)=$&vmid fall=6 from=1n to=3.1n
meas tran c_rise when v(clk)=$&vmid rise=last from=1n to=$&q_rise
meas tran c_fall when v(clk)=$&vmid rise=last from=1n to=$&q_fall
let tcq_rise = q_rise - c_rise
let tcq_fall = q_fall - c_fall
let tcq_50mv_ps = ((tcq_rise + tcq_fall)/2 + abs(tcq_rise - tcq_fall)/2)*1e12
let tcq_50mv_min_ps = ((tcq_rise + tcq_fall)/2 - abs(tcq_rise - tcq_fall)/2)*1e12
print tcq_50mv_ps tcq_50mv_min_ps
echo run_done
.endc
