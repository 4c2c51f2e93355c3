rx_ctle: gain, peaking, common mode, power, offset, levels and noise
* ----------------------------------------------------------------
* rx_ctle.sp: CTLE figures at one corner
* ----------------------------------------------------------------

* ---------------------------------------------------------------- includes
* codes.inc holds the trimmed termination codes of the corner
.include header.spice
.include cells.spice
.include codes.inc

* ---------------------------------------------------------------- slicer-side load
* Six input muxes on mission, each into a slicer held in precharge.
.subckt ctle_load p n v50 vdd_dac vdd_slc vss
Xmux0    p n v50 v50 v50 vss vss inp0 inn0 vdd_dac vss rx_calmux
Xslicer0 inp0 inn0 v50 v50 vss q0 qb0 vdd_slc vss rx_slicer
Xmux1    p n v50 v50 v50 vss vss inp1 inn1 vdd_dac vss rx_calmux
Xslicer1 inp1 inn1 v50 v50 vss q1 qb1 vdd_slc vss rx_slicer
Xmux2    p n v50 v50 v50 vss vss inp2 inn2 vdd_dac vss rx_calmux
Xslicer2 inp2 inn2 v50 v50 vss q2 qb2 vdd_slc vss rx_slicer
Xmux3    p n v50 v50 v50 vss vss inp3 inn3 vdd_dac vss rx_calmux
Xslicer3 inp3 inn3 v50 v50 vss q3 qb3 vdd_slc vss rx_slicer
Xmux4    p n v50 v50 v50 vss vss inp4 inn4 vdd_dac vss rx_calmux
Xslicer4 inp4 inn4 v50 v50 vss q4 qb4 vdd_slc vss rx_slicer
Xmux5    p n v50 v50 v50 vss vss inp5 inn5 vdd_dac vss rx_calmux
Xslicer5 inp5 inn5 v50 v50 vss q5 qb5 vdd_slc vss rx_slicer
Cwp      p    vss  {0.15f*wire_scale*cspread}
Cwn      n    vss  {0.15f*wire_scale*cspread}
.ends ctle_load

* ---------------------------------------------------------------- supplies and reference
Vdd1     vdd1     0  {vdd}
Vdd0     vdd0     0  {vdd}
Vddx     vddx     0  {vdd}
Vdd_term vdd_term 0  {vdd}
Vdd_dac  vdd_dac  0  {vdd}
Vdd_slc  vdd_slc  0  {vdd}
Vdd_sst  vdd_sst  0  {vdd}
Xladder  vdd_dac 0 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 v50 rx_ladder

* ---------------------------------------------------------------- boost = 1, bench source
Vsrc1    src1  0  dc {vdd/2} ac 1
Rsrc1    src1  pad1  50
Xterm1   pad1 up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 vdd_term 0 rx_term
Xctle1   pad1 v50 vdd1 outp1 outn1 vdd1 0 rx_ctle
Xload1   outp1 outn1 v50 vdd_dac vdd_slc 0 ctle_load

* ---------------------------------------------------------------- boost = 0, bench source
Vsrc0    src0  0  dc {vdd/2} ac 1
Rsrc0    src0  pad0  50
Xterm0   pad0 up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 vdd_term 0 rx_term
Xctle0   pad0 v50 0 outp0 outn0 vdd0 0 rx_ctle
Xload0   outp0 outn0 v50 vdd_dac vdd_slc 0 ctle_load

* ---------------------------------------------------------------- boost = 1, TX levels
* Static symbols through the SST driver and chan_long give the four DC pad
* levels of this corner, and so the outer threshold at the CTLE output.
Vmsb     msb_s  0  {vdd}
Rmsb     msb_s  msb  50
Vlsb     lsb_s  0  {vdd}
Rlsb     lsb_s  lsb  50
Xsst     msb lsb pad_tx vdd_sst 0 tx_sst
Xchan    pad_tx padx chan_long
Xtermx   padx up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 vdd_term 0 rx_term
Xctlex   padx v50 vddx outpx outnx vddx 0 rx_ctle
Xloadx   outpx outnx v50 vdd_dac vdd_slc 0 ctle_load

* KLU breaks .noise, so the sparse solver is forced for this deck.
.options klu=0

.control
set noaskquit

* ---------------------------------------------------------------- common mode and power
op
let vtop = v(vdd_sst)
set vtop = $&vtop
let vmid = v(v50)
let cm_outp_mv = 1000*(v(outp1) - vmid)
let cm_outn_mv = 1000*(v(outn1) - vmid)
let cm_outp0_mv = 1000*(v(outp0) - vmid)
let cm_outn0_mv = 1000*(v(outn0) - vmid)
let power_mw = -1000*i(vdd1)*v(vdd1)
echo "ctle_cm_outp_mv = $&cm_outp_mv"
echo "ctle_cm_outn_mv = $&cm_outn_mv"
echo "ctle_cm_outp_boost0_mv = $&cm_outp0_mv"
echo "ctle_cm_outn_boost0_mv = $&cm_outn0_mv"
echo "ctle_power_mw = $&power_mw"
let diff_base = v(outp1) - v(outn1)
set diff_base = $&diff_base

