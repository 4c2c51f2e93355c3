# ---------------------------------------------------------------------------
# test_model.py: statistical eye, margin and channel swap on known pulses
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from scipy.special import ndtr, ndtri

from mocpamrx import model
from mocpamrx.link import Codes, check_case, sampling_offsets
from mocpamrx.measure import EyeOpening, Pam4Eye
from mocpamrx.pam4 import lane_symbols

UI          = 62.5e-12
DT          = UI / 64
PEAK        = 6.5 * UI            # on the DT grid
SPACING     = 0.1                 # V between levels at the slicer input
LSB         = 1e-3                # V a threshold code
DELAY_STEP  = 1e-12
CENTRE_CODE = 64
FINE_VOLTS  = 0.05e-3
TRAINED     = [28, 128, 228] * 2  # thresholds at -SPACING, 0 and +SPACING


def triangle(t, centre):
    return np.clip(1 - np.abs(t - centre) / UI, 0, None)


def make_case(cursors=None, spacing_error=0.0, **keys):
    """Pulse of triangles of one UI half-width at PEAK + k UI; clk0 at PEAK on CENTRE_CODE."""
    cursors = {0: SPACING} if cursors is None else cursors
    t = DT * np.arange(int(1.25e-9 / DT))
    pulse = sum(height * triangle(t, PEAK + k * UI) for k, height in cursors.items())
    clk0 = np.mod(PEAK + (np.arange(128) - CENTRE_CODE) * DELAY_STEP, 2 * UI)
    clk180 = np.mod(clk0 + UI + spacing_error, 2 * UI)
    values = dict(
        name="triangle", corner="tt", trace="long",
        source="Synthetic triangular pulse built in the test.",
        vdd_v=0.7, ui_s=UI, pulse_dt_s=DT, pulse_v=pulse, mid_v=0.0,
        compression_in_v=[-1.0, 1.0], compression_out_v=[-1.0, 1.0],
        instants_s=np.stack([clk0, clk180], axis=1),
        thresholds_v=np.tile((np.arange(256) - 128) * LSB, (6, 1)),
        leg_up_ohm=np.linspace(150, 60, 32), leg_dn_ohm=np.linspace(150, 60, 32),
        rref_ohm=100.0, noise_v_rms=0.0, jitter_random_s_rms=0.0,
        jitter_correlated_s_rms=0.0, clock_data_skew_s=0.0,
        decision_memory_v=0.0, cal_slicer=1)
    values.update(keys)
    return check_case(values)


def openings_at_peak(case, delta=0.0):
    volts = np.arange(-0.25, 0.25, FINE_VOLTS)
    found = model.ber_map(case, offsets=[PEAK], thresholds=volts, delta=delta,
                          volt_step=FINE_VOLTS)
    low, high = model.contour(found)
    return low[:, 0], high[:, 0]


def trained(thresholds=TRAINED, delay=CENTRE_CODE):
    return Codes(thresholds=list(thresholds), delay=delay)


def contour_distances(tub, limit=-12.0):
    """(left, right) distances from the trained instant to the first phase past
    the target on each side, by linear interpolation of log10 BER."""
    out = []
    for row in np.log10(np.maximum(tub.ber, 1e-40)):
        right = tub.centre + np.flatnonzero(row[tub.centre:] > limit)[0]
        left = np.flatnonzero(row[:tub.centre] > limit)[-1]
        stop = np.interp(limit, row[right - 1:right + 1], tub.shifts[right - 1:right + 1])
        start = np.interp(limit, row[left:left + 2][::-1], tub.shifts[left:left + 2][::-1])
        out.append((-start, stop))
    return np.array(out)


def distances(case, codes, **options):
    return contour_distances(model.bathtub(case, codes, **options))


def margin_of(case, codes, repeatability_s=0.0, spacing_spread_s=0.0, **options):
    return model.timing_margin(case, codes, repeatability_s=repeatability_s,
                               spacing_spread_s=spacing_spread_s, **options)


# ---------------------------------------------------------------------------
# Pulse response and ISI distribution
# ---------------------------------------------------------------------------

def test_cursors_of_a_main_and_a_post_cursor():
    case = make_case({0: 0.1, 1: 0.02})
    values, main = model.cursors(case, PEAK)
    assert values[main] == pytest.approx(0.1, abs=1e-12)
    assert values[main + 1] == pytest.approx(0.02, abs=1e-12)
    assert np.allclose(np.delete(values, [main, main + 1]), 0, atol=1e-12)


def test_isi_distribution_of_one_cursor():
    pdf, centre = model.isi_distribution([2e-3], 1e-3)
    placed = {j - centre: p for j, p in enumerate(pdf) if p > 0}
    assert placed == pytest.approx({-3: 0.25, -1: 0.25, 1: 0.25, 3: 0.25})


def test_single_cursor_eye_is_the_level_spacing():
    low, high = openings_at_peak(make_case())
    centres = np.array([-SPACING, 0.0, SPACING])
    assert np.allclose(low, centres - SPACING / 2, atol=FINE_VOLTS)
    assert np.allclose(high, centres + SPACING / 2, atol=FINE_VOLTS)


@pytest.mark.parametrize("post", [0.01, 0.02, -0.015])
def test_post_cursor_closes_each_eye_by_three_times_its_size(post):
    low, high = openings_at_peak(make_case({0: SPACING, 1: post}))
    assert np.allclose(high - low, SPACING - 3 * abs(post), atol=2 * FINE_VOLTS)


