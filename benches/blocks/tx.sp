* ----------------------------------------------------------------
* tx.sp: tx_ser2 and tx_sst into a split termination
* ----------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* One source for each part whose power is reported.
Vser       vdd_ser    0  {vdd}
Vsst       vdd_sst    0  {vdd}
Vterm      vdd_term   0  {vdd}
Vclk       vdd_clk    0  {vdd}

* ---------------------------------------------------------------- 8 GHz clock
* rising 50% crossings at 100p + k*125p
Vclk_p     clk_source   0  PULSE(0 {vdd} 94p 12p 12p 50.5p 125p)
Vclk_n     clkb_source  0  PULSE({vdd} 0 94p 12p 12p 50.5p 125p)
Rclk_p     clk_source   clk   50
Rclk_n     clkb_source  clkb  50

* ---------------------------------------------------------------- data streams
* Eight symbols at level 0, holds of four symbols at levels 0 to 3, then
* four copies of the sequence 0010203112132233, which has every level
* transition once and every level four times. Even symbols go on d0 and
* odd symbols on d1. Bits change 31.25p before each clk rising edge, in
* the middle of the window that tx_ser2 allows.
Vmsb_even msb_even_source 0 PWL(
+ 0 0   812.75p 0 824.75p {vdd}   1312.75p {vdd} 1324.75p 0
+ 1562.75p 0 1574.75p {vdd}   1812.75p {vdd} 1824.75p 0   2062.75p 0 2074.75p {vdd}
+ 2312.75p {vdd} 2324.75p 0   2562.75p 0 2574.75p {vdd}   2812.75p {vdd} 2824.75p 0
+ 3062.75p 0 3074.75p {vdd}   3312.75p {vdd} 3324.75p 0   3562.75p 0 3574.75p {vdd}
+ 3812.75p {vdd} 3824.75p 0   4062.75p 0 4074.75p {vdd}   4312.75p {vdd} 4324.75p 0
+ 4562.75p 0 4574.75p {vdd}   4812.75p {vdd} 4824.75p 0   5062.75p 0 5074.75p {vdd} )
Vmsb_odd msb_odd_source 0 PWL(
+ 0 0   812.75p 0 824.75p {vdd}   1312.75p {vdd} 1324.75p 0
+ 1812.75p 0 1824.75p {vdd}   2312.75p {vdd} 2324.75p 0   2812.75p 0 2824.75p {vdd}
+ 3312.75p {vdd} 3324.75p 0   3812.75p 0 3824.75p {vdd}   4312.75p {vdd} 4324.75p 0
+ 4812.75p 0 4824.75p {vdd} )
Vlsb_even lsb_even_source 0 PWL(
+ 0 0   562.75p 0 574.75p {vdd}   812.75p {vdd} 824.75p 0
+ 1062.75p 0 1074.75p {vdd}   1312.75p {vdd} 1324.75p 0   1437.75p 0 1449.75p {vdd}
+ 1562.75p {vdd} 1574.75p 0   1687.75p 0 1699.75p {vdd}   2062.75p {vdd} 2074.75p 0
+ 2187.75p 0 2199.75p {vdd}   2312.75p {vdd} 2324.75p 0   2437.75p 0 2449.75p {vdd}
+ 2562.75p {vdd} 2574.75p 0   2687.75p 0 2699.75p {vdd}   3062.75p {vdd} 3074.75p 0
+ 3187.75p 0 3199.75p {vdd}   3312.75p {vdd} 3324.75p 0   3437.75p 0 3449.75p {vdd}
+ 3562.75p {vdd} 3574.75p 0   3687.75p 0 3699.75p {vdd}   4062.75p {vdd} 4074.75p 0
+ 4187.75p 0 4199.75p {vdd}   4312.75p {vdd} 4324.75p 0   4437.75p 0 4449.75p {vdd}
+ 4562.75p {vdd} 4574.75p 0   4687.75p 0 4699.75p {vdd}   5062.75p {vdd} 5074.75p 0
+ 5187.75p 0 5199.75p {vdd} )
Vlsb_odd lsb_odd_source 0 PWL(
+ 0 0   562.75p 0 574.75p {vdd}   812.75p {vdd} 824.75p 0
+ 1062.75p 0 1074.75p {vdd}   1312.75p {vdd} 1324.75p 0   1687.75p 0 1699.75p {vdd}
+ 1812.75p {vdd} 1824.75p 0   1937.75p 0 1949.75p {vdd}   2062.75p {vdd} 2074.75p 0
+ 2187.75p 0 2199.75p {vdd}   2312.75p {vdd} 2324.75p 0   2687.75p 0 2699.75p {vdd}
+ 2812.75p {vdd} 2824.75p 0   2937.75p 0 2949.75p {vdd}   3062.75p {vdd} 3074.75p 0
+ 3187.75p 0 3199.75p {vdd}   3312.75p {vdd} 3324.75p 0   3687.75p 0 3699.75p {vdd}
+ 3812.75p {vdd} 3824.75p 0   3937.75p 0 3949.75p {vdd}   4062.75p {vdd} 4074.75p 0
+ 4187.75p 0 4199.75p {vdd}   4312.75p {vdd} 4324.75p 0   4687.75p 0 4699.75p {vdd}
+ 4812.75p {vdd} 4824.75p 0   4937.75p 0 4949.75p {vdd}   5062.75p {vdd} 5074.75p 0
+ 5187.75p 0 5199.75p {vdd} )
Rmsb_even  msb_even_source  msb_even  50
Rmsb_odd   msb_odd_source   msb_odd   50
Rlsb_even  lsb_even_source  lsb_even  50
Rlsb_odd   lsb_odd_source   lsb_odd   50

