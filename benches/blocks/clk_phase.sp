* ----------------------------------------------------------------
* clk_phase.sp: 0/180 skew and divided-clock timing
* ----------------------------------------------------------------

* ---------------------------------------------------------------- supplies and bias
Vdd   vdd  0    {vdd}
Vph   vph  0    {vdd}
Vmid  mid  0    {vdd/2}

* ---------------------------------------------------------------- clock through two inverters
Vclk  src  0    pulse(0 {vdd} 20p 12p 12p 50.5p 125p)
Rsrc  src  clk  50
N1    b    clk  0    0    nmos_lvt  l=20n  nfin=2
N2    b    clk  vdd  vdd  pmos_lvt  l=20n  nfin=2
N3    in   b    0    0    nmos_lvt  l=20n  nfin=4
N4    in   b    vdd  vdd  pmos_lvt  l=20n  nfin=4
C1    b    0    {0.15f*wire_scale*cspread}

Xph   in   clk0 clk180 clk4 clk2 clk1 vph 0 clk_phase

* ---------------------------------------------------------------- loads
* Three slicers on each phase. The demux clock pins stand in as 1 fF of gate
* each, fixed over corners, and the wire to six blocks as 2 fF that spreads.
Xs0   mid mid mid mid clk0   q0 qb0 vdd 0 rx_slicer
Xs1   mid mid mid mid clk0   q1 qb1 vdd 0 rx_slicer
Xs2   mid mid mid mid clk0   q2 qb2 vdd 0 rx_slicer
Xs3   mid mid mid mid clk180 q3 qb3 vdd 0 rx_slicer
Xs4   mid mid mid mid clk180 q4 qb4 vdd 0 rx_slicer
Xs5   mid mid mid mid clk180 q5 qb5 vdd 0 rx_slicer
Cd0   clk0   0  3f
Cd1   clk180 0  3f
Cw0   clk0   0  {2f*cspread}
Cw1   clk180 0  {2f*cspread}
Cd4   clk4   0  6f
Cd2   clk2   0  6f
Cw4   clk4   0  {2f*cspread}
Cw2   clk2   0  {2f*cspread}
Cl1   clk1   0  {4f*cspread}

* ---------------------------------------------------------------- figures
.meas tran phase_supply_a avg i(vph) from=1.2n to=2.2n

.control
tran 0.5p 2.3n 0 0.5p
let half = v(vdd)[0]/2
meas tran skew_r trig v(clk0) val=$&half rise=10 targ v(clk180) val=$&half fall=10
meas tran skew_f trig v(clk0) val=$&half fall=10 targ v(clk180) val=$&half rise=10
let skew_rise_ps = skew_r*1e12
let skew_fall_ps = skew_f*1e12
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
let lag_min = 1
let lag_max = 0
let k = 9
while k < 17
  meas tran edge when v(clk0)=$&half rise=$&k
  meas tran t4 when v(clk4)=$&half cross=1 td=$&edge
  meas tran t2 when v(clk2)=$&half cross=1 td=$&edge
  meas tran t1 when v(clk1)=$&half cross=1 td=$&edge
  let l4 = t4 - edge
  let l2 = t2 - edge
  let l1 = t1 - edge
  if l4 < lag_min
    let lag_min = l4
  end
  if l4 > lag_max
    let lag_max = l4
  end
  if l2 < 62.5p
    if l2 < lag_min
      let lag_min = l2
    end
    if l2 > lag_max
      let lag_max = l2
    end
  end
  if l1 < 62.5p
    if l1 < lag_min
      let lag_min = l1
    end
    if l1 > lag_max
      let lag_max = l1
    end
  end
  let k = k + 1
end
let lag_min_ps = lag_min*1e12
let lag_max_ps = lag_max*1e12
echo "divided_lag_min_ps = $&lag_min_ps"
echo "divided_lag_max_ps = $&lag_max_ps"
echo run_done
.endc