* ---------------------------------------------------------------- offset sensitivities
* Each input device in turn gets one sigma (15 mV) of threshold shift.
alter @n.xctle1.xdata.nin[delvtrand]=0.015
op
let shift_in = v(outp1) - v(outn1) - $diff_base
set shift_in = $&shift_in
alter @n.xctle1.xdata.nin[delvtrand]=0
alter @n.xctle1.xdata.nip[delvtrand]=0.015
op
let shift_in_p = v(outp1) - v(outn1) - $diff_base
set shift_in_p = $&shift_in_p
alter @n.xctle1.xdata.nip[delvtrand]=0
alter @n.xctle1.xref.nin[delvtrand]=0.015
op
let shift_ref = v(outp1) - v(outn1) - $diff_base
set shift_ref = $&shift_ref
alter @n.xctle1.xref.nin[delvtrand]=0
alter @n.xctle1.xref.nip[delvtrand]=0.015
op
let shift_ref_p = v(outp1) - v(outn1) - $diff_base
set shift_ref_p = $&shift_ref_p
alter @n.xctle1.xref.nip[delvtrand]=0

* ---------------------------------------------------------------- TX levels
* One operating point a symbol, 0 to 3; a DC sweep of both driver inputs
* meets a singular matrix at ff_cold.
alter @Vmsb[dc]=0
alter @Vlsb[dc]=0
op
let level0 = v(outpx) - v(outnx)
let pad0 = v(padx)
set level0 = $&level0
set pad0 = $&pad0
alter @Vlsb[dc]=$vtop
op
let level1 = v(outpx) - v(outnx)
set level1 = $&level1
alter @Vmsb[dc]=$vtop
alter @Vlsb[dc]=0
op
let level2 = v(outpx) - v(outnx)
set level2 = $&level2
alter @Vlsb[dc]=$vtop
op
let level3 = v(outpx) - v(outnx)
let pad3 = v(padx)
let step_low_mv = 1000*($level1 - $level0)
let step_mid_mv = 1000*($level2 - $level1)
let step_high_mv = 1000*(level3 - $level2)
let pad_swing_mv = 1000*(pad3 - $pad0)
let outer_upper = abs($level2 + level3)/2
let outer_lower = abs($level0 + $level1)/2
let outer_mv = 1000*max(outer_upper, outer_lower)
echo "ctle_pad_swing_mv = $&pad_swing_mv"
echo "ctle_step_low_mv = $&step_low_mv"
echo "ctle_step_mid_mv = $&step_mid_mv"
echo "ctle_step_high_mv = $&step_high_mv"
echo "ctle_outer_threshold_mv = $&outer_mv"

* ---------------------------------------------------------------- gain and peaking
ac dec 40 1e6 30e9
let gain1 = mag((v(outp1) - v(outn1))/v(pad1))
let gain0 = mag((v(outp0) - v(outn0))/v(pad0))
meas ac gain_dc find gain1 at=1e6
meas ac gain_8g find gain1 at=8e9
meas ac gain_dc_boost0 find gain0 at=1e6
meas ac gain_8g_boost0 find gain0 at=8e9
meas ac gain_max max gain1 from=1e6 to=30e9
let slope = deriv(gain1)
meas ac peak_hz when slope=0 fall=1
let slope0 = deriv(gain0)
meas ac peak_boost0_hz when slope0=0 fall=1
let peak_db = 20*log10(gain_8g/gain_dc)
let peak_boost0_db = 20*log10(gain_8g_boost0/gain_dc_boost0)
let peak_ghz = peak_hz/1e9
let peak_boost0_ghz = peak_boost0_hz/1e9
echo "ctle_gain = $&gain_dc"
echo "ctle_gain_boost0 = $&gain_dc_boost0"
echo "ctle_boost_8g_db = $&peak_db"
echo "ctle_boost0_8g_db = $&peak_boost0_db"
echo "ctle_peak_ghz = $&peak_ghz"
echo "ctle_peak_boost0_ghz = $&peak_boost0_ghz"
set gain_pad = $&gain_dc

* ---------------------------------------------------------------- input offset
* One sigma of each input device, summed in power and referred to the pad.
let offset_mv = 1000*sqrt(($shift_in)^2 + ($shift_in_p)^2 + ($shift_ref)^2 + ($shift_ref_p)^2)/$gain_pad
echo "ctle_offset_mv = $&offset_mv"

* ---------------------------------------------------------------- noise, boost = 1
noise v(outp1,outn1) Vsrc1 dec 20 1e6 30e9
let out_noise_mv = 1000*onoise_total
let in_noise_mv = out_noise_mv/$gain_pad
echo "ctle_noise_out_mv = $&out_noise_mv"
echo "ctle_noise_in_mv = $&in_noise_mv"
echo run_done
.endc
.end