* ---------------------------------------------------------------- data path
Xser_msb   msb_even  msb_odd  clk  clkb  msb  vdd_ser  0  tx_ser2
Xser_lsb   lsb_even  lsb_odd  clk  clkb  lsb  vdd_ser  0  tx_ser2
Xsst       msb  lsb  pad  vdd_sst  0  tx_sst

Rterm_up   vdd_term  pad  100
Rterm_dn   pad       0    100
Cpad       pad       0    {150f*cspread}

* ---------------------------------------------------------------- forwarded clock
* The clock goes through a tx_ser2 of its own (d0 high, d1 low), so its
* delay to the pad tracks the data path over corners.
Xser_clk   vdd_clk  0  clk  clkb  clk_drive  vdd_clk  0  tx_ser2
Xsst_clk   clk_drive  clk_drive  pad_clk  vdd_clk  0  tx_sst

Rclk_up    vdd_clk  pad_clk  100
Rclk_dn    pad_clk  0        100
Cpad_clk   pad_clk  0        {150f*cspread}

* ---------------------------------------------------------------- data window
* Two more serialisers take the msb streams with their changes moved to
* the ends of the allowed window, 8p after a clk falling crossing (early)
* and 8p before a clk rising crossing (late). Each drives an msb input like
* Xser_msb, and its output must match msb. They have their own supply and
* clock sources, so the power figures leave them out.
Vwin       vdd_win    0  {vdd}
Vwin_p     clk_win_source   0  PULSE(0 {vdd} 94p 12p 12p 50.5p 125p)
Vwin_n     clkb_win_source  0  PULSE({vdd} 0 94p 12p 12p 50.5p 125p)
Rwin_p     clk_win_source   clk_win   50
Rwin_n     clkb_win_source  clkb_win  50
Vearly_even early_even_source 0 PWL(
+ 0 0   789.5p 0 801.5p {vdd}   1289.5p {vdd} 1301.5p 0
+ 1539.5p 0 1551.5p {vdd}   1789.5p {vdd} 1801.5p 0   2039.5p 0 2051.5p {vdd}
+ 2289.5p {vdd} 2301.5p 0   2539.5p 0 2551.5p {vdd}   2789.5p {vdd} 2801.5p 0
+ 3039.5p 0 3051.5p {vdd}   3289.5p {vdd} 3301.5p 0   3539.5p 0 3551.5p {vdd}
+ 3789.5p {vdd} 3801.5p 0   4039.5p 0 4051.5p {vdd}   4289.5p {vdd} 4301.5p 0
+ 4539.5p 0 4551.5p {vdd}   4789.5p {vdd} 4801.5p 0   5039.5p 0 5051.5p {vdd} )
Vearly_odd early_odd_source 0 PWL(
+ 0 0   789.5p 0 801.5p {vdd}   1289.5p {vdd} 1301.5p 0
+ 1789.5p 0 1801.5p {vdd}   2289.5p {vdd} 2301.5p 0   2789.5p 0 2801.5p {vdd}
+ 3289.5p {vdd} 3301.5p 0   3789.5p 0 3801.5p {vdd}   4289.5p {vdd} 4301.5p 0
+ 4789.5p 0 4801.5p {vdd} )
Vlate_even late_even_source 0 PWL(
+ 0 0   836p 0 848p {vdd}   1336p {vdd} 1348p 0
+ 1586p 0 1598p {vdd}   1836p {vdd} 1848p 0   2086p 0 2098p {vdd}
+ 2336p {vdd} 2348p 0   2586p 0 2598p {vdd}   2836p {vdd} 2848p 0
+ 3086p 0 3098p {vdd}   3336p {vdd} 3348p 0   3586p 0 3598p {vdd}
+ 3836p {vdd} 3848p 0   4086p 0 4098p {vdd}   4336p {vdd} 4348p 0
+ 4586p 0 4598p {vdd}   4836p {vdd} 4848p 0   5086p 0 5098p {vdd} )
Vlate_odd late_odd_source 0 PWL(
+ 0 0   836p 0 848p {vdd}   1336p {vdd} 1348p 0
+ 1836p 0 1848p {vdd}   2336p {vdd} 2348p 0   2836p 0 2848p {vdd}
+ 3336p {vdd} 3348p 0   3836p 0 3848p {vdd}   4336p {vdd} 4348p 0
+ 4836p 0 4848p {vdd} )
Rearly_even  early_even_source  early_even  50
Rearly_odd   early_odd_source   early_odd   50
Rlate_even   late_even_source   late_even   50
Rlate_odd    late_odd_source    late_odd    50

