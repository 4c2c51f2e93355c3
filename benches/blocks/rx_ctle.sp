* ----------------------------------------------------------------
* rx_ctle.sp: CTLE gain, peaking, common mode, power and noise
* ----------------------------------------------------------------

* ---------------------------------------------------------------- supplies and reference
Vdd1     vdd1   0      {vdd}
Vdd0     vdd0   0      {vdd}
Vddl     vddl   0      {vdd}
Vddt     vddt   0      {vdd}
Xladder  vddl 0 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 v50 rx_ladder

* ---------------------------------------------------------------- boost = 1
* The pad sees a 50 ohm source against the 100/100 ohm split termination, so
* its swing is half the source swing.
Vsrc1    src1   0      dc {vdd/2} ac 1
Rsrc1    src1   pad1   50
Rtu1     vddt   pad1   100
Rtd1     pad1   0      100
Xctle1   pad1   v50    vdd1   outp1  outn1  vdd1  0  rx_ctle
Cload1p  outp1  0      {10f*cspread}       $ six calmux gates and six slicer data pairs
Cload1n  outn1  0      {10f*cspread}       $ six calmux gates and six slicer data pairs
Cwire1p  outp1  0      {3f*cspread}        $ route to six slicers
Cwire1n  outn1  0      {3f*cspread}        $ route to six slicers

* ---------------------------------------------------------------- boost = 0
Vsrc0    src0   0      dc {vdd/2} ac 1
Rsrc0    src0   pad0   50
Rtu0     vddt   pad0   100
Rtd0     pad0   0      100
Xctle0   pad0   v50    0      outp0  outn0  vdd0  0  rx_ctle
Cload0p  outp0  0      {10f*cspread}       $ six calmux gates and six slicer data pairs
Cload0n  outn0  0      {10f*cspread}       $ six calmux gates and six slicer data pairs
Cwire0p  outp0  0      {3f*cspread}        $ route to six slicers
Cwire0n  outn0  0      {3f*cspread}        $ route to six slicers

* KLU breaks .noise, so the sparse solver is forced for this deck.
.options klu=0

.control
set noaskquit

* ---------------------------------------------------------------- operating point
op
let vmid = v(v50)
let cm_outp_mv = 1000*(v(outp1) - vmid)
let cm_outn_mv = 1000*(v(outn1) - vmid)
let cm_outp0_mv = 1000*(v(outp0) - vmid)
let cm_outn0_mv = 1000*(v(outn0) - vmid)
let idd_ma = -1000*i(vdd1)
let power_mw = idd_ma*v(vdd1)
echo "v50 = $&vmid"
echo "cm_outp_mv = $&cm_outp_mv"
echo "cm_outn_mv = $&cm_outn_mv"
echo "cm_outp_boost0_mv = $&cm_outp0_mv"
echo "cm_outn_boost0_mv = $&cm_outn0_mv"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
let src_top = v(vdd1) + 1m
let src_step = v(vdd1)/3
set src_top = $&src_top
set src_step = $&src_step

* ---------------------------------------------------------------- PAM4 level steps
* Source levels 0, 1/3, 2/3 and 1 of vdd put the pad on its four matched levels.
dc Vsrc1 0 $src_top $src_step
let level = v(outp1) - v(outn1)
let step_low_mv = 1000*(level[1] - level[0])
let step_mid_mv = 1000*(level[2] - level[1])
let step_high_mv = 1000*(level[3] - level[2])
echo "step_low_mv = $&step_low_mv"
echo "step_mid_mv = $&step_mid_mv"
echo "step_high_mv = $&step_high_mv"

* ---------------------------------------------------------------- gain and peaking
ac dec 40 1e6 30e9
let gain1 = mag((v(outp1) - v(outn1))/v(pad1))
let gain0 = mag((v(outp0) - v(outn0))/v(pad0))
meas ac gain_dc find gain1 at=1e6
meas ac gain_8g find gain1 at=8e9
meas ac gain_dc_boost0 find gain0 at=1e6
meas ac gain_8g_boost0 find gain0 at=8e9
meas ac gain_max max gain1 from=1e6 to=30e9
let peak_db = 20*log10(gain_8g/gain_dc)
let peak_boost0_db = 20*log10(gain_8g_boost0/gain_dc_boost0)
echo "peak_db = $&peak_db"
echo "peak_boost0_db = $&peak_boost0_db"
set gain_pad = $&gain_dc

* ---------------------------------------------------------------- noise, boost = 1
noise v(outp1,outn1) Vsrc1 dec 20 1e6 30e9
setplot noise2
let out_noise_mv = 1000*onoise_total
let in_noise_mv = out_noise_mv/$gain_pad
echo "noise_out_mv = $&out_noise_mv"
echo "noise_in_mv = $&in_noise_mv"
echo run_done
.endc
