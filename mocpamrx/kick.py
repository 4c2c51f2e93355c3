# ---------------------------------------------------------------------------
# kick.py: slicer kickback on the CTLE output, clocked against held
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, calibration, ctle, dac, deck, front_noise, lane
from .measure import open_interval
from .spice import SpiceError, corner_table, hand_corner

DECK    = "blocks/kick.sp"
INCLUDE = "kick.inc"
WAVES   = "kick.dat"
PART    = "kick"

INPUTS   = [f"v(inp{s},inn{s})" for s in range(6)]
CLOCKS   = ["v(clk0)", "v(clk180)"]
OUTPUTS  = [f"v(q{s})" for s in range(6)]
VECTORS  = INPUTS + CLOCKS + OUTPUTS
PHASE_OF = (0, 0, 0, 1, 1, 1)
EYE_OF   = (0, 1, 2, 0, 1, 2)

# ---------------------------------------------------------------- pattern
# Both runs start from their operating point with the first symbol sent one
# clock period in, as the pulse decks do. The slicer clocks run from the
# first period, so the slicers have decided for three cycles on the
# flat line ahead of the data when symbol 0, the first compared, arrives.
T0          = lane.PERIOD
DECISIONS   = 48           # compared decisions of each slicer
PRECURSORS  = 2            # symbols sent after the last compared one

# ---------------------------------------------------------------- clock
# The held run goes first, and the clocked run's bench clocks are placed
# from its eye: clk0 rises at the centre of the middle eye of the even
# symbols, less the drivers' delay, and clk180 one UI later. The delay
# through the serialisers, chan_long and the CTLE moves with the corner (the
# middle eye's centre lay 14.6 ps after LAG_GUESS at ss_hot and 11 ps before
# it at ff_cold), and the eye's centre must lie within half a UI of the guess.
LAG_GUESS     = 7.5 * lane.UI
DRIVER_DELAY  = 12.5e-12   # bench clock to the slicer pins, 10.2 to 14.9 ps
CLOCK_EDGE    = lane.EDGE
PAIR_SLACK    = 5e-12      # clk0 to clk180 spacing against one UI
CENTRE_SLACK  = 0.25 * lane.UI
EYE_PHASES    = 64

# ---------------------------------------------------------------- aperture
# Each slicer reads its input through the front end's 12 ps noise window,
# taken from the clock's mid-supply rise at the slicer's clock pin, where
# the data pair integrates before the latch takes over.
APERTURE    = front_noise.APERTURE
GRID_POINTS = 25
READ_AFTER  = 100e-12      # q is read here, settled and before the next edge
MIN_EACH    = 5            # decisions of each sign a neighbour must make

# ---------------------------------------------------------------- thresholds
# Middle slicers sit on code 128 and the outer ones 45 mV out at the design
# ratio G of the slicer's pairs. G grows off balance, most on the upper
# side, where the CTLE's data output pulls the pairs' common mode down: at
# ss_hot codes 114 and 138 tripped near -39 and +35 mV at the data input and
# code 150 above the top level. 45 mV puts both outer thresholds inside
# their eyes, near one level step out.
MID_CODE    = lane.MID_CODE
LEVEL_STEP  = 45e-3


def outer_codes(vdd):
    """(low, high) threshold codes one level step either side of the middle."""
    steps = round(LEVEL_STEP / (ctle.SLICER_RATIO * dac.ideal_lsb(vdd)))
    return MID_CODE - steps, MID_CODE + steps


def slicer_codes(vdd, outer=None):
    """Threshold code of each slicer, low, middle and high eye on each phase."""
    low, high = outer if outer is not None else outer_codes(vdd)
    codes = [(low, MID_CODE, high)[eye] for eye in EYE_OF]
    for code in codes:
        lane.check_code(code, 255, "threshold")
    if not codes[0] < MID_CODE < codes[2]:
        raise ValueError(f"outer codes {low} and {high} do not lie either side "
                         f"of {MID_CODE}")
    return codes


# ---------------------------------------------------------------------------
# Include
# ---------------------------------------------------------------------------

def sample_time(symbol, lag=LAG_GUESS):
    """Bench clock rise that samples a symbol at the slicer input (s)."""
    return T0 + lag + symbol * lane.UI


def stop_time():
    """End of both runs: the last compared decision read at the latest lag
    that the eye search can give, with room for the drivers."""
    return sample_time(2 * DECISIONS - 1, LAG_GUESS + lane.UI / 2) + DRIVER_DELAY \
        + READ_AFTER


