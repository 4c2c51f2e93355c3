# ---------------------------------------------------------------------------
# mismatch.py: slicer offset trim of fixed mismatch seeds
# ---------------------------------------------------------------------------
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import deck
from .netlist import mismatch_params
from .spice import ROOT, SpiceError, corner_name, corners
from .trips import ctle_gain

OFFSET_DECK = "mismatch/offset.sp"
SLICERS     = 6
PER_DECK    = 1
JOBS        = int(os.environ.get("MISMATCH_JOBS", "4"))
MAX_STEP    = 2e-12
RETRY_STEP  = 1e-12
# Each solver finds the operating point at some code sets where the other
# fails, and KLU takes about a third less CPU on this deck. A 5 ps largest
# step stopped every run at tt on the first clock edge (time step too small
# at 35 ps), so the runs take 2 ps, and a run that fails is repeated with
# the other solver and then with both at 1 ps.
ATTEMPTS    = (("klu", MAX_STEP), ("sparse", RETRY_STEP), ("klu", RETRY_STEP))

# ---------------------------------------------------------------- seeds
SEEDS   = (11, 23, 37, 41, 53, 67, 79, 97)
SIGMA   = 0.015
CODES   = 256
MID     = 128

# q read within this share of vdd from vdd/2 is not a decision
UNDECIDED = 0.25

# ---------------------------------------------------------------- searches
# The code search is the bisection of the sequencer's offset step over the
# whole DAC. The residue bisects the pad around v50 (the CTLE gain from the
# pad is 0.55 to 0.9, so 30 mV covers 16 mV at the data input). The second
# trip for G is aimed SECOND_INPUT away at the data input, and its window
# covers G from 2.5 to 7.5, since each pair has its own tail and G reaches
# 5.6 with mismatch.
CODE_STEPS     = 8
RESIDUE_WINDOW = 0.030
RESIDUE_STEPS  = 7
SECOND_INPUT   = 0.030
G_DESIGN       = 3.5
G_LOW          = 2.5
G_HIGH         = 7.5
SECOND_STEPS   = 6

# ---------------------------------------------------------------- outer threshold
# The outer thresholds lie one level spacing (117 mV, two half-spacing units)
# from the middle at the pad, so T at the data input is the CTLE gain times
# 117 mV.
LEVEL_SPACING = 0.117


def seeds():
    """Seeds of the run: MISMATCH_SEEDS (comma separated) or the fixed set."""
    text = os.environ.get("MISMATCH_SEEDS", "").strip()
    if not text:
        return list(SEEDS)
    try:
        values = [int(word) for word in text.split(",")]
    except ValueError as exc:
        raise SpiceError(f"MISMATCH_SEEDS is {text!r}, not integers with commas") from exc
    if any(v < 0 for v in values) or len(set(values)) != len(values):
        raise SpiceError(f"MISMATCH_SEEDS {values} must be distinct and non-negative")
    return values


def slicer_mismatch(seed, sigma=SIGMA):
    """delvtrand of the four input devices of six slicers, one seed; the
    CTLE carries none here."""
    rng = np.random.default_rng(seed)
    values = {"ctle": {p: 0.0 for p in mismatch_params("rx_ctle")}}
    for s in range(SLICERS):
        values[f"slice{s}"] = {p: float(rng.normal(0.0, sigma))
                               for p in mismatch_params("rx_slicer")}
    return values


# ---------------------------------------------------------------------------
# Include files of the offset deck
# ---------------------------------------------------------------------------

def mismatch_include(groups):
    """Parameters of PER_DECK receivers; a short list repeats its last seed."""
    if not 1 <= len(groups) <= PER_DECK:
        raise ValueError(f"{len(groups)} seeds for a deck of {PER_DECK}")
    groups = list(groups) + [groups[-1]] * (PER_DECK - len(groups))
    lines = []
    for g, values in enumerate(groups):
        for name in ["ctle"] + [f"slice{s}" for s in range(SLICERS)]:
            block = "rx_ctle" if name == "ctle" else "rx_slicer"
            given = values[name]
            for param in mismatch_params(block):
                lines.append(f".param mm{g}_{name}_{param.removeprefix('dvt_')}="
                             f"{float(given[param]):.6f}")
    return "\n".join(lines)


def check_code(code):
    if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
        raise ValueError(f"code {code!r} lies outside 0..{CODES - 1}")
    return int(code)


