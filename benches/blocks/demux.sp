* ---------------------------------------------------------------- sources
.param tdq=35p tdiv=32p
.csparam vmid={vdd/2}

Vdd     vdd     0       {vdd}
Vdm     vddm    0       {vdd}

* clk0 and clk180 cross vdd/2 at 100 ps + k x 125 ps (clk0)
Vc0     c0src   0       pulse(0 {vdd} 94p 12p 12p 50.5p 125p)
Vc180   c180src 0       pulse({vdd} 0 94p 12p 12p 50.5p 125p)
Rc0     c0src   clk0    50
Rc180   c180src clk180  50

* clk4 and clk2 from the divider, tdiv after a clk0 rising edge
Vc4     c4src   0       pulse(0 {vdd} {94p+tdiv} 12p 12p 113p 250p)
Vc2     c2src   0       pulse(0 {vdd} {344p+tdiv} 12p 12p 238p 500p)
Rc4     c4src   clk4    50
Rc2     c2src   clk2    50

* slicer outputs, bit k valid tdq after rising edge k of their own clock
Vde     desrc   0       pwl(
+ 0 {1*vdd} {350p+tdq-6p} {1*vdd} {350p+tdq+6p} {0*vdd} {475p+tdq-6p} {0*vdd} {475p+tdq+6p} {1*vdd}
+ {975p+tdq-6p} {1*vdd} {975p+tdq+6p} {0*vdd} {1100p+tdq-6p} {0*vdd} {1100p+tdq+6p} {1*vdd} {1350p+tdq-6p} {1*vdd} {1350p+tdq+6p} {0*vdd}
+ {1725p+tdq-6p} {0*vdd} {1725p+tdq+6p} {1*vdd} {1975p+tdq-6p} {1*vdd} {1975p+tdq+6p} {0*vdd} {2100p+tdq-6p} {0*vdd} {2100p+tdq+6p} {1*vdd}
+ {2225p+tdq-6p} {1*vdd} {2225p+tdq+6p} {0*vdd} {2475p+tdq-6p} {0*vdd} {2475p+tdq+6p} {1*vdd} {2600p+tdq-6p} {1*vdd} {2600p+tdq+6p} {0*vdd}
+ {2725p+tdq-6p} {0*vdd} {2725p+tdq+6p} {1*vdd} {3100p+tdq-6p} {1*vdd} {3100p+tdq+6p} {0*vdd} {3225p+tdq-6p} {0*vdd} {3225p+tdq+6p} {1*vdd}
+ {3600p+tdq-6p} {1*vdd} {3600p+tdq+6p} {0*vdd} {3850p+tdq-6p} {0*vdd} {3850p+tdq+6p} {1*vdd} {4100p+tdq-6p} {1*vdd} {4100p+tdq+6p} {0*vdd}
+ {4350p+tdq-6p} {0*vdd} {4350p+tdq+6p} {1*vdd} {4475p+tdq-6p} {1*vdd} {4475p+tdq+6p} {0*vdd} {4600p+tdq-6p} {0*vdd} {4600p+tdq+6p} {1*vdd}
+ {4725p+tdq-6p} {1*vdd} {4725p+tdq+6p} {0*vdd} {4850p+tdq-6p} {0*vdd} {4850p+tdq+6p} {1*vdd} {4975p+tdq-6p} {1*vdd} {4975p+tdq+6p} {0*vdd})
Vdo     dosrc   0       pwl(
+ 0 {1*vdd} {412.5p+tdq-6p} {1*vdd} {412.5p+tdq+6p} {0*vdd} {537.5p+tdq-6p} {0*vdd} {537.5p+tdq+6p} {1*vdd}
+ {1037.5p+tdq-6p} {1*vdd} {1037.5p+tdq+6p} {0*vdd} {1162.5p+tdq-6p} {0*vdd} {1162.5p+tdq+6p} {1*vdd} {1412.5p+tdq-6p} {1*vdd} {1412.5p+tdq+6p} {0*vdd}
+ {1787.5p+tdq-6p} {0*vdd} {1787.5p+tdq+6p} {1*vdd} {2037.5p+tdq-6p} {1*vdd} {2037.5p+tdq+6p} {0*vdd} {2162.5p+tdq-6p} {0*vdd} {2162.5p+tdq+6p} {1*vdd}
+ {2287.5p+tdq-6p} {1*vdd} {2287.5p+tdq+6p} {0*vdd} {2537.5p+tdq-6p} {0*vdd} {2537.5p+tdq+6p} {1*vdd} {2662.5p+tdq-6p} {1*vdd} {2662.5p+tdq+6p} {0*vdd}
+ {2787.5p+tdq-6p} {0*vdd} {2787.5p+tdq+6p} {1*vdd} {3162.5p+tdq-6p} {1*vdd} {3162.5p+tdq+6p} {0*vdd} {3287.5p+tdq-6p} {0*vdd} {3287.5p+tdq+6p} {1*vdd}
+ {3662.5p+tdq-6p} {1*vdd} {3662.5p+tdq+6p} {0*vdd} {3912.5p+tdq-6p} {0*vdd} {3912.5p+tdq+6p} {1*vdd} {4162.5p+tdq-6p} {1*vdd} {4162.5p+tdq+6p} {0*vdd}
+ {4412.5p+tdq-6p} {0*vdd} {4412.5p+tdq+6p} {1*vdd} {4537.5p+tdq-6p} {1*vdd} {4537.5p+tdq+6p} {0*vdd} {4662.5p+tdq-6p} {0*vdd} {4662.5p+tdq+6p} {1*vdd}
+ {4787.5p+tdq-6p} {1*vdd} {4787.5p+tdq+6p} {0*vdd} {4912.5p+tdq-6p} {0*vdd} {4912.5p+tdq+6p} {1*vdd} {5037.5p+tdq-6p} {1*vdd} {5037.5p+tdq+6p} {0*vdd})
Rde     desrc   de      1k
Rdo     dosrc   do      1k

