# ---------------------------------------------------------------------------
# measure.py: waveform figures for the lane and block benches
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from mocpamrx.pam4 import level_array

MIN_SYMBOLS_PER_LEVEL = 32
MIN_COMPARED          = 64


def waveform(t, v):
    """Checked float arrays of one waveform: same length, finite, t increasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("a waveform needs at least two time points")
    if v.shape != t.shape:
        raise ValueError(f"{v.size} values against {t.size} time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time points are not strictly increasing")
    return t, v


def _positive(value, name):
    if not (isinstance(value, (int, float, np.number)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


def _finite(value, name):
    if not (isinstance(value, (int, float, np.number)) and math.isfinite(value)):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times where v crosses level on 'rise' or 'fall', linearly interpolated."""
    t, v = waveform(t, v)
    level = _finite(level, "level")
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# ---------------------------------------------------------------------------
# PAM4 eye
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class EyeOpening:
    height: float          # V at the best phase, zero or less when closed
    width: float           # UI of the open run around the best phase
    phase: float           # s from t_first to the middle of the open run
    voltage: float         # V, middle of the opening at that phase
    at_window_end: bool    # open run reaches an end of the phase window


@dataclass(frozen=True)
class Pam4Eye:
    eyes: tuple            # EyeOpening of eyes 0, 1 and 2, bottom up
    worst_height: float    # V
    worst_width: float     # UI
    symbols: int           # symbols inside the waveform


def _phase_grid(ui, phases):
    """phases offsets over [-ui/2, ui/2)."""
    if not isinstance(phases, (int, np.integer)) or phases < 4:
        raise ValueError(f"phases must be an integer of at least 4, got {phases!r}")
    return -ui / 2 + ui * np.arange(phases) / phases


def _symbol_centres(t, levels, ui, t_first, offsets):
    """Centres and levels of the symbols whose whole window lies in the waveform."""
    centres = t_first + ui * np.arange(levels.size)
    early = min(offsets[0], -ui / 2)
    late = max(offsets[-1], ui / 2)
    inside = (centres + early >= t[0]) & (centres + late <= t[-1])
    counts = np.bincount(levels[inside], minlength=4)
    if counts.min() < MIN_SYMBOLS_PER_LEVEL:
        raise ValueError(f"symbols per level inside the waveform {counts.tolist()}, "
                         f"fewer than {MIN_SYMBOLS_PER_LEVEL}")
    return centres[inside], levels[inside]


def _opening(samples, levels, k):
    return samples[levels >= k + 1].min(axis=0) - samples[levels <= k].max(axis=0)


def eye_openings(t, v, levels, ui, t_first, offsets):
    """(openings[eye, offset], centres, levels) of the symbols used."""
    t, v = waveform(t, v)
    levels = level_array(levels)
    centres, levels = _symbol_centres(t, levels, ui, t_first, offsets)

    samples = np.interp(centres[:, None] + offsets[None, :], t, v)
    openings = np.array([_opening(samples, levels, k) for k in range(3)])
    return openings, centres, levels


def _zero_between(x0, y0, x1, y1):
    return x0 + (x1 - x0) * y0 / (y0 - y1)


def open_interval(offsets, opening, best):
    """Ends of the run of opening > 0 around index best, interpolated to zero."""
    last = opening.size - 1
    left = right = best
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    while right < last and opening[right + 1] > 0:
        right += 1

    start = offsets[left] if left == 0 else _zero_between(
        offsets[left - 1], opening[left - 1], offsets[left], opening[left])
    stop = offsets[right] if right == last else _zero_between(
        offsets[right], opening[right], offsets[right + 1], opening[right + 1])
    return start, stop, left == 0 or right == last


def _eye_opening(t, v, centres, levels, ui, offsets, opening, k):
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        phase, width, at_end = offsets[best], 0.0, False
    else:
        start, stop, at_end = open_interval(offsets, opening, best)
        phase, width = (start + stop) / 2, (stop - start) / ui

    samples = np.interp(centres + phase, t, v)
    top = samples[levels >= k + 1].min()
    bottom = samples[levels <= k].max()
    return EyeOpening(float(opening[best]), float(width), float(phase),
                      float((top + bottom) / 2), bool(at_end))


def eye_pam4(t, v, levels, ui, t_first, phases=64):
    """Data-aided PAM4 eye; symbol n is centred near t_first + n*ui."""
    ui = _positive(ui, "ui")
    t_first = _finite(t_first, "t_first")
    offsets = _phase_grid(ui, phases)
    openings, centres, kept = eye_openings(t, v, levels, ui, t_first, offsets)
    t, v = waveform(t, v)
    eyes = tuple(_eye_opening(t, v, centres, kept, ui, offsets, openings[k], k)
                 for k in range(3))
    return Pam4Eye(eyes,
                   min(e.height for e in eyes),
                   min(e.width for e in eyes),
                   int(kept.size))


