# ---------------------------------------------------------------------------
# training.py: reference training steps for the receiver sequencer
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from mocpamrx.pam4 import PRBS15_LONGEST_ONES, PRBS15_LONGEST_ZEROS

# Ones fraction of each slicer on equiprobable levels (q = 1 above threshold)
LOW_SLICER_ONES   = 0.75
MID_SLICER_ONES   = 0.5
HIGH_SLICER_ONES  = 0.25

# Sweep tolerances in ones fraction
MIDDLE_TOLERANCE  = 1 / 64
PLATEAU_TOLERANCE = 1 / 16
PLATEAU_MIN_CODES = 3


def _fractions(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)) or array.min() < 0 or array.max() > 1:
        raise ValueError(f"{name} must hold fractions in [0, 1]")
    return array


def runs(mask):
    """(first, last) index pairs of each run of True in mask."""
    mask = np.asarray(mask, dtype=bool)
    edges = np.diff(np.concatenate(([0], mask.astype(np.int8), [0])))
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1) - 1
    return list(zip(starts.tolist(), stops.tolist()))


def _widest(pairs):
    # first of equal-width runs, so the lower codes win a tie
    return max(pairs, key=lambda run: (run[1] - run[0], -run[0]))


# ---------------------------------------------------------------------------
# Offset and termination search
# ---------------------------------------------------------------------------

def step_search(out_at, start, lo, hi, max_steps, up=1):
    """(code, flag): first code from start where the output changes.

    up is the code step that raises the threshold, which drives an output of 1
    towards 0. The flag is set when the limit or max_steps comes first.
    """
    if up not in (1, -1):
        raise ValueError(f"up must be +1 or -1, got {up!r}")
    if not lo <= start <= hi:
        raise ValueError(f"start code {start} lies outside {lo}..{hi}")
    if max_steps < 1:
        raise ValueError("max_steps must be at least 1")

    def read(code):
        value = out_at(code)
        if value not in (0, 1):
            raise ValueError(f"comparator gave {value!r} at code {code}")
        return int(value)

    first = read(start)
    direction = up if first else -up
    code = start
    for _ in range(max_steps):
        if not lo <= code + direction <= hi:
            return code, True
        code += direction
        if read(code) != first:
            return code, False
    return code, True


# ---------------------------------------------------------------------------
# Threshold sweeps
# ---------------------------------------------------------------------------

def middle_threshold(ones_fraction_by_code, tolerance=MIDDLE_TOLERANCE):
    """(code, flag): middle of the codes nearest 1/2 ones, flag if 1/2 is never crossed.

    Codes are positions in the sweep. Codes within tolerance of the nearest
    are taken with it, because an open middle eye gives a plateau at 1/2
    rather than a single crossing.
    """
    fraction = _fractions(ones_fraction_by_code, "ones fraction")
    crossed = fraction.min() <= MID_SLICER_ONES <= fraction.max()

    # A short count window leaves the plateau a few percent off 1/2, so the
    # plateau is taken first and the nearest codes only without one.
    near = runs(np.abs(fraction - MID_SLICER_ONES) <= PLATEAU_TOLERANCE)
    if near:
        first, last = _widest(near)
        if last - first + 1 >= PLATEAU_MIN_CODES:
            return (first + last) // 2, not crossed
    distance = np.abs(fraction - MID_SLICER_ONES)
    first, last = _widest(runs(distance <= distance.min() + tolerance))
    return (first + last) // 2, not crossed


def plateau_threshold(ones_fraction_by_code, target,
                      tolerance=PLATEAU_TOLERANCE, min_codes=PLATEAU_MIN_CODES):
    """(code, flag): centre of the widest plateau at target ones.

    Without a plateau of min_codes the code nearest the target is returned
    and flagged.
    """
    fraction = _fractions(ones_fraction_by_code, "ones fraction")
    near = runs(np.abs(fraction - target) <= tolerance)
    if near:
        first, last = _widest(near)
        if last - first + 1 >= min_codes:
            return (first + last) // 2, False
    return int(np.argmin(np.abs(fraction - target))), True


# ---------------------------------------------------------------------------
# PRBS15 checker
# ---------------------------------------------------------------------------