@pytest.mark.parametrize("sigma", [1e-3, 2.5e-3])
def test_noise_moves_the_contour_by_q_sigma(sigma):
    low, high = openings_at_peak(make_case(noise_v_rms=sigma))
    centres = np.array([-SPACING, 0.0, SPACING])
    shift = model.Q_TARGET * sigma
    assert model.Q_TARGET == pytest.approx(7.034, abs=1e-3)
    assert np.allclose(low, centres - SPACING / 2 + shift, atol=2 * FINE_VOLTS)
    assert np.allclose(high, centres + SPACING / 2 - shift, atol=2 * FINE_VOLTS)


def test_compression_squeezes_only_the_outer_levels():
    # slope 1 inside +/-0.1 V and 0.8/0.9 outside, so level 3 lands at 0.1444 V
    case = make_case(compression_in_v=[-1.0, -0.1, 0.1, 1.0],
                     compression_out_v=[-0.9, -0.1, 0.1, 0.9])
    outer = 0.1 + 0.05 * 0.8 / 0.9
    low, high = openings_at_peak(case)
    assert low == pytest.approx([-outer, -0.05, 0.05], abs=FINE_VOLTS)
    assert high == pytest.approx([-0.05, 0.05, outer], abs=FINE_VOLTS)


def test_delta_is_taken_from_each_side():
    low, high = openings_at_peak(make_case(), delta=[1e-3, 2e-3, 3e-3])
    assert high - low == pytest.approx(SPACING - 2 * np.array([1e-3, 2e-3, 3e-3]),
                                       abs=2 * FINE_VOLTS)


# ---------------------------------------------------------------------------
# Jitter and vertical terms
# ---------------------------------------------------------------------------

def test_untracked_jitter_formula():
    # in ps, since pytest.approx allows 1e-12 absolute by default
    case = make_case(jitter_correlated_s_rms=1e-12, clock_data_skew_s=-10e-12)
    assert model.untracked_jitter_rms(case) * 1e12 == pytest.approx(
        2 * math.sin(math.pi * 4e9 * 10e-12), rel=1e-9)
    far = make_case(jitter_correlated_s_rms=1e-12, clock_data_skew_s=300e-12)
    assert model.untracked_jitter_rms(far) * 1e12 == pytest.approx(2.0, rel=1e-9)


def test_jitter_taps_hold_their_spread():
    shifts, weights = model.jitter_taps(0.3e-12, 0.0, 0.05e-12)
    assert weights.sum() == pytest.approx(1, abs=1e-12)
    assert np.sqrt(np.sum(weights * shifts**2)) * 1e12 == pytest.approx(0.3, rel=0.01)
    shifts, weights = model.jitter_taps(0.0, 1e-12, 0.05e-12)
    assert np.sqrt(np.sum(weights * shifts**2)) * 1e12 == pytest.approx(1.0, rel=0.01)
    assert np.abs(shifts).max() * 1e12 <= math.sqrt(2) + 0.05


def test_tone_narrows_the_bathtub_by_its_amplitude():
    plain = distances(make_case(), trained(), steps_per_ui=256)
    case = make_case(jitter_correlated_s_rms=2e-12, clock_data_skew_s=20e-12)
    amplitude = math.sqrt(2) * model.untracked_jitter_rms(case)
    toned = distances(case, trained(), steps_per_ui=256)
    assert (plain - toned) * 1e12 == pytest.approx(np.full((6, 2), amplitude * 1e12), abs=0.15)


def test_random_jitter_narrows_the_bathtub_by_about_q_sigma():
    # A quarter of the worst level fails just past the edge, so the contour
    # moves in by about Q^-1(4e-12) = 6.84 sigma. The phase grid is made
    # finer than sigma, because a noise-free edge is only placed to half a step.
    sigma = 0.3e-12
    case = make_case(jitter_random_s_rms=sigma, decision_memory_v=0.5e-3)
    options = dict(steps_per_ui=512)
    without = distances(case, trained(), random_jitter=False, **options)
    with_rj = distances(case, trained(), random_jitter=True, **options)
    narrowed = without - with_rj
    assert np.all((6.5 * sigma < narrowed) & (narrowed < 7.1 * sigma))


# ---------------------------------------------------------------------------
# Timing margin
# ---------------------------------------------------------------------------

# The outer eyes at thresholds +/-SPACING close first: level 3 falls to
# 1.5 SPACING (1 - 2u) at phase u UI, which meets SPACING + delta at
# u = 1/6 - delta / (3 SPACING).
def triangle_reach(delta):
    return UI * (1 / 6 - delta / (3 * SPACING))


def test_margin_of_a_triangle_with_no_outside_terms():
    margin, budget = margin_of(make_case(), trained(), steps_per_ui=256)
    reach = triangle_reach(0.0)
    assert budget["distance_ps"] == pytest.approx(reach * 1e12, abs=0.25)
    assert budget["spacing_spread_ps"] == 0.0 and budget["repeatability_ps"] == 0.0
    assert budget["outside_ps"] == 0.0
    assert budget["worst_slicer"] in (0, 2)
    assert budget["log10_ber"] == pytest.approx(model.LOG_FLOOR)
    assert margin == pytest.approx(2 * reach / UI, abs=0.01)


@pytest.mark.parametrize("spacing_error", [-1e-12, 1e-12])
def test_margin_reads_the_spacing_inside_and_subtracts_the_outside_terms(spacing_error):
    # clk180 off by 1 ps costs its slicers 1 ps of reach on one side
    case = make_case(spacing_error=spacing_error, decision_memory_v=0.3e-3)
    margin, budget = margin_of(case, trained(), repeatability_s=0.7e-12,
                               spacing_spread_s=1.1e-12, steps_per_ui=256)
    reach = triangle_reach(0.3e-3) - 1e-12
    assert budget["worst_slicer"] in (3, 5)
    assert budget["distance_ps"] == pytest.approx(reach * 1e12, abs=0.25)
    assert budget["spacing_spread_ps"] == pytest.approx(1.1)
    assert budget["repeatability_ps"] == pytest.approx(0.7)
    assert budget["outside_ps"] == pytest.approx(1.8)
    assert not {"spacing_ps", "spacing_mismatch_ps"} & set(budget)
    assert budget["decision_memory_mv"] == pytest.approx(0.3)
    assert margin == pytest.approx(2 * (reach - 1.8e-12) / UI, abs=0.01)


