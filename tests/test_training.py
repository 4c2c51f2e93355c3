# ---------------------------------------------------------------------------
# test_training.py: training steps and the sequence on an analytic link
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mocpamrx.pam4 import PRBS15_PERIOD, gray_bits, lane_symbols, prbs15
from mocpamrx.training import (HIGH_SLICER_ONES, LOW_SLICER_ONES, middle_threshold,
                               plateau_threshold, prbs_checker_errors, step_search,
                               train, widest_run)


# ---------------------------------------------------------------------------
# Analytic link
# ---------------------------------------------------------------------------

class EyeLink:
    """PAM4 symbols with raised-cosine edges, sampled at the phase of a delay code.

    Delay code centre samples mid-eye, and each code moves the sample by
    step_ui. Threshold code c sits at 0.245 V + c x 0.82 mV. An isi share of
    the previous symbol closes the eye when it is large.
    """

    LEVELS = 0.35 + 0.06 * (np.arange(4) - 1.5)
    THRESHOLD_BASE = 0.245
    THRESHOLD_LSB = 0.82e-3

    def __init__(self, centre=70, step_ui=1.0 / 62.5, rise_ui=0.6, isi=0.0, stuck=False):
        self.sent = lane_symbols(512, 0x1D2B, 0x6A55)
        self.centre, self.step_ui, self.rise_ui = centre, step_ui, rise_ui
        self.isi, self.stuck = isi, stuck
        self.cache = {}

    @classmethod
    def threshold_code(cls, volts):
        return (volts - cls.THRESHOLD_BASE) / cls.THRESHOLD_LSB

    def phase(self, delay):
        return (delay - self.centre) * self.step_ui

    def samples(self, delay):
        if delay not in self.cache:
            phase = (self.phase(delay) + 0.5) % 1.0 - 0.5
            volts = self.LEVELS[self.sent]
            after = np.roll(volts, -1) if phase >= 0 else np.roll(volts, 1)
            x = np.clip((abs(phase) - 0.5 + self.rise_ui / 2) / self.rise_ui, 0.0, 1.0)
            share = (1 - np.cos(np.pi * x)) / 2
            values = volts + (after - volts) * share
            values += self.isi * (np.roll(volts, 1) - self.LEVELS.mean())
            self.cache[delay] = values
        return self.cache[delay]

    def decisions(self, delay, code):
        if self.stuck:
            return np.zeros(self.sent.size, dtype=int)
        vth = self.THRESHOLD_BASE + code * self.THRESHOLD_LSB
        return (self.samples(delay) > vth).astype(int)

    def ones_fraction(self, slicer, delay_code, threshold_code):
        assert slicer in ("low", "mid", "high")
        return float(self.decisions(delay_code, threshold_code).mean())

    def errors(self, delay_code, thresholds, msb_only):
        decided = sum(self.decisions(delay_code, code) for code in thresholds)
        if msb_only:
            return prbs_checker_errors(gray_bits(decided)[0])
        return int(np.count_nonzero(decided != self.sent))


def eye_centres(link, codes=range(128)):
    """Delay codes where the link samples mid-eye."""
    half_step = link.step_ui / 2 + 1e-9
    return [c for c in codes if abs((link.phase(c) + 0.5) % 1.0 - 0.5) <= half_step]


# ---------------------------------------------------------------------------
# Offset and termination search
# ---------------------------------------------------------------------------

def comparator(toggle, up=1, glitches=()):
    """Output 1 while the threshold is below the input, i.e. code below toggle."""
    def out_at(code):
        below = code < toggle if up == 1 else code > toggle
        return int(below) ^ int(code in glitches)
    return out_at


def test_step_search_from_below():
    assert step_search(comparator(140), 128, 0, 255, 64) == (140, False)


def test_step_search_from_above():
    assert step_search(comparator(140), 150, 0, 255, 64) == (139, False)


def test_step_search_with_falling_code_raising_the_threshold():
    assert step_search(comparator(100, up=-1), 128, 0, 255, 64, up=-1) == (100, False)
    assert step_search(comparator(100, up=-1), 90, 0, 255, 64, up=-1) == (101, False)


def test_step_search_never_toggling_stops_at_the_limit():
    assert step_search(lambda code: 1, 128, 0, 255, 500) == (255, True)
    assert step_search(lambda code: 0, 128, 0, 255, 500) == (0, True)


def test_step_search_times_out():
    assert step_search(comparator(200), 128, 0, 255, 20) == (148, True)