def clock_source(name, vdd, first_rise, clocked):
    """Slicer clock of one phase at the bench, 8 GHz from first_rise, or
    held low."""
    if not clocked:
        return lane.source(name, name, "0")
    ramp = CLOCK_EDGE / 0.8
    return lane.source(name, name,
                       f"PULSE(0 {vdd:.4f} {first_rise - ramp / 2:.5e} {ramp:.5e} "
                       f"{ramp:.5e} {lane.UI - ramp:.5e} {lane.PERIOD:.5e})")


def include(levels, vdd, term_codes, thresholds, lag=None):
    """kick.inc of one run and its stop time; the run is clocked at the
    given lag, or held without one."""
    stimulus, _ = blocks.pulse_stimulus(levels, vdd)
    t_stop = stop_time()
    clocked = lag is not None
    first = T0 + math.fmod(lag, lane.PERIOD) if clocked else 0.0
    lines = [stimulus, f".param run_stop={t_stop:.6e}",
             clock_source("clock0", vdd, first, clocked),
             clock_source("clock180", vdd, first + lane.UI, clocked)]
    for prefix, value in zip(("up", "dn"), term_codes):
        value = lane.check_code(value, 31, "termination")
        lines += [lane.static(f"{prefix}{k}", (value >> k) & 1, vdd, settled=True)
                  for k in range(5)]
    for s, code in enumerate(thresholds):
        lines += [lane.static(f"code{s}_{k}", (code >> k) & 1, vdd, settled=True)
                  for k in range(8)]
    return "\n".join(lines), t_stop


# ---------------------------------------------------------------------------
# Edges, apertures and decisions
# ---------------------------------------------------------------------------

def rising_edges(t, clock, vdd):
    half = vdd / 2
    k = np.flatnonzero((clock[:-1] < half) & (clock[1:] >= half))
    return t[k] + (half - clock[k]) / (clock[k + 1] - clock[k]) * (t[k + 1] - t[k])


def cycle_edges(t, clocks, vdd, t_first, count):
    """Rising edges of clk0 and clk180 at the slicer pins, taken in turn from
    the last clk180 edge before t_first: (times, phases), count + 1 long.
    The first edge is only the previous cycle of the first compared one."""
    edges = [rising_edges(t, clocks[phase], vdd) for phase in (0, 1)]
    times = np.concatenate(edges)
    phases = np.concatenate([np.zeros(edges[0].size, int), np.ones(edges[1].size, int)])
    order = np.argsort(times)
    times, phases = times[order], phases[order]
    start = np.searchsorted(times, t_first)
    if start < 1 or start + count > times.size:
        raise SpiceError(f"{times.size} clock edges in the run, {count} needed "
                         f"from {t_first:.4e} s with one before")
    times, phases = times[start - 1:start + count], phases[start - 1:start + count]
    if phases[1] != 0 or np.any(phases[1:] == phases[:-1]):
        raise SpiceError("clk0 and clk180 edges do not alternate from clk0")
    if np.any(np.abs(np.diff(times) - lane.UI) > PAIR_SLACK):
        raise SpiceError("the clock edges are not one UI apart")
    return times, phases


def window_means(t, v, starts, width=APERTURE):
    """Mean of v over [start, start + width] at each start."""
    if starts.size and (starts[0] < t[0] or starts[-1] + width > t[-1]):
        raise SpiceError("an aperture lies outside the waveform")
    grid = starts[:, None] + np.linspace(0.0, width, GRID_POINTS)[None, :]
    samples = np.interp(grid, t, v)
    return np.trapezoid(samples, dx=1.0 / (GRID_POINTS - 1), axis=1)


def decisions(t, q, edges, vdd):
    """q read READ_AFTER each edge, as +1 or -1."""
    level = np.interp(edges + READ_AFTER, t, q)
    if np.any(np.abs(level - vdd / 2) < 0.25 * vdd):
        raise SpiceError("q sits mid-supply at a read instant, so a decision "
                         "is not settled")
    return np.where(level > vdd / 2, 1.0, -1.0)


