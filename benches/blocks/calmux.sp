* ------------------------------------------------------------------------
* calmux.sp: input mux settings and mission bandwidth
* ------------------------------------------------------------------------

* supply and mid tap
Vsupply  vdd  0  {vdd}
Xladder  vdd 0 taps16 taps15 taps14 taps13 taps12 taps11 taps10 taps9 taps8 taps7 taps6 taps5 taps4 taps3 taps2 taps1 taps0 v50 rx_ladder

* inputs behind their source impedance
* Each input sits at its own level, so a wrong pick shows as tens of mV.
Vctlep   sourcep  0  dc {0.5*vdd+30m} ac 1
Rctlep   sourcep  ctlep    50
Vctlen   sourcen  0  dc {0.5*vdd-30m} ac 1
Rctlen   sourcen  ctlen    50
Vup      sourceu  0  dc {0.5*vdd-60m}
Rup      sourceu  vcal_up  100
Vdn      sourced  0  dc {0.5*vdd+60m}
Rdn      sourced  vcal_dn  100
Vsel1    sources1 0  dc 0
Rsel1    sources1 sel1     1k
Vsel0    sources0 0  dc 0
Rsel0    sources0 sel0     1k

* mux under test
X1  ctlep ctlen v50 vcal_up vcal_dn sel1 sel0 inp inn vdd 0 rx_calmux

* slicer load
* The slicer sits in reset (clk low). The 1.5 fF beside each input stands in
* for the wire and the Miller share that the input pair adds while it
* evaluates.
Vclk     clk  0  dc 0
Xslicer  inp inn v50 v50 clk q qb vdd 0 rx_slicer
Cwirep   inp  0  {1.5f*cspread}
Cwiren   inn  0  {1.5f*cspread}

* on-resistance probes
Iprobep  0  inp  dc 0
Iproben  0  inn  dc 0

.control
op
let level = v(vdd)
set supply = "$&level"

* each setting
set code = 0
while $code < 4
  let high = $supply * floor($code / 2)
  let low = $supply * ($code - 2 * floor($code / 2))
  alter vsel1 dc = $&high
  alter vsel0 dc = $&low
  op
  if $code = 0
    let errorp = abs(v(inp) - v(ctlep))
    let errorn = abs(v(inn) - v(ctlen))
  end
  if $code = 1
    let errorp = abs(v(inp) - v(v50))
    let errorn = abs(v(inn) - v(v50))
  end
  if $code = 2
    let errorp = abs(v(inp) - v(vcal_up))
    let errorn = abs(v(inn) - v(v50))
  end
  if $code = 3
    let errorp = abs(v(inp) - v(vcal_dn))
    let errorn = abs(v(inn) - v(v50))
  end
  let errorp = 1000 * errorp
  let errorn = 1000 * errorn
  echo "calmux_inp_error_mv_sel$code = $&errorp"
  echo "calmux_inn_error_mv_sel$code = $&errorn"
  let next = $code + 1
  set code = "$&next"
end

* mission on-resistance
* Both inputs go to mid-supply so the two paths are compared at one level.
alter vsel1 dc = 0
alter vsel0 dc = 0
let level = $supply / 2
alter vctlep dc = $&level
alter vctlen dc = $&level
alter iprobep dc = 10u
alter iproben dc = 10u
op
let ronp = (v(inp) - v(ctlep)) / 10u
let ronn = (v(inn) - v(ctlen)) / 10u
echo "calmux_ron_inp_ohm = $&ronp"
echo "calmux_ron_inn_ohm = $&ronn"
alter iprobep dc = 0
alter iproben dc = 0

* mission bandwidth
ac dec 100 100meg 1t
meas ac calmux_f3db_inp when vdb(inp)=-3 fall=1
meas ac calmux_f3db_inn when vdb(inn)=-3 fall=1
let tau = 1e12 / (2 * pi * calmux_f3db_inp)
echo "calmux_tau_inp_ps = $&tau"
let tau = 1e12 / (2 * pi * calmux_f3db_inn)
echo "calmux_tau_inn_ps = $&tau"
let mismatch = 100 * abs(calmux_f3db_inp - calmux_f3db_inn) / calmux_f3db_inp
echo "calmux_f3db_mismatch_pct = $&mismatch"
echo run_done
.endc
