# ---------------------------------------------------------------------------
# test_measure.py: crossings, PAM4 eye, symbol compare and energy
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from mocpamrx.measure import (align_eye, compare_symbols, crossings, eye_pam4,
                              energy_pj_per_bit, sample_digital)
from mocpamrx.pam4 import lane_symbols

UI = 62.5e-12
T_FIRST = 200e-12
POINTS_PER_UI = 100
EVEN = (0.175, 0.292, 0.408, 0.525)


def pam4_wave(levels, volts, rise, shifts=None, t_first=T_FIRST):
    """Symbol n flat at volts[levels[n]] around t_first + n*UI, raised-cosine edges.

    Each edge lasts rise and is centred on its symbol boundary plus shifts[n].
    """
    levels = np.asarray(levels)
    values = np.array([volts[x] if np.isscalar(volts[x]) else volts[x][n % 2]
                       for n, x in enumerate(levels)])
    shifts = np.zeros(levels.size) if shifts is None else np.asarray(shifts)
    t = t_first - UI / 2 + UI * np.arange(levels.size * POINTS_PER_UI) / POINTS_PER_UI
    v = np.full(t.size, values[0])
    jumps = np.zeros(t.size)
    for n in range(1, levels.size):
        step = values[n] - values[n - 1]
        boundary = t_first + (n - 0.5) * UI + shifts[n]
        lo, hi = np.searchsorted(t, [boundary - rise / 2, boundary + rise / 2])
        x = (t[lo:hi] - boundary) / rise + 0.5
        v[lo:hi] += step * (1 - np.cos(np.pi * x)) / 2
        if hi < t.size:
            jumps[hi] += step
    return t, v + np.cumsum(jumps)


def expected_width(volts, k, rise):
    """Open width in UI of eye k for raised-cosine edges with every transition present.

    Eye k closes where the k+1 -> 0 and k -> 3 edges meet, at a share w of the
    edge with w = e / (span + e), e the eye's own gap and span the full swing.
    """
    gap = volts[k + 1] - volts[k]
    share = gap / (volts[3] - volts[0] + gap)
    inside = rise / math.pi * math.acos(1 - 2 * share)
    return (UI - rise + 2 * inside) / UI


@pytest.fixture(scope="module")
def levels():
    return lane_symbols(400, 0x2F0B, 0x61C3)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def sine(period, points=4000, cycles=4):
    t = np.linspace(0.0, cycles * period, points)
    return t, 0.35 + 0.3 * np.sin(2 * np.pi * t / period)


def test_crossings_of_a_sine():
    period = 125e-12
    t, v = sine(period)
    rise = crossings(t, v, 0.35 + 0.15, "rise")
    fall = crossings(t, v, 0.35 + 0.15, "fall")

    # sin = 1/2 at 1/12 and 5/12 of the period
    assert np.allclose(rise, period * (np.arange(4) + 1 / 12), atol=0.05e-12)
    assert np.allclose(fall, period * (np.arange(4) + 5 / 12), atol=0.05e-12)


@pytest.mark.parametrize("period", [125e-12, 250e-12])
def test_crossings_repeat_at_the_period(period):
    t, v = sine(period, cycles=3)
    rise = crossings(t, v, 0.45, "rise")
    assert np.diff(rise) == pytest.approx([period, period], rel=1e-6)


def test_crossings_interpolate_between_samples():
    rise = crossings([0.0, 1e-12, 2e-12], [0.0, 0.2, 1.0], 0.6, "rise")
    assert rise == pytest.approx([1.5e-12])
    assert crossings([0.0, 1e-12], [1.0, 0.0], 0.25, "fall") == pytest.approx([0.75e-12])


@pytest.mark.parametrize("t, v, edge", [
    ([], [], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "fall"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "both"),
])
def test_crossings_garbled_raise(t, v, edge):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, edge)


# ---------------------------------------------------------------------------
# PAM4 eye
# ---------------------------------------------------------------------------

def test_even_eye_by_hand(levels):
    # every eye is 116-117 mV high and 1 - 0.6/3 = 0.8 UI wide
    rise = 0.6 * UI
    t, v = pam4_wave(levels, EVEN, rise)
    eye = eye_pam4(t, v, levels, UI, T_FIRST)

    for k, opening in enumerate(eye.eyes):
        assert opening.height == pytest.approx(EVEN[k + 1] - EVEN[k], abs=1e-6)
        assert opening.width == pytest.approx(0.8, abs=0.005)
        assert opening.width == pytest.approx(expected_width(EVEN, k, rise), abs=0.005)
        assert opening.phase == pytest.approx(0.0, abs=0.01 * UI)
        assert opening.voltage == pytest.approx((EVEN[k] + EVEN[k + 1]) / 2, abs=1e-6)
        assert not opening.at_window_end
    assert eye.worst_height == pytest.approx(0.116, abs=1e-6)
    assert eye.worst_width == pytest.approx(0.8, abs=0.005)
    assert eye.symbols > 390