@pytest.mark.parametrize("name, value", [
    ("spacing_spread_s", -1e-12), ("spacing_spread_s", math.nan), ("spacing_spread_s", None),
    ("repeatability_s", math.inf), ("repeatability_s", "1e-12"), ("repeatability_s", True),
])
def test_margin_refuses_a_garbled_outside_term(name, value):
    with pytest.raises(ValueError, match=name):
        margin_of(make_case(), trained(), **{name: value})


# A middle threshold raised by v holds for u < (SPACING/2 - v) / (2 SPACING),
# and an outer one moved out by v for u < (SPACING/2 - v) / (3 SPACING).
@pytest.mark.parametrize("moves, worst, reach", [
    ({1: 20, 4: 25}, 4, (0.05 - 0.025) / 0.2),
    ({1: 25, 4: 20}, 1, (0.05 - 0.025) / 0.2),
    ({0: -10, 5: 15}, 5, (0.05 - 0.015) / 0.3),
    ({0: -15, 5: 10}, 0, (0.05 - 0.015) / 0.3),
])
def test_margin_picks_the_worst_slicer(moves, worst, reach):
    codes = list(TRAINED)
    for slicer, move in moves.items():
        codes[slicer] += move
    _, budget = margin_of(make_case(), trained(codes), steps_per_ui=256)
    assert budget["worst_slicer"] == worst
    assert budget["distance_ps"] == pytest.approx(reach * UI * 1e12, abs=0.25)


@pytest.mark.parametrize("delay", [CENTRE_CODE - 3, CENTRE_CODE + 3])
def test_margin_takes_the_nearer_side(delay):
    _, budget = margin_of(make_case(), trained(delay=delay), steps_per_ui=256)
    assert budget["distance_ps"] == pytest.approx(triangle_reach(0.0) * 1e12 - 3, abs=0.25)


def test_margin_of_a_shut_eye_is_negative_and_follows_the_eye():
    # a post-cursor of 0.04 leaves the outer eyes 0.02 V at the peak, so
    # 4 mV of noise keeps them above 1e-12 at every phase
    worse = []
    for post in (0.04, 0.045):
        case = make_case({0: SPACING, 1: post}, noise_v_rms=4e-3)
        margin, budget = margin_of(case, trained(), steps_per_ui=64)
        assert budget["distance_ps"] < 0
        assert budget["log10_ber"] > -12
        assert budget["vertical_margin_mv"] < 0
        worse.append((margin, budget["log10_ber"], budget["vertical_margin_mv"]))
    assert worse[1][0] < worse[0][0]
    assert worse[1][1] > worse[0][1]
    assert worse[1][2] < worse[0][2]


def test_vertical_margin_is_sigma_times_q_slack():
    ber = np.array([1e-12, 0.5 * math.erfc(8 / math.sqrt(2)), 0.5 * math.erfc(6 / math.sqrt(2))])
    found = model.vertical_margin(ber, 2e-3)
    assert found[0] == pytest.approx(0.0, abs=1e-9)
    assert found[1] == pytest.approx(2e-3 * (8 - model.Q_TARGET), rel=1e-6)
    assert found[2] == pytest.approx(-2e-3 * (model.Q_TARGET - 6), rel=1e-6)


# ---------------------------------------------------------------------------
# Noise with random jitter against a closed form
# ---------------------------------------------------------------------------

def closed_form_reach(sigma_n, sigma_j):
    """Phase past the peak of a lone triangle where level 3 errs at 1e-12.

    With the next symbol at level a, level 3 falls toward the outer
    threshold at k_a = (3 - a) SPACING / UI, so jitter of sigma_j adds
    k_a sigma_j of Gaussian spread to the noise:
        1e-12 = 1/4 sum_a Q((0.5 SPACING - k_a u) / sqrt(sigma_n^2 + k_a^2 sigma_j^2))
    """
    slopes = (3 - np.arange(4)) * SPACING / UI
    spread = np.hypot(sigma_n, slopes * sigma_j)
    low, high = 0.0, UI / 6
    for _ in range(60):
        u = (low + high) / 2
        ber = np.mean(ndtr(-(0.5 * SPACING - slopes * u) / spread))
        low, high = (u, high) if ber < 1e-12 else (low, u)
    return (low + high) / 2


def test_noise_and_random_jitter_together_against_a_closed_form():
    # A linear budget, Q sigma_n on the eye and Q sigma_j on the edge of the
    # worst pattern, sits 1.8 ps inside the closed form.
    sigma_n, sigma_j = 2e-3, 0.5e-12
    exact = closed_form_reach(sigma_n, sigma_j)
    slope, q = 3 * SPACING / UI, float(-ndtri(4e-12))
    linear = (0.5 * SPACING - q * sigma_n) / slope - q * sigma_j
    case = make_case(noise_v_rms=sigma_n, jitter_random_s_rms=sigma_j)
    _, budget = margin_of(case, trained(), steps_per_ui=256)
    assert budget["distance_ps"] == pytest.approx(exact * 1e12, abs=0.25)
    assert abs(budget["distance_ps"] - linear * 1e12) > 1.0


