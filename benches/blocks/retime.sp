* ------------------------------------------------------------------------
* retime.sp: demux clock lag with the real clk_phase load
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vdd    vdd   0  {vdd}
Vclk   vclk  0  {vdd}
Vdmx   vdmx  0  {vdd}
Vmid   mid   0  {vdd/2}

* ---------------------------------------------------------------- clock
* 8 GHz with 15 ps edges behind 50 ohm into clk_delay at mid-code, which
* drives clk_phase in the lane
Vclock  clock_s  0  pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
Rclock  clock_s  clock  50
Vd6     d6  0  {vdd}
Vd0     d0  0  0
Xdelay  clock d6 d0 d0 d0 d0 d0 d0 line vclk 0 clk_delay
Xphase  line clk0 clk180 clk4 clk2 clk1 vclk 0 clk_phase

* ---------------------------------------------------------------- data
* Each slicer decides a square wave of +-40 mV at a quarter of the clock
* rate, so every demux stage toggles.
Vdata   data_s  mid  pulse({-40m} {40m} 80p 15p 15p 235p 500p)
Rdata   data_s  datap  1k
Rdatan  mid  datan  1k

* ---------------------------------------------------------------- six slices
Xs0  datap datan mid mid clk0   q0 qb0 vdd 0 rx_slicer
Xs1  datap datan mid mid clk0   q1 qb1 vdd 0 rx_slicer
Xs2  datap datan mid mid clk0   q2 qb2 vdd 0 rx_slicer
Xs3  datap datan mid mid clk180 q3 qb3 vdd 0 rx_slicer
Xs4  datap datan mid mid clk180 q4 qb4 vdd 0 rx_slicer
Xs5  datap datan mid mid clk180 q5 qb5 vdd 0 rx_slicer
Xm0  q0 clk0   clk4 clk2 w0_3 w0_2 w0_1 w0_0 vdmx 0 rx_demux
Xm1  q1 clk0   clk4 clk2 w1_3 w1_2 w1_1 w1_0 vdmx 0 rx_demux
Xm2  q2 clk0   clk4 clk2 w2_3 w2_2 w2_1 w2_0 vdmx 0 rx_demux
Xm3  q3 clk180 clk4 clk2 w3_3 w3_2 w3_1 w3_0 vdmx 0 rx_demux
Xm4  q4 clk180 clk4 clk2 w4_3 w4_2 w4_1 w4_0 vdmx 0 rx_demux
Xm5  q5 clk180 clk4 clk2 w5_3 w5_2 w5_1 w5_0 vdmx 0 rx_demux

* ---------------------------------------------------------------- wire and logic loads
Cw_line   line    0  {0.15f*wire_scale*cspread}
Cw_clk0   clk0    0  {0.15f*wire_scale*cspread}
Cw_clk180 clk180  0  {0.15f*wire_scale*cspread}
Cw_clk4   clk4    0  {0.15f*wire_scale*cspread}
Cw_clk2   clk2    0  {0.15f*wire_scale*cspread}
Cl_clk1   clk1    0  {2f*cspread}   $ logic clock tree
Cl0  w0_0  0  {0.5f*cspread}
Cl1  w1_0  0  {0.5f*cspread}
Cl2  w2_0  0  {0.5f*cspread}
Cl3  w3_0  0  {0.5f*cspread}
Cl4  w4_0  0  {0.5f*cspread}
Cl5  w5_0  0  {0.5f*cspread}

* ---------------------------------------------------------------- lag of the divided clocks
* The demux loads its word on clk2 and shifts on clk4, both timed from the
* clk0 edge that they follow. The dynamic demux stages have no DC path,
* so the run starts from uic.
.control
tran 1p 2.1n 0 1p uic
let half = v(vdd)[0]/2
let lag_min = 1
let lag_max = 0
let k = 7
while k < 16
  meas tran edge when v(clk0)=$&half rise=$&k
  meas tran t4 when v(clk4)=$&half cross=1 td=$&edge
  meas tran t2 when v(clk2)=$&half cross=1 td=$&edge
  let l4 = t4 - edge
  let l2 = t2 - edge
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
  let k = k + 1
end
let lag_min_ps = lag_min*1e12
let lag_max_ps = lag_max*1e12
echo "divided_lag_min_ps = $&lag_min_ps"
echo "divided_lag_max_ps = $&lag_max_ps"
echo run_done
.endc
