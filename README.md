# mocpamrx

mocpamrx is a 32 Gb/s single-ended PAM4 die-to-die lane at transistor level on
ASAP7: 16 GBd on one package trace, an 8 GHz clock forwarded on a second trace,
half-rate sampling. Three StrongARM slicers on each clock phase compare the
equalised signal with thresholds from a resistor-ladder DAC, and each slicer's
offset is cancelled by a search on that same DAC. The transmitter, the trace
models, the receiver and the clock path are hand-written SPICE subcircuits, one
block a file under `spice/`.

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
        rx_calmux x6                clk_delay (7 bit)
              |                         |
        rx_slicer x6  <-----------  clk_phase (0/180, /2 /4 /8)
          ^   |                         |
 rx_thsel x6  rx_demux x6  <------------+
   ^                |
 rx_ladder      q[3:0] x6 at 2 GS/s, captured on both edges of clk1
```

## Results

The table below gives the figures of one full run of `.ci/run` on a fresh
clone (`signoff run signoff/pam4_lane.toml`, three corners side by side,
2297 s of CI wall time). Every figure is from schematic simulation in ngspice
(transistors with estimated wire loads, no extracted layout). The lane
figures come from the `lane` bench and the block figures from the `blocks`
bench. The statistical-eye model is not built yet, so no figure here comes
from a model, and 512 symbols a corner prove no low error rate.
doc/datasheet.rst has the energy by supply and the trained codes.

| Figure | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| PRBS15 symbol errors, long trace | 0 | 0 | 0 | 34 | lane |
| PAM4 symbols compared | at least 512 | 512 | 512 | 512 | lane |
| Worst eye height at the slicer input (mV) | at least 20 at ss_hot | 38.3 | 27.3 | 39.2 | lane |
| Worst eye width at the slicer input (UI) | at least 0.30 at ss_hot | 0.751 | 0.721 | 0.733 | lane |
| Energy, whole clock wire counted (pJ/bit) | at most 0.6 at tt | 0.326 | 0.276 | 0.392 | lane |
| Energy, 1/16 of the clock wire (pJ/bit) | printed only | 0.199 | 0.165 | 0.243 | lane |
| Trained phase against the eye centre (ps) | at most 3 | 4.06 | 4.21 | 1.61 | lane |
| Trained thresholds against the eye centres (mV) | at most 6.6 | 5.59 | 4.79 | 5.13 | lane |
| Slicer offset before trim, worst of six, lane seed (mV) | printed only | 84.8 | 82.6 | 84.1 | lane |
| Slicer offset after trim, worst of six, lane seed (mV) | at most 5 (mismatch bench) | 2.08 | 6.71 | 6.47 | lane |
| Termination after calibration (ohm) | 45 to 55 | 49.6 | 49.5 | 49.2 | blocks |
| Pull-up trim code | printed only | 15 | 26 | 5 | blocks |
| Pull-down trim code | printed only | 15 | 26 | 6 | blocks |
| Threshold at code 0 (% of vdd) | at most 36 | 35 | 35 | 35 | blocks |
| Threshold at code 255 (% of vdd) | at least 64 | 64.8 | 64.8 | 64.9 | blocks |
| Smallest DAC step (LSB) | at least 0.1 | 0.959 | 0.952 | 0.965 | blocks |
| Mean DAC step (% of vdd) | at most 0.12 | 0.117 | 0.117 | 0.117 | blocks |
| Largest delay step (ps) | at most 2.5 | 2.11 | 3.08 | 2.07 | blocks |
| Delay range (ps) | at least 70 | 111.6 | 152.4 | 86.7 | blocks |

Rows that miss their limit stand in `signoff/pending` with their reasons:
the symbol errors at ff_cold, the largest delay step at ss_hot and the
trained-phase error at tt and ss_hot. The lane's one mismatch seed also shows
6.7 mV of offset after trim at ss_hot, above the 5 mV that the mismatch
bench, not built yet, is to judge.

## Use

Two commands cover ordinary work. The first runs the lane bench at the typical
corner (about 40 minutes of wall time, up to four ngspice runs side by side),
and the second runs the project's tests.

```
make lane
make test
```

`make signoff` runs the whole sign-off, as CI does. `make lane CORNER=ss_hot`
runs the lane at another corner, and `make blocks` runs the block bench.

## Tools

The project needs ngspice 45 with OSDI, the ASAP7 kit under `PDK_ROOT`, GNU
make, Python 3.11 or newer, and the sign-off command `signoff`, which judges
every row of the specification (`signoff run signoff/pam4_lane.toml`). Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, which CI prints. The Python packages
(NumPy, SciPy, Matplotlib, scikit-rf, pytest) are pinned in `requirements.txt`
and installed from PyPI into `build/venv`.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the two generated channel ladders |
| channel/ | the channel generator (scikit-rf RLGC lines fitted to ladders) |
| benches/blocks/ | ngspice decks of the block benches |
| mocpamrx/ | bench scripts, measurement code and the training reference |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests; tests/cases holds inputs written here |
| doc/ | datasheet, design review table and design notes |
| plots/ | small plots for the datasheet |