Xser_early  early_even  early_odd  clk_win  clkb_win  msb_early  vdd_win  0  tx_ser2
Xser_late   late_even   late_odd   clk_win  clkb_win  msb_late   vdd_win  0  tx_ser2
Xsst_early  msb_early  0  pad_win  vdd_win  0  tx_sst
Xsst_late   msb_late   0  pad_win  vdd_win  0  tx_sst

Rwin_up    vdd_win  pad_win  100
Rwin_dn    pad_win  0        100
Cpad_win   pad_win  0        {150f*cspread}


.control
save v(msb) v(lsb) v(msb_early) v(msb_late) v(pad) v(pad_clk) v(vdd_ser) v(clk_source) v(clkb_source)
+ i(vser) i(vsst) i(vterm) i(vclk) i(vclk_p) i(vclk_n)
+ @r.xsst.x1.r1[i] @r.xsst.x2.r1[i] @r.xsst.x3.r1[i]
tran 0.5p 4450p 0 0.5p

let supply = v(vdd_ser)[0]
let low    = 0.1*supply
let high   = 0.9*supply

* ---------------------------------------------------------------- levels
* last 80p of each 250p hold
meas tran level0 avg v(pad) from=500p  to=580p
meas tran level1 avg v(pad) from=750p  to=830p
meas tran level2 avg v(pad) from=1000p to=1080p
meas tran level3 avg v(pad) from=1250p to=1330p

let step_min = level1 - level0
if level2 - level1 < step_min
  let step_min = level2 - level1
end
if level3 - level2 < step_min
  let step_min = level3 - level2
end
let rlm = step_min/((level3 - level0)/3)

* ---------------------------------------------------------------- serialiser edges
* second sequence copy, which starts at 2350p
meas tran msb_rise_even trig v(msb) val=$&low  rise=1 td=2600p targ v(msb) val=$&high rise=1 td=2600p
meas tran msb_rise_odd  trig v(msb) val=$&low  rise=1 td=2912p targ v(msb) val=$&high rise=1 td=2912p
meas tran msb_fall_odd  trig v(msb) val=$&high fall=1 td=2662p targ v(msb) val=$&low  fall=1 td=2662p
meas tran msb_fall_even trig v(msb) val=$&high fall=1 td=2975p targ v(msb) val=$&low  fall=1 td=2975p
meas tran lsb_rise_even trig v(lsb) val=$&low  rise=1 td=2475p targ v(lsb) val=$&high rise=1 td=2475p
meas tran lsb_fall_odd  trig v(lsb) val=$&high fall=1 td=2537p targ v(lsb) val=$&low  fall=1 td=2537p
meas tran lsb_fall_even trig v(lsb) val=$&high fall=1 td=3100p targ v(lsb) val=$&low  fall=1 td=3100p

