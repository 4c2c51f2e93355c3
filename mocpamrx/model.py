# ---------------------------------------------------------------------------
# model.py: statistical PAM4 eye, bathtub and timing margin
# ---------------------------------------------------------------------------
import importlib.util
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import ndtr, ndtri

from mocpamrx import measure
from mocpamrx.link import (DELAY_CODES, EYE_OF_SLICER, PHASE_OF_SLICER, SLICERS,
                           SYMBOL_VALUE, UI, check_case, check_codes, compress,
                           peak_time, pulse_at, pulse_times, sampling_offsets)
from mocpamrx.pam4 import level_array

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Targets and grids
# ---------------------------------------------------------------------------
TARGET_BER     = 1e-12
Q_TARGET       = float(-ndtri(TARGET_BER))     # 7.03 sigma
VOLT_STEP      = 0.1e-3                        # V, ISI and noise grid
MAP_STEP       = 0.5e-3                        # V, thresholds of the BER map
STEPS_PER_UI   = 128                           # phase grid of map and bathtub
NOISE_REACH    = 9.0                           # sigma, Gaussian kernels
TONE_PHASES    = 64
TAP_DIVISION   = 4                             # jitter lattice per phase step

# A BER below 1e-40 is read as 1e-40. A noise-free eye then steps from the
# floor to about 1/4, and the target is crossed 0.7 of the way between grid
# points. The noise kernels end at 9 sigma, so a BER below about 1e-19 is
# a lower bound.
LOG_FLOOR      = -40.0

# Where no phase of a bathtub reaches the target, one unit of Q shortfall
# counts as UI/10 of time, so that the figure stays negative, continuous and
# still follows the lowest BER.
Q_TIME_SHARE   = 0.1                           # UI per unit of Q


# ---------------------------------------------------------------------------
# Pulse response at the slicer input
# ---------------------------------------------------------------------------

def cursors(case, offset):
    """(values, main): pulse at offset + k ui for every k inside the record.

    values[main] is the main cursor (k = 0), values[main + k] the cursor of
    the symbol sent k UI earlier.
    """
    ui = case["ui_s"]
    record = pulse_times(case)[-1]
    first = min(0, math.ceil(-offset / ui))
    last = max(0, math.floor((record - offset) / ui))
    k = np.arange(first, last + 1)
    return pulse_at(case, offset + k * ui), -first


def isi_reach(case):
    """Bound on sum |c_k| at any offset: the largest |pulse| of each UI, summed."""
    magnitude = np.abs(case["pulse_v"])
    window = np.floor(pulse_times(case) / case["ui_s"]).astype(int)
    starts = np.flatnonzero(np.diff(window, prepend=-1))
    largest = np.maximum.reduceat(magnitude, starts)

    # a cursor between two samples can take the next window's first sample
    following = np.append(magnitude[starts[1:]], 0.0)
    return float(np.sum(np.maximum(largest, following)))


# ---------------------------------------------------------------------------
# ISI distribution at a sampling instant
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class VoltageGrid:
    start: float        # V, centre of bin 0
    step:  float        # V
    count: int

    @property
    def values(self):
        return self.start + self.step * np.arange(self.count)

    @property
    def edges(self):
        return self.start + self.step * (np.arange(self.count + 1) - 0.5)


def voltage_grid(case, step=VOLT_STEP):
    """Grid holding every level's distribution, its compression and its noise."""
    if not step > 0:
        raise ValueError(f"voltage step must be positive, got {step!r}")
    mid = case["mid_v"]
    reach = 1.5 * isi_reach(case)
    low, high = compress(case, [mid - reach, mid + reach])
    low, high = min(low, mid - reach), max(high, mid + reach)

    # each cursor's split between two bins can widen the support by one bin
    cursor_count = pulse_times(case)[-1] / case["ui_s"] + 2
    pad = NOISE_REACH * np.max(case["noise_v_rms"]) + (cursor_count + 4) * step
    below = math.ceil((mid - low + pad) / step)
    above = math.ceil((high - mid + pad) / step)
    return VoltageGrid(mid - below * step, step, below + above + 1)


def _spread(pdf, low, high, cursor, step):
    """pdf convolved with one cursor's four equiprobable values; support grows."""
    out = np.zeros_like(pdf)
    source = pdf[low:high + 1]
    for symbol in SYMBOL_VALUE:
        shift = symbol * cursor / step
        whole = math.floor(shift)
        part = shift - whole
        out[low + whole:high + 1 + whole] += (0.25 * (1 - part)) * source
        if part:
            out[low + whole + 1:high + 2 + whole] += (0.25 * part) * source
    reach = math.ceil(1.5 * abs(cursor) / step) + 1
    return out, low - reach, high + reach


