# ---------------------------------------------------------------------------
# test_pam4.py: PRBS15, Gray mapping, slicer decode and PWL text
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from mocpamrx import pam4
from mocpamrx.pam4 import (PRBS15_PERIOD, driver_bits, gray_bits, gray_level,
                           lane_symbols, levels_from_slicers, prbs15)
from mocpamrx.pwl import LINE_LENGTH, pwl, pwl_points


def longest_run(bits, value):
    best = run = 0
    for bit in bits:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


def pwl_text_points(text):
    """(t, v) read back from PWL text, with p as 1e-12."""
    assert text.startswith("PWL(\n") and text.endswith(")")
    body = " ".join(line.lstrip("+") for line in text[5:-1].splitlines())
    words = [float(re.sub(r"p$", "e-12", w)) for w in body.split()]
    return np.array(words[0::2]), np.array(words[1::2])


# ---------------------------------------------------------------------------
# PRBS15
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def two_periods():
    return prbs15(2 * PRBS15_PERIOD, 0x7FFF)


def test_prbs15_period_is_32767(two_periods):
    first, second = two_periods[:PRBS15_PERIOD], two_periods[PRBS15_PERIOD:]
    assert np.array_equal(first, second)
    # 32767 = 7 x 31 x 151, so any shorter period divides 4681, 1057 or 217
    for shorter in (4681, 1057, 217):
        assert not np.array_equal(first, np.roll(first, shorter))
    assert np.count_nonzero(first) == 16384


def test_prbs15_ones_hold_the_15_run(two_periods):
    # XOR feedback passes the all-ones state, so ones hold the 15-run
    assert longest_run(two_periods, 1) == 15
    assert longest_run(two_periods, 0) == 14


def test_prbs15_obeys_its_polynomial():
    bits = prbs15(200, 0x1234)
    assert np.array_equal(bits[15:], bits[1:-14] ^ bits[:-15])
    assert not np.array_equal(bits[15:], bits[2:-13] ^ bits[:-15])


@pytest.mark.parametrize("seed", [0, -1, 0x8000, 1.5, None])
def test_prbs15_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs15(10, seed)


def test_prbs15_negative_count_raises():
    with pytest.raises(ValueError):
        prbs15(-1, 1)


# ---------------------------------------------------------------------------
# Gray mapping
# ---------------------------------------------------------------------------

def test_gray_table():
    msb = [0, 0, 1, 1]
    lsb = [0, 1, 1, 0]
    assert gray_level(msb, lsb).tolist() == [0, 1, 2, 3]
    back_msb, back_lsb = gray_bits([0, 1, 2, 3])
    assert back_msb.tolist() == msb and back_lsb.tolist() == lsb


def test_driver_bits_are_binary_weighted():
    b1, b0 = driver_bits([0, 1, 2, 3])
    assert b1.tolist() == [0, 0, 1, 1]
    assert b0.tolist() == [0, 1, 0, 1]
    assert (2 * b1 + b0).tolist() == [0, 1, 2, 3]


def test_gray_inverse_round_trip():
    levels = np.array([3, 0, 2, 1, 1, 3, 2, 0])
    assert np.array_equal(gray_level(*gray_bits(levels)), levels)


@pytest.mark.parametrize("levels", [[], [0, 4], [-1], [1.5], [np.nan]])
def test_gray_bits_garbled_raise(levels):
    with pytest.raises(ValueError):
        gray_bits(levels)


def test_gray_level_length_mismatch_raises():
    with pytest.raises(ValueError):
        gray_level([0, 1, 1], [0, 1])


def test_lane_msb_stream_is_prbs15():
    levels = lane_symbols(500, 0x0ACE, 0x5D21)
    msb, lsb = gray_bits(levels)
    assert np.array_equal(msb, prbs15(500, 0x0ACE))
    assert np.array_equal(lsb, prbs15(500, 0x5D21))
    assert set(levels.tolist()) == {0, 1, 2, 3}


def test_lane_equal_seeds_raise():
    with pytest.raises(ValueError):
        lane_symbols(100, 0x1234, 0x1234)


# ---------------------------------------------------------------------------
# Slicer decode
# ---------------------------------------------------------------------------

def test_thermometer_decode():
    levels, bubbles = levels_from_slicers([0, 1, 1, 1], [0, 0, 1, 1], [0, 0, 0, 1])
    assert levels.tolist() == [0, 1, 2, 3]
    assert bubbles == 0


def test_bubbles_decode_by_count():
    levels, bubbles = levels_from_slicers([1, 0, 0, 1], [0, 1, 0, 1], [1, 0, 1, 1])
    assert levels.tolist() == [2, 1, 1, 3]
    assert bubbles == 3


@pytest.mark.parametrize("streams", [
    ([], [], []),
    ([0, 1], [0, 1], [0]),
    ([0, 2], [0, 1], [0, 1]),
    ([0, np.nan], [0, 1], [0, 1]),
])
def test_slicer_streams_garbled_raise(streams):
    with pytest.raises(ValueError):
        levels_from_slicers(*streams)


