rx_gain: gain, linearity, common mode, power, offset, bandwidth and noise
* ----------------------------------------------------------------
* rx_gain.sp: gain stage figures at one corner
* ----------------------------------------------------------------

* ---------------------------------------------------------------- includes
* gain.inc includes spice/rx_gain.sp, which is not a cell of the sign-off
* library, so the runner names it for each run.
.include header.spice
.include cells.spice
.include gain.inc

* ---------------------------------------------------------------- slicer-side load
* Six input muxes on mission, each into a slicer held in precharge.
.subckt gain_load p n v50 vdd_dac vdd_slc vss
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
.ends gain_load

* ---------------------------------------------------------------- supplies and reference
Vdd_gain vdd_gain 0  {vdd}
Vdd_dac  vdd_dac  0  {vdd}
Vdd_slc  vdd_slc  0  {vdd}
Xladder  vdd_dac 0 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 v50 rx_ladder

* ---------------------------------------------------------------- bench sources
* The CTLE drives all of its data onto outn, which feeds inn, and holds outp
* on v50. The 330 ohm stand for its output resistance and make no noise,
* since the CTLE's own noise is counted with the CTLE.
Vinp     srcp  0  dc {vdd/2}
Rinp     srcp  inp  330 noisy=0
Vinn     srcn  0  dc {vdd/2} ac 1 pwl(0 {vdd/2} 100p {vdd/2}
+        110p {vdd/2-0.15} 200p {vdd/2-0.15} 210p {vdd/2+0.15} 300p {vdd/2+0.15}
+        310p {vdd/2-0.10} 400p {vdd/2-0.10} 410p {vdd/2+0.10} 500p {vdd/2+0.10}
+        510p {vdd/2-0.05} 600p {vdd/2-0.05} 610p {vdd/2+0.05} 700p {vdd/2+0.05}
+        710p {vdd/2})
Rinn     srcn  inn  330 noisy=0

* ---------------------------------------------------------------- stage under test
Xgain    inp inn v50 outp outn vdd_gain 0 rx_gain
Xload    outp outn v50 vdd_dac vdd_slc 0 gain_load

* KLU breaks .noise, so the sparse solver is forced for this deck.
.options klu=0

.control
set noaskquit

* ---------------------------------------------------------------- common mode and power
op
let cm_mv = 1000*((v(outp) + v(outn))/2 - v(v50))
let power_mw = -1000*i(vdd_gain)*v(vdd_gain)
echo "gain_cm_error_mv = $&cm_mv"
echo "gain_power_mw = $&power_mw"
let diff_base = v(outp) - v(outn)
set diff_base = $&diff_base

* The sweep limits come from this operating point, since v(v50) in the AC
* plot is its small-signal value.
let vlow = v(v50) - 0.17
let vhigh = v(v50) + 0.17
set vlow = $&vlow
set vhigh = $&vhigh

* ---------------------------------------------------------------- offset sensitivities
* Each input device in turn gets one sigma (15 mV) of threshold shift.
alter @n.xgain.ninpn[delvtrand]=0.015
op
let shift_inpn = v(outp) - v(outn) - $diff_base
set shift_inpn = $&shift_inpn
alter @n.xgain.ninpn[delvtrand]=0
alter @n.xgain.ninpp[delvtrand]=0.015
op
let shift_inpp = v(outp) - v(outn) - $diff_base
set shift_inpp = $&shift_inpp
alter @n.xgain.ninpp[delvtrand]=0
alter @n.xgain.ninnn[delvtrand]=0.015
op
let shift_innn = v(outp) - v(outn) - $diff_base
set shift_innn = $&shift_innn
alter @n.xgain.ninnn[delvtrand]=0
alter @n.xgain.ninnp[delvtrand]=0.015
op
let shift_innp = v(outp) - v(outn) - $diff_base
set shift_innp = $&shift_innp
alter @n.xgain.ninnp[delvtrand]=0

