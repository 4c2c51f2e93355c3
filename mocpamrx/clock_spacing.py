# ---------------------------------------------------------------------------
# clock_spacing.py: clk0 to clk180 spacing under clk_rx mismatch
# ---------------------------------------------------------------------------
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import deck, lane, mismatch
from .measure import crossings
from .netlist import mismatch_params
from .spice import SpiceError, corner_table, hand_corner

DECK    = "blocks/clk_spacing.sp"
VECTORS = ["v(clk0)", "v(clk180)"]
PART    = "clock_spacing"
JOBS    = 4

# ---------------------------------------------------------------- timing
UI     = lane.UI
PERIOD = lane.PERIOD
EDGE   = lane.EDGE

# tclk starts high and first falls at FIRST_FALL. The pad is released from
# mid-supply at time zero and first falls one serialiser and driver delay
# after that edge, so its first high phase is close to one UI at every
# corner (about 72 ps at ss_hot), and its first period adds little charge
# to the receiver's bias.
FIRST_FALL = 20e-12

# The receiver's bias loop settles with a time constant near 0.4 ns at
# ss_hot. The spacing is read over CYCLES clk0 periods from WARM and checked
# against the CYCLES before them. CYCLES is the count of clk1, whose
# counter moves the spacing by about 0.1 ps in a pattern of eight periods.
# A slower tail still moves every draw by 0.05 to 0.11 ps from one group
# to the next at ss_hot, the nominal one with them, against draws that
# spread by several ps, so DRIFT stops only a run that is far from settled.
WARM   = 3.7e-9
CYCLES = 8
DRIFT  = 0.25e-12

# ---------------------------------------------------------------- mismatch
# Each seed draws clk_rx's mismatch from its own stream of the seed, so the
# draw does not depend on what the mismatch bench draws for the slicers.
STREAM = 1
SIGMA  = lane.MISMATCH_SIGMA


# ---------------------------------------------------------------------------
# Include files
# ---------------------------------------------------------------------------

def draw(seed, sigma=SIGMA):
    """delvtrand of every clk_rx input device for one seed (V)."""
    rng = np.random.default_rng((seed, STREAM))
    return {param: float(rng.normal(0.0, sigma)) for param in mismatch_params("clk_rx")}


def deck_parameters():
    """(parameter, include name) pairs that the deck passes to clk_rx."""
    text = (deck.BENCHES / DECK).read_text()
    line = re.search(r"^Xclk_rx\s.*$", text, re.M | re.I)
    if line is None:
        raise SpiceError(f"{DECK} holds no Xclk_rx")
    return re.findall(r"(dvt_\w+)=\{mm_crx_(\w+)\}", line.group(0))


def mismatch_include(values):
    """Parameters of the deck's clk_rx; the deck must pass every one of the
    block's, and values must give each."""
    block = mismatch_params("clk_rx")
    passed = deck_parameters()
    if sorted(p for p, _ in passed) != sorted(block) or \
            any(p.removeprefix("dvt_") != name for p, name in passed):
        raise SpiceError(f"{DECK} passes {[p for p, _ in passed]} to clk_rx, "
                         f"which has {block}")
    if sorted(values) != sorted(block):
        raise SpiceError(f"mismatch values for {sorted(values)}, clk_rx has {block}")
    return "\n".join(f".param mm_crx_{param.removeprefix('dvt_')}={values[param]:.6f}"
                     for param in block)


def window():
    """Start and stop of the transient that the deck writes (s)."""
    start = WARM - CYCLES * PERIOD
    return start, WARM + (CYCLES + 1.5) * PERIOD


def clock_include(vdd):
    """8 GHz TX clock and its complement behind the bench source impedance,
    and the window that the deck writes."""
    ramp = EDGE / 0.8
    start, stop = window()
    lines = [f".param tstart={start:.6e}", f".param tstop={stop:.6e}"]
    for name, first, second in (("tclk", vdd, 0.0), ("tclkb", 0.0, vdd)):
        lines.append(lane.source(name, name,
                                 f"PULSE({first:.4f} {second:.4f} {FIRST_FALL - ramp / 2:.5e} "
                                 f"{ramp:.5e} {ramp:.5e} {UI - ramp:.5e} {PERIOD:.5e})"))
    return "\n".join(lines)


def codes_include(delay_code, term_codes, vdd):
    """Termination and delay codes as static register bits."""
    up = lane.check_code(term_codes[0], 31, "pull-up")
    down = lane.check_code(term_codes[1], 31, "pull-down")
    delay = lane.check_code(delay_code, 127, "delay")
    lines = [lane.static(f"{prefix}{k}", (value >> k) & 1, vdd, settled=True)
             for prefix, value in (("up", up), ("dn", down)) for k in range(5)]
    lines += [lane.static(f"delay{k}", (delay >> k) & 1, vdd, settled=True)
              for k in range(7)]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Spacing of clk180 after clk0
# ---------------------------------------------------------------------------