def test_slower_edges_narrow_the_eye(levels):
    t, v = pam4_wave(levels, EVEN, 0.9 * UI)
    eye = eye_pam4(t, v, levels, UI, T_FIRST)
    assert eye.worst_width == pytest.approx(0.7, abs=0.005)


@pytest.mark.parametrize("volts, worst", [
    ((0.10, 0.15, 0.25, 0.40), 0),
    ((0.10, 0.25, 0.35, 0.40), 2),
])
def test_unequal_eyes_pick_the_worst(levels, volts, worst):
    rise = 0.6 * UI
    t, v = pam4_wave(levels, volts, rise)
    eye = eye_pam4(t, v, levels, UI, T_FIRST)

    heights = [e.height for e in eye.eyes]
    widths = [e.width for e in eye.eyes]
    assert heights == pytest.approx([volts[k + 1] - volts[k] for k in range(3)], abs=1e-6)
    assert widths == pytest.approx([expected_width(volts, k, rise) for k in range(3)],
                                   abs=0.005)
    assert eye.worst_height == pytest.approx(0.05, abs=1e-6)
    assert eye.worst_height == heights[worst]
    assert eye.worst_width == widths[worst]
    assert int(np.argmin(widths)) == worst


def test_worst_height_and_width_picked_apart(levels):
    # Eye 0 has the smallest gap, and level 3 is narrowed to give eye 2 the
    # smallest width, so the two worsts come from different eyes.
    narrowing = 0.15 * UI
    shifts = np.zeros(levels.size)
    shifts[1:] += np.where(levels[1:] == 3, narrowing, 0.0)
    shifts[1:] -= np.where(levels[:-1] == 3, narrowing, 0.0)
    volts = (0.10, 0.17, 0.27, 0.37)
    t, v = pam4_wave(levels, volts, 0.4 * UI, shifts)
    eye = eye_pam4(t, v, levels, UI, T_FIRST)

    heights = [e.height for e in eye.eyes]
    widths = [e.width for e in eye.eyes]
    assert int(np.argmin(heights)) == 0 and int(np.argmin(widths)) == 2
    assert eye.worst_height == heights[0]
    assert eye.worst_width == widths[2]
    assert widths[0] - widths[2] > 0.1


def test_closed_eye(levels):
    # level 1 alternates 0.20 and 0.30 V against level 2 at 0.25 V, so eye 1 is closed
    volts = (0.10, (0.20, 0.30), 0.25, 0.40)
    t, v = pam4_wave(levels, volts, 0.5 * UI)
    eye = eye_pam4(t, v, levels, UI, T_FIRST)

    assert eye.eyes[1].height == pytest.approx(-0.05, abs=1e-6)
    assert eye.eyes[1].width == 0.0
    assert eye.worst_height == eye.eyes[1].height
    assert eye.worst_width == 0.0
    assert eye.eyes[0].width > 0.5 and eye.eyes[2].width > 0.5


@pytest.mark.parametrize("shift_ui", [0.1, -0.1])
def test_shifted_t_first_moves_the_centre(levels, shift_ui):
    t, v = pam4_wave(levels, EVEN, 0.9 * UI)
    eye = eye_pam4(t, v, levels, UI, T_FIRST + shift_ui * UI)

    for opening in eye.eyes:
        assert opening.phase == pytest.approx(-shift_ui * UI, abs=0.01 * UI)
        assert opening.width == pytest.approx(0.7, abs=0.005)
    assert eye.worst_height == pytest.approx(0.116, abs=1e-6)


def test_eye_clipped_by_the_window_is_marked(levels):
    t, v = pam4_wave(levels, EVEN, 0.6 * UI)
    eye = eye_pam4(t, v, levels, UI, T_FIRST + 0.3 * UI)
    assert all(opening.at_window_end for opening in eye.eyes)
    assert eye.worst_width < 0.8 - 0.05


