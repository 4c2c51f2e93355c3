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

The figures below come from a clean-clone CI run of commit 0957d7a (`.ci/run`
on an idle 8-core machine, 92 minutes of wall time), from schematic
simulation except the margins (model estimates) and the logic rows (RTL in
Icarus at no corner). That run's mismatch bench stopped at ss_hot on a
slicer that had not resolved by its read. The pad search now takes such a
probe as the trip, and the ss_hot mismatch figures are from a run of the
bench on commit 330880c. The same commit returned the blocks bench's pulse
fit to symbol 24 after the CI run, which sets the margins at tt (model, on
that run's pulse responses). The clean-clone release run of commit
3a77b32 gave every lane, short, blocks and mismatch figure of this table but
the CPU seconds again, the mismatch bench at ss_hot included. Each corner of the lane
compares 512 PAM4 symbols (1,024 bits), too few to show a low error rate.

| Figure                                          | Limit                   | tt     | ss_hot | ff_cold | Bench    |
|-------------------------------------------------|-------------------------|--------|--------|---------|----------|
| PRBS15 symbol errors, long trace                | 0 at every corner       | 0      | 0      | 0       | lane     |
| PAM4 symbols compared                           | at least 512            | 512    | 512    | 512     | lane     |
| Worst eye height at the slicer input (mV)       | at least 20 at ss_hot   | 43.7   | 28.7   | 41.3    | lane     |
| Worst eye width at the slicer input (UI)        | at least 0.30 at ss_hot | 0.683  | 0.626  | 0.650   | lane     |
| Energy, whole clock wire counted (pJ/bit)       | at most 0.6 at tt       | 0.304  | 0.262  | 0.362   | lane     |
| Model against schematic, eye height (%)         | at most 20              | 5.2    | 12.7   | 13.6    | lane     |
| Model against schematic, eye width (%)          | at most 20              | 4.0    | 4.2    | 6.5     | lane     |
| Trained phase against the eye centre (ps)       | at most 3               | 0.58   | 0.77   | 2.23    | lane     |
| Trained thresholds against the eye centres (mV) | at most 6.6             | 4.45   | 5.18   | 5.14    | lane     |
| Termination after calibration (ohm)             | 45 to 55                | 50.1   | 49.9   | 49.2    | blocks   |
| Threshold at code 0 / 255 (% of vdd)            | at most 36 / at least 64 | 35.0 / 64.8 | 35.0 / 64.8 | 35.0 / 64.8 | blocks |
| Smallest / mean DAC step (LSB / % of vdd)       | at least 0.1 / at most 0.12 | 0.916 / 0.1168 | 0.906 / 0.1167 | 0.926 / 0.1168 | blocks |
| Largest delay step (ps)                         | at most 2.5             | 1.46   | 1.92   | 1.43    | blocks   |
| Delay range (ps)                                | at least 70             | 98.6   | 97.0   | 100.1   | blocks   |
| Timing margin at 1e-12, long trace (UI, model)  | at least 0.15           | -0.194 | -0.204 | 0.112 (CI 9a0e4bc) | blocks   |
| Timing margin at 1e-12, short trace (UI, model) | at least 0.15           | 0.332  | -0.218 | 0.432 (CI 9a0e4bc) | blocks   |
| Slicer offset after trim, worst of 48 (mV)      | at most 5               | 4.38   | 5.38   | 5.29    | mismatch |
| Smallest G with mismatch, 48 slicers            | at least 3.5            | 3.39   | 3.56   | 3.37    | mismatch |
| Mismatch seeds, six slicers each                | at least 8              | 8      | 8      | 8       | mismatch |
| PRBS15 symbol errors, short trace               | 0 at every corner       | 0      | 0      | 0       | short    |
| Short-trace symbols compared                    | at least 256            | 256    | 256    | 256     | short    |
| Logic bench failures / cases                    | 0 / at least 6          | 0 / 14 | n/a    | n/a     | logic    |
| Outputs unknown after reset                     | 0                       | 0      | n/a    | n/a     | logic    |
| Noise-free model eye, long trace, height / width (mV / UI) | at least 20 / 0.30 (own rows) | 33.7 / 0.680 | 28.5 / 0.617 | 37.8 / 0.653 | pulse |
| Routing violations of the logic (flow, outside CI)  | 0                       | 0      | n/a    | n/a     | flow     |
| Setup / hold slack, slow corner (ns, outside CI)     | at least 0 / 0          | -0.836 / 0.060 | n/a | n/a   | flow     |
| Setup / hold slack, fast corner (ns, outside CI)     | at least 0 / 0          | 0.104 / 0.026 | n/a | n/a    | flow     |
| CPU seconds, lane bench                         | at most 3,780 (stretch) | 5,529  | 5,230  | 6,010   | lane     |
| CPU seconds, blocks bench                       | at most 600 (stretch)   | 1,229  | 1,201  | 1,293   | blocks   |
| CPU seconds, mismatch bench                     | at most 600 (stretch)   | 2,794  | 2,908  | 3,144   | mismatch |
| CPU seconds, short bench                        | at most 360 (stretch)   | 3,134  | 3,014  | 3,438   | short    |
| CPU seconds, logic bench                        | at most 180 (stretch)   | 121    | n/a    | n/a     | logic    |
| CPU seconds, pulse bench                        | at most 300 (stretch)   | 291    | 285    | 237     | pulse    |
| CPU seconds, flow                               | at most 900 (stretch)   | about 6,470 | n/a | n/a    | flow     |

The margins at ff_cold are from the CI run of commit 9a0e4bc, whose blocks
bench fitted its pulses from symbol 24 as this revision does. The pulse rows
are from the pulse bench on commit ed86b52 (model eye from schematic pulse
runs), and the flow rows from the flow bench on commit 6b3c7d0 (routed
layout of the logic, extracted parasitics, OpenSTA). The flow takes about
6,500 CPU seconds, so it runs as `make flow` under its own configuration
and not in CI. Three planted faults (a CTLE boost pin tied off, a slicer's
threshold pair crossed, a Gray LSB decoded from the wrong slicer) run in
every sign-off, and a fourth (a hold margin of the wrong sign) runs with
`make flow-fault` and is not caught, because the routed design still meets
hold with it. With every wire load doubled (`make doubled`) the lane
and the short trace still carry PRBS15 with no error at every corner, and
the short trace's margin at tt falls to 0.117 UI (datasheet, section 9).

The rows that miss stand in `signoff/pending` with their reasons: the two
margins, the trimmed offset, the smallest G with mismatch and the flow
rows, and, under keys of their own, the CPU budget, the layout fault, the
doubled wire loads, the demux word window, three misses at crossed corners
outside sign-off and three targets of the architecture without a row (the
delay line's step ratio and duty shift and the CTLE's peaking).
`doc/datasheet.rst` gives the design, the training and the open items.

The release check (`signoff run signoff/pam4_lane.toml --release`), run once on
a clean clone of commit 3a77b32, ended SIGNOFF FAIL, as it must while these
items are open. All three faults in the configuration were caught, and the
nine rows that failed are the pending rows named above.

## Use

Two commands cover ordinary work. The first runs the lane bench at the typical
corner and prints every lane figure, with its CPU seconds, as `name = value`
lines. In the CI run of commit 0957d7a it took 5,529 CPU seconds at tt, with
up to four ngspice runs side by side, about 35 minutes of wall time alone on
an idle 8-core machine. The second runs the project's tests, about 1,150 of them in about four
minutes, some of which run small ngspice decks.

```
make lane
make test
```

`make lane CORNER=ss_hot` runs the lane at another corner (`PATTERN=PRBS7` or
`PRBS31` changes the checked pattern from PRBS15), `make blocks` runs the
block bench (block figures, the noise, the model and its margins, about
2,300 CPU seconds, of which the two settled pulse runs of 1,064 symbols
take 1,260), and `make logic` the logic bench (about 120 CPU seconds). The
mismatch bench (`signoff sim signoff/pam4_lane.toml mismatch --corner C`,
2,800 to 3,150 CPU seconds, other seeds with `MISMATCH_SEEDS=1,2,...`) and the
short-trace bench (`... short --corner C`, 3,000 to 3,450 CPU seconds) run the
same way. `make walk` runs the sequencer's offset walk in one transient on
the lane's mismatch seed at tt (850 CPU seconds). `make pulse` runs the
pulse bench (trim codes, pulse runs and the model's noise-free eyes, about
600 CPU seconds a corner). `python3 -m mocpamrx.slicer_noise CORNER` runs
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