* ---------------------------------------------------------------- gain and bandwidth
ac dec 40 1e6 100e9
let gmag = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gain_dc find gmag at=1e6
meas ac gain_max max gmag from=1e6 to=100e9
let corner_gain = 0.7071*gain_dc
set corner_gain = $&corner_gain
meas ac f3db when gmag=$corner_gain fall=1
let bw_ghz = f3db/1e9
let peak_db = 20*log10(gain_max/gain_dc)
echo "gain_dc = $&gain_dc"
echo "gain_bw_ghz = $&bw_ghz"
echo "gain_peak_db = $&peak_db"
set gain_small = $&gain_dc

* ---------------------------------------------------------------- linearity
* inn steps from 170 mV above to 170 mV below v50 with inp held, as the CTLE
* drives it. Each figure is the secant gain over plus and minus the input,
* divided by the small-signal gain.
dc Vinn $vlow $vhigh 2m
let vd = v(inp) - v(inn)
let vo = v(outp) - v(outn)
meas dc out_p50 find vo when vd=0.05
meas dc out_m50 find vo when vd=-0.05
meas dc out_p100 find vo when vd=0.1
meas dc out_m100 find vo when vd=-0.1
meas dc out_p150 find vo when vd=0.15
meas dc out_m150 find vo when vd=-0.15
meas dc outp_p100 find v(outp) when vd=0.1
meas dc outp_m100 find v(outp) when vd=-0.1
meas dc outn_p100 find v(outn) when vd=0.1
meas dc outn_m100 find v(outn) when vd=-0.1
let ratio50 = (out_p50 - out_m50)/0.1/$gain_small
let ratio100 = (out_p100 - out_m100)/0.2/$gain_small
let ratio150 = (out_p150 - out_m150)/0.3/$gain_small
let swing_p = abs(outp_p100 - outp_m100)
let swing_n = abs(outn_p100 - outn_m100)
let split = min(swing_p, swing_n)/max(swing_p, swing_n)
echo "gain_ratio_50mv = $&ratio50"
echo "gain_ratio_100mv = $&ratio100"
echo "gain_ratio_150mv = $&ratio150"
echo "gain_split_100mv = $&split"

* ---------------------------------------------------------------- burst linearity
* The same inputs as 90 ps symbols in pairs of opposite sign. The loop's
* band ends below 1 GHz, so it holds its trim through the burst, and these
* figures show the clamp alone splitting the swing, as at the data rate.
tran 1p 800p
let vd = v(inp) - v(inn)
let vo = v(outp) - v(outn)
meas tran fast_p150 find vo at=195p
meas tran fast_m150 find vo at=295p
meas tran fast_p100 find vo at=395p
meas tran fast_m100 find vo at=495p
meas tran vd_p150 find vd at=195p
meas tran vd_m150 find vd at=295p
meas tran vd_p100 find vd at=395p
meas tran vd_m100 find vd at=495p
meas tran fastp_p100 find v(outp) at=395p
meas tran fastp_m100 find v(outp) at=495p
meas tran fastn_p100 find v(outn) at=395p
meas tran fastn_m100 find v(outn) at=495p
let fast100 = (fast_p100 - fast_m100)/(vd_p100 - vd_m100)/$gain_small
let fast150 = (fast_p150 - fast_m150)/(vd_p150 - vd_m150)/$gain_small
let fswing_p = abs(fastp_p100 - fastp_m100)
let fswing_n = abs(fastn_p100 - fastn_m100)
let fsplit = min(fswing_p, fswing_n)/max(fswing_p, fswing_n)
echo "gain_fast_ratio_100mv = $&fast100"
echo "gain_fast_ratio_150mv = $&fast150"
echo "gain_fast_split_100mv = $&fsplit"

* ---------------------------------------------------------------- input offset
* One sigma of each input device, summed in power and referred to the input.
let offset_mv = 1000*sqrt(($shift_inpn)^2 + ($shift_inpp)^2 + ($shift_innn)^2 + ($shift_innp)^2)/$gain_small
echo "gain_offset_mv = $&offset_mv"

* ---------------------------------------------------------------- noise
noise v(outp,outn) Vinn dec 20 1e6 30e9
let out_noise_mv = 1000*onoise_total
let in_noise_mv = out_noise_mv/$gain_small
echo "gain_noise_out_mv = $&out_noise_mv"
echo "gain_noise_in_mv = $&in_noise_mv"
echo run_done
.endc
.end
