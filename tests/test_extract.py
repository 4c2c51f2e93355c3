# ---------------------------------------------------------------------------
# test_extract.py: pulse and compression fits on synthetic waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mocpamrx import extract, lane
from mocpamrx.pam4 import lane_symbols

UI      = 62.5e-12
PER_UI  = 8
DT      = UI / PER_UI
T0      = 100e-12
MID     = 0.35
PEAK    = 0.040
SYMBOLS = 300
CURSORS = 4


def pulse_at(tau):
    """Slow rise and fast fall over three UI, PEAK at exactly two UI."""
    x = np.asarray(tau) / UI
    shape = np.where((x > 0) & (x < 3), x ** 2 * (3 - x), 0.0)
    return PEAK * shape / 4


def prbs_wave(levels, delay_samples=0, squash=None, sign=1):
    """v = MID + sum (a_n - 1.5) p(t - T0 - n UI), sampled on the fit grid.

    The symbols enter delay_samples grid steps late, and squash bends the
    linear wave through a static curve where given.
    """
    before = 12
    impulses = np.zeros(levels.size * PER_UI)
    impulses[::PER_UI] = levels - 1.5
    kernel = pulse_at(DT * np.arange(3 * PER_UI + 1))
    linear = np.convolve(impulses, kernel)[:impulses.size]
    linear = np.concatenate((np.zeros(before + delay_samples), linear))
    linear = linear[:before + impulses.size]
    t = T0 + DT * (np.arange(linear.size) - before)
    v = MID + sign * linear
    if squash is not None:
        v = squash(v)
    return t, v


def cubic(v):
    x = v - MID
    return MID + x - 8.0 * x ** 3


@pytest.fixture(scope="module")
def levels():
    return lane_symbols(SYMBOLS, 0x2F0B, 0x61C3)


def fit(t, v, levels, **changes):
    args = dict(t0=T0, ui=UI, cursors=CURSORS, start=T0 + 10 * UI,
                stop=T0 + (SYMBOLS - 10) * UI, per_ui=PER_UI)
    args.update(changes)
    return extract.fit_pulse(t, v, levels, **args)


# ---------------------------------------------------------------------------
# Pulse fit
# ---------------------------------------------------------------------------

def test_fit_pulse_recovers_the_pulse_and_mid(levels):
    t, v = prbs_wave(levels)
    pulse, mid, rms = fit(t, v, levels)

    expected = pulse_at(DT * np.arange(CURSORS * PER_UI))
    assert pulse.shape == (CURSORS * PER_UI,)
    assert np.max(np.abs(pulse - expected)) < 1e-9
    assert pulse.max() == pytest.approx(PEAK, abs=1e-9)
    assert mid == pytest.approx(MID, abs=1e-9)
    assert rms < 1e-9


def test_fit_pulse_of_an_inverted_wave_is_negative(levels):
    t, v = prbs_wave(levels, sign=-1)
    pulse, mid, _ = fit(t, v, levels)
    assert pulse.min() == pytest.approx(-PEAK, abs=1e-9)
    assert mid == pytest.approx(MID, abs=1e-9)


def test_fit_pulse_residual_shows_a_missing_cursor(levels):
    # two cursors cannot hold a three-UI pulse
    t, v = prbs_wave(levels)
    _, _, rms = fit(t, v, levels, cursors=2)
    assert rms > 1e-3


@pytest.mark.parametrize("garble", ["window", "nan", "length", "level", "short",
                                    "cursors"])
def test_fit_pulse_garbled_raise(levels, garble):
    t, v = prbs_wave(levels)
    symbols = levels.copy()
    changes = {}
    if garble == "window":
        changes["stop"] = t[-1] + UI
    elif garble == "nan":
        v[400] = np.nan
    elif garble == "length":
        v = v[:-1]
    elif garble == "level":
        symbols[50] = 4
    elif garble == "short":
        changes["stop"] = T0 + 18 * UI
    elif garble == "cursors":
        changes["cursors"] = 1
    with pytest.raises(ValueError):
        fit(t, v, symbols, **changes)


# ---------------------------------------------------------------------------
# Peak time
# ---------------------------------------------------------------------------

