# mocpamrx

mocpamrx is a 32 Gb/s single-ended PAM4 die-to-die lane at transistor level on
ASAP7: 16 GBd on one package trace, an 8 GHz clock forwarded on a second trace,
half-rate sampling. Three StrongARM slicers on each clock phase compare the
equalised signal with thresholds from a resistor-ladder DAC, and each slicer's
offset is cancelled on that same DAC. A training sequencer in SystemVerilog
finds every code, and a statistical-eye model in Python closes its loops in
simulation and estimates the timing margin. The transmitter, the trace models,
the receiver and the clock path are hand-written SPICE subcircuits, one block a
file under `spice/`, joined by the hand-written top level `spice/lane_top.sp`.

```
 bench PWL (8 Gb/s x4)            bench PWL (8 GHz)
        |                               |
   tx_ser2 (MSB)  tx_ser2 (LSB)     tx_ser2 (1010)
          \         /                   |
           tx_sst                     tx_sst
              |                         |
          chan_long                 chan_long
              |                         |
   rx_term  rx_zqcal (open)          rx_term
              |                         |
           rx_ctle                    clk_rx
              |                         |
   rx_slice x6 = rx_calmux             clk_delay (7 bit)
                 rx_slicer  <------  clk_phase (0/180, /2 /4 /8)
                 rx_thsel <- rx_ladder  |
                 rx_demux   <-----------+
                    |
   RTL lane_logic: final 1:2, decode, PRBS15 check, training, registers (1 GHz)
```

Training runs on the model: the lane bench simulates the tables that the model
needs at its corner (pulse response at the slicer input, sampling instant of
every delay code, threshold of every code of each slicer, leg resistance of
every trim code, input noise), the RTL trains on that model in Icarus, and the
transistor lane then carries PRBS15 with the codes that the RTL found.

## Results

The figures below come from one clean-clone CI run of commit b8e5b40
(`.ci/run` on this machine, 8 cores, AMD EPYC), which took 3,046 s of wall
time and ended SIGNOFF OPEN with 31 of 41 spec items passed and the three
planted faults caught. They are from schematic simulation, except the
margins and the model eye (model estimates built from schematic runs) and
the logic rows (RTL in Icarus at no corner). Each corner of the lane
compares 512 PAM4 symbols (1,024 bits), too few to show a low error rate,
and ngspice's devices carry no noise in transient, so the PRBS rows say
nothing about noise.

