* ------------------------------------------------------------------------
* dac.sp: threshold DAC table and settling at one corner
* ------------------------------------------------------------------------

* supply and ladder
Vsupply  vdd  0  {vdd}
Xladder  vdd 0 taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 rx_ladder
Cv50load v50  0  20f   $ stand-in: CTLE reference, six calmux and six slicer gates

* selector under test
* Code bits come from PWL sources behind 1 kohm. The table loop alters their
* DC values. The transient steps from code 8 to 248 at 1 ns and to 247 at
* 201 ns, both landing near the middle of the fine string where the source
* resistance of vth is highest.
Vcode7  source7  0  dc 0 pwl(0 0 1n 0 1.02n {vdd})
Vcode6  source6  0  dc 0 pwl(0 0 1n 0 1.02n {vdd})
Vcode5  source5  0  dc 0 pwl(0 0 1n 0 1.02n {vdd})
Vcode4  source4  0  dc 0 pwl(0 0 1n 0 1.02n {vdd})
Vcode3  source3  0  dc 0 pwl(0 {vdd} 201n {vdd} 201.02n 0)
Vcode2  source2  0  dc 0 pwl(0 0 201n 0 201.02n {vdd})
Vcode1  source1  0  dc 0 pwl(0 0 201n 0 201.02n {vdd})
Vcode0  source0  0  dc 0 pwl(0 0 201n 0 201.02n {vdd})
Rcode7  source7  code7  1k
Rcode6  source6  code6  1k
Rcode5  source5  code5  1k
Rcode4  source4  code4  1k
Rcode3  source3  code3  1k
Rcode2  source2  code2  1k
Rcode1  source1  code1  1k
Rcode0  source0  code0  1k
X1  taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+   code7 code6 code5 code4 code3 code2 code1 code0 vth1 vdd 0 rx_thsel
Cload1   vth1  0  2f   $ stand-in: one slicer threshold gate and its wire

* five more selectors load the ladder
X2  taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+   0 0 0 vdd 0 0 0 0 vth2 vdd 0 rx_thsel   $ code 16
Cload2   vth2  0  2f
X3  taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+   0 vdd 0 0 vdd 0 0 0 vth3 vdd 0 rx_thsel   $ code 72
Cload3   vth3  0  2f
X4  taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+   vdd 0 0 0 vdd 0 0 0 vth4 vdd 0 rx_thsel   $ code 136
Cload4   vth4  0  2f
X5  taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+   vdd 0 vdd vdd vdd 0 0 0 vth5 vdd 0 rx_thsel   $ code 184
Cload5   vth5  0  2f
X6  taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0
+   vdd vdd vdd vdd 0 0 0 0 vth6 vdd 0 rx_thsel   $ code 240
Cload6   vth6  0  2f

* Direct Newton on the unbiased switch trees fails at every op and costs
* 100 iterations before gmin stepping, so go straight to gmin stepping.
.option noopiter

.control
op
let level = v(vdd)
set supply = "$&level"
echo "dac_vdd = $supply"
let power = -1e6 * i(vsupply) * v(vdd)
echo "dac_power_uw = $&power"

* table
* The fine tree error is vth against the fine node that the code selects,
* which only off-switch leakage can move.
set code = 0
set worst = 0
while $code < 256
  let bit = 0
  while bit < 8
    let level = $supply * (floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1)))
    set which = "$&bit"
    alter vcode$which dc = $&level
    let bit = bit + 1
  end
  op
  let vout = v(vth1)
  echo "dac_vth_$code = $&vout"
  let fine = $code - 16 * floor($code / 16)
  set node = "$&fine"
  let error = abs(v(vth1) - v(x1.fine$node)) / (0.30 * $supply / 256)
  if error gt $worst
    set worst = "$&error"
  end
  if $code = 247
    set final247 = "$&vout"
  end
  if $code = 248
    set final248 = "$&vout"
  end
  let next = $code + 1
  set code = "$&next"
end

echo "dac_tree_error_lsb = $worst"

* settling
* A 1 ps limit costs 25 s per ns on this deck. With 10 ps the waveform
* differs from a 1 ps run by under 0.1 LSB from 0.5 ns after the step on.
tran 1p 281n 0 10p
let tolerance = 0.5 * 0.30 * $supply / 256
let late = abs(v(vth1) - $final248) gt tolerance
let window = (time gt 1n) * (time lt 201n)
let settle = 1e9 * (vecmax(time * late * window) - 1n)
echo "dac_settle_full_ns = $&settle"
let late = abs(v(vth1) - $final247) gt tolerance
let window = (time gt 201n) * (time lt 281n)
let settle = 1e9 * (vecmax(time * late * window) - 201n)
echo "dac_settle_lsb_ns = $&settle"
echo run_done
.endc
