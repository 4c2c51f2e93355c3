* ----------------------------------------------------------------
* term.sp: trim tables of rx_term and rx_zqcal
* ----------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vdd        vdd       0         {vdd}
Vterm_up   vdd       term_vdd  0
Vterm_dn   term_vss  0         0
Vzq_up     vdd       zq_vdd    0
Vzq_dn     zq_vss    0         0

* ---------------------------------------------------------------- code
* Both legs and both replicas take one code, decoded from a single source
* that the control loop steps.
Vcode      code      0  0
Bcode4     code4     0  V = v(vdd)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bcode3     code3     0  V = v(vdd)*(floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
Bcode2     code2     0  V = v(vdd)*(floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
Bcode1     code1     0  V = v(vdd)*(floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
Bcode0     code0     0  V = v(vdd)*(floor( v(code)+0.5)     - 2*floor((v(code)+0.5)/2))

* ---------------------------------------------------------------- devices under test
* The pad and vcal_dn are held by one forced source, and each leg current
* is read at its own supply pin. The replica pull-up current into the
* reference (v(rref)/100) is taken out of the zq_vdd current, which leaves
* the pull-up copy. vcal_dn(up, dn) then follows from the two leg curves.
* vcal_up and vcal_dn drive only rx_calmux transmission gates, which draw
* no DC current, so no load is placed on them.
Vforce     force     0  {vdd/2}
Rref       rref      0  100
Vcal       cal_en    0  {vdd}
Xterm      force code4 code3 code2 code1 code0 code4 code3 code2 code1 code0
+          term_vdd term_vss rx_term
Xzqcal     rref code4 code3 code2 code1 code0 code4 code3 code2 code1 code0 cal_en
+          vcal_up force zq_vdd zq_vss rx_zqcal

.option rshunt=1e12

* ---------------------------------------------------------------- tables
* Each code gets its own sweep of the forced node, from 27/120 to 91/120 of
* vdd in steps of vdd/120, because a code change inside one sweep can
* settle on a false solution. The first two points are dropped, since the
* first point of a sweep can settle loosely. Points 1, 21, 31, 41 and 61 of
* the rest fall on 25%, 41.7%, 50%, 58.3% and 75% of vdd (the four matched
* PAM4 levels and mid-supply).
.control
op
let supply = v(vdd)
echo "vdd_v = $&supply"
let sweep_low = 27*supply/120
let sweep_high = 91.5*supply/120
let sweep_step = supply/120
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
set sweep_step = "$&sweep_step"

set code = 0
while $code < 32
  alter vcode dc = $code
  dc vforce $sweep_low $sweep_high $sweep_step
  let force_v = v(force)
  let up_a = i(vterm_up)
  let dn_a = i(vterm_dn)
  let copy_a = i(vzq_up) - v(rref)/100
  let pd_a = i(vzq_dn)
  let vcal = v(vcal_up)
  let points = length(force_v)
  if points <> 65
    echo "Error: the sweep of code $code has $&points points, not 65"
  end
  if $code = 0
    let value = force_v[2]
    echo "force_first_v = $&value"
    let value = force_v[64]
    echo "force_last_v = $&value"
  end

  * termination legs
  let up_ohm = (force_v[34] - force_v[32])/(up_a[32] - up_a[34])
  let dn_ohm = (force_v[34] - force_v[32])/(dn_a[34] - dn_a[32])
  let up_ohm_low = (force_v[4] - force_v[2])/(up_a[2] - up_a[4])
  let dn_ohm_low = (force_v[4] - force_v[2])/(dn_a[4] - dn_a[2])
  let up_ohm_high = (force_v[64] - force_v[62])/(up_a[62] - up_a[64])
  let dn_ohm_high = (force_v[64] - force_v[62])/(dn_a[64] - dn_a[62])
  let up_ma = 250*(up_a[3] + up_a[23] + up_a[43] + up_a[63])
  let dn_ma = 250*(dn_a[3] + dn_a[23] + dn_a[43] + dn_a[63])
  echo "up_ohm_$code = $&up_ohm"
  echo "dn_ohm_$code = $&dn_ohm"
  echo "up_ohm_low_$code = $&up_ohm_low"
  echo "dn_ohm_low_$code = $&dn_ohm_low"
  echo "up_ohm_high_$code = $&up_ohm_high"
  echo "dn_ohm_high_$code = $&dn_ohm_high"
  echo "up_ma_$code = $&up_ma"
  echo "dn_ma_$code = $&dn_ma"

  * replica against the reference
  let value = vcal[33]
  echo "vcal_up_$code = $&value"

  * replica legs against the forced vcal_dn
  set point = 0
  while $point < 63
    set tail = "_$point"
    let value = 1e3*copy_a[$point + 2]
    echo "copy_ma_$code$tail = $&value"
    let value = 1e3*pd_a[$point + 2]
    echo "pd_ma_$code$tail = $&value"
    let next = $point + 1
    set point = "$&next"
  end

  destroy all
  let next = $code + 1
  set code = "$&next"
end

* ---------------------------------------------------------------- mission mode
* Every code high with cal_en low is the worst case for replica leakage.
alter vcal dc = 0
alter vcode dc = 31
op
let leak = 1e9*(i(vzq_up) - v(rref)/100)
echo "zqcal_off_na = $&leak"
let value = 1e9*v(rref)/100
echo "rref_off_na = $&value"
echo run_done
.endc