def test_peak_time_of_the_fitted_pulse(levels):
    t, v = prbs_wave(levels)
    pulse, _, _ = fit(t, v, levels)
    assert extract.peak_time(pulse, UI, PER_UI) * 1e12 == pytest.approx(125.0, abs=1e-6)


def test_peak_time_follows_a_late_wave(levels):
    t, v = prbs_wave(levels, delay_samples=1)
    pulse, _, _ = fit(t, v, levels)
    assert extract.peak_time(pulse, UI, PER_UI) * 1e12 == \
        pytest.approx(125.0 + DT * 1e12, abs=1e-6)


def test_peak_time_ignores_a_larger_undershoot():
    pulse = np.zeros(32)
    pulse[3] = -0.05
    pulse[10] = 0.03
    assert extract.peak_time(pulse, UI, 8) * 1e12 == pytest.approx(78.125, abs=1e-6)
    assert extract.peak_time(pulse, UI, 32) * 1e12 == pytest.approx(19.53125, abs=1e-6)


def test_peak_time_of_no_pulse_raises():
    with pytest.raises(ValueError):
        extract.peak_time(np.zeros(0), UI)


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

def compression(t, v, levels, **changes):
    args = dict(t0=T0, ui=UI, pulse=pulse_at(DT * np.arange(CURSORS * PER_UI)),
                mid=MID, start=T0 + 10 * UI, stop=T0 + (SYMBOLS - 10) * UI,
                per_ui=PER_UI)
    args.update(changes)
    return extract.fit_compression(t, v, levels, **args)


def test_fit_compression_recovers_a_cubic(levels):
    t, v = prbs_wave(levels, squash=cubic)
    inputs, outputs = compression(t, v, levels)

    # the prediction reaches 1.5 x the largest sum of cursors at one offset
    cursors = pulse_at(DT * np.arange(CURSORS * PER_UI)).reshape(CURSORS, PER_UI)
    reach = 1.5 * cursors.sum(axis=0).max()
    assert reach * 1e3 == pytest.approx(107.139, abs=1e-3)
    assert inputs.size == 33
    assert inputs[0] == pytest.approx(MID - reach, abs=1e-9)
    assert inputs[-1] == pytest.approx(MID + reach, abs=1e-9)
    assert np.max(np.abs(outputs - cubic(inputs))) < 1e-9
    assert np.all(np.diff(outputs) > 0)


def test_fit_compression_of_a_linear_wave_is_straight(levels):
    t, v = prbs_wave(levels)
    inputs, outputs = compression(t, v, levels)
    assert np.max(np.abs(outputs - inputs)) < 1e-9


@pytest.mark.parametrize("garble", ["inverted", "window", "nan"])
def test_fit_compression_garbled_raise(levels, garble):
    t, v = prbs_wave(levels, squash=cubic)
    changes = {}
    if garble == "inverted":
        t, v = prbs_wave(levels, sign=-1)
    elif garble == "window":
        t, v = t[:2000], v[:2000]
    elif garble == "nan":
        v[400] = np.nan
    with pytest.raises(ValueError):
        compression(t, v, levels, **changes)


# ---------------------------------------------------------------------------
# Leading zeros, the joint fit and the trace's delay
# ---------------------------------------------------------------------------

def test_lead_leaves_the_trace_delay_at_zero(levels):
    # the symbols enter five UI late, and the fit starts four UI in
    t, v = prbs_wave(levels, delay_samples=5 * PER_UI)
    pulse, mid, rms = extract.fit_pulse(t, v, levels, T0, UI, CURSORS,
                                        T0 + 20 * UI, T0 + (SYMBOLS - 10) * UI,
                                        per_ui=PER_UI, lead=4)
    assert pulse.size == (4 + CURSORS) * PER_UI
    assert np.all(pulse[:4 * PER_UI] == 0)
    expected = pulse_at(DT * np.arange(pulse.size) - 5 * UI)
    assert pulse * 1e3 == pytest.approx(expected * 1e3, abs=1e-4)
    assert mid == pytest.approx(MID, abs=1e-6)
    assert rms < 1e-6