def prbs_checker_errors(msb_bits):
    """Bits in error: mispredicted by b[n-14] ^ b[n-15], or past the longest run."""
    bits = np.asarray(msb_bits)
    if bits.ndim != 1 or bits.size <= 15:
        raise ValueError("the checker needs more than 15 bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("MSB stream holds values other than 0 and 1")
    bits = bits.astype(np.int8)

    wrong = np.zeros(bits.size, dtype=bool)
    wrong[15:] = bits[15:] != (bits[1:-14] ^ bits[:-15])

    # A dead stream of zeros satisfies the predictor, so overlong runs count too
    length = np.ones(bits.size, dtype=int)
    for n in range(1, bits.size):
        if bits[n] == bits[n - 1]:
            length[n] = length[n - 1] + 1
    limit = np.where(bits == 1, PRBS15_LONGEST_ONES, PRBS15_LONGEST_ZEROS)
    return int(np.count_nonzero(wrong | (length > limit)))


# ---------------------------------------------------------------------------
# Delay scan
# ---------------------------------------------------------------------------

def widest_run(errors_by_code, codes, prefer_inner=True):
    """(code, flag, touched): centre of the widest error-free run.

    With prefer_inner (the coarse scan) a run that touches neither end of
    the scan is preferred, and failing that the widest run is taken. Without
    it (the fine scan) the widest run is taken. touched is set when the run
    taken touches an end, and the flag when no code is error-free.
    """
    errors = np.asarray(errors_by_code, dtype=float)
    codes = np.asarray(codes)
    if errors.ndim != 1 or errors.size == 0 or codes.shape != errors.shape:
        raise ValueError("errors and codes must be non-empty and of one length")
    if not np.all(np.isfinite(errors)) or errors.min() < 0:
        raise ValueError("error counts must be finite and not negative")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("codes must be strictly increasing")

    clean = runs(errors == 0)
    if not clean:
        return int(codes[np.argmin(errors)]), True, False
    last = errors.size - 1
    inner = [run for run in clean if run[0] > 0 and run[1] < last]
    first, final = _widest(inner if prefer_inner and inner else clean)
    touched = first == 0 or final == last
    return int(codes[first] + codes[final]) // 2, False, touched


# ---------------------------------------------------------------------------
# Training sequence
# ---------------------------------------------------------------------------

@dataclass
class Training:
    delay: int
    thresholds: tuple          # codes of the low, mid and high slicers
    flags: dict = field(default_factory=dict)
    touched: bool = False      # the fine run reached an end of the scan

    @property
    def flagged(self):
        return any(self.flags.values())


def _sweep(link, slicer, delay, codes):
    return [link.ones_fraction(slicer, delay, code) for code in codes]


def _pick(codes, result):
    index, flag = result
    return int(codes[index]), flag


def _outer(link, delay, codes):
    low = _pick(codes, plateau_threshold(_sweep(link, "low", delay, codes), LOW_SLICER_ONES))
    high = _pick(codes, plateau_threshold(_sweep(link, "high", delay, codes), HIGH_SLICER_ONES))
    return low, high


def _delay_scan(link, codes, thresholds, msb_only):
    errors = [link.errors(code, thresholds, msb_only) for code in codes]
    return widest_run(errors, codes, prefer_inner=msb_only)


def train(link, threshold_codes=range(256), delay_codes=range(128),
          coarse_step=4, reset_delay=0, reset_thresholds=(128, 128, 128)):
    """Middle threshold, coarse delay, outer thresholds, fine delay, final thresholds."""
    threshold_codes = np.asarray(threshold_codes)
    delay_codes = np.asarray(delay_codes)
    flags = {}

    # middle threshold at the reset phase
    mid, flags["middle"] = _pick(threshold_codes, middle_threshold(
        _sweep(link, "mid", reset_delay, threshold_codes)))
    thresholds = (reset_thresholds[0], mid, reset_thresholds[2])

    # coarse delay on MSB errors
    delay, flags["coarse_delay"], _ = _delay_scan(
        link, delay_codes[::coarse_step], thresholds, msb_only=True)

    # outer thresholds at the coarse phase
    (low, flags["outer_low"]), (high, flags["outer_high"]) = _outer(
        link, delay, threshold_codes)
    thresholds = (low, mid, high)

    # fine delay on symbol errors
    delay, flags["fine_delay"], touched = _delay_scan(
        link, delay_codes, thresholds, msb_only=False)

    # final thresholds
    mid, flags["final_mid"] = _pick(threshold_codes, middle_threshold(
        _sweep(link, "mid", delay, threshold_codes)))
    (low, flags["final_low"]), (high, flags["final_high"]) = _outer(
        link, delay, threshold_codes)

    return Training(delay, (low, mid, high), flags, touched)