# ---------------------------------------------------------------------------
# Twelve cursors against exact enumeration
# ---------------------------------------------------------------------------

TWELVE = {-2: 0.0014, -1: -0.0031, 0: SPACING, 1: 0.0045, 2: -0.0025, 3: 0.0018,
          4: -0.0014, 5: 0.0011, 6: 0.0009, 7: -0.0007, 8: 0.0005, 9: -0.0004}


def enumerated_contour(sigma, eye, side):
    """Threshold of one eye edge where its nearer level errs at 1e-12, over
    every one of the 4^11 ISI patterns."""
    isi = np.zeros(1)
    for k, height in TWELVE.items():
        if k:
            isi = (isi[:, None] + np.array([-1.5, -0.5, 0.5, 1.5])[None, :] * height).ravel()
    level = eye + 1 if side == "high" else eye
    mean = (level - 1.5) * SPACING + isi
    low, high = -0.2, 0.2
    for _ in range(50):
        middle = (low + high) / 2
        if side == "high":
            ber = np.mean(ndtr((middle - mean) / sigma))
            low, high = (middle, high) if ber < 1e-12 else (low, middle)
        else:
            ber = np.mean(ndtr((mean - middle) / sigma))
            low, high = (low, middle) if ber < 1e-12 else (middle, high)
    return (low + high) / 2


def test_twelve_cursor_contour_matches_exact_enumeration():
    sigma = 1e-3
    case = make_case(TWELVE, noise_v_rms=sigma)
    volts = np.arange(-0.2, 0.2, 0.05e-3)
    found = model.ber_map(case, offsets=[PEAK], thresholds=volts, random_jitter=False,
                          volt_step=0.02e-3)
    low, high = model.contour(found)
    for eye in range(3):
        assert low[eye, 0] == pytest.approx(enumerated_contour(sigma, eye, "low"), abs=0.1e-3)
        assert high[eye, 0] == pytest.approx(enumerated_contour(sigma, eye, "high"), abs=0.1e-3)


# ---------------------------------------------------------------------------
# Reach to the contour
# ---------------------------------------------------------------------------

SHIFTS = UI / 256 * np.arange(-256, 257)


def walled_bathtub(low, high, floor=-14.0):
    """BER over one UI either side of the trained phase: walls rising 20
    decades a UI meet the target at low and high (UI) exactly, and a floor
    of 10^floor lies between them."""
    t = SHIFTS / UI
    logs = np.maximum.reduce([np.full(t.size, floor), -12 + 20 * (t - high),
                              -12 + 20 * (low - t)])
    return 10.0 ** np.minimum(logs, 0.0)


@pytest.mark.parametrize("floor", [-14.0, -30.0])
def test_passing_reach_of_a_flat_floor_is_the_crossing_distance(floor):
    # the floor's Q slack of 0.6 would cap a Q term at 0.06 UI
    reach = model.signed_reach(SHIFTS, walled_bathtub(-0.304, 0.304, floor), 256, UI)
    assert 2 * reach / UI == pytest.approx(0.608, abs=1e-9)


@pytest.mark.parametrize("low, high", [(-0.2, 0.35), (-0.35, 0.2)])
def test_passing_reach_takes_the_nearer_crossing(low, high):
    reach = model.signed_reach(SHIFTS, walled_bathtub(low, high), 256, UI)
    assert 2 * reach / UI == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("side", [1, -1])
def test_failing_phase_reaches_minus_the_distance_to_the_contour(side):
    # open from 0.1 to 0.3 UI on one side, and 1e-10 at the trained phase
    low, high = sorted((side * 0.1, side * 0.3))
    ber = walled_bathtub(low, high)
    assert math.log10(ber[256]) == pytest.approx(-10.0)
    reach = model.signed_reach(SHIFTS, ber, 256, UI)
    assert 2 * reach / UI == pytest.approx(-0.2, abs=1e-9)


def hump_bathtub(hump_q):
    """BER against phase with walls 15 ps out and a central hump whose Q is hump_q."""
    walls = 9.0 * (1 - (SHIFTS / 15e-12) ** 2)
    dip = (9.0 - hump_q) * np.exp(-(SHIFTS / 3e-12) ** 2)
    return ndtr(-(walls - dip))


@pytest.mark.parametrize("hump_q", [7.06, 7.2])
def test_a_passing_hump_reaches_the_walls_whatever_its_slack(hump_q):
    # the dip adds under 0.01 of Q at the walls
    wall = 15e-12 * math.sqrt(1 - model.Q_TARGET / 9.0)
    reach = model.signed_reach(SHIFTS, hump_bathtub(hump_q), 256, UI)
    assert reach * 1e12 == pytest.approx(wall * 1e12, abs=0.05)


def test_a_failing_hump_gives_minus_the_distance_to_its_own_crossing():
    def q(t):
        return 9.0 * (1 - (t / 15e-12) ** 2) - 2.0 * math.exp(-(t / 3e-12) ** 2)

    low, high = 0.0, 5e-12
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if q(middle) > model.Q_TARGET else (middle, high)
    reach = model.signed_reach(SHIFTS, hump_bathtub(7.0), 256, UI)
    assert 0.3 < low * 1e12 < 3
    assert reach * 1e12 == pytest.approx(-low * 1e12, abs=0.05)


@pytest.fixture
def fixed_bathtub(monkeypatch):
    """timing_margin on a given BER a slicer, through the bathtub it reads."""
    def set_rows(rows):
        tub = model.Bathtub(SHIFTS, np.array([PEAK, PEAK]), 256, np.array(rows))
        monkeypatch.setattr(model, "bathtub", lambda *args, **options: tub)
    return set_rows