def test_negative_lead_fails(levels):
    t, v = prbs_wave(levels)
    with pytest.raises(ValueError):
        extract.fit_pulse(t, v, levels, T0, UI, CURSORS, T0 + 10 * UI,
                          T0 + 200 * UI, per_ui=PER_UI, lead=-1)


def test_trace_lead_counts_whole_ui_before_the_peak():
    pulse = np.zeros(20 * 32)
    pulse[7 * 32 + 5] = 1.0
    assert extract.trace_lead(pulse, UI) == 5
    assert extract.trace_lead(pulse, UI, before=0) == 7
    pulse = np.zeros(20 * 32)
    pulse[32 + 3] = 1.0
    assert extract.trace_lead(pulse, UI) == 0


def test_joint_fit_recovers_pulse_and_curve(levels):
    t, v = prbs_wave(levels, squash=cubic)
    start, stop = T0 + 10 * UI, T0 + (SYMBOLS - 10) * UI
    linear_only = extract.fit_pulse(t, v, levels, T0, UI, CURSORS, start, stop,
                                    per_ui=PER_UI)
    (pulse, mid, rms), (inputs, outputs) = extract.fit_link(
        t, v, levels, T0, UI, 0, CURSORS, start, stop, per_ui=PER_UI)
    # the bent wave leaves the linear fit a residue that the joint fit removes
    assert rms < linear_only[2] / 10
    # A scale can move between the pulse and the curve, so the two are
    # checked together: the curve applied to the fitted sum gives the wave,
    # and its slope at mid-level times the fitted peak gives the true peak.
    impulses = np.zeros(levels.size * PER_UI)
    impulses[::PER_UI] = levels - 1.5
    linear = mid + np.convolve(impulses, pulse)[:impulses.size]
    predicted = np.interp(linear, inputs, outputs)
    inside = slice(20 * PER_UI, (SYMBOLS - 20) * PER_UI)
    _, bent = prbs_wave(levels, squash=cubic)
    assert np.max(np.abs(predicted[inside] - bent[12:][inside])) * 1e3 < 0.2
    slope = np.interp(mid + 1e-3, inputs, outputs) - np.interp(mid - 1e-3, inputs, outputs)
    assert slope / 2e-3 * pulse.max() * 1e3 == pytest.approx(PEAK * 1e3, abs=0.3)


def test_joint_fit_needs_a_pass(levels):
    t, v = prbs_wave(levels)
    with pytest.raises(ValueError):
        extract.fit_link(t, v, levels, T0, UI, 0, CURSORS, T0 + 10 * UI,
                         T0 + 200 * UI, passes=0)


def test_joint_fit_of_a_limited_wave_keeps_a_monotonic_curve(levels):
    # a limiter that bends the outer levels, as a CTLE driven hard does
    t, v = prbs_wave(levels, squash=lambda x: MID + 0.08 * np.tanh((x - MID) / 0.08))
    (pulse, mid, rms), (inputs, outputs) = extract.fit_link(
        t, v, levels, T0, UI, 0, CURSORS, T0 + 10 * UI, T0 + (SYMBOLS - 10) * UI,
        per_ui=PER_UI)
    assert np.all(np.diff(inputs) > 0)
    assert np.all(np.diff(outputs) > 0)
    assert np.all(np.isfinite(pulse)) and pulse.max() > 0


def test_joint_fit_of_a_wave_past_any_cubic_stays_linear(levels):
    # a limiter so hard that no cubic from the linear fit stays monotonic
    squash = lambda x: MID + 0.045 * np.tanh((x - MID) / 0.03)
    t, v = prbs_wave(levels, squash=squash)
    start, stop = T0 + 10 * UI, T0 + (SYMBOLS - 10) * UI
    with pytest.raises(extract.NonMonotonic):
        linear = extract.fit_pulse(t, v, levels, T0, UI, CURSORS, start, stop,
                                   per_ui=PER_UI)
        extract.fit_compression(t, v, levels, T0, UI, linear[0], linear[1], start,
                                stop, per_ui=PER_UI)
    (pulse, mid, rms), (inputs, outputs) = extract.fit_link(
        t, v, levels, T0, UI, 0, CURSORS, start, stop, per_ui=PER_UI)
    assert rms == pytest.approx(linear[2])
    assert np.allclose(pulse, linear[0])
    slopes = np.diff(outputs) / np.diff(inputs)
    assert np.all(slopes > 0) and np.ptp(slopes) < 1e-9 * slopes.mean()