def spacings(t, clk0, clk180, level, start):
    """Each clk0 rising edge from start to the next clk180 rising edge, less
    one UI (s), for every whole clk0 period in the waveform. Each period
    must last one clock period within 5% and hold one clk180 rise."""
    try:
        first = crossings(t, clk0, level, "rise")
        second = crossings(t, clk180, level, "rise")
    except ValueError as exc:
        raise SpiceError(f"clock spacing: {exc}") from exc
    first = first[first >= start]
    if first.size < 2:
        raise SpiceError(f"clock spacing: {first.size} clk0 rising edges after "
                         f"{start:.4e} s")
    periods = np.diff(first)
    if np.max(np.abs(periods - PERIOD)) > 0.05 * PERIOD:
        raise SpiceError(f"clock spacing: clk0 periods from {periods.min():.4e} to "
                         f"{periods.max():.4e} s, so an edge is missing or extra")
    out = []
    for rise, following in zip(first[:-1], first[1:]):
        inside = second[(second > rise) & (second < following)]
        if inside.size != 1:
            raise SpiceError(f"clock spacing: {inside.size} clk180 rising edges in "
                             f"the clk0 period from {rise:.4e} s")
        out.append(inside[0] - rise - UI)
    return np.array(out)


def settled_spacing(t, clk0, clk180, level, start, cycles=CYCLES, drift=DRIFT):
    """Mean spacing of the cycles periods after the cycles periods from start
    (ps). The means of the two groups must agree within drift."""
    found = spacings(t, clk0, clk180, level, start)
    if found.size < 2 * cycles:
        raise SpiceError(f"clock spacing: {found.size} clk0 periods after "
                         f"{start:.4e} s, {2 * cycles} needed")
    before, read = found[:cycles], found[cycles:2 * cycles]
    moved = np.mean(read) - np.mean(before)
    if abs(moved) > drift:
        raise SpiceError(f"clock spacing moves {moved * 1e12:+.3f} ps from one "
                         f"{cycles}-period group to the next, more than "
                         f"{drift * 1e12:.2f} ps, so it has not settled")
    return float(np.mean(read)) * 1e12


def spread(values):
    """Mean, sample standard deviation and three sigma of seed spacings."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SpiceError(f"clock spacing: {values.size} seed values, at least "
                         "two finite ones needed for a spread")
    sigma = float(np.std(values, ddof=1))
    return float(np.mean(values)), sigma, 3 * sigma


def figures(nominal, by_seed):
    """Printed figures from the nominal spacing and each seed's (ps)."""
    mean, sigma, three = spread(by_seed.values())
    out = {"spacing_nominal_ps": float(nominal), "spacing_mean_ps": mean,
           "spacing_sigma_ps": sigma, "spacing_spread_ps": three}
    out.update({f"spacing_seed{seed}_ps": float(value) for seed, value in by_seed.items()})
    out["spacing_seeds"] = len(by_seed)
    return out


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(folder, vdd, values, delay_code, term_codes, timeout):
    """Spacing of one run of the deck with the given clk_rx mismatch (ps)."""
    includes = {"mismatch.inc": mismatch_include(values),
                "clock.inc": clock_include(vdd),
                "codes.inc": codes_include(delay_code, term_codes, vdd)}
    deck.run(DECK, folder, includes, timeout=timeout, part=PART)
    start, stop = window()
    t, columns = deck.read_waveform(Path(folder) / "clk_spacing.dat", VECTORS, stop)
    return settled_spacing(t, columns["v(clk0)"], columns["v(clk180)"], vdd / 2, start)


def measure(folder, vdd, delay_code, term_codes=(16, 16), seeds=None, timeout=60 * 60):
    """Spacing figures of one nominal run and one run for each of the
    mismatch bench's seeds, side by side."""
    seeds = list(mismatch.seeds() if seeds is None else seeds)
    if len(set(seeds)) != len(seeds) or len(seeds) < 2:
        raise SpiceError(f"clock spacing: seeds {seeds} repeat or are fewer than two")
    folder = Path(folder)
    jobs = [("nominal", dict.fromkeys(mismatch_params("clk_rx"), 0.0))]
    jobs += [(f"seed{seed}", draw(seed)) for seed in seeds]
    cpu_start = deck.part_seconds(PART)

    def one(job):
        name, values = job
        return run(folder / name, vdd, values, delay_code, term_codes, timeout)

    with ThreadPoolExecutor(min(JOBS, len(jobs))) as pool:
        found = list(pool.map(one, jobs))
    out = figures(found[0], dict(zip(seeds, found[1:])))
    out["clock_spacing_cpu_seconds"] = deck.part_seconds(PART) - cpu_start
    return out


def main(argv):
    """python -m mocpamrx.clock_spacing [CORNER [DELAY_CODE]]

    A corner named on the command line gets a header and netlist of the
    sign-off's form under build/dev/clock_spacing/CORNER; otherwise the
    sign-off's own are used. The delay code is the lane's reset code unless
    given.
    """
    corner, folder = hand_corner(argv[:1], "clock_spacing")
    if not argv and os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "clock_spacing"
    vdd = float(corner_table(corner)["vdd"])
    delay_code = int(argv[1]) if len(argv) > 1 else lane.Codes().delay
    for name, value in measure(folder, vdd, delay_code).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