* ---------------------------------------------------------------- demuxes
Xeven   de  clk0    clk4 clk2 q3e q2e q1e q0e vddm 0 rx_demux
Xodd    do  clk180  clk4 clk2 q3o q2o q1o q0o vddm 0 rx_demux

* loads: the other five demuxes on the shared clocks, logic inputs on q
Cclk0   clk0    0       {3f*cspread}
Cclk180 clk180  0       {3f*cspread}
Cclk2   clk2    0       {2f*cspread}
Cclk4   clk4    0       {1f*cspread}
Cq0e    q0e     0       {1f*cspread}
Cq1e    q1e     0       {1f*cspread}
Cq2e    q2e     0       {1f*cspread}
Cq3e    q3e     0       {1f*cspread}
Cq0o    q0o     0       {1f*cspread}
Cq1o    q1o     0       {1f*cspread}
Cq2o    q2o     0       {1f*cspread}
Cq3o    q3o     0       {1f*cspread}


* ---------------------------------------------------------------- analysis
* Words are loaded after clk0 edges 2 + 4w. Word w holds the bits of edges
* 4w-2 (q0) to 4w+1 (q3) and is read 250 ps after it changes.
.control
tran 0.5p 5.1n 0 0.5p uic
meas tran idemux avg i(vdm) from=1.1n to=5.1n
let power_demux_uw = -idemux*vmid*1e6
print power_demux_uw
set words = 8