# ---------------------------------------------------------------------------
# Settled stream fit
# ---------------------------------------------------------------------------

STREAM = 1200
FITTED = 1100
LEAD   = 3
NOISE  = 1e-3


@pytest.fixture(scope="module")
def stream_levels():
    return lane_symbols(STREAM, 0x2F0B, 0x61C3)


def stream_wave(levels, squash=None, noise=0.0, kick=0.0, kick_ui=10.0, seed=5):
    """The PRBS wave LEAD UI late, with seeded white noise and a start-up
    kick that decays from T0 on."""
    t, v = prbs_wave(levels, delay_samples=LEAD * PER_UI, squash=squash)
    noise = noise * np.random.default_rng(seed).standard_normal(v.size)
    decay = np.exp(-np.clip(t - T0, 0, None) / (kick_ui * UI))
    return t, v + noise + kick * decay


def stream_fit(t, v, levels, **changes):
    args = dict(t0=T0, ui=UI, cursors=CURSORS, stop=T0 + (levels.size - 1) * UI,
                fitted=FITTED, per_ui=PER_UI, span=8)
    args.update(changes)
    return extract.fit_stream(t, v, levels, **args)


def true_pulse(size):
    return pulse_at(DT * np.arange(size) - LEAD * UI)


def model_wave(fit, levels):
    """The fit's pulse and table applied to the symbols, on the wave's grid,
    with the table carried on at its end slopes as the model carries it."""
    (pulse, mid, _), (inputs, outputs) = fit
    table = lane.compression_table(inputs, outputs)
    impulses = np.zeros(levels.size * PER_UI)
    impulses[::PER_UI] = levels - 1.5
    return np.interp(mid + np.convolve(impulses, pulse)[:impulses.size], *table)


def test_stream_fit_gives_back_a_noisy_pulse(stream_levels):
    t, v = stream_wave(stream_levels, noise=NOISE)
    result = stream_fit(t, v, stream_levels)
    (pulse, mid, residue), _ = result.fit
    figures = result.figures

    assert figures["lead_ui"] == LEAD
    assert figures["fit_start_symbol"] == LEAD + CURSORS - 1
    assert figures["fitted_symbols"] == STREAM - 1 - (LEAD + CURSORS - 1)
    assert np.all(pulse[:LEAD * PER_UI] == 0)
    assert mid == pytest.approx(MID, abs=1e-4)

    # the residue is the noise, and each cursor's error its stated share
    assert figures["residue_mv"] == pytest.approx(NOISE * 1e3, rel=0.02)
    assert residue == pytest.approx(figures["residue_mv"] * 1e-3)
    expected = NOISE / np.sqrt(1.25 * figures["fitted_symbols"]) * 1e3
    assert figures["cursor_stderr_mv"] == pytest.approx(expected, rel=0.1)
    error = pulse - true_pulse(pulse.size)
    assert np.abs(error).max() * 1e3 < 4 * figures["cursor_stderr_mv"]
    assert figures["rejected_passes"] == 0


def test_stream_fit_follows_a_compressed_wave(stream_levels):
    t, v = stream_wave(stream_levels, squash=cubic, noise=NOISE)
    result = stream_fit(t, v, stream_levels)
    assert result.figures["rejected_passes"] == 0
    assert result.rejected_passes == 0
    assert result.figures["residue_mv"] == pytest.approx(NOISE * 1e3, rel=0.06)

    # the model of the fit against the noise-free bent wave
    _, clean = prbs_wave(stream_levels, delay_samples=LEAD * PER_UI, squash=cubic)
    inside = slice(20 * PER_UI, (STREAM - 20) * PER_UI)
    error = model_wave(result.fit, stream_levels)[inside] - clean[12:][inside]
    assert np.sqrt(np.mean(error ** 2)) < NOISE / 2
    inputs, outputs = result.fit[1]
    assert np.all(np.diff(inputs) > 0) and np.all(np.diff(outputs) > 0)