def test_timing_margin_of_a_flat_floor(fixed_bathtub):
    fixed_bathtub([walled_bathtub(-0.304, 0.304)] * 6)
    margin, budget = margin_of(make_case(noise_v_rms=1e-3), trained())
    assert margin == pytest.approx(0.608, abs=1e-9)
    assert budget["outside_ps"] == 0.0
    assert budget["log10_ber"] == pytest.approx(-14.0)
    assert budget["vertical_margin_mv"] == pytest.approx(
        1e3 * 1e-3 * (-ndtri(1e-14) - model.Q_TARGET), rel=1e-9)
    margin, budget = margin_of(make_case(noise_v_rms=1e-3), trained(),
                               repeatability_s=0.5e-12, spacing_spread_s=1e-12)
    assert budget["outside_ps"] == pytest.approx(1.5)
    assert margin == pytest.approx(0.608 - 2 * 1.5e-12 / UI, abs=1e-9)


@pytest.mark.parametrize("narrow, open_slicer", [(4, 1), (1, 4)])
def test_timing_margin_takes_the_narrowest_slicer(fixed_bathtub, narrow, open_slicer):
    rows = [walled_bathtub(-0.304, 0.304)] * 6
    rows[narrow] = walled_bathtub(-0.2, 0.35)
    rows[open_slicer] = walled_bathtub(-0.3, 0.25)
    fixed_bathtub(rows)
    margin, budget = margin_of(make_case(), trained())
    assert budget["worst_slicer"] == narrow
    assert margin == pytest.approx(0.4, abs=1e-9)


def test_margin_moves_a_little_with_each_step_of_noise():
    # the outer eyes shut as the noise grows through the eye's own 1e-12
    # point, and no 1% step of it moves the margin by a step
    case = make_case({0: SPACING, 1: 0.02})
    margins = []
    for sigma in 2.75e-3 * 1.01 ** np.arange(12):
        margin, budget = margin_of(dict(case, noise_v_rms=sigma), trained(),
                                   steps_per_ui=128)
        margins.append(margin)
    steps = np.diff(margins)
    assert margins[0] > 0 > margins[-1]
    assert np.all(steps < 0)
    assert np.all(np.abs(steps) < 0.02)


def test_signed_reach_of_a_bathtub_that_never_reaches_the_target():
    offsets = np.linspace(-UI, UI, 257)
    deeper = model.signed_reach(offsets, np.full(257, 1e-9), 128, UI)
    shallower = model.signed_reach(offsets, np.full(257, 1e-6), 128, UI)
    q = model.q_slack(np.array([1e-9, 1e-6]))
    assert deeper == pytest.approx(model.Q_TIME_SHARE * UI * q[0], rel=1e-9)
    assert shallower < deeper < 0


def test_signed_reach_refuses_a_window_open_at_an_end():
    offsets = np.linspace(-UI, UI, 9)
    ber = np.full(9, 1e-20)
    ber[0] = 0.1
    with pytest.raises(ValueError, match="end of its window"):
        model.signed_reach(offsets, ber, 4, UI)
    with pytest.raises(ValueError, match="negative or not finite"):
        model.signed_reach(offsets, np.where(ber < 1, np.nan, ber), 4, UI)


def test_signed_reach_refuses_a_crossing_past_the_near_end():
    # the trained phase lies 2 ps from the left end and the contour 7 ps to
    # the right, so a nearer crossing could lie left of the window
    offsets = np.arange(-2, 11) * 1e-12
    ber = np.full(13, 1e-3)
    ber[10:] = 1e-20
    with pytest.raises(ValueError, match="outside the window"):
        model.signed_reach(offsets, ber, 2, UI)


@pytest.mark.parametrize("left, right", [(3, 6), (6, 3)])
def test_signed_reach_takes_the_nearer_contour(left, right):
    offsets = np.arange(-12, 13) * 1e-12
    ber = np.full(25, 1e-20)
    ber[:12 - left] = 1e-3
    ber[13 + right:] = 1e-3
    reach = model.signed_reach(offsets, ber, 12, UI)
    nearer = min(left, right)
    # the crossing lies between the last passing and first failing point
    assert nearer * 1e-12 < reach < (nearer + 1) * 1e-12


def test_default_map_and_contour_run():
    case = make_case(noise_v_rms=1e-3, jitter_random_s_rms=0.3e-12,
                     jitter_correlated_s_rms=1e-12, clock_data_skew_s=10e-12)
    found = model.ber_map(case)
    low, high = model.contour(found)
    centre = np.argmin(np.abs(found.offsets - PEAK))
    noise_only = SPACING - 2 * model.Q_TARGET * 1e-3
    assert np.all(high[:, centre] - low[:, centre] <= noise_only + 2 * model.MAP_STEP)
    assert np.all(high[:, centre] - low[:, centre] >= noise_only - 10e-3)


def test_bathtub_plot_is_small(tmp_path):
    tub = model.bathtub(make_case(noise_v_rms=1e-3), trained(), steps_per_ui=32)
    path = tmp_path / "bathtub.png"
    model.bathtub_plot({"long": tub, "short": tub}, path, "bathtub, test pulse")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 60_000


# ---------------------------------------------------------------------------
# Noise-free eye against the transistor eye
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def levels():
    return lane_symbols(400, 0x2F0B, 0x61C3)


def test_noise_free_eye_of_a_single_cursor(levels):
    eye = model.noise_free_eye(make_case(), levels, first=8, t_first=PEAK + 8 * UI)
    assert [e.height for e in eye.eyes] == pytest.approx([SPACING] * 3, abs=1e-9)
    assert [e.width for e in eye.eyes] == pytest.approx([0.5] * 3, abs=1e-6)