def isi_distribution(isi, step):
    """(pdf, centre): sum of (a_k - 1.5) c_k over equiprobable levels, on (j - centre) step.

    Each cursor's value falls between two grid points and is split between
    them in proportion, which keeps the mean exact.
    """
    isi = np.asarray(isi, dtype=float)
    centre = math.ceil(1.5 * np.sum(np.abs(isi)) / step) + 2 * isi.size + 2
    pdf = np.zeros(2 * centre + 1)
    pdf[centre] = 1.0
    low = high = centre

    # smallest first, so the support stays narrow for most of the passes
    for cursor in isi[np.argsort(np.abs(isi))]:
        if cursor != 0:
            pdf, low, high = _spread(pdf, low, high, cursor, step)
    return pdf, centre


def _deposit(row, position, weights):
    """Add weights at fractional bin positions, split between the two nearest bins."""
    whole = np.floor(position).astype(int)
    part = position - whole
    if whole.min() < 0 or whole.max() + 1 >= row.size:
        raise ValueError("a distribution falls outside its voltage grid")
    row += np.bincount(whole, weights * (1 - part), minlength=row.size)
    row += np.bincount(whole + 1, weights * part, minlength=row.size)


def level_distributions(case, offset, grid):
    """pdf of the slicer input for each sent level at one offset, through the compression."""
    values, main = cursors(case, offset)
    pdf, centre = isi_distribution(np.delete(values, main), grid.step)
    support = np.flatnonzero(pdf)
    isi = grid.step * (support - centre)
    weights = pdf[support]

    out = np.zeros((4, grid.count))
    for level, symbol in enumerate(SYMBOL_VALUE):
        x = compress(case, case["mid_v"] + symbol * values[main] + isi)
        _deposit(out[level], (x - grid.start) / grid.step, weights)
    return out


# ---------------------------------------------------------------------------
# Convolution with noise
# ---------------------------------------------------------------------------

def gaussian_bins(sigma, step):
    """Probabilities of a zero-mean Gaussian in bins of width step, out to NOISE_REACH sigma."""
    if sigma == 0:
        return np.ones(1)
    reach = math.ceil(NOISE_REACH * sigma / step)
    j = np.arange(1, reach + 1)

    # Both tails from ndtr of negative arguments, since 1 - ndtr(x) loses the far tail
    side = ndtr(-(j - 0.5) * step / sigma) - ndtr(-(j + 0.5) * step / sigma)
    centre = 1 - 2 * ndtr(-0.5 * step / sigma)
    return np.concatenate((side[::-1], [centre], side))


def with_noise(pdfs, sigma, step):
    """Each level's pdf convolved with Gaussian input noise of sigma."""
    kernel = gaussian_bins(sigma, step)
    reach = kernel.size // 2
    out = np.zeros_like(pdfs)

    # Direct convolution over each support, because an FFT's rounding floor
    # lies within a decade of the 1e-12 target.
    for level, row in enumerate(pdfs):
        support = np.flatnonzero(row)
        low, high = support[0], support[-1]
        if low < reach or high + reach >= row.size:
            raise ValueError("the noise reaches past the voltage grid")
        out[level, low - reach:high + reach + 1] = np.convolve(row[low:high + 1], kernel)
    return out


def tails(pdfs):
    """P(x > edge) and P(x < edge) of each level at every grid edge."""
    above = np.zeros((pdfs.shape[0], pdfs.shape[1] + 1))
    below = np.zeros_like(above)
    above[:, :-1] = np.cumsum(pdfs[:, ::-1], axis=1)[:, ::-1]
    below[:, 1:] = np.cumsum(pdfs, axis=1)
    return above, below


def _log10(values):
    with np.errstate(divide="ignore"):
        return np.maximum(np.log10(values), LOG_FLOOR)