let ser_rise = msb_rise_even
if msb_rise_odd > ser_rise
  let ser_rise = msb_rise_odd
end
if lsb_rise_even > ser_rise
  let ser_rise = lsb_rise_even
end
let ser_fall = msb_fall_odd
if msb_fall_even > ser_fall
  let ser_fall = msb_fall_even
end
if lsb_fall_odd > ser_fall
  let ser_fall = lsb_fall_odd
end
if lsb_fall_even > ser_fall
  let ser_fall = lsb_fall_even
end

* ---------------------------------------------------------------- pad edges
* 20-80% of the full 0-3 and 3-0 steps
let pad20 = level0 + 0.2*(level3 - level0)
let pad80 = level0 + 0.8*(level3 - level0)
meas tran pad_rise trig v(pad) val=$&pad20 rise=1 td=2725p targ v(pad) val=$&pad80 rise=1 td=2725p
meas tran pad_fall trig v(pad) val=$&pad80 fall=1 td=3350p targ v(pad) val=$&pad20 fall=1 td=3350p

* ---------------------------------------------------------------- msb against lsb skew
* Steps 0-1 and 0-2 leave on even slots, 1-0 and 2-0 on odd slots, each
* timed from its own clk edge at the middle of its step.
let mid01 = (level0 + level1)/2
let mid02 = (level0 + level2)/2
meas tran cross01 when v(pad)=$&mid01 rise=1 td=2475p
meas tran cross02 when v(pad)=$&mid02 rise=1 td=2600p
meas tran cross10 when v(pad)=$&mid01 fall=1 td=2537.5p
meas tran cross20 when v(pad)=$&mid02 fall=1 td=2662.5p
let skew_rise = (cross02 - 2600p) - (cross01 - 2475p)
let skew_fall = (cross20 - 2662.5p) - (cross10 - 2537.5p)

* ---------------------------------------------------------------- forwarded clock
* The 0-3 step at 2725p leaves on the same clk edge as this clock rise.
let clk_mid = supply/2
let mid03   = (level0 + level3)/2
meas tran cross03  when v(pad)=$&mid03 rise=1 td=2725p
meas tran clk_rise when v(pad_clk)=$&clk_mid rise=1 td=2725p
meas tran clk_fall when v(pad_clk)=$&clk_mid fall=1 td=2725p
meas tran clk_high max v(pad_clk) from=2725p to=2975p
meas tran clk_low  min v(pad_clk) from=2725p to=2975p
let clk_duty = (clk_fall - clk_rise)/125p

* ---------------------------------------------------------------- data window
let mid = supply/2
meas tran edge_a  when v(msb)=$&mid       rise=1 td=2600p
meas tran edge_b  when v(msb)=$&mid       fall=1 td=2662p
meas tran edge_c  when v(msb)=$&mid       rise=1 td=2912p
meas tran edge_d  when v(msb)=$&mid       fall=1 td=2975p
meas tran early_a when v(msb_early)=$&mid rise=1 td=2600p
meas tran early_b when v(msb_early)=$&mid fall=1 td=2662p
meas tran early_c when v(msb_early)=$&mid rise=1 td=2912p
meas tran early_d when v(msb_early)=$&mid fall=1 td=2975p
meas tran late_a  when v(msb_late)=$&mid  rise=1 td=2600p
meas tran late_b  when v(msb_late)=$&mid  fall=1 td=2662p
meas tran late_c  when v(msb_late)=$&mid  rise=1 td=2912p
meas tran late_d  when v(msb_late)=$&mid  fall=1 td=2975p
let shifts = abs(vector(8))
let shifts[0] = abs(early_a - edge_a)
let shifts[1] = abs(early_b - edge_b)
let shifts[2] = abs(early_c - edge_c)
let shifts[3] = abs(early_d - edge_d)
let shifts[4] = abs(late_a - edge_a)
let shifts[5] = abs(late_b - edge_b)
let shifts[6] = abs(late_c - edge_c)
let shifts[7] = abs(late_d - edge_d)
let window_shift = vecmax(shifts)

