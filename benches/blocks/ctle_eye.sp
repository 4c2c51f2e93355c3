* ----------------------------------------------------------------
* ctle_eye.sp: long-trace PAM4 eye at the CTLE output, boost on
* ----------------------------------------------------------------

* ---------------------------------------------------------------- supplies and reference
Vdd      vdd    0      {vdd}
Vddt     vddt   0      {vdd}
Vddl     vddl   0      {vdd}
Vboost   boost  0      {vdd}
Xladder  vddl 0 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 v50 rx_ladder

* ---------------------------------------------------------------- transmitter stand-in
* PRBS7 bit pairs, Gray-coded, 62.5 ps symbols with 12 ps edges. The source
* steps through 0, 1/3, 2/3 and 1 of vdd behind 50 ohm, which gives the
* 175 to 525 mV pad levels into a matched split termination at tt.
Vsym     sym    0      PWL(
+ 0p 0 287.5p 0 299.5p 3 350p 3 362p 0 475p 0 487p 2 537.5p 2 549.5p 0
+ 662.5p 0 674.5p 3 787.5p 3 799.5p 0 850p 0 862p 2 975p 2 987p 0 1037.5p 0
+ 1049.5p 3 1100p 3 1112p 0 1162.5p 0 1174.5p 3 1225p 3 1237p 2 1287.5p 2
+ 1299.5p 0 1350p 0 1362p 2 1412.5p 2 1424.5p 3 1600p 3 1612p 1 1662.5p 1
+ 1674.5p 2 1787.5p 2 1799.5p 1 1850p 1 1862p 0 1975p 0 1987p 2 2037.5p 2
+ 2049.5p 3 2100p 3 2112p 0 2162.5p 0 2174.5p 3 2225p 3 2237p 1 2287.5p 1
+ 2299.5p 0 2350p 0 2362p 2 2412.5p 2 2424.5p 1 2475p 1 2487p 3 2600p 3
+ 2612p 2 2662.5p 2 2674.5p 1 2725p 1 2737p 2 2787.5p 2 2799.5p 3 2850p 3
+ 2862p 2 2912.5p 2 2924.5p 0 2975p 0 2987p 1 3037.5p 1 3049.5p 3 3162.5p 3
+ 3174.5p 1 3287.5p 1 3299.5p 2 3350p 2 3362p 1 3412.5p 1 3424.5p 2 3475p 2
+ 3487p 0 3537.5p 0 3549.5p 2 3600p 2 3612p 0 3662.5p 0 3674.5p 3 3850p 3
+ 3862p 2 4037.5p 2 4049.5p 3 4100p 3 4112p 0 4225p 0 4237p 1 4287.5p 1
+ 4299.5p 0 4412.5p 0 4424.5p 1 4475p 1 4487p 3 4537.5p 3 4549.5p 0 4600p 0
+ 4612p 1 4725p 1 4737p 0 4787.5p 0 4799.5p 1 4850p 1 4862p 2 4912.5p 2
+ 4924.5p 3 4975p 3 4987p 1 5037.5p 1 5049.5p 0 5100p 0 5112p 1 5225p 1
+ 5237p 3 5287.5p 3 5299.5p 1 5350p 1 5362p 2 5412.5p 2 5424.5p 1 5537.5p 1
+ 5549.5p 0 5600p 0 5612p 2 5725p 2 5737p 3 5850p 3 5862p 0 5912.5p 0
+ 5924.5p 1 5975p 1 5987p 2 6037.5p 2 6049.5p 0 6100p 0 6112p 1 6162.5p 1
+ 6174.5p 0 6225p 0 6237p 3 6287.5p 3 6299.5p 1 6350p 1 6362p 3 6412.5p 3
+ 6424.5p 2 6475p 2 6487p 1 6600p 1 6612p 3 6662.5p 3 6674.5p 2 6787.5p 2
+ 6799.5p 1 6850p 1 6862p 3 6912.5p 3 6924.5p 0 6975p 0 6987p 2 7037.5p 2
+ 7049.5p 1 7100p 1 7112p 0 7162.5p 0 7174.5p 3 7225p 3 7237p 2 7287.5p 2
+ 7299.5p 3 7350p 3 7362p 2 7412.5p 2 7424.5p 3 7475p 3 7487p 1 7537.5p 1
+ 7549.5p 3 7600p 3 7612p 1 7850p 1 7862p 2 8037.5p 2 8049.5p 0 8225p 0
+ 8237p 3 8287.5p 3 8299.5p 0 8412.5p 0 8424.5p 2 8475p 2 8487p 0 8600p 0
+ 8612p 3 8725p 3 8737p 0 8787.5p 0 8799.5p 2 8912.5p 2 8924.5p 0 8975p 0
+ 8987p 3 9037.5p 3 9049.5p 0 9100p 0 9112p 3 9162.5p 3 9174.5p 2 9225p 2
+ 9237p 0 9287.5p 0 9299.5p 2 9350p 2 9362p 3 9537.5p 3 9549.5p 1 9600p 1
+ 9612p 2 9725p 2 9737p 1 9787.5p 1 9799.5p 0 9912.5p 0 9924.5p 2 9975p 2
+ 9987p 3 10037.5p 3 10049.5p 0 10100p 0 10112p 3 10162.5p 3 10174.5p 1
+ 10225p 1 10237p 0 10287.5p 0 10299.5p 2 10350p 2 10362p 1 10412.5p 1
+ 10424.5p 3 10537.5p 3 10549.5p 2 10600p 2 10612p 1 10662.5p 1 10674.5p 2
+ 10725p 2 10737p 3 10787.5p 3 10799.5p 2 10850p 2 10862p 0 10912.5p 0
+ 10924.5p 1 10975p 1 10987p 3 11100p 3 11112p 1 11225p 1 11237p 2 11287.5p
+ 2 11299.5p 1 11350p 1 11362p 2 11412.5p 2 11424.5p 0 11475p 0 11487p 2
+ 11537.5p 2 11549.5p 0 11600p 0 11612p 3 11787.5p 3 11799.5p 2 11975p 2
+ 11987p 3 12037.5p 3 12049.5p 0 12162.5p 0 12174.5p 1 12225p 1 12237p 0
+ 12350p 0 12362p 1 12412.5p 1 12424.5p 3 12475p 3 12487p 0 12537.5p 0
+ 12549.5p 1
+ )
Etx      tx     0      sym    0      {vdd/3}
Rtx      tx     near   50