def test_eye_at_a_whole_symbol_off_is_closed(levels):
    t, v = pam4_wave(levels, EVEN, 0.6 * UI)
    eye = eye_pam4(t, v, levels, UI, T_FIRST + UI)
    assert eye.worst_height < 0
    assert eye.worst_width == 0.0


def test_eye_too_few_symbols_raise(levels):
    t, v = pam4_wave(levels[:80], EVEN, 0.6 * UI)
    with pytest.raises(ValueError):
        eye_pam4(t, v, levels[:80], UI, T_FIRST)


def test_eye_symbols_beyond_the_waveform_are_dropped(levels):
    t, v = pam4_wave(levels, EVEN, 0.6 * UI)
    longer = np.concatenate((levels, np.zeros(200, dtype=int)))
    eye = eye_pam4(t, v, longer, UI, T_FIRST)
    assert eye.symbols < levels.size
    assert eye.worst_height == pytest.approx(0.116, abs=1e-6)


@pytest.mark.parametrize("garble", ["empty", "nan", "length", "unsorted", "level", "ui"])
def test_eye_garbled_raise(levels, garble):
    t, v = pam4_wave(levels, EVEN, 0.6 * UI)
    symbols, ui = levels.copy(), UI
    if garble == "empty":
        t, v = t[:0], v[:0]
    elif garble == "nan":
        v[5000] = np.nan
    elif garble == "length":
        v = v[:-1]
    elif garble == "unsorted":
        t[[100, 101]] = t[[101, 100]]
    elif garble == "level":
        symbols[10] = 4
    elif garble == "ui":
        ui = 0.0
    with pytest.raises(ValueError):
        eye_pam4(t, v, symbols, ui, T_FIRST)


# ---------------------------------------------------------------------------
# Eye alignment
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("error_ui", [-2.3, -0.45, 0.0, 0.4, 3.2])
def test_align_eye_finds_the_centre(levels, error_ui):
    t, v = pam4_wave(levels, EVEN, 0.6 * UI)
    found = align_eye(t, v, levels, UI, T_FIRST + error_ui * UI, span_ui=8)
    assert found == pytest.approx(T_FIRST, abs=0.01 * UI)


def test_align_eye_outside_its_span_misses(levels):
    t, v = pam4_wave(levels, EVEN, 0.6 * UI)
    found = align_eye(t, v, levels, UI, T_FIRST + 6 * UI, span_ui=4)
    assert abs(found - T_FIRST) > 0.5 * UI


def test_align_eye_raises_on_bad_span(levels):
    t, v = pam4_wave(levels, EVEN, 0.6 * UI)
    with pytest.raises(ValueError):
        align_eye(t, v, levels, UI, T_FIRST, span_ui=0)


# ---------------------------------------------------------------------------
# Symbol compare
# ---------------------------------------------------------------------------

def test_compare_known_latency_two_errors():
    sent = lane_symbols(300, 0x0F0F, 0x3C3C)
    received = np.concatenate((np.zeros(5, dtype=int), sent))
    received[40] = (received[40] + 1) % 4
    received[200] = (received[200] + 2) % 4
    errors, compared, latency = compare_symbols(sent, received, max_latency=12)
    assert (errors, compared, latency) == (2, 300, 5)


def test_compare_wrong_latency_is_not_chosen():
    sent = lane_symbols(300, 0x0F0F, 0x3C3C)
    for true_latency in (0, 3, 11):
        received = np.concatenate((np.ones(true_latency, dtype=int), sent))
        assert compare_symbols(sent, received, max_latency=11) == (0, 300, true_latency)


def test_compare_counts_symbols_up_to_the_end():
    sent = lane_symbols(300, 0x0F0F, 0x3C3C)
    received = np.concatenate(([2, 2], sent[:250]))
    assert compare_symbols(sent, received, max_latency=8) == (0, 250, 2)


def test_compare_stuck_stream_counts_many():
    sent = lane_symbols(300, 0x0F0F, 0x3C3C)
    errors, compared, _ = compare_symbols(sent, np.zeros(310, dtype=int), max_latency=10)
    assert errors > compared // 2


@pytest.mark.parametrize("sent, received, latency", [
    (np.zeros(60, dtype=int), np.zeros(60, dtype=int), 0),
    (np.zeros(100, dtype=int), np.zeros(100, dtype=int), 50),
    (np.zeros(100, dtype=int), np.full(100, 4), 0),
    (np.zeros(100, dtype=int), np.full(100, -1), 0),
    (np.zeros(100, dtype=int), np.full(100, np.nan), 0),
    (np.zeros(100, dtype=int), np.zeros(100, dtype=int), -1),
    ([], [], 0),
])
def test_compare_garbled_raise(sent, received, latency):
    with pytest.raises(ValueError):
        compare_symbols(sent, received, latency)


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------