The noise that the margins count is measured on transistors. The slicer's
own noise comes from a transient deck in which seeded currents of 4kT gamma
gm, taken from the kit's `.noise` at each device's bias over the clock
cycle, flow across its input, tail and latch devices, read as the spread of
384 decisions near its trip. It runs at balance for the middle slicers and
at the trained outer thresholds for the outer ones. The front end's noise
comes from a `.noise` run weighted by the slicer's 12 ps window. The model
gives each slicer the root sum of the powers of its own figure and the
front end's. The margin is the distance from the trained phase to the
1e-12 contour of the bathtub, less 3 sigma of the clk0 to clk180 spacing
that clk_rx's mismatch leaves over eight seeds and the training's
repeatability over three. At 10 to 18 mV rms, no phase of either trace
reaches 1e-12 at the trained codes. At a total noise of 2.0 mV the same
bench gives +0.18, -0.82 and +0.28 UI on the long trace and +0.35, -1.08
and +0.48 UI on the short one, so ss_hot needs the clock spacing trimmed
(25.4 ps at 3 sigma there) as well as the noise cut.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| PRBS15 symbol errors, long trace | 0 at every corner | 0 | 0 | 0 | lane |
| PAM4 symbols compared | at least 512 | 512 | 512 | 512 | lane |
| Worst eye height at the slicer input (mV) | at least 20 at ss_hot | 43.3 | 28.4 | 41.4 | lane |
| Worst eye width at the slicer input (UI) | at least 0.30 at ss_hot | 0.681 | 0.625 | 0.649 | lane |
| Energy, whole clock wire counted (pJ/bit) | at most 0.6 at tt | 0.304 | 0.262 | 0.362 | lane |
| Model against schematic, eye height (%) | at most 20 | 3.6 | 11.7 | 15.6 | lane |
| Model against schematic, eye width (%) | at most 20 | 4.4 | 3.8 | 6.9 | lane |
| Trained phase against the eye centre (ps) | at most 3 | 0.59 | 0.84 | 2.21 | lane |
| Trained thresholds against the eye centres (mV) | at most 6.6 | 4.42 | 4.83 | 4.63 | lane |
| Termination after calibration (ohm) | 45 to 55 | 50.1 | 49.9 | 49.2 | blocks |
| Threshold at code 0 / 255 (% of vdd) | at most 36 / at least 64 | 35.0 / 64.8 | 35.0 / 64.8 | 35.0 / 64.8 | blocks |
| Smallest / mean DAC step (LSB / % of vdd) | at least 0.1 / at most 0.12 | 0.916 / 0.1168 | 0.906 / 0.1167 | 0.926 / 0.1168 | blocks |
| Largest delay step (ps) | at most 2.5 | 1.46 | 1.92 | 1.43 | blocks |
| Delay range (ps) | at least 70 | 98.6 | 97.0 | 100.1 | blocks |
| Slicer noise at balance (mV rms) | at most 1.5 (stretch) | 12.9 +- 1.0 | 15.8 +- 1.4 | 10.0 +- 0.8 | blocks |
| Slicer noise at the outer thresholds, worse side (mV rms) | at most 1.5 (stretch) | 18.2 | 15.3 | 11.7 | blocks |
| Front-end noise at the slicer input (mV rms) | none | 1.52 | 1.91 | 1.22 | blocks |
| Total noise at the slicer input, worst slicer (mV rms) | at most 2.0 (stretch) | 18.3 | 15.9 | 11.8 | blocks |
| Kick of clocked slicers at the data input, worst slicer (mV rms) | at most 0.5 (stretch) | 0.552 | 0.544 | 0.489 | blocks |
| Part of the kick proportional to the signal (%) | at most 2 (stretch) | 0.56 | 0.88 | 0.46 | blocks |
| clk0 to clk180 spacing from clk_rx mismatch, 3 sigma (ps) | none | 7.1 | 25.4 | 4.6 | blocks |
| Timing margin at 1e-12, long trace (UI, model) | at least 0.15 | -2.19 | -2.14 | -1.73 | blocks |
| log10 BER / vertical margin (mV) at the trained codes, long | none | -1.03 / -104.7 | -1.00 / -86.3 | -1.65 / -59.4 | blocks |
| Timing margin at 1e-12, short trace (UI, model) | at least 0.15 | -1.82 | -2.53 | -1.37 | blocks |
| log10 BER / vertical margin (mV) at the trained codes, short | none | -1.09 / -103.1 | -0.84 / -89.4 | -1.81 / -57.5 | blocks |
| Margins of the pulse run's two halves apart (UI, model) | at most 0.02 | 0.001 | 0.001 | 0.015 | blocks |
| The same at a total noise of 2.0 mV (UI, model) | at most 0.02 | 0.005 | 0.139 | 0.008 | blocks |
| Rejected compression passes of the pulse fits | 0 | 0 | 0 | 0 | blocks, pulse |
| Slicer offset after trim, worst of 48 (mV) | at most 5 | 4.38 | 5.38 | 5.25 | mismatch |
| Smallest G with mismatch, 48 slicers | at least 3.5 | 3.39 | 3.56 | 3.37 | mismatch |
| Mismatch seeds, six slicers each | at least 8 | 8 | 8 | 8 | mismatch |
| PRBS15 symbol errors, short trace | 0 at every corner | 0 | 0 | 0 | short |
| Short-trace symbols compared | at least 256 | 256 | 256 | 256 | short |
| Logic bench failures / cases | 0 / at least 6 | 0 / 14 | n/a | n/a | logic |
| Outputs unknown after reset | 0 | 0 | n/a | n/a | logic |
| Noise-free model eye, long trace, height / width (mV / UI) | at least 20 / 0.30 (own rows) | 43.2 / 0.713 | 29.2 / 0.637 | 41.3 / 0.681 | pulse |
| CPU seconds, lane bench | at most 3,300 (stretch) | 2,134 | 2,013 | 2,285 | lane |
| CPU seconds, blocks bench | at most 1,200 (stretch) | 1,713 | 1,664 | 1,823 | blocks |
| CPU seconds, mismatch bench | at most 1,200 (stretch) | 984 | 1,011 | 1,103 | mismatch |
| CPU seconds, short bench | at most 1,800 (stretch) | 1,208 | 1,152 | 1,286 | short |
| CPU seconds, pulse bench | at most 300 (stretch) | 212 | 208 | 221 | pulse |
| CPU seconds, logic bench | at most 180 (stretch) | 46 | n/a | n/a | logic |