def _errors(above, below, grid, eyes, thresholds, deltas):
    """log10 P(error | level) of each eye's slicer: (row, level, threshold...).

    Levels at or below the eye fail above its threshold, the others below
    it, each with the threshold moved toward it by delta. Between grid edges
    the tail is interpolated linearly in log10.
    """
    eyes = np.asarray(eyes)
    thresholds = np.asarray(thresholds, dtype=float)
    extra = (None,) * (thresholds.ndim - 1)
    levels = np.arange(4)
    fails_above = levels[None, :] <= eyes[:, None]
    shift = np.where(fails_above, -1.0, 1.0) * np.asarray(deltas, dtype=float)[:, None]
    volts = thresholds[:, None] + shift[(...,) + extra]

    first_edge = grid.start - grid.step / 2
    position = np.clip((volts - first_edge) / grid.step, 0, grid.count)
    low = np.minimum(np.floor(position).astype(int), grid.count - 1)
    part = position - low
    level = levels[(None, slice(None)) + extra]
    side = fails_above[(...,) + extra]
    start = _log10(np.where(side, above[level, low], below[level, low]))
    stop = _log10(np.where(side, above[level, low + 1], below[level, low + 1]))
    return start * (1 - part) + stop * part


def errors_at(case, offset, grid, eyes, thresholds, deltas, sigmas):
    """log10 P(error | level) of each row at one offset as _errors gives it,
    each row with its own noise sigma."""
    pdfs = level_distributions(case, offset, grid)
    eyes = np.asarray(eyes)
    thresholds = np.asarray(thresholds, dtype=float)
    deltas = np.asarray(deltas, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    out = np.empty((eyes.size, 4) + thresholds.shape[1:])
    for sigma in np.unique(sigmas):
        rows = np.flatnonzero(sigmas == sigma)
        above, below = tails(with_noise(pdfs, sigma, grid.step))
        out[rows] = _errors(above, below, grid, eyes[rows], thresholds[rows], deltas[rows])
    return out


# ---------------------------------------------------------------------------
# Convolution with clock jitter
# ---------------------------------------------------------------------------

def untracked_jitter_rms(case):
    """Share of the correlated jitter that the forwarded clock does not track (s rms).

        sigma_untracked = sigma_correlated * 2 sin(pi f_j |skew|),  f_j = 1 / (4 ui)

    The correlated jitter is taken as one tone, and the data sees it |skew|
    earlier or later than the clock, so the two differ by 2 sin(pi f_j
    |skew|) of the tone. f_j is half the 8 GHz clock rate, the highest jitter
    frequency that the edges of one clock phase carry, and no tone below it
    leaves a larger share. Past f_j |skew| = 1/2 the share stays at 2.
    """
    tone = 1 / (4 * case["ui_s"])
    turn = min(tone * abs(case["clock_data_skew_s"]), 0.5)
    return case["jitter_correlated_s_rms"] * 2 * math.sin(math.pi * turn)


def jitter_taps(random_rms, untracked_rms, lattice):
    """(shifts in s, weights): Gaussian random jitter and the untracked tone on a lattice."""
    amplitude = math.sqrt(2) * untracked_rms
    reach = math.ceil(amplitude / lattice) + 1
    tone = np.zeros(2 * reach + 1)
    angles = 2 * np.pi * (np.arange(TONE_PHASES) + 0.5) / TONE_PHASES
    _deposit(tone, reach + amplitude * np.sin(angles) / lattice,
             np.full(TONE_PHASES, 1 / TONE_PHASES))

    weights = np.convolve(tone, gaussian_bins(random_rms, lattice))
    shifts = lattice * (np.arange(weights.size) - (weights.size - 1) / 2)
    keep = weights > 0
    return shifts[keep], weights[keep]


def jitter_average(logs, step, taps):
    """BER averaged over the jitter taps along axis 0 (uniform phase grid of step).

    The sampled log10 BER is interpolated linearly at each shifted phase,
    and the grid's end values hold beyond its ends.
    """
    shifts, weights = taps
    count = logs.shape[0]
    if count < 2:
        if shifts.size > 1:
            raise ValueError("jitter needs a phase grid of at least two points")
        return 10.0 ** logs
    position = shifts / step
    whole = np.floor(position).astype(int)
    part = np.round(position - whole, 9)
    reach = max(-whole.min(), whole.max() + 1)
    padded = np.concatenate([np.repeat(logs[:1], reach, axis=0), logs,
                             np.repeat(logs[-1:], reach, axis=0)])

    # one power per fractional shift, then whole steps are plain slices
    total = np.zeros(logs.shape)
    for fraction in np.unique(part):
        linear = 10.0 ** (padded[:-1] * (1 - fraction) + padded[1:] * fraction)
        chosen = part == fraction
        for shift, weight in zip(whole[chosen], weights[chosen]):
            total += weight * linear[reach + shift:reach + shift + count]
    return total


def _uniform_step(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets must be a non-empty 1-D array of finite times")
    if offsets.size == 1:
        return offsets, 0.0
    steps = np.diff(offsets)
    if steps.min() <= 0 or np.ptp(steps) > 1e-6 * steps.mean():
        raise ValueError("offsets must rise in equal steps")
    return offsets, float(steps.mean())


# ---------------------------------------------------------------------------
# BER map and contour
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class BerMap:
    offsets:    np.ndarray      # s after the start of the decided symbol
    thresholds: np.ndarray      # V at the slicer's data input
    ber:        np.ndarray      # eye, offset, threshold


def ber_map(case, offsets=None, thresholds=None, delta=0.0, random_jitter=True,
            volt_step=VOLT_STEP):
    """BER of each eye at every phase and threshold, noise and jitter included.

    The BER of an eye is the error probability of its slicer for the worst
    of the four sent levels, with the larger noise of the eye's two slicers.
    delta (V, one value or one an eye) moves the threshold toward each level
    before the error is read.
    """
    case = check_case(case)
    ui = case["ui_s"]
    peak = peak_time(case)
    if offsets is None:
        offsets = peak + ui / STEPS_PER_UI * np.arange(-STEPS_PER_UI, STEPS_PER_UI + 1)
    offsets, step = _uniform_step(offsets)
    if thresholds is None:
        swing = 2 * float(pulse_at(case, peak))
        thresholds = case["mid_v"] + np.arange(-swing, swing + MAP_STEP / 2, MAP_STEP)
    thresholds = np.asarray(thresholds, dtype=float)
    deltas = np.broadcast_to(np.asarray(delta, dtype=float), (3,))

    grid = voltage_grid(case, volt_step)
    eyes = np.arange(3)
    sigmas = [case["noise_v_rms"][EYE_OF_SLICER == eye].max() for eye in eyes]
    rows = np.broadcast_to(thresholds, (3, thresholds.size))
    logs = np.empty((offsets.size, 3, 4, thresholds.size))
    for index, offset in enumerate(offsets):
        logs[index] = errors_at(case, offset, grid, eyes, rows, deltas, sigmas)

    random = case["jitter_random_s_rms"] if random_jitter else 0.0
    lattice = (step or ui / STEPS_PER_UI) / TAP_DIVISION
    taps = jitter_taps(random, untracked_jitter_rms(case), lattice)
    ber = jitter_average(logs, step, taps).max(axis=2)
    return BerMap(offsets, thresholds, np.moveaxis(ber, 0, 1))


def _crossing(x0, y0, x1, y1, level):
    return x0 + (x1 - x0) * (level - y0) / (y1 - y0)


def contour(ber_map, target=TARGET_BER):
    """(low, high) thresholds of each eye's open region at target, (eye, offset); NaN where shut."""
    limit = math.log10(target)
    logs = _log10(ber_map.ber)
    volts = ber_map.thresholds
    low = np.full(logs.shape[:2], np.nan)
    high = np.full(logs.shape[:2], np.nan)
    for eye in range(logs.shape[0]):
        for index, row in enumerate(logs[eye]):
            best = int(np.argmin(row))
            if row[best] > limit:
                continue
            shut_below = np.flatnonzero(row[:best] > limit)
            shut_above = np.flatnonzero(row[best:] > limit)
            if shut_below.size == 0 or shut_above.size == 0:
                raise ValueError("the thresholds do not reach the contour on both sides")
            i = shut_below[-1]
            low[eye, index] = _crossing(volts[i], row[i], volts[i + 1], row[i + 1], limit)
            i = best + shut_above[0]
            high[eye, index] = _crossing(volts[i - 1], row[i - 1], volts[i], row[i], limit)
    return low, high


# ---------------------------------------------------------------------------
# Front-end figures
# ---------------------------------------------------------------------------

def first_post_cursor(case, codes):
    """First post-cursor over the main cursor at each phase's trained
    instant, read on the symbol it resolves; the larger magnitude, signed."""
    case = check_case(case)
    check_codes(codes)
    ratios = []
    for instant in resolved_offsets(case, sampling_offsets(case)[codes.delay]):
        values, main = cursors(case, instant)
        if values[main] <= 0 or main + 1 >= values.size:
            raise ValueError(f"no main and first post-cursor at {instant:.4e} s")
        ratios.append(values[main + 1] / values[main])
    return float(max(ratios, key=abs))


def target_eye_height(case, points=32):
    """Height of the worst of the three eyes at 1e-12 with no noise (V), at
    the phase within half a UI of the eye centre where it is largest; 0
    where no phase opens every eye. Jitter and compression stay in."""
    case = check_case(dict(case, noise_v_rms=0.0))
    ui = case["ui_s"]
    offsets = eye_centre(case) + ui / (2 * points) * np.arange(-points, points + 1)
    low, high = contour(ber_map(case, offsets=offsets))
    heights = np.min(high - low, axis=0)
    heights = heights[np.isfinite(heights)]
    return float(heights.max()) if heights.size else 0.0


# ---------------------------------------------------------------------------
# Bathtub
# ---------------------------------------------------------------------------

def eye_centre(case, points_per_ui=64):
    """Offset after a symbol's start where its noise-free eye opens widest (s).

        h(t) = c_0(t) / 3 - sum over k != 0 of |c_k(t)|

    h is the worst-case half height of each PAM4 eye for levels of +-1 and
    +-1/3, taken over [peak - ui, peak + ui) as the link model places its
    samples.
    """
    ui = case["ui_s"]
    peak = peak_time(case)
    offsets = peak - ui + ui * np.arange(2 * points_per_ui) / points_per_ui
    heights = []
    for offset in offsets:
        values, main = cursors(case, offset)
        heights.append(values[main] / 3 - (np.abs(values).sum() - abs(values[main])))
    return float(offsets[int(np.argmax(heights))])


def resolved_offsets(case, instants):
    """Each instant moved by whole UI to within ui/2 of the eye centre (s).

    A sample that the link model gives one symbol can lie nearer the eye of
    the next or the previous one, which its decision then follows; training
    may centre there, and the data is then taken one symbol later or earlier.
    """
    ui = case["ui_s"]
    instants = np.asarray(instants, dtype=float)
    return instants - ui * np.round((instants - eye_centre(case)) / ui)


@dataclass(frozen=True)
class Bathtub:
    shifts:   np.ndarray        # s from each phase's trained instant
    instants: np.ndarray        # s after the start of the resolved symbol, a phase
    centre:   int               # index of the zero shift
    ber:      np.ndarray        # slicer, shift

    @property
    def offsets(self):
        """Each slicer's sample after the start of its symbol at each shift (slicer, shift)."""
        return self.instants[PHASE_OF_SLICER][:, None] + self.shifts

    @property
    def worst(self):
        return self.ber.max(axis=0)


def trained_thresholds(case, codes):
    return case["thresholds_v"][np.arange(SLICERS), np.asarray(codes.thresholds)]


def bathtub(case, codes, random_jitter=True, steps_per_ui=STEPS_PER_UI,
            volt_step=VOLT_STEP):
    """BER of each slicer at its trained threshold, one UI either side of its trained instant.

    Each slicer is read at its own phase's instant at the trained delay code
    (sampling_offsets), so the clk0 to clk180 spacing at the code is inside,
    against the symbol whose eye that instant lies in (resolved_offsets).
    The trained codes carry the thresholds' quantisation and the phase's, so
    neither is taken off again. Each slicer's noise, random jitter and the
    untracked tone are convolved; decision memory moves each threshold
    toward the level being read.
    """
    case = check_case(case)
    check_codes(codes)
    if not isinstance(steps_per_ui, int) or steps_per_ui < 4:
        raise ValueError(f"steps_per_ui must be a whole number of at least 4, got {steps_per_ui!r}")
    ui = case["ui_s"]
    step = ui / steps_per_ui
    shifts = step * np.arange(-steps_per_ui, steps_per_ui + 1)
    instants = resolved_offsets(case, sampling_offsets(case)[codes.delay])

    grid = voltage_grid(case, volt_step)
    thresholds = trained_thresholds(case, codes)
    deltas = np.full(SLICERS, case["decision_memory_v"])
    sigmas = case["noise_v_rms"]
    logs = np.empty((shifts.size, SLICERS, 4))

    # phases whose instants coincide share their distributions
    for instant in np.unique(instants):
        rows = np.flatnonzero(instants[PHASE_OF_SLICER] == instant)
        for index, shift in enumerate(shifts):
            logs[index, rows] = errors_at(case, instant + shift, grid, EYE_OF_SLICER[rows],
                                          thresholds[rows], deltas[rows], sigmas[rows])

    random = case["jitter_random_s_rms"] if random_jitter else 0.0
    taps = jitter_taps(random, untracked_jitter_rms(case), step / TAP_DIVISION)
    ber = jitter_average(logs, step, taps).max(axis=2)
    return Bathtub(shifts, instants, steps_per_ui, ber.T)


def q_slack(ber, target=TARGET_BER):
    """Q of each BER less the target's Q; positive where the BER is below the target."""
    ber = np.clip(np.asarray(ber, dtype=float), 10.0 ** LOG_FLOOR, 1.0)
    return -ndtri(ber) - float(-ndtri(target))


def signed_reach(offsets, ber, centre, ui, target=TARGET_BER):
    """Signed distance from offsets[centre] to the target contour of one bathtub (s).

        d = + min over crossings of |t_c - t0|                    BER(t0) <= target
        d = - min over crossings of |t_c - t0|                    BER(t) <= target elsewhere
        d = - min over phases of ( |t - t0| - lambda q(t) )       BER above target everywhere

    The crossings t_c are where log10 BER meets the target, placed by linear
    interpolation between grid points. q is the Q slack of the BER at each
    grid phase and lambda = Q_TIME_SHARE ui, so a bathtub that never reaches
    the target gives a negative figure that still follows its lowest BER.
    """
    offsets = np.asarray(offsets, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if offsets.shape != ber.shape or offsets.ndim != 1 or not 0 <= centre < offsets.size:
        raise ValueError("a bathtub needs one BER for each offset and its centre inside")
    if not (np.all(np.isfinite(ber)) and np.all(ber >= 0)):
        raise ValueError("the bathtub holds a BER that is negative or not finite")
    limit = math.log10(target)
    logs = _log10(ber)
    reached = logs <= limit
    t0 = offsets[centre]

    # no phase reaches the target
    if not reached.any():
        cost = np.abs(offsets - t0) - Q_TIME_SHARE * ui * q_slack(ber, target)
        return -float(cost.min())

    # nearest crossing of the contour
    if reached[centre] and (reached[0] or reached[-1]):
        raise ValueError("the bathtub stays below the target to an end of its window")
    crossings = np.flatnonzero(reached[:-1] != reached[1:])
    points = np.array([_crossing(offsets[i], logs[i], offsets[i + 1], logs[i + 1], limit)
                       for i in crossings])
    reach = float(np.abs(points - t0).min())
    if reach > min(t0 - offsets[0], offsets[-1] - t0):
        raise ValueError("a crossing nearer than the one found may lie outside the window")
    return reach if reached[centre] else -reach


def vertical_margin(ber, sigma, target=TARGET_BER):
    """Noise sigma times the Q slack of each BER (V); negative above the target.

    Where the tail at a threshold is the noise's own Gaussian this is the
    distance that the threshold can still move before the BER reaches the
    target.
    """
    return sigma * q_slack(ber, target)


# ---------------------------------------------------------------------------
# Timing margin
# ---------------------------------------------------------------------------

def repeatability(case, delays):
    """Largest move of either phase's sampling offset from the first seed's (s).

        e_repeat = max over seeds and phases of | (x - x_first + ui/2) mod ui - ui/2 |

    x is the sampling offset (sampling_offsets) at the delay code trained
    with each seed. The wrap counts two codes one UI apart, which sample the
    same phase of the eye, as one.
    """
    case = check_case(case)
    try:
        delays = list(delays)
    except TypeError:
        raise ValueError(f"delays must list one delay code a seed, got {delays!r}") from None
    if not delays:
        raise ValueError("repeatability needs the delay code of at least one seed")
    for index, delay in enumerate(delays):
        if isinstance(delay, bool) or not isinstance(delay, (int, np.integer)) \
                or not 0 <= delay < DELAY_CODES:
            raise ValueError(f"delays[{index}] must be a delay code 0..{DELAY_CODES - 1}, "
                             f"got {delay!r}")
    ui = case["ui_s"]
    offsets = sampling_offsets(case)[delays]
    moves = np.mod(offsets - offsets[0] + ui / 2, ui) - ui / 2
    return float(np.abs(moves).max())


def _outside_term(name, value):
    number = isinstance(value, (int, float, np.integer, np.floating)) \
        and not isinstance(value, bool)
    if not (number and math.isfinite(value) and value >= 0):
        raise ValueError(f"{name} must be finite and not negative, got {value!r}")
    return float(value)


def timing_margin(case, codes, *, repeatability_s, spacing_spread_s,
                  steps_per_ui=STEPS_PER_UI, volt_step=VOLT_STEP):
    """(margin in UI, budget by name) at 1e-12 for the trained codes.

        margin = 2 (d - e_spread - e_repeat) / ui

    d is the signed reach of the bathtub at the trained codes (signed_reach),
    worst of the six slicers. Each slicer is read at its own phase's instant,
    so the clk0 to clk180 spacing at the trained delay code is inside it,
    with each slicer's noise, random jitter and the untracked tone; decision
    memory moves its thresholds. Outside it stand e_spread, 3 sigma of the
    clk0 to clk180 spacing over mismatch seeds from the clock path's bench,
    and e_repeat, the training's repeatability over seeds (repeatability).
    """
    case = check_case(case)
    check_codes(codes)
    outside = {
        "spacing_spread": _outside_term("spacing_spread_s", spacing_spread_s),
        "repeatability":  _outside_term("repeatability_s", repeatability_s),
    }
    ui = case["ui_s"]
    tub = bathtub(case, codes, steps_per_ui=steps_per_ui, volt_step=volt_step)
    reach = np.array([signed_reach(tub.shifts, tub.ber[s], tub.centre, ui)
                      for s in range(SLICERS)])
    worst = int(np.argmin(reach))
    at_phase = tub.ber[:, tub.centre]
    vertical = vertical_margin(at_phase, case["noise_v_rms"])

    total = sum(outside.values())
    margin = 2 * (reach[worst] - total) / ui

    budget = {"distance_ps": float(reach[worst]) * 1e12, "worst_slicer": worst}
    budget.update({f"{name}_ps": value * 1e12 for name, value in outside.items()})
    budget.update({
        "outside_ps":              total * 1e12,
        "log10_ber":               float(_log10(at_phase.max())),
        "vertical_margin_mv":      float(vertical.min()) * 1e3,
        "random_jitter_rms_ps":    case["jitter_random_s_rms"] * 1e12,
        "untracked_jitter_rms_ps": untracked_jitter_rms(case) * 1e12,
        "noise_mv":                float(case["noise_v_rms"].max()) * 1e3,
        "decision_memory_mv":      case["decision_memory_v"] * 1e3,
    })
    return float(margin), budget


# ---------------------------------------------------------------------------
# Bathtub plot
# ---------------------------------------------------------------------------

PLOT_LABEL = "generated by mocpamrx/model.py from model cases"


def bathtub_plot(bathtubs, path, title, ui=UI):
    """PNG of the worst slicer's BER against the shift from each phase's trained
    instant, one line a bathtub (dict label -> Bathtub)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not bathtubs:
        raise ValueError("no bathtub to plot")
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for label, tub in bathtubs.items():
        ax.semilogy(tub.shifts / ui, np.maximum(tub.worst, 1e-30), lw=1.2, label=label)
    ax.axhline(TARGET_BER, color="grey", lw=0.8, ls="--")
    ax.set_ylim(1e-30, 1)
    ax.set_xlim(-0.75, 0.75)
    ax.set_xlabel("shift from the trained instant (UI)")
    ax.set_ylabel("BER, worst of six slicers")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.text(0.99, 0.01, PLOT_LABEL, ha="right", va="bottom", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


# ---------------------------------------------------------------------------
# Noise-free eye against the transistor eye
# ---------------------------------------------------------------------------

def slicer_waveform(case, levels, points_per_ui=64):
    """(t, x): slicer input for the given levels, symbol n launched at n ui."""
    ui = case["ui_s"]
    levels = level_array(levels)
    step = ui / points_per_ui
    pulse = pulse_at(case, step * np.arange(math.ceil(pulse_times(case)[-1] / step) + 1))
    impulses = np.zeros(levels.size * points_per_ui)
    impulses[::points_per_ui] = SYMBOL_VALUE[levels]
    x = compress(case, case["mid_v"] + fftconvolve(impulses, pulse))
    return step * np.arange(x.size), x


def noise_free_eye(case, levels, first=0, points_per_ui=64, phases=64, t_first=None):
    """Pam4Eye of the model's waveform for these levels, measured from symbol first on.

    Earlier symbols only add their ISI. The eye is centred with
    measure.align_eye unless t_first (centre of symbol first) is given.
    """
    return waveform_eye(check_case(case), levels, first, points_per_ui, phases, t_first)


def waveform_eye(case, levels, first=0, points_per_ui=64, phases=64, t_first=None):
    """Pam4Eye of noise_free_eye on a case that holds only the waveform keys
    (ui_s, pulse_dt_s, pulse_v, mid_v and the compression tables), already
    checked by the caller."""
    levels = level_array(levels)
    if not 0 <= first < levels.size:
        raise ValueError(f"first must index the levels, got {first!r}")
    ui = case["ui_s"]
    t, x = slicer_waveform(case, levels, points_per_ui)
    guess = first * ui + peak_time(case)
    keep = t >= guess - ui
    if t_first is None:
        t_first = measure.align_eye(t[keep], x[keep], levels[first:], ui, guess, 1, phases)
    return measure.eye_pam4(t[keep], x[keep], levels[first:], ui, t_first, phases)


def eye_errors_pct(model_eye, transistor_eye):
    """Height and width errors, 100 |model - transistor| / transistor, worst of three eyes."""
    heights, widths = [], []
    pairs = zip(model_eye.eyes, transistor_eye.eyes, strict=True)
    for index, (ours, theirs) in enumerate(pairs):
        if not (theirs.height > 0 and theirs.width > 0):
            raise ValueError(f"transistor eye {index} is shut, so no error can be formed")
        if not (math.isfinite(ours.height) and math.isfinite(ours.width)):
            raise ValueError(f"model eye {index} is not finite")
        heights.append(100 * abs(ours.height - theirs.height) / theirs.height)
        widths.append(100 * abs(ours.width - theirs.width) / theirs.width)
    if len(heights) != 3:
        raise ValueError(f"a PAM4 eye has three openings, got {len(heights)}")
    return {"model_height_error_pct": max(heights), "model_width_error_pct": max(widths)}


# ---------------------------------------------------------------------------
# Pulse response for a Touchstone channel
# ---------------------------------------------------------------------------

_CHANNEL = {}


def _fit_channel():
    if "module" not in _CHANNEL:
        spec = importlib.util.spec_from_file_location(
            "fit_channel", ROOT / "channel" / "fit_channel.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        _CHANNEL["module"] = module
    return _CHANNEL["module"]


def read_s21(path):
    """(f, S21) of a two-port Touchstone file, referred to 50 ohm."""
    import skrf

    try:
        network = skrf.Network(str(path))
    except Exception as exc:    # skrf raises many kinds on a garbled file
        raise ValueError(f"cannot read Touchstone file {path}: {exc}") from None
    if network.nports != 2:
        raise ValueError(f"{path} holds {network.nports} ports, a channel has 2")
    if not np.allclose(network.z0, 50.0):
        network.renormalize(50.0)
    f = np.asarray(network.f, dtype=float)
    s21 = np.asarray(network.s[:, 1, 0])
    if f.size < 2 or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError(f"{path} needs rising frequencies above DC")
    if not np.all(np.isfinite(s21)) or np.any(s21 == 0):
        raise ValueError(f"{path} holds S21 values that are zero or not finite")
    return f, s21


def touchstone_pulse(case, path):
    """Case pulse response with the package trace replaced by the channel in a Touchstone file.

        pulse_user = IFFT( FFT(pulse_case) * S21_user / S21_reference )

    S21_reference is the case's own trace alone in scikit-rf, since the pads
    are on-die and stay in the case's pulse. The delay between the two
    traces is taken out of the ratio before it is interpolated onto the FFT
    grid and put back after, and the record grows by any extra delay. Below
    the file's first frequency the ratio runs straight to its magnitude
    there at DC, and above its last it holds.
    """
    case = check_case(case)
    channel = _fit_channel()
    f, s21 = read_s21(path)
    length = channel.trace_length(channel.TRACES[f"chan_{case['trace']}"])
    ratio = s21 / channel.reference_s21(f, length)
    lead = channel.best_delay(f, ratio)
    ratio = ratio * np.exp(-2j * np.pi * f * lead)

    # FFT grid of the record, long enough for a later arrival
    dt = case["pulse_dt_s"]
    pulse = case["pulse_v"]
    count = pulse.size + max(0, math.ceil(round(-lead / dt, 6)))
    grid = np.fft.rfftfreq(count, dt)
    known = np.concatenate(([0.0], f))
    values = np.concatenate(([abs(ratio[0])], ratio))
    on_grid = np.interp(grid, known, values.real) + 1j * np.interp(grid, known, values.imag)

    spectrum = np.fft.rfft(pulse, count) * on_grid * np.exp(2j * np.pi * grid * lead)
    return np.fft.irfft(spectrum, count)