def test_energy_constant_current():
    t = np.linspace(0.0, 10e-9, 101)
    energy = energy_pj_per_bit(t, [np.full(t.size, -1e-3)], 0.7, 1e-9, 9e-9, 32e9)
    assert energy == pytest.approx(0.021875, rel=1e-9)


def test_energy_sums_supplies_and_averages_a_window():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    core = np.array([-1e-3, -1e-3, -3e-3, -3e-3, -3e-3])
    ladder = np.full(5, -0.5e-3)
    # core averages 2 mA over [0.5, 2.5] ns: 0.5 at 1, a ramp to 3, then 0.5 at 3
    energy = energy_pj_per_bit(t, [core, ladder], 0.7, 0.5e-9, 2.5e-9, 32e9)
    assert energy == pytest.approx(0.7 * (2.0e-3 + 0.5e-3) / 32e9 * 1e12, rel=1e-9)


def test_energy_one_supply_as_a_plain_array():
    t = np.linspace(0.0, 1e-9, 11)
    assert energy_pj_per_bit(t, np.full(11, -2e-3), 0.7, 0.0, 1e-9, 16e9) == \
        pytest.approx(0.7 * 2e-3 / 16e9 * 1e12)


def test_energy_swapped_sign_raises():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, [np.full(t.size, 1e-3)], 0.7, 1e-9, 9e-9, 32e9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, [np.full(t.size, -3e-3), np.full(t.size, 1e-3)],
                          0.7, 1e-9, 9e-9, 32e9)


@pytest.mark.parametrize("garble", ["empty", "nan", "length", "unsorted", "window",
                                    "outside", "rate", "vdd"])
def test_energy_garbled_raise(garble):
    t = np.linspace(0.0, 10e-9, 101)
    current = np.full(t.size, -1e-3)
    vdd, start, stop, rate = 0.7, 1e-9, 9e-9, 32e9
    if garble == "empty":
        t, current = t[:0], current[:0]
    elif garble == "nan":
        current[50] = np.nan
    elif garble == "length":
        current = current[:-1]
    elif garble == "unsorted":
        t[[10, 11]] = t[[11, 10]]
    elif garble == "window":
        start, stop = stop, start
    elif garble == "outside":
        stop = 12e-9
    elif garble == "rate":
        rate = 0.0
    elif garble == "vdd":
        vdd = -0.7
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, [current], vdd, start, stop, rate)


# ---------------------------------------------------------------------------
# Digital samples
# ---------------------------------------------------------------------------

def test_sample_digital_values():
    t = np.array([0.0, 10e-12, 20e-12, 30e-12])
    v = np.array([0.0, 0.7, 0.7, 0.0])
    bits = sample_digital(t, v, [2e-12, 6e-12, 15e-12, 29e-12], 0.35)
    assert bits.tolist() == [0, 1, 1, 0]


@pytest.mark.parametrize("times", [[], [-1e-12], [31e-12], [np.nan]])
def test_sample_digital_bad_times_raise(times):
    t = np.array([0.0, 10e-12, 20e-12, 30e-12])
    v = np.array([0.0, 0.7, 0.7, 0.0])
    with pytest.raises(ValueError):
        sample_digital(t, v, times, 0.35)


# ---------------------------------------------------------------------------
# Eye over several runs
# ---------------------------------------------------------------------------

from mocpamrx.measure import eye_pam4_joined  # noqa: E402


def eye_fields(eye):
    rows = [(e.height, e.width, e.phase * 1e12, e.voltage, e.at_window_end)
            for e in eye.eyes]
    return rows, (eye.worst_height, eye.worst_width, eye.symbols)


@pytest.mark.parametrize("volts, rise_ui, shift_ui", [
    (EVEN, 0.6, 0.0),
    ((0.10, 0.15, 0.25, 0.40), 0.6, 0.0),
    ((0.10, 0.25, 0.35, 0.40), 0.9, 0.0),
    ((0.10, 0.15, 0.25, 0.40), 0.9, 0.2),
    ((0.10, 0.25, 0.35, 0.40), 0.6, -0.15),
])
def test_joined_eye_of_one_run_is_eye_pam4(levels, volts, rise_ui, shift_ui):
    t, v = pam4_wave(levels, volts, rise_ui * UI)
    single = eye_pam4(t, v, levels, UI, T_FIRST + shift_ui * UI)
    joined = eye_pam4_joined([(t, v, levels)], UI, T_FIRST + shift_ui * UI)

    rows, worst = eye_fields(joined)
    rows_single, worst_single = eye_fields(single)
    for row, row_single in zip(rows, rows_single):
        assert row == pytest.approx(row_single, abs=1e-9)
    assert worst == pytest.approx(worst_single, abs=1e-9)