* A wrong or glitched bit shows as an error near vdd, a moved edge as a
* few tens of mV.
let early_error = abs(v(msb_early) - v(msb))
let late_error  = abs(v(msb_late) - v(msb))
meas tran early_max max early_error from=2400p to=4400p
meas tran late_max  max late_error  from=2400p to=4400p
let window_error = early_max
if late_max > window_error
  let window_error = late_max
end

* ---------------------------------------------------------------- power
* Two sequence copies (2 ns). The output stage draws from vdd only
* through the unit resistors that are pulled up, so their positive
* current is the SST share. The rest of the tx_sst supply (pre-driver,
* unit gate charge and crowbar) is booked with the serialisers.
* The ramp sources on clk and clkb take back the charge they give, so
* their own power reads near zero. The clock inputs of the three
* serialisers are costed instead as a CMOS buffer that draws that charge
* from vdd once a cycle.
let up1 = (@r.xsst.x1.r1[i] + abs(@r.xsst.x1.r1[i]))/2
let up2 = (@r.xsst.x2.r1[i] + abs(@r.xsst.x2.r1[i]))/2
let up3 = (@r.xsst.x3.r1[i] + abs(@r.xsst.x3.r1[i]))/2
let unit_current = up1 + up2 + up3
let clk_charge   = abs(i(vclk_p)) + abs(i(vclk_n))
meas tran i_ser   avg i(vser)       from=2400p to=4400p
meas tran i_sst   avg i(vsst)       from=2400p to=4400p
meas tran i_term  avg i(vterm)      from=2400p to=4400p
meas tran i_clk   avg i(vclk)       from=2400p to=4400p
meas tran i_units avg unit_current  from=2400p to=4400p
meas tran i_clk_in avg clk_charge  from=2400p to=4400p
let p_ser       = -supply*i_ser
let p_predriver = -supply*i_sst - supply*i_units
let p_sst_term  = supply*i_units - supply*i_term
let p_clock     = -supply*i_clk
let p_clk_in    = supply*i_clk_in/2

* ---------------------------------------------------------------- report
let out_level0    = 1e3*level0
let out_level1    = 1e3*level1
let out_level2    = 1e3*level2
let out_level3    = 1e3*level3
let out_ser_rise  = 1e12*ser_rise
let out_ser_fall  = 1e12*ser_fall
let out_pad_rise  = 1e12*pad_rise
let out_pad_fall  = 1e12*pad_fall
let out_skew_rise = 1e12*skew_rise
let out_skew_fall = 1e12*skew_fall
let out_clk_pp    = 1e3*(clk_high - clk_low)
let out_clk_data  = 1e12*(cross03 - clk_rise)
let out_ser_delay = 1e12*(edge_a - 2600p)
let out_pad_delay = 1e12*(cross03 - 2725p)
let out_ser       = 1e3*p_ser
let out_pre       = 1e3*p_predriver
let out_serpre    = 1e3*(p_ser + p_predriver)
let out_sst_term  = 1e3*p_sst_term
let out_clock     = 1e3*p_clock
let out_win_shift = 1e12*window_shift
let out_win_error = 1e3*window_error
let out_clk_in    = 1e3*p_clk_in
echo "level0_mv = $&out_level0"
echo "level1_mv = $&out_level1"
echo "level2_mv = $&out_level2"
echo "level3_mv = $&out_level3"
echo "rlm = $&rlm"
echo "ser_rise_ps = $&out_ser_rise"
echo "ser_fall_ps = $&out_ser_fall"
echo "pad_rise_ps = $&out_pad_rise"
echo "pad_fall_ps = $&out_pad_fall"
echo "ser_delay_ps = $&out_ser_delay"
echo "pad_delay_ps = $&out_pad_delay"
echo "skew_rise_ps = $&out_skew_rise"
echo "skew_fall_ps = $&out_skew_fall"
echo "clk_pad_pp_mv = $&out_clk_pp"
echo "clk_pad_duty = $&clk_duty"
echo "data_after_clk_ps = $&out_clk_data"
echo "window_shift_ps = $&out_win_shift"
echo "window_error_mv = $&out_win_error"
echo "p_serialisers_mw = $&out_ser"
echo "p_predrivers_mw = $&out_pre"
echo "p_ser_predriver_mw = $&out_serpre"
echo "p_sst_term_mw = $&out_sst_term"
echo "p_clock_wire_mw = $&out_clock"
echo "p_clk_inputs_mw = $&out_clk_in"
echo run_done
.endc