The front end's figures against the targets of the next front end come
from a second clean-clone CI run, of commit 50ab981 on the same machine,
which gave the same value for every figure of the table above except the
CPU seconds (3,380 s of wall time, SIGNOFF OPEN, the three faults caught). They are listed below, at the slicer input,
which is the CTLE output through the mission gates while no stage stands
between them.

| Figure | Target | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| CTLE DC steps, low / middle / high (mV) | none | 53.4 / 74.7 / 54.4 | 39.6 / 62.2 / 49.2 | 63.7 / 82.6 / 55.8 | blocks |
| CTLE outer-step ratio | at least 0.9 at ss_hot (stretch) | 0.72 | 0.64 | 0.68 | blocks |
| CTLE boost at 8 GHz, boost on / off (dB) | about 7 on the long trace | 5.5 / 2.3 | 5.7 / 3.0 | 3.8 / 1.2 | blocks |
| CTLE first peak, boost on (GHz) | 6.4 to 9.6 (stretch) | 12.5 | 8.5 | 18.9 | blocks |
| First post-cursor at the trained phase, long / short, 2.0 mV of noise (%) | within 3 at tt and ss_hot (stretch) | -6.2 / -3.5 | -4.5 / -6.1 | +1.2 / +1.9 | blocks |
| Noise-free 1e-12 eye, long / short (mV, model) | at least 40 on the long trace at ss_hot (stretch) | 37.9 / 43.0 | 24.9 / 26.1 | 39.7 / 44.5 | blocks |
| That eye over the total noise, long trace | at least 25 at ss_hot (stretch) | 2.07 | 1.57 | 3.37 | blocks |

A linear CTLE candidate and the shared gain stage rx_gain were designed at
block level (CTLE notes, section 5, and gain notes). Neither is in the lane:
the CTLE candidate stopped the calibration deck and the lane's trip table,
and the comparison of the two front ends is not made.

Every bench simulates what it needs at its corner and counts that CPU, so
the lane and short benches make their own delay tables (197 to 237 CPU s a
corner). The blocks bench misses its budget by 460 to 620 s, having taken on
the kick deck (about 210 s), the clock spacing runs (229 to 272 s) and the
outer-threshold noise runs.

The flow rows come from the flow bench on commit 6b3c7d0 (routed layout of
the logic, extracted parasitics, OpenSTA), outside CI:

| Figure | Limit | Value | Bench |
|---|---|---|---|
| Routing violations of the logic | 0 | 0 | flow |
| Setup / hold slack, slow corner (ns) | at least 0 / 0 | -0.836 / 0.060 | flow |
| Setup / hold slack, fast corner (ns) | at least 0 / 0 | 0.104 / 0.026 | flow |
| CPU seconds, flow | at most 1,500 (stretch) | about 6,470 | flow |

The flow takes about 6,500 CPU seconds, so it runs as `make flow` under its
own configuration and not in CI. Three planted faults (a CTLE boost pin
tied off, a slicer's threshold pair crossed, a Gray LSB decoded from the
wrong slicer) run in every sign-off, and a fourth (a hold margin of the
wrong sign) runs with `make flow-fault` and is not caught, because the
routed design still meets hold with it. With every wire load doubled
(`make doubled` on commit 10daa1e, before the noise was counted) the lane
and the short trace still carried PRBS15 with no error at every corner
(datasheet, section 9).