def offset_include(pads, codes, vdd, sel):
    """Mux select, pad excursions and codes of PER_DECK x SLICERS slicers."""
    if sel not in (0, 1):
        raise ValueError(f"mux select {sel!r} is neither mission (0) nor v50 (1)")
    if len(pads) != PER_DECK * SLICERS or len(codes) != PER_DECK * SLICERS:
        raise ValueError(f"{len(pads)} pads and {len(codes)} codes for "
                         f"{PER_DECK * SLICERS} slicers")
    lines = [f".param sel1=0 sel0={vdd * sel:.4f}"]
    for g in range(PER_DECK):
        for s in range(SLICERS):
            slot = g * SLICERS + s
            code = check_code(codes[slot])
            if not math.isfinite(pads[slot]) or abs(pads[slot]) > vdd / 2:
                raise ValueError(f"pad excursion {pads[slot]!r} of slot {slot}")
            lines.append(f".param pad{g}_{s}={pads[slot]:.7f} code{g}_{s}={code}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclass
class Probe:
    """Decision, data input and threshold (vth - v50) of one slicer, V. The
    decision is None where q had not left the middle of the supply at its
    read instant."""
    decision: int | None
    data: float
    threshold: float


def read_probes(found, vdd, count):
    """The probes of the first count slots of one offset deck's measures; a
    q within UNDECIDED of vdd/2 gives a probe without a decision."""
    probes = []
    for slot in range(count):
        g, s = divmod(slot, SLICERS)
        keys = [f"q{g}_{s}", f"d{g}_{s}", f"t{g}_{s}"]
        missing = [k for k in keys if k not in found]
        if missing:
            raise SpiceError(f"offset deck printed no {missing}")
        values = [found[k] for k in keys]
        if not all(math.isfinite(v) for v in values):
            raise SpiceError(f"offset deck measure of slot {slot} is not finite")
        if abs(values[0] - vdd / 2) < UNDECIDED * vdd:
            probes.append(Probe(None, values[1], values[2]))
        else:
            probes.append(Probe(int(values[0] > vdd / 2), values[1], values[2]))
    return probes


def attempt_lines(solver, step):
    """Solver and largest step of one attempt at an offset deck."""
    return f".options klu={int(solver == 'klu')}\n.csparam maxstep={step}"


def run_offset(folder, includes):
    """Measures of one offset deck, repeated under ATTEMPTS until one run
    finishes; the last failure is raised."""
    text = includes["offset.inc"]
    for number, (solver, step) in enumerate(ATTEMPTS):
        name = folder.name if number == 0 else f"{folder.name}_retry{number}"
        includes["offset.inc"] = f"{text}\n{attempt_lines(solver, step)}"
        try:
            return deck.run(OFFSET_DECK, folder.with_name(name), includes,
                            timeout=60 * 60)
        except SpiceError as exc:
            if number == len(ATTEMPTS) - 1:
                raise
            log(f"{name}: {exc}; repeated with {ATTEMPTS[number + 1][0]} and a "
                f"{ATTEMPTS[number + 1][1] * 1e12:.0f} ps step")


class Runner:
    """Runs the offset deck over any number of seeds, PER_DECK a deck and
    JOBS decks side by side; run() takes one pad and code per slot."""

    def __init__(self, folder, groups, vdd):
        self.folder = Path(folder)
        self.groups = list(groups)
        self.vdd = vdd
        self.count = 0
        if not self.groups:
            raise ValueError("no seeds to run")

    @property
    def slots(self):
        return len(self.groups) * SLICERS

    def run(self, name, pads, codes, sel):
        if len(pads) != self.slots or len(codes) != self.slots:
            raise ValueError(f"{len(pads)} pads, {len(codes)} codes for {self.slots} slots")
        width = PER_DECK * SLICERS
        chunks = range(0, self.slots, width)

        def one(start):
            stop = min(start + width, self.slots)
            fill = width - (stop - start)
            chunk_pads = list(pads[start:stop]) + [0.0] * fill
            chunk_codes = list(codes[start:stop]) + [MID] * fill
            groups = self.groups[start // SLICERS:stop // SLICERS]
            includes = {"mismatch.inc": mismatch_include(groups),
                        "offset.inc": offset_include(chunk_pads, chunk_codes,
                                                     self.vdd, sel)}
            folder = self.folder / f"{name}_{start // width}"
            found = run_offset(folder, includes)
            return read_probes(found, self.vdd, stop - start)

        with ThreadPoolExecutor(JOBS) as pool:
            parts = list(pool.map(one, chunks))
        self.count += 1
        return [p for part in parts for p in part]


# ---------------------------------------------------------------------------
# Searches
# ---------------------------------------------------------------------------

def code_search(run, slots, steps=CODE_STEPS):
    """Held code of every slot by bisection on the code, inputs on v50.

    run(codes) returns one Probe a slot. The decision is 1 while the code is
    below the slicer's trip. The held code is the one the sequencer's walk
    from MID stops at: the first code decided 0 when MID is decided 1, or the
    first code decided 1 below MID otherwise. Returns (held codes, probe at
    MID of each slot). A slot whose bracket ends at a rail never changed its
    decision, and raises SpiceError.
    """
    low = [0] * slots
    high = [CODES] * slots
    at_mid = None
    for _ in range(steps):
        codes = [(a + b) // 2 for a, b in zip(low, high)]
        probes = run(codes)
        if at_mid is None:
            if any(c != MID for c in codes):
                raise ValueError("the first probe of the code search must be MID")
            at_mid = probes
        for k, probe in enumerate(probes):
            if probe.decision is None:
                raise SpiceError(f"slot {k}: no decision at code {codes[k]} by its "
                                 "read instant")
            if probe.decision:
                low[k] = codes[k]
            else:
                high[k] = codes[k]
    railed = [k for k in range(slots) if high[k] >= CODES or high[k] <= 1]
    if railed:
        raise SpiceError(f"slots {railed} never changed decision over codes 0..{CODES - 1}")
    held = [high[k] if at_mid[k].decision else high[k] - 1 for k in range(slots)]
    return held, at_mid


@dataclass
class Trip:
    """Trip of one slot: data input (V), pad excursion (V), threshold (V)
    and the probes (pad, data input) taken."""
    data: float
    pad: float
    threshold: float
    probes: list = field(default_factory=list)


def pad_search(run, centres, windows, steps):
    """Trip of every slot by bisection of its pad within its window (half
    width, one for all slots or one each) around its centre.

    run(pads) returns one Probe a slot. The trip is the middle of the data
    inputs at the last pads decided 0 and 1. A probe without a decision has
    met the trip so closely that the latch had not resolved by its read, and
    its data input is taken as the trip, with the pad held there. A slot
    never decided both ways inside its window raises SpiceError.
    """
    slots = len(centres)
    if np.ndim(windows) == 0:
        windows = [windows] * slots
    if len(windows) != slots or min(windows) <= 0:
        raise ValueError(f"pad windows {windows!r} for {slots} slots")
    low = [c - w for c, w in zip(centres, windows)]
    high = [c + w for c, w in zip(centres, windows)]
    below = [None] * slots
    above = [None] * slots
    probes = [[] for _ in range(slots)]
    thresholds = [[] for _ in range(slots)]
    for _ in range(steps):
        pads = [(a + b) / 2 for a, b in zip(low, high)]
        found = run(pads)
        for k, probe in enumerate(found):
            probes[k].append((pads[k], probe.data))
            thresholds[k].append(probe.threshold)
            if probe.decision is None:
                low[k] = high[k] = pads[k]
                below[k] = above[k] = probe.data
            elif low[k] == high[k]:
                continue
            elif probe.decision:
                high[k], above[k] = pads[k], probe.data
            else:
                low[k], below[k] = pads[k], probe.data
    missing = [k for k in range(slots) if below[k] is None or above[k] is None]
    if missing:
        raise SpiceError(f"slots {missing} never changed decision within "
                         f"{max(windows) * 1e3:.1f} mV of their pad centre")
    return [Trip((below[k] + above[k]) / 2, (low[k] + high[k]) / 2,
                 float(np.mean(thresholds[k])), probes[k]) for k in range(slots)]


def second_direction(slicer, group):
    """Code direction of the second trip: down for the low slicers, up for
    the high ones, and alternately for the middle ones."""
    eye = slicer % 3
    if eye == 0:
        return -1
    if eye == 2:
        return 1
    return 1 if (group + slicer // 3) % 2 == 0 else -1


def second_code(held, direction, lsb):
    step = max(1, round(SECOND_INPUT / (G_DESIGN * lsb)))
    return check_code(min(max(held + direction * step, 0), CODES - 1))


@dataclass
class SlicerTrim:
    """Offset trim of one slicer, data-input volts."""
    code: int
    untrimmed: float
    trimmed: float
    gain: float
    ctle_gain: float
    second_code: int
    slope: float

    def outer_code(self, target):
        """Code at which the trip reaches target, on this slicer's line."""
        return self.code + (target - self.trimmed) / self.slope


def trim(folder, groups, vdd, runner=None):
    """Offset trim of six slicers for each seed in groups.

    groups holds one mismatch dict a seed, in the form of lane.mismatch()
    (ctle and slice0 to slice5, keys as the blocks' dvt_ parameters; other
    entries are ignored). Returns one list of six SlicerTrim a seed, and
    the number of deck runs.
    """
    runner = runner or Runner(folder, groups, vdd)
    slots = runner.slots
    lsb = 0.30 * vdd / CODES

    held, at_mid = code_search(lambda codes: runner.run(f"code{runner.count:02d}",
                                                        [0.0] * slots, codes, 1), slots)

    residue = pad_search(lambda pads: runner.run(f"residue{runner.count:02d}",
                                                 pads, held, 0),
                         [0.0] * slots, RESIDUE_WINDOW, RESIDUE_STEPS)
    gains_ctle = [ctle_gain(t.probes) for t in residue]

    # second trip, centred on G_DESIGN and wide enough for G_LOW to G_HIGH
    seconds = [second_code(held[k], second_direction(k % SLICERS, k // SLICERS), lsb)
               for k in range(slots)]
    steps = [(seconds[k] - held[k]) * lsb / gains_ctle[k] for k in range(slots)]
    centres = [residue[k].pad + (G_LOW + G_HIGH) / 2 * steps[k] for k in range(slots)]
    windows = [(G_HIGH - G_LOW) / 2 * abs(steps[k]) for k in range(slots)]
    second = pad_search(lambda pads: runner.run(f"second{runner.count:02d}",
                                                pads, seconds, 0),
                        centres, windows, SECOND_STEPS)

    out = []
    for k in range(slots):
        first, other = residue[k], second[k]
        if other.threshold == first.threshold:
            raise SpiceError(f"slot {k}: the two trip codes give one threshold")
        gain = (other.data - first.data) / (other.threshold - first.threshold)
        untrimmed = first.data + gain * (at_mid[k].threshold - first.threshold)
        out.append(SlicerTrim(held[k], untrimmed, first.data, gain, gains_ctle[k],
                              seconds[k], (other.data - first.data) / (seconds[k] - held[k])))
    return [out[g * SLICERS:(g + 1) * SLICERS] for g in range(len(groups))], runner.count


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def outer_threshold(trims):
    """T at the data input: the largest CTLE gain of the run times the level
    spacing."""
    return max(t.ctle_gain for seed in trims for t in seed) * LEVEL_SPACING


def codes_left(trims, outer):
    """Codes left below the lowest code a low slicer needs for -outer, and
    above the highest code a high slicer needs for +outer."""
    low = min(t.outer_code(-outer) for seed in trims for t in seed[0::3])
    high = max(t.outer_code(outer) for seed in trims for t in seed[2::3])
    return math.floor(low), CODES - 1 - math.ceil(high)


def worst(values):
    """Largest magnitude; an empty or non-finite list raises."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise ValueError(f"no worst of {values!r}")
    return max(abs(v) for v in values)


def figures(seed_list, trims, runs):
    outer = outer_threshold(trims)
    low, high = codes_left(trims, outer)
    out = {"offset_trimmed_mv": worst(t.trimmed for s in trims for t in s) * 1e3,
           "offset_untrimmed_mv": worst(t.untrimmed for s in trims for t in s) * 1e3,
           "samples": len(trims),
           "codes_left_low": low,
           "codes_left_high": high,
           "gain_min": min(t.gain for s in trims for t in s),
           "gain_max": max(t.gain for s in trims for t in s),
           "ctle_gain": max(t.ctle_gain for s in trims for t in s),
           "outer_threshold_mv": outer * 1e3,
           "deck_runs": runs}
    for seed, seed_trims in zip(seed_list, trims):
        out[f"offset_trimmed_seed{seed}_mv"] = worst(t.trimmed for t in seed_trims) * 1e3
    return out


def log(text):
    print(f"* {text}", file=sys.stderr, flush=True)


def main():
    cpu_start = deck.cpu_seconds()
    corner = corner_name()
    vdd = float(os.environ.get("SIGNOFF_VDD") or corners()[corner]["vdd"])
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "mismatch" / corner)
    deck.signoff_files()
    seed_list = seeds()
    log(f"mismatch at {corner}, seeds {seed_list}, {SIGMA * 1e3:.0f} mV sigma")
    trims, runs = trim(folder, [slicer_mismatch(s) for s in seed_list], vdd)
    for seed, seed_trims in zip(seed_list, trims):
        for s, t in enumerate(seed_trims):
            log(f"seed {seed} slicer {s}: code {t.code}, untrimmed "
                f"{t.untrimmed * 1e3:.2f} mV, trimmed {t.trimmed * 1e3:.2f} mV, "
                f"G {t.gain:.3f}")
    out = figures(seed_list, trims, runs)
    out["cpu_seconds"] = deck.cpu_seconds() - cpu_start
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    deck.print_cpu_parts()


if __name__ == "__main__":
    main()