def checked(t, columns, names):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(t)):
        raise SpiceError("the time points do not rise")
    for name in names:
        if name not in columns:
            raise SpiceError(f"the run gives no {name}")
        values = np.asarray(columns[name], dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise SpiceError(f"{name} holds a value that is not finite")
    return t


# ---------------------------------------------------------------------------
# Regression
# ---------------------------------------------------------------------------

def regression(difference, signal, neighbours):
    """Least-squares fit of difference = a + b x signal + sum c_k x neighbour_k.
    Returns b, the c_k and the rms of the residue."""
    difference = np.asarray(difference, dtype=float)
    columns = [np.ones_like(difference), np.asarray(signal, dtype=float)]
    columns += [np.asarray(n, dtype=float) for n in neighbours]
    design = np.column_stack(columns)
    if design.shape[0] < 2 * design.shape[1]:
        raise SpiceError(f"{design.shape[0]} decisions for {design.shape[1]} "
                         "coefficients are too few")
    for column in columns[2:]:
        if min(np.sum(column > 0), np.sum(column < 0)) < MIN_EACH:
            raise SpiceError(f"a neighbour decided one way all but "
                             f"{min(np.sum(column > 0), np.sum(column < 0))} times, "
                             "so the regression is undecided")
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise SpiceError("the signal and the neighbours' decisions do not vary "
                         "independently, so the regression is undecided")
    coefficients, *_ = np.linalg.lstsq(design, difference, rcond=None)
    residue = difference - design @ coefficients
    return (float(coefficients[1]), [float(c) for c in coefficients[2:]],
            float(np.sqrt(np.mean(residue ** 2))))


# ---------------------------------------------------------------------------
# Clock placement
# ---------------------------------------------------------------------------

def middle_eye_offset(t, v, centres, levels):
    """Offset (s) of the middle eye's centre from the given instants, from
    the samples of one waveform at a grid of phases within a UI of them."""
    offsets = -lane.UI + lane.UI * np.arange(2 * EYE_PHASES) / EYE_PHASES
    samples = np.interp(centres[:, None] + offsets[None, :], t, v)
    upper, lower = levels >= 2, levels <= 1
    if not upper.any() or not lower.any():
        raise SpiceError("the compared symbols do not cross the middle eye")
    opening = samples[upper].min(axis=0) - samples[lower].max(axis=0)
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        raise SpiceError("the held run's middle eye is closed at every phase")
    start, stop, _ = open_interval(offsets, opening, best)
    return (start + stop) / 2


def clock_lag(held, levels, count=2 * DECISIONS):
    """Lag of the bench clocks that puts the rise at the slicer pins on the
    centre of the held run's middle eye."""
    t = checked(held[0], held[1], INPUTS)
    guesses = np.array([sample_time(j) for j in range(count)])
    if guesses[-1] + lane.UI > t[-1]:
        raise SpiceError("the held run ends before the last compared symbol")
    centre = middle_eye_offset(t, held[1][INPUTS[1]], guesses,
                               np.asarray(levels)[:count])
    if abs(centre) > lane.UI / 2:
        raise SpiceError(f"the held run's middle eye lies {centre * 1e12:.1f} ps from "
                         "the guessed lag, more than half a UI")
    return LAG_GUESS + centre - DRIVER_DELAY


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(clocked, held, levels, vdd, lag, count=2 * DECISIONS):
    """Kick figures from the clocked and held runs, each (t, columns by
    vector name), the symbols sent and the clocks' lag. Compared decisions
    start at the first clk0 edge on symbol 0."""
    t_clocked = checked(clocked[0], clocked[1], VECTORS)
    t_held = checked(held[0], held[1], INPUTS)
    times, phases = cycle_edges(t_clocked, [clocked[1][c] for c in CLOCKS], vdd,
                                sample_time(0, lag) - lane.UI / 2, count)
    if times[-1] + READ_AFTER > t_clocked[-1] or times[-1] + APERTURE > t_held[-1]:
        raise SpiceError("the runs end before the last compared decision")
    compared = np.arange(1, times.size)
    symbols = compared - 1
    levels = np.asarray(levels)
    if symbols[-1] >= levels.size:
        raise SpiceError(f"{levels.size} symbols sent, {symbols[-1] + 1} compared")

    # decisions at every edge of each slicer's phase
    sign = np.zeros((6, times.size))
    for s in range(6):
        mine = phases == PHASE_OF[s]
        sign[s, mine] = decisions(t_clocked, clocked[1][OUTPUTS[s]], times[mine], vdd)

    out, gains, weights = {}, [], []
    for s in range(6):
        rows = compared[phases[compared] == PHASE_OF[s]]
        if rows.size < DECISIONS:
            raise SpiceError(f"slicer {s} made {rows.size} compared decisions, "
                             f"{DECISIONS} needed")
        starts = times[rows]
        inside = window_means(t_clocked, clocked[1][INPUTS[s]], starts)
        outside = window_means(t_held, held[1][INPUTS[s]], starts)
        difference = inside - outside
        same = [sign[k, rows] for k in range(6)
                if k != s and PHASE_OF[k] == PHASE_OF[s]]
        other = [sign[k, rows - 1] for k in range(6) if PHASE_OF[k] != PHASE_OF[s]]
        gain, coefficients, residue = regression(difference, outside - outside.mean(),
                                                 same + other)
        out[f"kick_slicer{s}_mv"] = float(np.sqrt(np.mean(difference ** 2))) * 1e3
        out[f"kick_slicer{s}_signal_pct"] = gain * 100
        out[f"kick_slicer{s}_residue_mv"] = residue * 1e3
        gains.append(gain)
        weights += coefficients

    # clock edges against the held run's middle eye, each phase on its symbols
    offsets = []
    for phase, slicer in ((0, 1), (1, 4)):
        rows = compared[phases[compared] == phase]
        centre = middle_eye_offset(t_held, held[1][INPUTS[slicer]], times[rows],
                                   levels[symbols[rows - 1]])
        offsets.append(-centre)
    worst_offset = max(offsets, key=abs)
    if abs(worst_offset) > CENTRE_SLACK:
        raise SpiceError(f"the clock edges sit {worst_offset * 1e12:.1f} ps from the "
                         f"middle eye's centre, more than {CENTRE_SLACK * 1e12:.1f} ps")

    worst = max(range(6), key=lambda s: out[f"kick_slicer{s}_mv"])
    signal = max(gains, key=abs)
    out.update({
        "kick_mv": out[f"kick_slicer{worst}_mv"],
        "kick_worst_slicer": float(worst),
        "kick_signal_pct": abs(signal) * 100,
        "kick_signal_signed_pct": signal * 100,
        "kick_decision_mv": max(abs(c) for c in weights) * 1e3,
        "kick_gain_pct": float(np.mean(gains)) * 100,
        "kick_neighbour_mv": float(np.mean(np.abs(weights))) * 1e3,
        "kick_residue_mv": max(out[f"kick_slicer{s}_residue_mv"] for s in range(6)),
        "kick_symbols": float(compared.size),
        "kick_decisions": float(compared.size // 2),
        "kick_clock_lag_ps": lag * 1e12,
        "kick_clock_offset_ps": worst_offset * 1e12,
    })
    return out


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def read_run(folder, t_stop):
    """Time and vectors of one run's waveform file."""
    return deck.read_waveform(Path(folder) / WAVES, VECTORS, t_stop)


def measure(folder, vdd, term_codes, outer_codes=None, timeout=3600):
    """Kick figures of the six slices on the long trace at one corner, from
    a held run and a clocked run at the held run's eye; term_codes are the
    trimmed (pull-up, pull-down) codes and outer_codes the (low, high)
    threshold codes of the outer slicers."""
    folder = Path(folder)
    cpu_start = deck.part_seconds(PART)
    levels = lane.symbols(2 * DECISIONS + PRECURSORS)
    thresholds = slicer_codes(vdd, outer_codes)

    def run(name, lag):
        text, t_stop = include(levels, vdd, term_codes, thresholds, lag)
        # a waveform left by an earlier run must never read as this one's
        (folder / name / WAVES).unlink(missing_ok=True)
        deck.run(DECK, folder / name, {INCLUDE: text}, timeout=timeout, part=PART)
        return read_run(folder / name, t_stop)

    held = run("held", None)
    lag = clock_lag(held, levels)
    clocked = run("clocked", lag)
    out = figures(clocked, held, levels, vdd, lag)
    out.update({"kick_low_code": float(thresholds[0]),
                "kick_high_code": float(thresholds[2]),
                "kick_cpu_seconds": deck.part_seconds(PART) - cpu_start})
    return out


def main(argv):
    """python -m mocpamrx.kick [CORNER [UP DOWN]]: kick at one corner.

    Without trim codes the calibration slicer finds them first, as in the
    blocks bench."""
    corner, folder = hand_corner(argv[:1], "kick")
    vdd = float(os.environ.get("SIGNOFF_VDD") or corner_table(corner)["vdd"])
    if len(argv) == 3:
        codes = (int(argv[1]), int(argv[2]))
    elif len(argv) <= 1:
        _, up, down, _ = calibration.calibrate(folder / "cal", blocks.nominal_mismatch(),
                                               vdd)
        codes = (up.code, down.code)
    else:
        raise SystemExit("usage: python -m mocpamrx.kick [CORNER [UP DOWN]]")
    print(f"kick_term_up_code = {codes[0]}")
    print(f"kick_term_dn_code = {codes[1]}")
    for name, value in measure(folder, vdd, codes).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