def test_step_search_noisy_comparator_stops_early():
    assert step_search(comparator(140, glitches={134}), 128, 0, 255, 64) == (134, False)


@pytest.mark.parametrize("out_at, start, up, steps", [
    (lambda code: None, 128, 1, 64),
    (lambda code: float("nan"), 128, 1, 64),
    (lambda code: 2, 128, 1, 64),
    (comparator(140), 300, 1, 64),
    (comparator(140), 128, 0, 64),
    (comparator(140), 128, 1, 0),
])
def test_step_search_garbled_raise(out_at, start, up, steps):
    with pytest.raises(ValueError):
        step_search(out_at, start, 0, 255, steps, up=up)


# ---------------------------------------------------------------------------
# Threshold sweeps
# ---------------------------------------------------------------------------

def staircase(edges, values, codes=256):
    """Ones fraction that steps to values[i] at code edges[i]."""
    fraction = np.full(codes, 1.0)
    for edge, value in zip(edges, values):
        fraction[edge:] = value
    return fraction


def test_middle_threshold_at_a_monotonic_crossing():
    code, flag = middle_threshold(1 - np.arange(256) / 255)
    assert abs(code - 127.5) <= 1 and not flag


def test_middle_threshold_rising_crossing():
    code, flag = middle_threshold(np.clip((np.arange(256) - 60) / 40, 0, 1))
    assert abs(code - 80) <= 1 and not flag


def test_middle_threshold_centre_of_the_half_plateau():
    fraction = staircase([20, 90, 110, 170, 190, 240], [0.9, 0.74, 0.49, 0.3, 0.26, 0.0])
    code, flag = middle_threshold(fraction)
    assert code == 139 and not flag


def test_middle_threshold_stuck_slicer_flags():
    assert middle_threshold(np.zeros(256))[1]
    assert middle_threshold(np.ones(256))[1]


def test_plateau_thresholds_of_a_staircase():
    fraction = staircase([20, 30, 90, 100, 160, 170, 230],
                         [0.75, 0.76, 0.5, 0.5, 0.26, 0.25, 0.0])
    assert plateau_threshold(fraction, LOW_SLICER_ONES) == (54, False)
    assert plateau_threshold(fraction, HIGH_SLICER_ONES) == (194, False)


@pytest.mark.parametrize("order", [1, -1])
def test_plateau_picks_the_wider_of_two(order):
    fraction = staircase([30, 40, 60, 150, 200], [0.75, 0.5, 0.75, 0.5, 0.0])
    expected = 104
    if order == -1:
        fraction = fraction[::-1].copy()
        expected = 255 - 105
    assert plateau_threshold(fraction, 0.75) == (expected, False)


def test_no_plateau_flags():
    # ones fall from 1 to 0 over 8 codes, as at the eye crossing
    fraction = np.clip((136 - np.arange(256)) / 8, 0, 1)
    code, flag = plateau_threshold(fraction, LOW_SLICER_ONES)
    assert flag and abs(code - 130) <= 1


@pytest.mark.parametrize("fraction", [[], [0.5, np.nan], [0.2, 1.5], [[0.5, 0.5]]])
def test_threshold_sweeps_garbled_raise(fraction):
    with pytest.raises(ValueError):
        middle_threshold(fraction)
    with pytest.raises(ValueError):
        plateau_threshold(fraction, 0.75)


# ---------------------------------------------------------------------------
# PRBS15 checker
# ---------------------------------------------------------------------------

def test_checker_clean_period_is_error_free():
    assert prbs_checker_errors(prbs15(PRBS15_PERIOD, 0x3A5C)) == 0


def test_checker_stuck_at_zero():
    assert prbs_checker_errors(np.zeros(1000, dtype=int)) == 1000 - 14


def test_checker_stuck_at_one():
    assert prbs_checker_errors(np.ones(1000, dtype=int)) == 1000 - 15


def test_checker_single_flip_counts_three():
    bits = prbs15(4000, 0x3A5C)
    bits[2000] ^= 1
    assert prbs_checker_errors(bits) == 3


def test_checker_run_limits_by_polarity():
    # 16 zeros break the 14 limit twice, 16 ones break the 15 limit once
    assert prbs_checker_errors(np.zeros(16, dtype=int)) == 2
    assert prbs_checker_errors(np.ones(16, dtype=int)) == 1