* ---------------------------------------------------------------- trace stand-in
* Stands in for the generated chan_long until that file exists in spice/. Forty
* 50 ohm LC sections with skin-like R-L branches and a small dielectric branch
* give 0.5 dB at DC, 4.3 dB at 4 GHz, 7.0 dB at 8 GHz and 11.8 dB at 16 GHz
* between 50 ohm ends, pads included.
.subckt ctle_eye_section a b
L1       a      x1     0.25n
R1       x1     x2     0.15
R2       x2     x3     1.5
L2       x2     x3     80p
R3       x3     b      2.5
L3       x3     b      20p
C1       b      0      0.1p
R4       b      x4     100
C2       x4     0      0.01p
.ends ctle_eye_section

.subckt ctle_eye_trace in out
Cpadin   in     0      {150f*cspread}
Xs1   in   n1   ctle_eye_section
Xs2   n1   n2   ctle_eye_section
Xs3   n2   n3   ctle_eye_section
Xs4   n3   n4   ctle_eye_section
Xs5   n4   n5   ctle_eye_section
Xs6   n5   n6   ctle_eye_section
Xs7   n6   n7   ctle_eye_section
Xs8   n7   n8   ctle_eye_section
Xs9   n8   n9   ctle_eye_section
Xs10  n9   n10  ctle_eye_section
Xs11  n10  n11  ctle_eye_section
Xs12  n11  n12  ctle_eye_section
Xs13  n12  n13  ctle_eye_section
Xs14  n13  n14  ctle_eye_section
Xs15  n14  n15  ctle_eye_section
Xs16  n15  n16  ctle_eye_section
Xs17  n16  n17  ctle_eye_section
Xs18  n17  n18  ctle_eye_section
Xs19  n18  n19  ctle_eye_section
Xs20  n19  n20  ctle_eye_section
Xs21  n20  n21  ctle_eye_section
Xs22  n21  n22  ctle_eye_section
Xs23  n22  n23  ctle_eye_section
Xs24  n23  n24  ctle_eye_section
Xs25  n24  n25  ctle_eye_section
Xs26  n25  n26  ctle_eye_section
Xs27  n26  n27  ctle_eye_section
Xs28  n27  n28  ctle_eye_section
Xs29  n28  n29  ctle_eye_section
Xs30  n29  n30  ctle_eye_section
Xs31  n30  n31  ctle_eye_section
Xs32  n31  n32  ctle_eye_section
Xs33  n32  n33  ctle_eye_section
Xs34  n33  n34  ctle_eye_section
Xs35  n34  n35  ctle_eye_section
Xs36  n35  n36  ctle_eye_section
Xs37  n36  n37  ctle_eye_section
Xs38  n37  n38  ctle_eye_section
Xs39  n38  n39  ctle_eye_section
Xs40  n39  out  ctle_eye_section
Cpadout  out    0      {150f*cspread}
.ends ctle_eye_trace

* ---------------------------------------------------------------- trace and termination
Xchan    near   pad    ctle_eye_trace
Rtu      vddt   pad    100
Rtd      pad    0      100

* ---------------------------------------------------------------- equaliser and loads
Xctle    pad    v50    boost  outp   outn   vdd    0      rx_ctle
Cloadp   outp   0      {10f*cspread}       $ six calmux gates and six slicer data pairs
Cloadn   outn   0      {10f*cspread}       $ six calmux gates and six slicer data pairs
Cwirep   outp   0      {3f*cspread}        $ route to six slicers
Cwiren   outn   0      {3f*cspread}        $ route to six slicers

.control
set noaskquit
tran 0.5p 12.8n 0 0.5p
meas tran pad_max max v(pad) from=1n to=12.7n
meas tran pad_min min v(pad) from=1n to=12.7n
let vdiff = v(outp) - v(outn)
meas tran diff_max max vdiff from=1n to=12.7n
meas tran diff_min min vdiff from=1n to=12.7n
meas tran cm_avg avg v(outp) from=1n to=12.7n
linearize v(outp) v(outn) v(sym) v(pad)
let vdiff = v(outp) - v(outn)
wrdata ctle_eye.txt vdiff v(sym) v(pad)
echo run_done
.endc