def test_noise_free_eye_with_a_post_cursor(levels):
    # The eye shuts where 4 SPACING u meets SPACING - 3 post, and after the
    # peak the post-cursor's own slope gives back 4 post u of it.
    post = 0.01
    case = make_case({0: SPACING, 1: post})
    open_height = SPACING - 3 * post
    width = open_height * (1 / (4 * SPACING) + 1 / (4 * SPACING - 4 * post))
    eye = model.noise_free_eye(case, levels, first=8, t_first=PEAK + 8 * UI)
    assert eye.worst_height == pytest.approx(open_height, abs=1e-9)
    assert eye.worst_width == pytest.approx(width, abs=1e-6)

    # centred by align_eye, the height is read on the 64-point phase grid
    eye = model.noise_free_eye(case, levels, first=8)
    assert open_height - 4 * SPACING / 64 <= eye.worst_height <= open_height
    assert eye.worst_width == pytest.approx(width, abs=1e-6)


def pam4_eye(heights, widths):
    eyes = tuple(EyeOpening(h, w, 0.0, 0.0, False) for h, w in zip(heights, widths))
    return Pam4Eye(eyes, min(heights), min(widths), 256)


def test_eye_errors_take_the_worst_eye_in_both_orders():
    transistor = pam4_eye([0.040, 0.050, 0.040], [0.70, 0.80, 0.70])
    model_eye = pam4_eye([0.042, 0.040, 0.040], [0.70, 0.80, 0.63])
    errors = model.eye_errors_pct(model_eye, transistor)
    assert errors == pytest.approx({"model_height_error_pct": 20.0, "model_width_error_pct": 10.0})
    swapped = model.eye_errors_pct(pam4_eye([0.040, 0.050, 0.044], [0.63, 0.80, 0.70]),
                                   transistor)
    assert swapped == pytest.approx({"model_height_error_pct": 10.0, "model_width_error_pct": 10.0})


def test_eye_errors_refuse_a_shut_transistor_eye():
    with pytest.raises(ValueError, match="shut"):
        model.eye_errors_pct(pam4_eye([0.04] * 3, [0.7] * 3),
                             pam4_eye([0.04, -0.01, 0.04], [0.7] * 3))


# ---------------------------------------------------------------------------
# Touchstone channel
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def channel():
    return model._fit_channel()


def write_line(channel, folder, name, length, f):
    network = channel.reference_network(f, length)
    network.write_touchstone(filename=name, dir=str(folder))
    return folder / f"{name}.s2p"


def test_touchstone_of_the_own_trace_gives_back_the_pulse(channel, tmp_path):
    case = make_case({0: SPACING, 1: 0.02, -1: 0.005})
    length = channel.trace_length(channel.TRACES["chan_long"])
    path = write_line(channel, tmp_path, "long", length, np.linspace(10e6, 50e9, 800))
    pulse = model.touchstone_pulse(case, path)
    assert pulse.shape == case["pulse_v"].shape
    assert np.abs(pulse - case["pulse_v"]).max() < 1e-9


def test_touchstone_of_the_short_trace_on_the_long_case(channel, tmp_path):
    long_length = channel.trace_length(channel.TRACES["chan_long"])
    short_length = channel.trace_length(channel.TRACES["chan_short"])
    resolution = 100e6

    def padded_long(f):
        return channel.reference_s21(f, long_length, channel.PAD)

    def swapped(f):
        return padded_long(f) * channel.reference_s21(f, short_length) \
            / channel.reference_s21(f, long_length)

    _, pulse = channel.pulse_response(padded_long, resolution=resolution)
    _, expected = channel.pulse_response(swapped, resolution=resolution)
    case = make_case(pulse_v=pulse, pulse_dt_s=0.5e-12)
    path = write_line(channel, tmp_path, "short", short_length,
                      resolution * np.arange(1, 1001))
    got = model.touchstone_pulse(case, path)

    # The short trace arrives earlier and higher
    assert np.argmax(got) < np.argmax(pulse)
    assert np.abs(got - expected).max() < 1e-3 * expected.max()


@pytest.mark.parametrize("text, suffix", [("not a network\n", ".s2p"),
                                          ("# GHz S RI R 50\n1 0.5 0.0\n2 0.4 0.1\n", ".s1p")])
def test_touchstone_garbled_or_one_port_fails(tmp_path, text, suffix):
    path = tmp_path / f"channel{suffix}"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.touchstone_pulse(make_case(), path)
    with pytest.raises(ValueError):
        model.touchstone_pulse(make_case(), tmp_path / "missing.s2p")


# ---------------------------------------------------------------------------
# Garbled cases
# ---------------------------------------------------------------------------

def test_model_refuses_a_garbled_case():
    case = dict(make_case())
    case["pulse_v"] = case["pulse_v"].copy()
    case["pulse_v"][10] = np.nan
    with pytest.raises(ValueError, match="pulse_v"):
        margin_of(case, trained())
    del case["noise_v_rms"]
    with pytest.raises(ValueError, match="noise_v_rms"):
        model.ber_map(case)


def test_model_refuses_codes_out_of_range():
    with pytest.raises(ValueError, match="delay"):
        margin_of(make_case(), trained(delay=128))