@pytest.mark.parametrize("bits", [np.zeros(15), [0, 1, 2] * 10, [np.nan] * 20,
                                  np.zeros((20, 2))])
def test_checker_garbled_raise(bits):
    with pytest.raises(ValueError):
        prbs_checker_errors(bits)


# ---------------------------------------------------------------------------
# Delay scan
# ---------------------------------------------------------------------------

def test_widest_run_prefers_an_inner_run():
    errors = [0, 0, 0, 0, 0, 4, 0, 0, 0, 2, 7]
    assert widest_run(errors, range(11)) == (7, False, False)


def test_widest_run_of_the_fine_scan_takes_a_wider_end_run():
    # a run cut out by noise next to an eye edge against a wider end run
    errors = [0] * 8 + [3, 5, 0, 0, 2, 0, 0, 0, 0, 0]
    assert widest_run(errors, range(18)) == (10, False, False)
    assert widest_run(errors, range(18), prefer_inner=False) == (3, False, True)
    assert widest_run(errors[::-1], range(18), prefer_inner=False) == (13, False, True)


def test_widest_run_of_the_fine_scan_takes_a_wider_inner_run():
    errors = [0, 0, 1, 0, 0, 0, 0, 0, 3, 0, 0]
    assert widest_run(errors, range(11), prefer_inner=False) == (5, False, False)


def test_widest_run_touching_when_no_inner_run():
    errors = [0, 0, 3, 1, 0, 0, 0]
    assert widest_run(errors, range(7)) == (5, False, True)
    assert widest_run(errors[::-1], range(7)) == (1, False, True)


def test_widest_run_no_error_free_code_flags():
    code, flag, _ = widest_run([5, 3, 1, 4], [0, 4, 8, 12])
    assert flag and code == 8


@pytest.mark.parametrize("errors, expected", [
    ([1, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1], 28),
    ([1, 1, 0, 0, 0, 0, 0, 1, 0, 0, 0, 1], 16),
])
def test_widest_run_unequal_inner_runs_both_orders(errors, expected):
    assert widest_run(errors, range(0, 48, 4)) == (expected, False, False)


def test_widest_run_equal_inner_runs_take_the_lower():
    errors = [1, 0, 0, 0, 1, 1, 0, 0, 0, 1]
    assert widest_run(errors, range(10)) == (2, False, False)


@pytest.mark.parametrize("errors, codes", [
    ([], []),
    ([0, 1], [0, 1, 2]),
    ([0, np.nan, 1], [0, 1, 2]),
    ([0, -1, 1], [0, 1, 2]),
    ([0, 1, 1], [0, 2, 1]),
])
def test_widest_run_garbled_raise(errors, codes):
    with pytest.raises(ValueError):
        widest_run(errors, codes)


# ---------------------------------------------------------------------------
# Training sequence
# ---------------------------------------------------------------------------

def expected_thresholds():
    levels = EyeLink.LEVELS
    return [EyeLink.threshold_code((levels[k] + levels[k + 1]) / 2) for k in range(3)]


@pytest.mark.parametrize("centre", [70, 30, 101])
def test_train_lands_on_the_eye_centre(centre):
    link = EyeLink(centre=centre)
    result = train(link)

    assert not result.flagged, result.flags
    assert not result.touched
    assert min(abs(result.delay - c) for c in eye_centres(link)) <= 1
    assert result.thresholds == pytest.approx(expected_thresholds(), abs=1.0)


def test_train_from_a_reset_phase_at_the_crossing():
    link = EyeLink(centre=31)
    assert abs(link.phase(0)) == pytest.approx(0.5, abs=0.01)
    result = train(link)

    assert not result.flagged, result.flags
    assert min(abs(result.delay - c) for c in eye_centres(link)) <= 1
    assert result.thresholds == pytest.approx(expected_thresholds(), abs=1.0)


def test_train_short_scan_takes_a_touching_run():
    # one UI of scan with the eye centre at code 5, so the eye reaches the start
    link = EyeLink(centre=5)
    result = train(link, delay_codes=range(64))
    assert result.touched and not result.flags["fine_delay"]


def test_train_closed_eye_flags():
    result = train(EyeLink(isi=0.5))
    assert result.flags["coarse_delay"] and result.flags["fine_delay"]
    assert result.flagged


def test_train_dead_link_flags():
    result = train(EyeLink(stuck=True))
    assert result.flags["middle"] and result.flags["coarse_delay"]
    assert result.flags["fine_delay"] and result.flags["outer_low"]