def test_joined_eye_of_a_shifted_run_moves_its_centre(levels):
    t, v = pam4_wave(levels, EVEN, 0.9 * UI)
    joined = eye_pam4_joined([(t, v, levels)], UI, T_FIRST + 0.1 * UI)
    for opening in joined.eyes:
        assert opening.phase * 1e12 == pytest.approx(-0.1 * UI * 1e12, abs=0.01 * UI * 1e12)


@pytest.fixture(scope="module")
def other_levels():
    return lane_symbols(400, 0x1357, 0x52C9)


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_joined_eye_height_is_the_worse_run(levels, other_levels, order):
    # run a lifts level 1 to 300 mV: eye 0 opens to 125 mV, eye 1 closes to 108 mV
    lifted = (0.175, 0.300, 0.408, 0.525)
    runs = {"a": (*pam4_wave(levels, lifted, 0.6 * UI), levels),
            "b": (*pam4_wave(other_levels, EVEN, 0.6 * UI), other_levels)}
    joined = eye_pam4_joined([runs[key] for key in order], UI, T_FIRST)

    heights = [e.height * 1e3 for e in joined.eyes]
    assert heights == pytest.approx([117.0, 108.0, 117.0], abs=1e-3)
    assert joined.worst_height * 1e3 == pytest.approx(108.0, abs=1e-3)
    assert joined.eyes[1].voltage * 1e3 == pytest.approx(354.0, abs=1e-3)
    assert joined.symbols > 780


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_joined_eye_width_is_the_worse_run(levels, other_levels, order):
    runs = {"a": (*pam4_wave(levels, EVEN, 0.6 * UI), levels),
            "b": (*pam4_wave(other_levels, EVEN, 0.9 * UI), other_levels)}
    joined = eye_pam4_joined([runs[key] for key in order], UI, T_FIRST)

    assert [e.width for e in joined.eyes] == pytest.approx([0.7] * 3, abs=0.005)
    assert joined.worst_width == pytest.approx(0.7, abs=0.005)
    assert joined.worst_height * 1e3 == pytest.approx(116.0, abs=1e-3)


def test_joined_eye_pools_the_symbols_of_short_runs(levels, other_levels):
    # 80 symbols a run leave about 20 a level, too few alone and enough together
    runs = [(*pam4_wave(symbols[:80], EVEN, 0.6 * UI), symbols[:80])
            for symbols in (levels, other_levels)]
    with pytest.raises(ValueError):
        eye_pam4_joined(runs[:1], UI, T_FIRST)
    joined = eye_pam4_joined(runs, UI, T_FIRST)
    assert joined.worst_height * 1e3 == pytest.approx(116.0, abs=1e-3)


def test_joined_eye_without_runs_raises():
    with pytest.raises(ValueError):
        eye_pam4_joined([], UI, T_FIRST)


def test_joined_eye_missing_a_level_raises(levels):
    symbols = np.minimum(levels, 2)
    t, v = pam4_wave(symbols, EVEN, 0.6 * UI)
    with pytest.raises(ValueError):
        eye_pam4_joined([(t, v, symbols)], UI, T_FIRST)


@pytest.mark.parametrize("garble", ["nan", "length", "unsorted", "level", "ui"])
def test_joined_eye_garbled_run_raises(levels, other_levels, garble):
    good = (*pam4_wave(other_levels, EVEN, 0.6 * UI), other_levels)
    t, v = pam4_wave(levels, EVEN, 0.6 * UI)
    symbols, ui = levels.copy(), UI
    if garble == "nan":
        v[5000] = np.nan
    elif garble == "length":
        v = v[:-1]
    elif garble == "unsorted":
        t[[100, 101]] = t[[101, 100]]
    elif garble == "level":
        symbols[10] = 4
    elif garble == "ui":
        ui = -UI
    with pytest.raises(ValueError):
        eye_pam4_joined([good, (t, v, symbols)], ui, T_FIRST)