# ---------------------------------------------------------------------------
# Each phase at its own instant
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [1, -1])
def test_bathtub_reads_each_phase_on_the_symbol_it_resolves(shift):
    # clk0 moved one UI sits on the peak of the symbol before or after the
    # one that the link model gives its sample to, and its decisions follow
    # that symbol, so the bathtub reads it there
    case = make_case()
    moved = make_case(instants_s=np.mod(np.asarray(case["instants_s"]) + shift * UI, 2 * UI))
    assert sampling_offsets(moved)[CENTRE_CODE] * 1e12 == pytest.approx(
        [(PEAK - UI) * 1e12] * 2, abs=1e-6)
    tub = model.bathtub(moved, trained(), steps_per_ui=32)
    assert tub.instants * 1e12 == pytest.approx([PEAK * 1e12] * 2, abs=1e-6)
    assert tub.offsets[:, tub.centre] * 1e12 == pytest.approx([PEAK * 1e12] * 6, abs=1e-6)
    assert np.all(tub.ber[:, tub.centre] < 1e-12)
    assert margin_of(moved, trained())[0] == pytest.approx(margin_of(case, trained())[0],
                                                           abs=0.005)


@pytest.mark.parametrize("late", [0.49, 0.51])
def test_a_sample_past_the_eye_is_read_on_the_next_symbol(late):
    case = make_case()
    ui_late = make_case(instants_s=np.mod(np.asarray(case["instants_s"]) + late * UI, 2 * UI))
    instants = sampling_offsets(ui_late)[CENTRE_CODE]
    read = model.resolved_offsets(ui_late, instants)
    expected = PEAK + late * UI - (UI if late > 0.5 else 0.0)
    assert read * 1e12 == pytest.approx([expected * 1e12] * 2, abs=1e-6)


def test_eye_centre_of_a_triangle_is_its_peak():
    assert model.eye_centre(make_case()) * 1e12 == pytest.approx(PEAK * 1e12, abs=1e-6)


def late_eye_case():
    """A lone triangle centred 0.55 UI after a narrow spike that holds the
    pulse's peak; the spike is 0.1 UI wide and clear of the eye."""
    t = DT * np.arange(int(1.25e-9 / DT))
    pulse = SPACING * triangle(t, PEAK + 0.55 * UI) + 0.2 * triangle(t * 10, PEAK * 10)
    return make_case(pulse_v=pulse)


def test_an_eye_centred_past_half_a_ui_is_read_on_its_own_symbol():
    case = late_eye_case()
    assert model.peak_time(case) == pytest.approx(PEAK, abs=1e-18)
    assert model.eye_centre(case) * 1e12 == pytest.approx((PEAK + 0.55 * UI) * 1e12,
                                                          abs=UI / 64 * 1e12)
    codes = trained(delay=CENTRE_CODE + 34)             # 0.544 UI after the peak
    tub = model.bathtub(case, codes, steps_per_ui=256)
    assert tub.instants * 1e12 == pytest.approx([(PEAK + 34e-12) * 1e12] * 2, abs=1e-6)
    assert np.all(tub.ber[:, tub.centre] < 1e-30)

    # 0.375 ps before the eye's centre
    margin, budget = margin_of(case, codes, steps_per_ui=256)
    reach = triangle_reach(0.0) - 0.375e-12
    assert budget["distance_ps"] == pytest.approx(reach * 1e12, abs=0.25)
    assert margin == pytest.approx(2 * reach / UI, abs=0.01)

    # wrapped to within half a UI of the peak, the sample reads the symbol before
    wrapped = PEAK + 34e-12 - UI
    found = model.ber_map(case, offsets=[wrapped], thresholds=[-SPACING, 0.0, SPACING])
    assert np.all(found.ber.diagonal(axis1=0, axis2=2) > 0.1)


def test_moving_clk180_moves_only_its_slicers():
    # 3 ps later is six steps of the 125-point grid
    base = model.bathtub(make_case(noise_v_rms=1e-3), trained(), steps_per_ui=125)
    late = model.bathtub(make_case(spacing_error=3e-12, noise_v_rms=1e-3), trained(),
                         steps_per_ui=125)
    assert late.instants[0] == base.instants[0]
    assert (late.instants[1] - base.instants[1]) * 1e12 == pytest.approx(3.0, abs=1e-6)
    assert np.array_equal(late.ber[:3], base.ber[:3])
    assert not np.array_equal(late.ber[3:], base.ber[3:])

    def logs(ber):
        return np.log10(np.maximum(ber, 1e-40))
    assert logs(late.ber[3:, :-6]) == pytest.approx(logs(base.ber[3:, 6:]), abs=1e-6)


# ---------------------------------------------------------------------------
# Repeatability over seeds
# ---------------------------------------------------------------------------

def test_repeatability_counts_one_ui_apart_as_the_same_phase():
    # 62 codes of 1 ps sit 0.5 ps short of one UI
    case = make_case()
    assert model.repeatability(case, [CENTRE_CODE, CENTRE_CODE + 62]) * 1e12 == \
        pytest.approx(0.5, abs=1e-6)
    assert model.repeatability(case, [CENTRE_CODE - 62, CENTRE_CODE]) * 1e12 == \
        pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("delays, expected", [
    ([CENTRE_CODE, CENTRE_CODE + 3], 3.0),
    ([CENTRE_CODE + 3, CENTRE_CODE], 3.0),
    ([CENTRE_CODE, CENTRE_CODE - 2, CENTRE_CODE + 3], 3.0),
    ([CENTRE_CODE, CENTRE_CODE + 3, CENTRE_CODE - 2], 3.0),
    ([CENTRE_CODE], 0.0),
    ([31, 33], 2.0),                # clk0 wraps from 124.25 ps to 0.25 ps after code 32
    ([126, 127], 1.0),              # the sample passes to the next even symbol
])
def test_repeatability_is_the_largest_move_from_the_first_seed(delays, expected):
    assert model.repeatability(make_case(), delays) * 1e12 == pytest.approx(expected, abs=1e-6)


