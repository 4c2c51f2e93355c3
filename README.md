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

The figures below come from schematic simulation of this revision, except
the margins (model estimates) and the logic rows (RTL in Icarus at no
corner). A clean-clone CI run of commit 9a0e4bc could not give every
corner: under the load of every bench side by side, single lane and blocks
runs passed the 20-minute wall-time limit that each run then had, and its
short and mismatch runs at tt and ff_cold were stopped unfinished. Each run
now has an hour. The lane figures are therefore from `signoff sim
signoff/pam4_lane.toml lane --corner C` runs (tt on commit ed25be0, ss_hot
on commit a6fe9ca and ff_cold on commit fecb33f), and the blocks, mismatch and logic figures
from the CI run of commit 9a0e4bc, at ss_hot where no other corner ran.
Each corner of the lane compares 512 PAM4 symbols (1,024 bits), too few to
show a low error rate.

| Figure                                          | Limit                   | tt     | ss_hot | ff_cold | Bench    |
|-------------------------------------------------|-------------------------|--------|--------|---------|----------|
| PRBS15 symbol errors, long trace                | 0 at every corner       | 0      | 1 | 0       | lane     |
| PAM4 symbols compared                           | at least 512            | 512    | 512    | 512     | lane     |
| Worst eye height at the slicer input (mV)       | at least 20 at ss_hot   | 42.5   | 28.7  | 41.0    | lane     |
| Worst eye width at the slicer input (UI)        | at least 0.30 at ss_hot | 0.681  | 0.623  | 0.648   | lane     |
| Energy, whole clock wire counted (pJ/bit)       | at most 0.6 at tt       | 0.304  | 0.262  | 0.361   | lane     |
| Model against schematic, eye height (%)         | at most 20              | 7.4    | 18.6   | 7.3     | lane     |
| Model against schematic, eye width (%)          | at most 20              | 3.7    | 4.0    | 6.7     | lane     |
| Trained phase against the eye centre (ps)       | at most 3               | 0.57   | 1.06   | 2.21    | lane     |
| Trained thresholds against the eye centres (mV) | at most 6.6             | 4.46   | 3.67   | 5.10    | lane     |
| Termination after calibration (ohm)             | 45 to 55                | none   | 49.9   | none    | blocks   |
| Threshold at code 0 / 255 (% of vdd)            | at most 36 / at least 64 | none  | 35.0 / 64.8 | none | blocks |
| Smallest / mean DAC step (LSB / % of vdd)       | at least 0.1 / at most 0.12 | none | 0.906 / 0.1167 | none | blocks |
| Largest delay step (ps)                         | at most 2.5             | none   | 1.92   | none    | blocks   |
| Delay range (ps)                                | at least 70             | none   | 97.0   | none    | blocks   |
| Timing margin at 1e-12, long trace (UI, model)  | at least 0.15           | none   | -0.205 | none    | blocks   |
| Timing margin at 1e-12, short trace (UI, model) | at least 0.15           | none   | -0.218 | none    | blocks   |
| Slicer offset after trim, worst of 48 (mV)      | at most 5               | none   | 5.38   | none    | mismatch |
| Mismatch seeds, six slicers each                | at least 8              | none   | 8      | none    | mismatch |
| PRBS15 symbol errors, short trace               | 0 at every corner       | 12     | 30     | 0       | short    |
| Logic bench failures / cases                    | 0 / at least 6          | 1 / 14 | n/a    | n/a     | logic    |
| Outputs unknown after reset                     | 0                       | 0      | n/a    | n/a     | logic    |
| CPU seconds, lane bench                         | at most 3,780 (stretch) | 5,236  | 4,881   | 5,438  | lane     |
| CPU seconds, blocks bench                       | at most 600 (stretch)   | none   | 1,123  | none    | blocks   |
| CPU seconds, mismatch bench                     | at most 600 (stretch)   | none   | 2,070  | none    | mismatch |
| CPU seconds, short bench                        | at most 360 (stretch)   | 2,808  | 2,726  | 3,256   | short   |
| CPU seconds, logic bench                        | at most 180 (stretch)   | 106    | n/a    | n/a     | logic    |

"none" marks a corner that no run of this revision has measured yet. The
block figures at tt and ff_cold from each block's own deck (delay line,
CTLE, clock receiver, slicer) are in the design notes under `doc/notes/`.
The rows that miss stand in `signoff/pending` with their reasons: the two
margins, the trimmed offset, one logic case, the flow rows, the corner PRBS row (one error at ss_hot), the short trace's
PRBS row (12 and 30 errors at tt and ss_hot)
and, under keys of their own, the CPU budget, the four faults, the doubled
wire loads and three misses at crossed corners outside sign-off.
`doc/datasheet.rst` gives the design, the training and the open items.

## Use

Two commands cover ordinary work. The first runs the lane bench at the typical
corner and prints every lane figure, with its CPU seconds, as `name = value`
lines. On commit ed25be0 it took 5,236 CPU seconds at tt, with up to four
ngspice runs side by side, about 40 minutes of wall time on an idle 8-core
machine. The second runs the project's tests, about 940 of them in under
three minutes.

```
make lane
make test
```

`make lane CORNER=ss_hot` runs the lane at another corner (`PATTERN=PRBS7` or
`PRBS31` changes the checked pattern from PRBS15), `make blocks` runs the
block bench (block figures, the model and its margins, 1,123 CPU seconds at
ss_hot), and `make logic` the logic bench (106 CPU seconds). The mismatch
bench (`signoff sim signoff/pam4_lane.toml mismatch --corner C`, 2,070 CPU
seconds at ss_hot, other seeds with `MISMATCH_SEEDS=1,2,...`) and the
short-trace bench (`... short --corner C`, about 3,500 CPU seconds) run the
same way. `make signoff` runs the whole sign-off, as CI does. `make crossed`
runs every block's own deck at the crossed corners of
`benches/blocks/crossed.toml`, outside sign-off. `make model-cases` writes
the logic bench's model cases under `tests/cases/model/` from the lane's
pre-runs at the three corners, and `make logic-cases` its parameter sets
under `tests/cases/logic/`.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `PDK_ROOT`, GNU
make, Python 3.11 or newer, Icarus Verilog 13, Yosys with its built-in slang
front end, and the sign-off command `signoff`, which judges every row of the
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
| rtl/            | the lane logic in SystemVerilog, one module a file                                    |
| mocpamrx/       | bench scripts, measurement code, the link and statistical-eye models                  |
| signoff/        | sign-off configuration, locked limits and the pending list                            |
| tests/          | pytest tests; tests/cases holds inputs written here                                   |
| doc/            | datasheet, design review table and design notes                                      |
| plots/          | small plots for the datasheet                                                         |