linearize v(q0e) v(q1e) v(q2e) v(q3e) v(q0o) v(q1o) v(q2o) v(q3o)
compose pattern values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let half = vmid
let errors = 8*$words
let word = 1
while word <= $words
  let edge = 2 + 4*word
  let even = floor((100e-12 + edge*125e-12 + 350e-12)/0.5e-12)
  let odd = floor((100e-12 + edge*125e-12 + 410e-12)/0.5e-12)
  let errors = errors - ((v(q0e)[even] gt half) eq pattern[edge-4])
  let errors = errors - ((v(q1e)[even] gt half) eq pattern[edge-3])
  let errors = errors - ((v(q2e)[even] gt half) eq pattern[edge-2])
  let errors = errors - ((v(q3e)[even] gt half) eq pattern[edge-1])
  let errors = errors - ((v(q0o)[odd] gt half) eq pattern[edge-4])
  let errors = errors - ((v(q1o)[odd] gt half) eq pattern[edge-3])
  let errors = errors - ((v(q2o)[odd] gt half) eq pattern[edge-2])
  let errors = errors - ((v(q3o)[odd] gt half) eq pattern[edge-1])
  let word = word + 1
end

let word_errors = errors
print word_errors
destroy all

* later data
set words = 3
set good = 35e-12
set bad = 130e-12
repeat 6
  let trial = ($good + $bad)/2
  set trial = "$&trial"
  alterparam tdq = $trial
  reset
  tran 0.5p 2.4n 0 0.5p uic
  linearize v(q0e) v(q1e) v(q2e) v(q3e) v(q0o) v(q1o) v(q2o) v(q3o)
  compose pattern values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
  let half = vmid
  let errors = 8*$words
  let word = 1
  while word <= $words
    let edge = 2 + 4*word
    let even = floor((100e-12 + edge*125e-12 + 350e-12)/0.5e-12)
    let odd = floor((100e-12 + edge*125e-12 + 410e-12)/0.5e-12)
    let errors = errors - ((v(q0e)[even] gt half) eq pattern[edge-4])
    let errors = errors - ((v(q1e)[even] gt half) eq pattern[edge-3])
    let errors = errors - ((v(q2e)[even] gt half) eq pattern[edge-2])
    let errors = errors - ((v(q3e)[even] gt half) eq pattern[edge-1])
    let errors = errors - ((v(q0o)[odd] gt half) eq pattern[edge-4])
    let errors = errors - ((v(q1o)[odd] gt half) eq pattern[edge-3])
    let errors = errors - ((v(q2o)[odd] gt half) eq pattern[edge-2])
    let errors = errors - ((v(q3o)[odd] gt half) eq pattern[edge-1])
    let word = word + 1
  end
  if errors = 0
    set good = "$trial"
  else
    set bad = "$trial"
  end
  destroy all
end
alterparam tdq = 35p
set tdq_late = "$good"

* earlier data
set words = 3
set good = 35e-12
set bad = -60e-12
repeat 6
  let trial = ($good + $bad)/2
  set trial = "$&trial"
  alterparam tdq = $trial
  reset
  tran 0.5p 2.4n 0 0.5p uic
  linearize v(q0e) v(q1e) v(q2e) v(q3e) v(q0o) v(q1o) v(q2o) v(q3o)
  compose pattern values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
  let half = vmid
  let errors = 8*$words
  let word = 1
  while word <= $words
    let edge = 2 + 4*word
    let even = floor((100e-12 + edge*125e-12 + 350e-12)/0.5e-12)
    let odd = floor((100e-12 + edge*125e-12 + 410e-12)/0.5e-12)
    let errors = errors - ((v(q0e)[even] gt half) eq pattern[edge-4])
    let errors = errors - ((v(q1e)[even] gt half) eq pattern[edge-3])
    let errors = errors - ((v(q2e)[even] gt half) eq pattern[edge-2])
    let errors = errors - ((v(q3e)[even] gt half) eq pattern[edge-1])
    let errors = errors - ((v(q0o)[odd] gt half) eq pattern[edge-4])
    let errors = errors - ((v(q1o)[odd] gt half) eq pattern[edge-3])
    let errors = errors - ((v(q2o)[odd] gt half) eq pattern[edge-2])
    let errors = errors - ((v(q3o)[odd] gt half) eq pattern[edge-1])
    let word = word + 1
  end
  if errors = 0
    set good = "$trial"
  else
    set bad = "$trial"
  end
  destroy all