def test_stream_fit_pools_a_flat_clip(stream_levels):
    # a hard clip leaves falls of noise between its bins
    clip = lambda x: MID + np.clip(x - MID, -0.06, 0.06)
    t, v = stream_wave(stream_levels, squash=clip, noise=0.2e-3)
    result = stream_fit(t, v, stream_levels)
    inputs, outputs = result.fit[1]
    assert result.figures["rejected_passes"] == 0
    assert np.all(np.diff(outputs) > 0)
    assert outputs[-1] == pytest.approx(MID + 0.06, abs=0.5e-3)
    assert outputs[0] == pytest.approx(MID - 0.06, abs=0.5e-3)


def test_stream_fit_flags_a_bent_curve(stream_levels):
    fold = lambda x: MID + 0.05 * np.sin((x - MID) / 0.04)
    t, v = stream_wave(stream_levels, squash=fold)
    result = stream_fit(t, v, stream_levels)
    figures = result.figures
    assert figures["rejected_passes"] == 1
    assert figures["half1_rejected_passes"] == 1
    assert figures["half2_rejected_passes"] == 1
    assert result.rejected_passes == 3
    inputs, outputs = result.fit[1]
    slopes = np.diff(outputs) / np.diff(inputs)
    assert np.ptp(slopes) < 1e-9 * slopes.mean()


def test_fit_start_waits_for_a_kick(stream_levels):
    t, v = stream_wave(stream_levels, noise=NOISE)
    quiet = stream_fit(t, v, stream_levels).figures["fit_start_symbol"]
    t, v = stream_wave(stream_levels, noise=NOISE, kick=0.02)
    kicked = stream_fit(t, v, stream_levels)
    start = kicked.figures["fit_start_symbol"]
    assert quiet == LEAD + CURSORS - 1
    # the kick's share of the residue falls below START_SHARE near symbol 19
    assert 14 <= start <= 30
    assert kicked.figures["residue_mv"] == pytest.approx(NOISE * 1e3, rel=0.03)
    error = kicked.fit[0][0] - true_pulse(kicked.fit[0][0].size)
    assert np.abs(error).max() * 1e3 < 4 * kicked.figures["cursor_stderr_mv"]


def test_fit_start_raises_on_a_kick_that_lasts(stream_levels):
    t, v = stream_wave(stream_levels, noise=NOISE, kick=0.05, kick_ui=300)
    with pytest.raises(ValueError, match="still falls"):
        stream_fit(t, v, stream_levels)


@pytest.mark.parametrize("offsets", [(1, 6), (6, 1)])
def test_cursor_stderr_is_the_largest_offset(stream_levels, offsets):
    # noise on one offset of the UI only, four times larger on the first
    t, v = stream_wave(stream_levels)
    rng = np.random.default_rng(9)
    index = np.arange(v.size) - 12
    for offset, sigma in zip(offsets, (4 * NOISE, NOISE)):
        chosen = index % PER_UI == offset
        v[chosen] += sigma * rng.standard_normal(chosen.sum())
    figures = stream_fit(t, v, stream_levels).figures
    expected = 4 * NOISE / np.sqrt(1.25 * figures["fitted_symbols"]) * 1e3
    assert figures["cursor_stderr_mv"] == pytest.approx(expected, rel=0.1)


def test_halves_of_a_clean_run_agree(stream_levels):
    t, v = stream_wave(stream_levels, squash=cubic)
    result = stream_fit(t, v, stream_levels)
    first, second = result.halves
    inside = slice(20 * PER_UI, (STREAM - 20) * PER_UI)
    waves = [model_wave(half, stream_levels)[inside] for half in result.halves]
    assert np.sqrt(np.mean((waves[0] - waves[1]) ** 2)) < 0.3e-3
    assert np.abs(first[0][0] - second[0][0]).max() < 0.3e-3
    assert first[0][1] == pytest.approx(second[0][1], abs=0.1e-3)

    t, v = stream_wave(stream_levels)
    first, second = stream_fit(t, v, stream_levels).halves
    assert np.abs(first[0][0] - second[0][0]).max() < 1e-9
    assert np.abs(first[0][0] - true_pulse(first[0][0].size)).max() < 1e-9


@pytest.mark.parametrize("garble", ["nan", "length", "level", "time", "window",
                                    "fitted", "span"])
