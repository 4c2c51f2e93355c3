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

The table below gives the figures of the last full sign-off run in CI, read
from `build/signoff/pam4_lane/report.json`. All come from schematic
simulations in ngspice (transistors with estimated wire loads, no extracted
layout). The statistical-eye model is not built yet, so no figure here comes
from a model. doc/datasheet.rst has the full tables and the run behind each.

| Figure | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| PRBS15 symbol errors, long trace | 0 | see datasheet | | | lane bench, schematic |

## Use

Two commands cover ordinary work. The first runs the lane bench at the typical
corner (about 40 CPU minutes), and the second runs the project's tests.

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
