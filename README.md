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

The table below is from the CI run of commit d139ae6 (`signoff run
signoff/pam4_lane.toml` on a fresh clone, 2,767 s of CI wall time). Every
figure is from schematic simulation except the margins, which are model
estimates, and the logic bench rows, which come from RTL simulation in Icarus
at no corner. Each corner compares 512 PAM4 symbols (1,024 bits), too few
to show a low error rate.

| Figure                                          | Limit                   | tt     | ss_hot | ff_cold | Bench  |
|-------------------------------------------------|-------------------------|--------|--------|---------|--------|
| PRBS15 symbol errors, long trace                | 0 at every corner       | 23     | 30     | 57      | lane   |
| PAM4 symbols compared                           | at least 512            | 512    | 512    | 512     | lane   |
| Worst eye height at the slicer input (mV)       | at least 20 at ss_hot   | 37.3   | 25.6   | 37.8    | lane   |
| Worst eye width at the slicer input (UI)        | at least 0.30 at ss_hot | 0.743  | 0.707  | 0.664   | lane   |
| Energy, whole clock wire counted (pJ/bit)       | at most 0.6 at tt       | 0.323  | 0.277  | 0.386   | lane   |
| Model against schematic, eye height (%)         | at most 20              | 2.5    | 4.7    | 3.5     | lane   |
| Model against schematic, eye width (%)          | at most 20              | 5.1    | 1.7    | 14.5    | lane   |
| Termination after calibration (ohm)             | 45 to 55                | 49.6   | 49.5   | 49.2    | blocks |
| Threshold at code 0 (% of vdd)                  | at most 36              | 35.0   | 35.0   | 35.0    | blocks |
| Threshold at code 255 (% of vdd)                | at least 64             | 64.8   | 64.8   | 64.8    | blocks |
| Smallest DAC step (LSB)                         | at least 0.1            | 0.947  | 0.941  | 0.954   | blocks |
| Mean DAC step (% of vdd)                        | at most 0.12            | 0.1169 | 0.1169 | 0.1170  | blocks |
| Largest delay step (ps)                         | at most 2.5             | 4.14   | 6.30   | 2.43    | blocks |
| Delay range (ps)                                | at least 70             | 108.0  | 143.2  | 84.6    | blocks |
| Timing margin at 1e-12, long trace (UI, model)  | at least 0.15           | -0.317 | -0.467 | 0.202   | blocks |
| Timing margin at 1e-12, short trace (UI, model) | at least 0.15           | -0.079 | -0.458 | 0.392   | blocks |
| Logic bench failures                            | 0                       | 1      | n/a    | n/a     | logic  |
| Logic bench cases                               | at least 6              | 14     | n/a    | n/a     | logic  |
| Outputs unknown after reset                     | 0                       | 0      | n/a    | n/a     | logic  |
| Trained phase against the eye centre (ps)       | at most 3               | 2.97   | 2.61   | 1.87    | lane   |
| Trained thresholds against the eye centres (mV) | at most 6.6             | 4.26   | 1.88   | 3.68    | lane   |
| CPU seconds, lane bench                         | at most 3,780 (stretch) | 5,110  | 4,891  | 5,342   | lane   |
| CPU seconds, blocks bench                       | at most 600 (stretch)   | 753    | 727    | 768     | blocks |
| CPU seconds, logic bench                        | at most 180 (stretch)   | 138    | n/a    | n/a     | logic  |

The rows that miss stand in `signoff/pending` with their reasons: prbs_tt and
prbs_corners, delay_step, margin_long, margin_short and logic_failures, and the
rows of the mismatch, short-trace and flow benches, which are not built yet.
At tt and ff_cold the errors are level 2 decided as 3 by the upper slicers,
whose trip-table thresholds lie within 3.7 mV of the eye centres; at ss_hot
they fall mostly on the first symbols of each segment. prbs_tt was met by the
first lane, whose codes came from a Python training reference, and misses
since the lane applies the codes that the RTL trains on its model. The CPU
rows are stretch rows and gate nothing, and the CPU budget stands in the
pending list as an open part, beside the four faults and the doubled wire
loads. `doc/datasheet.rst` gives the energy by supply, the trained codes and
offsets of every slicer and the margin budget.

## Use

Two commands cover ordinary work. The first runs the lane bench at the typical
corner and prints every lane figure, with its CPU seconds, as `name = value`
lines. In the CI run of commit d139ae6 it took 5,110 CPU seconds at tt, with up
to four ngspice runs side by side, about 40 minutes of wall time on an idle
8-core machine. The second runs the project's tests, 762 of them in 53 s in
that run.

```
make lane
make test
```

`make lane CORNER=ss_hot` runs the lane at another corner (`PATTERN=PRBS7` or
`PRBS31` changes the checked pattern from PRBS15), `make blocks` runs
the block bench (block figures, the model and its margins, 753 CPU seconds at
tt), and `make logic` the logic bench (138 CPU seconds). `make signoff` runs
the whole sign-off, as CI does, and its bench runs took 2,648 s of wall time in
the CI run, three corners side by side. `make model-cases` writes the logic
bench's model cases under `tests/cases/model/` from the lane's pre-runs at the
three corners, and `make logic-cases` its parameter sets under
`tests/cases/logic/`.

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
| benches/lane/   | plain ngspice decks of the lane bench (lane, trip, delay, noise)                      |
| benches/blocks/ | ngspice decks of the block benches                                                    |
| benches/logic/  | the cocotb logic bench and the Icarus reset bench                                     |
| rtl/            | the lane logic in SystemVerilog, one module a file                                    |
| mocpamrx/       | bench scripts, measurement code, the link and statistical-eye models                  |
| signoff/        | sign-off configuration, locked limits and the pending list                            |
| tests/          | pytest tests; tests/cases holds inputs written here                                   |
| doc/            | datasheet, design review table and design notes                                      |
| plots/          | small plots for the datasheet                                                         |