def test_stream_fit_garbled_raise(stream_levels, garble):
    t, v = stream_wave(stream_levels, noise=NOISE)
    levels = stream_levels.copy()
    changes = {}
    if garble == "nan":
        v[5000] = np.nan
    elif garble == "length":
        v = v[:-1]
    elif garble == "level":
        levels[100] = 4
    elif garble == "time":
        t = t.copy()
        t[5000] = t[4990]
    elif garble == "window":
        changes["stop"] = t[-1] + UI
    elif garble == "fitted":
        changes["fitted"] = STREAM
    elif garble == "span":
        changes["span"] = CURSORS - 1
    with pytest.raises(ValueError):
        stream_fit(t, v, levels, **changes)


@pytest.mark.parametrize("noisy", [1, 2])
def test_halves_are_the_first_and_the_second_half(stream_levels, noisy):
    # noise before or after the middle of the fitted rows only
    t, v = stream_wave(stream_levels)
    middle = T0 + (LEAD + CURSORS - 1 + STREAM - 1) / 2 * UI
    inside = (t >= middle) if noisy == 2 else (t < middle)
    v[inside] += NOISE * np.random.default_rng(3).standard_normal(inside.sum())
    figures = stream_fit(t, v, stream_levels).figures
    quiet = 3 - noisy
    assert figures[f"half{noisy}_residue_mv"] == pytest.approx(NOISE * 1e3, rel=0.05)
    assert figures[f"half{quiet}_residue_mv"] < 0.05 * NOISE * 1e3
    assert figures["residue_mv"] == pytest.approx(NOISE * 1e3 / np.sqrt(2), rel=0.05)


# ---------------------------------------------------------------------------
# Two settled runs fitted together
# ---------------------------------------------------------------------------

def two_runs(levels, noise=NOISE):
    """Two runs of half the stream each, with their own noise draws."""
    half = levels.size // 2
    runs = []
    for index, part in enumerate((levels[:half], levels[half:])):
        t, v = stream_wave(part, noise=noise, seed=11 + index)
        runs.append((t, v, part, T0 + (part.size - 1) * UI))
    return runs


def test_two_runs_give_back_the_pulse_and_are_the_halves(stream_levels):
    runs = two_runs(stream_levels)
    result = extract.fit_runs(runs, T0, UI, CURSORS, 1000, per_ui=PER_UI, span=8)
    (pulse, mid, _), _ = result.fit
    start = result.figures["fit_start_symbol"]
    assert start == LEAD + CURSORS - 1
    assert result.figures["fitted_symbols"] == sum(r[2].size - 1 - start for r in runs)
    assert result.figures["residue_mv"] == pytest.approx(NOISE * 1e3, rel=0.03)
    truth = true_pulse(pulse.size)
    assert np.max(np.abs(pulse - truth)) < 5 * result.figures["cursor_stderr_mv"] * 1e-3

    # each half is one run alone
    for index, (t, v, part, stop) in enumerate(runs):
        alone = extract.fit_runs([(t, v, part, stop)], T0, UI, CURSORS, 500,
                                 per_ui=PER_UI, span=8)
        rows = [(t, v, part, start, part.size - 2)]
        expected, _ = extract._link_runs(rows, T0, UI, LEAD, CURSORS, PER_UI)
        assert np.allclose(result.halves[index][0][0], expected[0][0])
        assert alone.figures["fit_start_symbol"] == start


def test_two_runs_need_enough_rows_between_them(stream_levels):
    runs = two_runs(stream_levels)
    with pytest.raises(ValueError, match="rows a run"):
        extract.fit_runs(runs, T0, UI, CURSORS, 1190, per_ui=PER_UI, span=8)
    with pytest.raises(ValueError, match="one run or two"):
        extract.fit_runs(runs + runs[:1], T0, UI, CURSORS, 600, per_ui=PER_UI, span=8)


def test_rejected_passes_of_a_fit_without_its_figures_fail():
    fit = extract.PulseFit(None, (), {"rejected_passes": 0, "half1_rejected_passes": 0})
    with pytest.raises(ValueError, match="half2_rejected_passes"):
        fit.rejected_passes