def eye_pam4_joined(waves, ui, t_first, phases=64):
    """Data-aided PAM4 eye over several runs of one deck, each a (t, v,
    levels) with symbol n of its levels centred near t_first + n*ui."""
    ui = _positive(ui, "ui")
    t_first = _finite(t_first, "t_first")
    if not waves:
        raise ValueError("no waveforms to join")
    offsets = _phase_grid(ui, phases)
    parts = []
    for t, v, levels in waves:
        t, v = waveform(t, v)
        levels = level_array(levels)
        centres = t_first + ui * np.arange(levels.size)
        inside = (centres - ui / 2 >= t[0]) & (centres + ui / 2 <= t[-1])
        parts.append((t, v, centres[inside], levels[inside]))
    kept = np.concatenate([p[3] for p in parts])
    counts = np.bincount(kept, minlength=4)
    if counts.min() < MIN_SYMBOLS_PER_LEVEL:
        raise ValueError(f"symbols per level inside the waveforms {counts.tolist()}, "
                         f"fewer than {MIN_SYMBOLS_PER_LEVEL}")

    def samples_at(shifts):
        return np.concatenate([np.interp(c[:, None] + shifts[None, :], t, v)
                               for t, v, c, _ in parts])

    samples = samples_at(offsets)
    eyes = []
    for k in range(3):
        opening = _opening(samples, kept, k)
        best = int(np.argmax(opening))
        if opening[best] <= 0:
            phase, width = offsets[best], 0.0
            at_end = False
        else:
            start, stop, at_end = open_interval(offsets, opening, best)
            phase, width = (start + stop) / 2, (stop - start) / ui
        at_phase = samples_at(np.array([phase]))[:, 0]
        top = at_phase[kept >= k + 1].min()
        bottom = at_phase[kept <= k].max()
        eyes.append(EyeOpening(float(opening[best]), float(width), float(phase),
                               float((top + bottom) / 2), bool(at_end)))
    return Pam4Eye(tuple(eyes), min(e.height for e in eyes),
                   min(e.width for e in eyes), int(kept.size))


def align_eye(t, v, levels, ui, t_guess, span_ui, phases=64):
    """t_first within span_ui UI around t_guess with the largest worst-eye height."""
    ui = _positive(ui, "ui")
    t_guess = _finite(t_guess, "t_guess")
    span_ui = _positive(span_ui, "span_ui")
    reach = int(math.ceil(span_ui / 2))
    offsets = _phase_grid(ui, phases)

    # best worst-eye point over whole-symbol shifts and phase
    best_height, best_time = -math.inf, None
    for shift in range(-reach, reach + 1):
        start = t_guess + shift * ui
        worst = eye_openings(t, v, levels, ui, start, offsets)[0].min(axis=0)
        index = int(np.argmax(worst))
        if worst[index] > best_height:
            best_height, best_time = worst[index], start + offsets[index]
    if best_height <= 0:
        return best_time

    # The best point can sit on the edge of a flat eye, so the open run around it
    # is found again on a window of one UI either side and its middle is returned.
    around = 2 * _phase_grid(ui, 2 * phases)
    worst = eye_openings(t, v, levels, ui, best_time, around)[0].min(axis=0)
    if worst[phases] <= 0:
        return best_time
    low, high, _ = open_interval(around, worst, phases)
    return best_time + (low + high) / 2


# ---------------------------------------------------------------------------
# Symbol compare
# ---------------------------------------------------------------------------

def compare_symbols(sent, received, max_latency):
    """(errors, compared, latency) with received[n + latency] against sent[n]."""
    sent = level_array(sent, "sent")
    received = level_array(received, "received")
    if not isinstance(max_latency, (int, np.integer)) or max_latency < 0:
        raise ValueError(f"max_latency must be a non-negative integer, got {max_latency!r}")
    common = min(sent.size, received.size - max_latency)
    if common < MIN_COMPARED:
        raise ValueError(f"only {max(common, 0)} symbols to compare at every latency, "
                         f"fewer than {MIN_COMPARED}")

    # Every latency is scored on the same count, then the chosen one on all it has
    errors = [np.count_nonzero(received[lag:lag + common] != sent[:common])
              for lag in range(max_latency + 1)]
    latency = int(np.argmin(errors))
    compared = min(sent.size, received.size - latency)
    wrong = np.count_nonzero(received[latency:latency + compared] != sent[:compared])
    return int(wrong), int(compared), latency


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------

def _mean_over(t, y, t_start, t_stop):
    inner = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inner], [t_stop]))
    values = np.interp(times, t, y)
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    return area / (t_stop - t_start)


def energy_pj_per_bit(t, supply_currents, vdd, t_start, t_stop, bit_rate):
    """pJ/bit from ngspice supply currents (negative while a source delivers)."""
    currents = np.asarray(supply_currents, dtype=float)
    if currents.ndim == 1:
        currents = currents[None, :]
    if currents.ndim != 2 or currents.shape[0] == 0:
        raise ValueError("supply_currents must hold one or more current waveforms")
    supplies = np.broadcast_to(np.asarray(vdd, dtype=float), (currents.shape[0],))
    if not np.all(np.isfinite(supplies)) or np.any(supplies <= 0):
        raise ValueError("every supply voltage must be positive")
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    bit_rate = _positive(bit_rate, "bit_rate")

    powers = []
    for current, supply in zip(currents, supplies):
        t_checked, current = waveform(t, current)
        if not t_checked[0] <= t_start < t_stop <= t_checked[-1]:
            raise ValueError("the averaging window must lie inside the waveform, start first")
        powers.append(-supply * _mean_over(t_checked, current, t_start, t_stop))

    # A supply that absorbs on average is a sign slip in the bench, not a figure
    for index, power in enumerate(powers):
        if power <= 0:
            raise ValueError(f"supply {index} absorbs {-power:.3g} W on average")
    return sum(powers) / bit_rate * 1e12


# ---------------------------------------------------------------------------
# Digital samples
# ---------------------------------------------------------------------------

def sample_digital(t, v, times, vth):
    """Logic value (0 or 1) of v at each of times against vth."""
    t, v = waveform(t, v)
    vth = _finite(vth, "vth")
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError("no sample times")
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times hold NaN or infinite values")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time falls outside the waveform")
    return (np.interp(times, t, v) >= vth).astype(np.int8)