# ---------------------------------------------------------------------------
# PWL
# ---------------------------------------------------------------------------

PERIOD = 62.5e-12
EDGE = 12.0e-12
VOLTS = [0.175, 0.292, 0.408, 0.525]


def test_pwl_mid_symbol_and_boundary():
    levels = [0, 3, 1, 2, 2, 0, 3]
    t0 = 20e-12
    times, values = pwl_text_points(pwl(levels, PERIOD, EDGE, t0, VOLTS))

    centres = t0 + PERIOD * (np.arange(len(levels)) + 0.5)
    assert np.allclose(np.interp(centres, times, values), [VOLTS[x] for x in levels])

    boundaries = t0 + PERIOD * np.arange(1, len(levels))
    halfway = [(VOLTS[a] + VOLTS[b]) / 2 for a, b in zip(levels, levels[1:])]
    assert np.allclose(np.interp(boundaries, times, values), halfway, atol=1e-6)


def test_pwl_edges_are_ramps_of_edge_over_0p8():
    times, values = pwl_points([0, 3, 0], PERIOD, EDGE, 0.0, VOLTS)
    steps = np.diff(times)[np.diff(values) != 0]
    assert np.allclose(steps, EDGE / 0.8)

    # 10-90% time of the rising ramp
    rise = np.interp([0.1, 0.9], (values[1:3] - VOLTS[0]) / (VOLTS[3] - VOLTS[0]), times[1:3])
    assert rise[1] - rise[0] == pytest.approx(EDGE, rel=1e-9)


def test_pwl_holds_repeated_symbols_flat():
    times, values = pwl_points([1, 1, 1, 2], PERIOD, EDGE, 0.0, VOLTS)
    assert np.all(np.diff(times) > 0)
    assert values.tolist() == [VOLTS[1], VOLTS[1], VOLTS[2], VOLTS[2]]


def test_pwl_lines_are_short_and_continued():
    text = pwl(lane_symbols(300, 0x1111, 0x2222), PERIOD, EDGE, 0.0, VOLTS)
    lines = text.splitlines()
    assert len(lines) > 10
    assert all(line.startswith("+ ") for line in lines[1:])
    assert max(len(line) for line in lines) <= LINE_LENGTH


def test_pwl_accepts_a_callable():
    text = pwl([0, 1], PERIOD, EDGE, 0.0, lambda bit: 0.7 * bit)
    times, values = pwl_text_points(text)
    assert values[0] == 0.0 and values[-1] == pytest.approx(0.7)


@pytest.mark.parametrize("args", [
    ([], PERIOD, EDGE, 0.0),
    ([0, 1], 0.0, EDGE, 0.0),
    ([0, 1], PERIOD, 0.0, 0.0),
    ([0, 1], PERIOD, 0.9 * PERIOD, 0.0),
    ([0, 1], PERIOD, EDGE, -1e-12),
    ([0, 1], np.nan, EDGE, 0.0),
])
def test_pwl_bad_arguments_raise(args):
    with pytest.raises(ValueError):
        pwl(*args, VOLTS)


def test_pwl_nan_level_voltage_raises():
    with pytest.raises(ValueError):
        pwl([0, 1], PERIOD, EDGE, 0.0, [0.1, np.nan])


# ---------------------------------------------------------------------------
# PRBS7 and PRBS31
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order, tap", [(7, 6), (15, 14), (31, 28)])
def test_prbs_follows_its_recurrence(order, tap):
    bits = pam4.prbs(600, 0x52C9 & ((1 << order) - 1), order)
    k = np.arange(order, bits.size)
    assert np.array_equal(bits[k], bits[k - tap] ^ bits[k - order])


def test_prbs7_period_and_balance():
    bits = pam4.prbs(2 * 127, 0x49, 7)
    assert np.array_equal(bits[:127], bits[127:])
    # no shorter period divides 127, which is prime
    assert not np.array_equal(bits[:126], bits[1:127])
    assert int(bits[:127].sum()) == 64


def test_prbs15_is_the_order_15_prbs():
    assert np.array_equal(pam4.prbs15(300, 0x1357), pam4.prbs(300, 0x1357, 15))


@pytest.mark.parametrize("order, seed", [(8, 1), (7, 0), (7, 128), (31, -1)])
def test_prbs_rejects_bad_order_or_seed(order, seed):
    with pytest.raises(ValueError):
        pam4.prbs(10, seed, order)


def test_lane_symbols_of_each_order_differ_and_cover_every_level():
    seven = pam4.lane_symbols(512, 0x1357, 0x52C9, 7)
    thirty_one = pam4.lane_symbols(512, 0x1357, 0x52C9, 31)
    assert not np.array_equal(seven, thirty_one)
    for levels in (seven, thirty_one):
        assert set(np.unique(levels)) == {0, 1, 2, 3}