def test_repeatability_reads_the_clk180_phase_too():
    # clk180 runs 1 ps a code further than clk0 past CENTRE_CODE
    case = make_case()
    instants = np.asarray(case["instants_s"]).copy()
    late = np.arange(128) > CENTRE_CODE
    instants[late, 1] = np.mod(instants[late, 1] + (np.arange(128)[late] - CENTRE_CODE)
                               * 1e-12, 2 * UI)
    moved = make_case(instants_s=instants)
    for delays in ([CENTRE_CODE, CENTRE_CODE + 2], [CENTRE_CODE + 2, CENTRE_CODE]):
        assert model.repeatability(moved, delays) * 1e12 == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("delays", [[CENTRE_CODE, 128], [-1, CENTRE_CODE], [CENTRE_CODE, 3.0],
                                    [True, CENTRE_CODE], [], None])
def test_repeatability_refuses_a_code_out_of_range(delays):
    with pytest.raises(ValueError, match="delay"):
        model.repeatability(make_case(), delays)


# ---------------------------------------------------------------------------
# Each slicer's own noise
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("noisy", [0, 3])
def test_each_eye_of_the_map_takes_the_larger_noise_of_its_slicers(noisy):
    sigmas = [1e-3] * 6
    sigmas[noisy] = 2.5e-3
    low, high = openings_at_peak(make_case(noise_v_rms=sigmas))
    shifts = model.Q_TARGET * np.array([2.5e-3, 1e-3, 1e-3])
    centres = np.array([-SPACING, 0.0, SPACING])
    assert np.allclose(low, centres - SPACING / 2 + shifts, atol=2 * FINE_VOLTS)
    assert np.allclose(high, centres + SPACING / 2 - shifts, atol=2 * FINE_VOLTS)


def test_a_noisier_outer_slicer_moves_only_its_own_bathtub():
    # 2 mV more noise on the slope of 3 SPACING a UI closes each side by
    # about 6.84 x 2 mV / 4.8 mV/ps = 2.85 ps
    quiet = make_case(noise_v_rms=1e-3)
    noisy = make_case(noise_v_rms=[1e-3] * 5 + [3e-3])
    base = model.bathtub(quiet, trained(), steps_per_ui=128)
    tub = model.bathtub(noisy, trained(), steps_per_ui=128)

    # the voltage grid grows with the larger noise, which moves the rounding only
    def logs(ber):
        return np.log10(np.maximum(ber, 1e-40))
    assert logs(tub.ber[:5]) == pytest.approx(logs(base.ber[:5]), abs=1e-9)
    narrowed = contour_distances(base)[5] - contour_distances(tub)[5]
    assert narrowed * 1e12 == pytest.approx([2.85, 2.85], abs=0.3)

    margin, budget = margin_of(noisy, trained(), steps_per_ui=128)
    assert budget["worst_slicer"] == 5
    assert budget["noise_mv"] == pytest.approx(3.0)
    assert margin < margin_of(quiet, trained(), steps_per_ui=128)[0]


def test_one_noise_and_six_equal_give_the_same_margin():
    one = margin_of(make_case(noise_v_rms=2e-3), trained(), steps_per_ui=64)
    six = margin_of(make_case(noise_v_rms=[2e-3] * 6), trained(), steps_per_ui=64)
    assert one == six


@pytest.mark.parametrize("sigmas", [[1e-3] * 5, [1e-3] * 5 + [-1e-3], [1e-3] * 5 + [math.nan],
                                    [1e-3] * 5 + ["1e-3"], [[1e-3]] * 6, "1e-3"])
def test_model_refuses_a_garbled_noise_list(sigmas):
    with pytest.raises(ValueError, match="noise_v_rms"):
        margin_of(dict(make_case(), noise_v_rms=sigmas), trained())


# ---------------------------------------------------------------------------
# Front-end figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("post", [0.02, -0.015])
def test_first_post_cursor_with_its_sign(post):
    case = make_case({0: SPACING, 1: post})
    assert model.first_post_cursor(case, trained()) == pytest.approx(post / SPACING, abs=1e-9)


@pytest.mark.parametrize("error", [0.2 * UI, -0.2 * UI])
def test_first_post_cursor_takes_the_worse_phase(error):
    # clk180 late or early reads a larger share of the second post-cursor
    # or of the main cursor's own tail than clk0 at the peak
    case = make_case({0: SPACING, 1: 0.02, 2: 0.05}, spacing_error=error)
    instant = PEAK + error
    values, main = model.cursors(case, instant)
    late = values[main + 1] / values[main]
    assert abs(late - 0.2) > 0.01
    assert model.first_post_cursor(case, trained()) == pytest.approx(
        max([0.2, late], key=abs), abs=1e-9)


@pytest.mark.parametrize("post", [0.0, 0.02, -0.015])
def test_target_eye_height_is_the_peak_distortion_eye(post):
    # two or three cursors put every pattern far above 1e-12, so the eye
    # at the target is c0 - 3 sum |c_k| at its best phase; a negative
    # post-cursor is cancelled by the main triangle's tail before the peak
    case = make_case({0: SPACING, 1: post}, noise_v_rms=2e-3)
    heights = []
    for offset in PEAK + UI * np.linspace(-0.5, 0.5, 1001):
        values, main = model.cursors(case, offset)
        heights.append(values[main] - 3 * (np.abs(values).sum() - abs(values[main])))
    assert model.target_eye_height(case) == pytest.approx(max(heights), abs=2e-3)
    if post >= 0:
        assert max(heights) == pytest.approx(SPACING - 3 * post, abs=1e-9)


def test_target_eye_of_a_shut_eye_is_zero():
    case = make_case({0: SPACING, 1: 0.2})
    assert model.target_eye_height(case) == 0.0