The rows that miss stand in `signoff/pending` with their reasons: the two
margins, the halves at the design noise, the trimmed offset, the smallest G
with mismatch and the flow rows, and, under keys of their own, the CPU
budget, the kick, the clock spacing spread, the layout fault, the
doubled wire loads, the demux word window, the lane's training noise and
pulse fit, the pulse bench's fit length, the blocks of the architecture's
second revision, three misses at crossed corners outside sign-off and
three targets without a row (the delay line's step ratio and duty shift and
the CTLE's peaking). `doc/datasheet.rst` gives the design, the training and
the open items.

The release check (`signoff run signoff/pam4_lane.toml --release`) was last
run on a clean clone of commit 3a77b32, before the noise was counted, and
ended SIGNOFF FAIL, as it must while these items are open.

## Use

Two commands cover ordinary work. The first runs the lane bench at the typical
corner and prints every lane figure, with its CPU seconds, as `name = value`
lines. In the CI run of commit b8e5b40 it took 2,134 CPU seconds at tt, with
up to three ngspice runs side by side. The second runs the project's tests,
1,334 of them in 91 s in that run, some of which run small ngspice decks.

```
make lane
make test
```

`make lane CORNER=ss_hot` runs the lane at another corner (`PATTERN=PRBS7` or
`PRBS31` changes the checked pattern from PRBS15), `make blocks` runs the
block bench (block figures, the noise at balance and at the outer
thresholds, the kick deck, the clock spacing over the mismatch seeds, the
model and its margins, 1,664 to 1,823 CPU seconds, of which the settled pulse
runs take 690 to 746), and `make logic` the logic bench (46 CPU seconds). The
mismatch bench (`signoff sim signoff/pam4_lane.toml mismatch --corner C`,
984 to 1,103 CPU seconds, other seeds with `MISMATCH_SEEDS=1,2,...`) and the
short-trace bench (`... short --corner C`, 1,152 to 1,286 CPU seconds) run the
same way. These figures are from the CI run of commit b8e5b40. Each bench
prints the CPU seconds of each part (`cpu_delay_seconds`,
`cpu_segments_seconds` and so on), and every bench simulates the runs it
uses, the delay table and the calibration slicer's decks included.
`python3 -m mocpamrx.gain CORNER` runs the block deck of rx_gain, the
shared gain stage built so far at block level only (gain notes).
`python3 -m mocpamrx.kick CORNER` runs the kick deck alone and
`python3 -m mocpamrx.clock_spacing CORNER` the clock spacing runs. `make walk` runs the sequencer's offset walk in one transient on
the lane's mismatch seed at tt (850 CPU seconds). `make pulse` runs the
pulse bench (trim codes, pulse runs and the model's noise-free eyes, 208 to
221 CPU seconds a corner). `python3 -m mocpamrx.slicer_noise CORNER` runs
the slicer noise deck alone (about 200 CPU seconds) and
`python3 -m mocpamrx.front_noise CORNER` the front end's noise deck. `make flow` takes the logic through the stock
OpenROAD flow and prints its routing violations and slacks (about 6,500 CPU
seconds, an hour on two cores), `make flow-fault` plants the layout fault in
a copy and runs the flow again, and `make layout-plot` copies the routed
layout's picture. `make doubled` runs the lane, short and blocks benches
with every wire load doubled at the three corners and prints the table of
section 9 of the datasheet (about 9 CPU hours). `make plots` copies the
datasheet's eyes, training trace and bathtub from a sign-off run, and
`make training-plot` draws the training trace of one model case. `make signoff` runs the whole sign-off, as CI does. `make crossed`
runs every block's own deck at the crossed corners of
`benches/blocks/crossed.toml`, outside sign-off. `make model-cases` writes
the logic bench's model cases under `tests/cases/model/` from the lane's
pre-runs at the three corners, and `make logic-cases` its parameter sets
under `tests/cases/logic/`.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `PDK_ROOT`, GNU
make, Python 3.11 or newer, Icarus Verilog 13, Yosys with its built-in slang
front end, OpenROAD-flow-scripts with its ASAP7 platform under `FLOW_HOME`
(with OpenROAD, OpenSTA and KLayout) for the flow bench, and the sign-off
command `signoff`, which judges every row of the
specification (`signoff run signoff/pam4_lane.toml`). Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which CI prints. The Python packages (NumPy, SciPy,
Matplotlib, scikit-rf, pytest, cocotb) are pinned in `requirements.txt` and
installed from PyPI into `build/venv`.

## Layout

| Folder          | Contents                                                                              |
|-----------------|---------------------------------------------------------------------------------------|
| spice/          | one subcircuit a block, the lane's top level and slice, and the two generated channel ladders |
| channel/        | the channel generator (scikit-rf RLGC lines fitted to ladders)                        |
| benches/lane/   | plain ngspice decks of the lane bench (lane, trip, calibration, delay, noise)         |
| benches/mismatch/ | the offset deck of the mismatch bench                                               |
| benches/short/  | the decks of the short-trace bench                                                    |
| benches/blocks/ | ngspice decks of the block benches                                                    |
| benches/logic/  | the cocotb logic bench and the Icarus reset bench                                     |
| benches/flow/   | flow settings, constraints, layout picture script and the flow's own configuration    |
| rtl/            | the lane logic in SystemVerilog, one module a file                                    |
| mocpamrx/       | bench scripts, measurement code, the link and statistical-eye models                  |
| signoff/        | sign-off configuration, locked limits and the pending list                            |
| tests/          | pytest tests; tests/cases holds inputs written here, tests/faults the planted faults   |
| doc/            | datasheet, design review table and design notes                                      |
| plots/          | small plots for the datasheet                                                         |