end
alterparam tdq = 35p
set tdq_early = "$good"

* later word clock
set words = 3
set good = 32e-12
set bad = 110e-12
repeat 6
  let trial = ($good + $bad)/2
  set trial = "$&trial"
  alterparam tdiv = $trial
  reset
  tran 0.5p 2.4n 0 0.5p uic
  linearize v(q0e) v(q1e) v(q2e) v(q3e) v(q0o) v(q1o) v(q2o) v(q3o)
  compose pattern values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
  let half = vmid
  let errors = 8*$words
  let word = 1
  while word <= $words
    let edge = 2 + 4*word
    let even = floor((100e-12 + edge*125e-12 + 350e-12)/0.5e-12)
    let odd = floor((100e-12 + edge*125e-12 + 410e-12)/0.5e-12)
    let errors = errors - ((v(q0e)[even] gt half) eq pattern[edge-4])
    let errors = errors - ((v(q1e)[even] gt half) eq pattern[edge-3])
    let errors = errors - ((v(q2e)[even] gt half) eq pattern[edge-2])
    let errors = errors - ((v(q3e)[even] gt half) eq pattern[edge-1])
    let errors = errors - ((v(q0o)[odd] gt half) eq pattern[edge-4])
    let errors = errors - ((v(q1o)[odd] gt half) eq pattern[edge-3])
    let errors = errors - ((v(q2o)[odd] gt half) eq pattern[edge-2])
    let errors = errors - ((v(q3o)[odd] gt half) eq pattern[edge-1])
    let word = word + 1
  end
  if errors = 0
    set good = "$trial"
  else
    set bad = "$trial"
  end
  destroy all
end
alterparam tdiv = 32p
set tdiv_late = "$good"

* earlier word clock
set words = 3
set good = 32e-12
set bad = -50e-12
repeat 6
  let trial = ($good + $bad)/2
  set trial = "$&trial"
  alterparam tdiv = $trial
  reset
  tran 0.5p 2.4n 0 0.5p uic
  linearize v(q0e) v(q1e) v(q2e) v(q3e) v(q0o) v(q1o) v(q2o) v(q3o)
  compose pattern values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
  let half = vmid
  let errors = 8*$words
  let word = 1
  while word <= $words
    let edge = 2 + 4*word
    let even = floor((100e-12 + edge*125e-12 + 350e-12)/0.5e-12)
    let odd = floor((100e-12 + edge*125e-12 + 410e-12)/0.5e-12)
    let errors = errors - ((v(q0e)[even] gt half) eq pattern[edge-4])
    let errors = errors - ((v(q1e)[even] gt half) eq pattern[edge-3])
    let errors = errors - ((v(q2e)[even] gt half) eq pattern[edge-2])
    let errors = errors - ((v(q3e)[even] gt half) eq pattern[edge-1])
    let errors = errors - ((v(q0o)[odd] gt half) eq pattern[edge-4])
    let errors = errors - ((v(q1o)[odd] gt half) eq pattern[edge-3])
    let errors = errors - ((v(q2o)[odd] gt half) eq pattern[edge-2])
    let errors = errors - ((v(q3o)[odd] gt half) eq pattern[edge-1])
    let word = word + 1
  end
  if errors = 0
    set good = "$trial"
  else
    set bad = "$trial"
  end
  destroy all
end
alterparam tdiv = 32p
set tdiv_early = "$good"


let data_setup_ps = ($tdq_late - 50e-12)*1e12
let data_hold_ps = (25e-12 - $tdq_early)*1e12
let word_clock_setup_ps = ($tdiv_late - 45e-12)*1e12
let word_clock_hold_ps = (20e-12 - $tdiv_early)*1e12
print data_setup_ps data_hold_ps word_clock_setup_ps word_clock_hold_ps
echo run_done
.endc
