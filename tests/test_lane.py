# ---------------------------------------------------------------------------
# test_lane.py: decode, compare, phase and threshold figures of the lane bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mocpamrx import lane
from mocpamrx.measure import EyeOpening, Pam4Eye
from mocpamrx.pam4 import lane_symbols

UI = lane.UI
PERIOD = lane.PERIOD
VDD = 0.7
STEP = 1e-12


def square(t, period, delay):
    """Logic clock of the given period, rising at delay + k*period."""
    phase = np.mod(t - delay, period) / period
    return np.where(phase < 0.5, VDD, 0.0)


def demux_columns(levels, latency_words=2, clk1_delay=40e-12, q_delay=290e-12):
    """Demux outputs holding the given levels, words changing between clk1 edges.

    Word w of each demux holds decisions 4w..4w+3 of its phase; words change
    at q_delay + w*500 ps, and clk1 edges fall at clk1_delay + w*500 ps.
    """
    words = (levels.size // 8) - latency_words
    t = np.arange(0, (words + latency_words + 1) * 4 * PERIOD, STEP)
    columns = {"v(clk1)": square(t, 8 * PERIOD, clk1_delay)}
    index = np.floor((t - q_delay) / (4 * PERIOD)).astype(int)
    index = np.clip(index, 0, words - 1)
    for slicer, (phase, eye) in enumerate(lane.SLICERS):
        decisions = (levels[phase::2] > eye).astype(int)
        for bit in range(4):
            columns[f"v(dq{slicer}_{bit})"] = VDD * decisions[4 * index + bit]
    return t, columns


# ---------------------------------------------------------------------------
# Decode and compare
# ---------------------------------------------------------------------------

def test_decode_returns_each_phase():
    levels = lane_symbols(800, 0x7FFF, 0x1D2B)
    t, columns = demux_columns(levels)
    group = lane.decode(t, columns, VDD, 0.0)
    first = group[0][:40]
    shift = next(s for s in range(0, 40) if
                 np.array_equal(group[0][s:s + 20], levels[0::2][:20]))
    assert np.array_equal(group[0][shift:shift + 200], levels[0::2][:200])
    assert np.array_equal(group[1][shift:shift + 200], levels[1::2][:200])
    assert first.size == 40


def test_decode_fails_without_clock_edges():
    levels = lane_symbols(800, 0x7FFF, 0x1D2B)
    t, columns = demux_columns(levels)
    columns["v(clk1)"] = np.zeros_like(t)
    with pytest.raises(lane.SpiceError):
        lane.decode(t, columns, VDD, 0.0)


def test_decode_fails_on_missing_output():
    levels = lane_symbols(800, 0x7FFF, 0x1D2B)
    t, columns = demux_columns(levels)
    del columns["v(dq4_2)"]
    with pytest.raises(KeyError):
        lane.decode(t, columns, VDD, 0.0)


def sent_of(levels):
    return levels[lane.WARM:lane.WARM + lane.CHECKED]


def interleaved(levels, offset, first):
    received = levels[offset:offset + 2 * 700]
    return {first: received[0::2], 1 - first: received[1::2]}


@pytest.mark.parametrize("first", [0, 1])
def test_compare_finds_either_phase_order(first):
    levels = lane_symbols(lane.WARM + lane.CHECKED + 900, 0x7FFF, 0x1D2B)
    group = interleaved(levels, lane.WARM - 20, first)
    errors, compared, latency = lane.compare(sent_of(levels), group)
    assert errors == 0
    assert compared == lane.CHECKED
    assert latency == 20


def test_compare_counts_planted_errors():
    levels = lane_symbols(lane.WARM + lane.CHECKED + 900, 0x7FFF, 0x1D2B)
    group = interleaved(levels, lane.WARM - 20, 0)
    group[0] = group[0].copy()
    group[1] = group[1].copy()
    group[0][30] = (group[0][30] + 1) % 4
    group[1][100] = (group[1][100] + 2) % 4
    errors, _, _ = lane.compare(sent_of(levels), group)
    assert errors == 2


def test_compare_counts_a_dead_stream():
    levels = lane_symbols(lane.WARM + lane.CHECKED + 900, 0x7FFF, 0x1D2B)
    dead = np.zeros(700, dtype=np.int8)
    errors, _, _ = lane.compare(sent_of(levels), {0: dead, 1: dead})
    assert errors > lane.CHECKED // 2


# ---------------------------------------------------------------------------
# Phase and threshold figures
# ---------------------------------------------------------------------------

def eye_of(phases, widths):
    eyes = tuple(EyeOpening(0.05, w, p, 0.0, False)
                 for p, w in zip(phases, widths))
    return Pam4Eye(eyes, 0.05, min(widths), 500)


def test_common_centre_is_middle_of_shared_opening():
    # open intervals [-10, 20], [-5, 25] and [-15, 15] ps share [-5, 15]
    eye = eye_of([5e-12, 10e-12, 0.0], [30e-12 / UI, 30e-12 / UI, 30e-12 / UI])
    assert lane.common_centre(eye) == pytest.approx(5e-12, abs=1e-15)


def test_common_centre_sign():
    eye = eye_of([-5e-12, 0.0, -10e-12], [20e-12 / UI] * 3)
    assert lane.common_centre(eye) == pytest.approx(-5e-12, abs=1e-15)


def clocks(delay0, delay180):
    t = np.arange(0, 120e-9, 0.25e-12)
    return t, {"v(clk0)": square(t, PERIOD, delay0),
               "v(clk180)": square(t, PERIOD, delay180)}


def test_phase_error_known_offset():
    t_first, centre = 300e-12, 10e-12
    # clk0 samples 3 ps late and clk180 2 ps early
    t, columns = clocks(t_first + centre + 3e-12,
                        t_first + centre + UI - 2e-12)
    error = lane.phase_errors(t, columns, t_first, centre, VDD)
    assert error == pytest.approx(3e-12, abs=0.2e-12)


def test_phase_error_picks_worst_in_both_orders():
    t_first, centre = 300e-12, 10e-12
    t, columns = clocks(t_first + centre - 1e-12, t_first + centre + UI + 4e-12)
    assert lane.phase_errors(t, columns, t_first, centre, VDD) == \
        pytest.approx(4e-12, abs=0.2e-12)
    t, columns = clocks(t_first + centre + 4e-12, t_first + centre + UI - 1e-12)
    assert lane.phase_errors(t, columns, t_first, centre, VDD) == \
        pytest.approx(4e-12, abs=0.2e-12)


def test_threshold_tables_through_measured_trips():
    dac_table = 0.245 + 0.00082 * np.arange(256)
    # slicer 0: G of 3 below the trim code and 4 above it, 1 mV residue
    points = [[80] * 6, [100] * 6, [120] * 6]
    trips = [[0.001 - 3 * 0.0164] * 6, [0.001] * 6, [0.001 + 4 * 0.0164] * 6]
    trips[0][1] = -0.002 - 3.5 * 0.0164
    trips[1][1] = -0.002
    trips[2][1] = -0.002 + 3.5 * 0.0164
    trim = {"points": points, "trips": trips}
    tables = lane.threshold_tables(trim, dac_table)
    assert tables[0][100] == pytest.approx(0.001)
    assert tables[0][110] - tables[0][100] == pytest.approx(4.0 * 0.0082)
    assert tables[0][90] - tables[0][100] == pytest.approx(-3.0 * 0.0082)
    # outside the measured points the end slopes carry on
    assert tables[0][140] - tables[0][120] == pytest.approx(4.0 * 0.0164)
    assert tables[0][60] - tables[0][80] == pytest.approx(-3.0 * 0.0164)
    assert tables[1][100] == pytest.approx(-0.002)
    assert np.all(np.diff(tables[0]) > 0)


def test_mean_between_constant_and_ramp():
    t = np.linspace(0, 1e-9, 1001)
    assert lane.mean_between(t, np.full(t.size, -2e-3), 0.2e-9, 0.8e-9) == \
        pytest.approx(-2e-3)
    assert lane.mean_between(t, t * 1e9, 0.0, 1e-9) == pytest.approx(0.5)


# ---------------------------------------------------------------------------
# Training link on a waveform
# ---------------------------------------------------------------------------

def test_waveform_link_reads_levels_at_the_instant():
    levels = lane_symbols(400, 0x7FFF, 0x1D2B)
    volts = np.array([-0.09, -0.03, 0.03, 0.09])
    t_first = 100e-12
    t = np.arange(0, t_first + 401 * UI, 0.5e-12)
    index = np.clip(np.rint((t - t_first) / UI).astype(int), 0, 399)
    v = volts[levels[index]]
    instants = np.zeros((128, 2))
    instants[:, 0] = np.mod(t_first, PERIOD)
    instants[:, 1] = np.mod(t_first + UI, PERIOD)
    codes = np.arange(256)
    tables = [(codes - 128) * 0.001] * 6
    link = lane.WaveformLink(t, v, levels, t_first, instants, tables, 0,
                             t_first + 8 * UI, t_first + 380 * UI)
    # thresholds at -60, 0 and +60 mV decide every symbol right
    assert link.errors(5, (68, 128, 188), msb_only=False) == 0
    # a middle threshold above the top level makes every MSB a zero
    _, sent = link.decide(5, (68, 128, 188))
    assert link.errors(5, (68, 250, 188), msb_only=True) == \
        np.count_nonzero(sent >= 2)
    # the MSB is the middle slicer's alone, whatever the outer thresholds
    assert link.errors(5, (250, 128, 0), msb_only=True) == 0
    # a middle threshold between levels 2 and 3 errs on level 2 alone
    assert link.errors(5, (68, 188, 188), msb_only=True) == \
        np.count_nonzero(sent == 2)
    assert link.ones_fraction("mid", 5, 128) == pytest.approx(0.5, abs=0.1)


def test_circular_mean_across_the_wrap():
    period = PERIOD
    assert lane.circular_mean([period - 2e-12, period + 2e-12], period) == \
        pytest.approx(0.0, abs=1e-15) or \
        lane.circular_mean([period - 2e-12, period + 2e-12], period) == \
        pytest.approx(period, abs=1e-15)
    assert lane.circular_mean([10e-12, 10e-12 + period], period) == \
        pytest.approx(10e-12)
    assert lane.circular_mean([30e-12], period) == pytest.approx(30e-12)


def flat_top_wave(levels, volts, t_first, hold=0.7):
    """Each symbol flat over hold of its UI, linear ramps between them."""
    centres = t_first + UI * np.arange(levels.size)
    times = np.ravel([centres - hold * UI / 2, centres + hold * UI / 2], "F")
    values = np.repeat(volts[levels], 2)
    t = np.arange(0, centres[-1] + UI, 0.5e-12)
    return t, np.interp(t, times, values)


def test_train_lane_centres_both_phases():
    levels = lane_symbols(420, lane.MSB_SEED, lane.LSB_SEED)
    volts = np.array([-0.09, -0.03, 0.03, 0.09])
    t_first = 100e-12
    t, v = flat_top_wave(levels, volts, t_first)
    # clk0 sweeps 0.5 ps a code through the eye, clk180 sits 4 ps late
    codes = np.arange(128)
    instants = np.zeros((128, 2))
    instants[:, 0] = np.mod(t_first + (codes - 64) * 0.5e-12, PERIOD)
    instants[:, 1] = np.mod(instants[:, 0] + UI + 4e-12, PERIOD)
    tables = [(np.arange(256) - 128) * 0.001] * 6
    links = [lane.WaveformLink(t, v, levels, t_first, instants, tables, p,
                               t_first + 8 * UI, t_first + 400 * UI)
             for p in (0, 1)]
    delay, thresholds, flags = lane.train_lane(links)
    # the common centre is 2 ps early for clk0, code 60
    assert abs(delay - 60) <= 2
    assert all(abs(c - 128) <= 2 for c in (thresholds[1], thresholds[4]))
    assert all(abs(c - 68) <= 3 for c in (thresholds[0], thresholds[3]))
    assert all(abs(c - 188) <= 3 for c in (thresholds[2], thresholds[5]))
    assert not flags[f"both_fine_delay{lane.FINE_PASSES - 1}"]


def test_pre_run_levels_are_balanced_on_both_phases():
    levels = lane.symbols(lane.FRONT_SYMBOLS)[lane.WARM:]
    for phase in (0, 1):
        share = np.bincount(levels[phase::2], minlength=4) / levels[phase::2].size
        assert np.all(np.abs(share - 0.25) < 0.02)
