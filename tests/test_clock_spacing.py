# ---------------------------------------------------------------------------
# test_clock_spacing.py: clk0 to clk180 spacing, draws and includes
# ---------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from mocpamrx import clock_spacing, deck, mismatch
from mocpamrx.clock_spacing import CYCLES, PERIOD, UI
from mocpamrx.netlist import mismatch_params
from mocpamrx.spice import SpiceError

VDD         = 0.7
STEP        = 0.5e-12
RAMP        = 10e-12
LAG         = 20e-12          # first clk0 rise after the window start
GLITCH      = 15e-12
PS_PER_VOLT = 100.0           # stand-in spacing of dvt_n - dvt_p
START, STOP = clock_spacing.window()


# ---------------------------------------------------------------------------
# Synthetic clocks
# ---------------------------------------------------------------------------

def square(t, rises, width=UI):
    """Clock of linear edges centred on the rises, high for width."""
    corners, values = [0.0], [0.0]
    for rise in rises:
        corners += [rise - RAMP / 2, rise + RAMP / 2,
                    rise + width - RAMP / 2, rise + width + RAMP / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.interp(t, corners, values)


def clock_rises():
    return np.arange(START + LAG, STOP, PERIOD)


def clocks(spacing=1.3e-12, first=None, second=None):
    """Window of clk0 and of clk180 one UI plus spacing after each clk0 rise;
    spacing may give one value a period."""
    t = np.arange(START, STOP + STEP / 2, STEP)
    first = clock_rises() if first is None else first
    if second is None:
        second = first + UI + np.broadcast_to(spacing, first.shape)
    return t, square(t, first), square(t, second)


def groups(before, read, after=9e-12):
    """Spacing of each period: before, then read, then after."""
    count = clock_rises().size
    return np.array([before] * CYCLES + [read] * CYCLES + [after] * (count - 2 * CYCLES))


def settled(t, clk0, clk180, start=START, **options):
    return clock_spacing.settled_spacing(t, clk0, clk180, VDD / 2, start, **options)


# ---------------------------------------------------------------------------
# Spacing known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("spacing", [1.3e-12, -0.7e-12])
def test_known_delay_gives_its_spacing(spacing):
    t, clk0, clk180 = clocks(spacing)
    found = clock_spacing.spacings(t, clk0, clk180, VDD / 2, START)
    assert found.size == clock_rises().size - 1
    assert found == pytest.approx(np.full(found.size, spacing), abs=1e-18)
    assert settled(t, clk0, clk180) == pytest.approx(spacing * 1e12, abs=1e-6)


def test_second_group_is_read():
    t, clk0, clk180 = clocks(groups(1.3e-12, 1.38e-12))
    assert settled(t, clk0, clk180) == pytest.approx(1.38, abs=1e-6)


def test_edges_before_start_are_left_out():
    # four periods of 1.3 ps and four of 1.34 ps after eight of 5 ps
    spacing = np.full(clock_rises().size, 9e-12)
    spacing[:16] = np.repeat([5e-12, 1.3e-12, 1.34e-12], [8, 4, 4])
    t, clk0, clk180 = clocks(spacing)
    start = clock_rises()[8] - 1e-12
    assert settled(t, clk0, clk180, start, cycles=4) == pytest.approx(1.34, abs=1e-6)


def test_window_holds_both_groups():
    start, stop = clock_spacing.window()
    assert start < clock_spacing.WARM < stop
    assert start == pytest.approx(clock_spacing.WARM - CYCLES * PERIOD)
    assert (stop - start) / PERIOD >= 2 * CYCLES + 1


# ---------------------------------------------------------------------------
# Clocks that can't be read
# ---------------------------------------------------------------------------

def test_missing_clk0_edge_fails():
    t, clk0, clk180 = clocks(first=np.delete(clock_rises(), 5))
    with pytest.raises(SpiceError, match="missing or extra"):
        settled(t, clk0, clk180)


def test_missing_clk180_edge_fails():
    second = np.delete(clock_rises() + UI + 1.3e-12, 5)
    t, clk0, clk180 = clocks(second=second)
    with pytest.raises(SpiceError, match="0 clk180 rising edges"):
        settled(t, clk0, clk180)


def test_extra_clk180_edge_fails():
    t, clk0, clk180 = clocks()
    clk180 = clk180 + square(t, [clock_rises()[5] + 20e-12], GLITCH)
    with pytest.raises(SpiceError, match="2 clk180 rising edges"):
        settled(t, clk0, clk180)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_between_groups_fails(sign):
    moved = sign * 1.5 * clock_spacing.DRIFT
    t, clk0, clk180 = clocks(groups(1.3e-12, 1.3e-12 + moved))
    with pytest.raises(SpiceError, match="not settled"):
        settled(t, clk0, clk180)

    t, clk0, clk180 = clocks(groups(1.3e-12, 1.3e-12 + moved / 3))
    assert settled(t, clk0, clk180) == pytest.approx(1.3 + moved / 3 * 1e12,
                                                     abs=1e-6)


def test_too_few_periods_fail():
    t, clk0, clk180 = clocks()
    rises = clock_rises()
    assert settled(t, clk0, clk180, rises[1] - 1e-12) == pytest.approx(1.3, abs=1e-6)
    with pytest.raises(SpiceError, match=f"{2 * CYCLES} needed"):
        settled(t, clk0, clk180, rises[1] + 1e-12)
    with pytest.raises(SpiceError, match="clk0 rising edges after"):
        settled(t, clk0, clk180, rises[-1] - 1e-12)


def test_unreadable_waveform_fails():
    t, clk0, clk180 = clocks()
    clk0[100] = np.nan
    with pytest.raises(SpiceError, match="NaN"):
        settled(t, clk0, clk180)


# ---------------------------------------------------------------------------
# Spread and figures
# ---------------------------------------------------------------------------

def test_spread_of_known_values():
    mean, sigma, three = clock_spacing.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert three == pytest.approx(3 * math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, np.nan], [1.0, 2.0, np.inf]])
def test_spread_needs_two_finite_values(values):
    with pytest.raises(SpiceError, match="two finite"):
        clock_spacing.spread(values)


def test_figures_of_known_values():
    out = clock_spacing.figures(0.4, {11: 1.0, 23: 2.0, 37: 3.0, 41: 4.0})
    assert set(out) == {"spacing_nominal_ps", "spacing_mean_ps", "spacing_sigma_ps",
                        "spacing_spread_ps", "spacing_seed11_ps", "spacing_seed23_ps",
                        "spacing_seed37_ps", "spacing_seed41_ps", "spacing_seeds"}
    assert out["spacing_nominal_ps"] == 0.4
    assert out["spacing_mean_ps"] == pytest.approx(2.5)
    assert out["spacing_sigma_ps"] == pytest.approx(math.sqrt(5 / 3))
    assert out["spacing_spread_ps"] == pytest.approx(3 * math.sqrt(5 / 3))
    assert out["spacing_seed23_ps"] == 2.0 and out["spacing_seed41_ps"] == 4.0
    assert out["spacing_seeds"] == 4


# ---------------------------------------------------------------------------
# Mismatch draws and includes
# ---------------------------------------------------------------------------

def test_draw_repeats_for_a_seed_and_differs_between_seeds():
    assert list(clock_spacing.draw(11)) == mismatch_params("clk_rx")
    assert clock_spacing.draw(11) == clock_spacing.draw(11)
    assert clock_spacing.draw(11) != clock_spacing.draw(23)


def test_draw_scales_with_sigma():
    base = clock_spacing.draw(11)
    double = clock_spacing.draw(11, 2 * clock_spacing.SIGMA)
    for param, value in base.items():
        assert double[param] == pytest.approx(2 * value)
    assert set(clock_spacing.draw(11, 0.0).values()) == {0.0}


def test_draw_has_its_own_stream():
    plain = np.random.default_rng(11).normal(0.0, clock_spacing.SIGMA, 2)
    assert not np.any(np.isin(list(clock_spacing.draw(11).values()), plain))


def test_mismatch_include_of_the_real_deck():
    text = clock_spacing.mismatch_include({"dvt_n": 0.001, "dvt_p": -0.0025})
    assert text == ".param mm_crx_n=0.001000\n.param mm_crx_p=-0.002500"


@pytest.mark.parametrize("values", [{"dvt_n": 0.001},
                                    {"dvt_n": 0.001, "dvt_p": 0.0, "dvt_q": 0.0}])
def test_mismatch_include_without_every_value_fails(values):
    with pytest.raises(SpiceError, match="mismatch values"):
        clock_spacing.mismatch_include(values)


@pytest.mark.parametrize("passed", [[("dvt_n", "n")],
                                    [("dvt_n", "p"), ("dvt_p", "n")],
                                    [("dvt_n", "n"), ("dvt_p", "p"), ("dvt_q", "q")]])
def test_deck_passing_another_set_fails(passed, monkeypatch):
    monkeypatch.setattr(clock_spacing, "deck_parameters", lambda: passed)
    with pytest.raises(SpiceError, match="passes"):
        clock_spacing.mismatch_include({"dvt_n": 0.001, "dvt_p": -0.0025})


def test_deck_without_clk_rx_fails(tmp_path, monkeypatch):
    (tmp_path / "blocks").mkdir()
    (tmp_path / clock_spacing.DECK).write_text("title\nXdelay clk_rx clk_delayed clk_delay\n")
    monkeypatch.setattr(deck, "BENCHES", tmp_path)
    with pytest.raises(SpiceError, match="no Xclk_rx"):
        clock_spacing.deck_parameters()


def test_clock_include_holds_the_window_and_both_clocks():
    text = clock_spacing.clock_include(VDD)
    timing = "1.06250e-11 1.87500e-11 1.87500e-11 4.37500e-11 1.25000e-10)"
    assert f".param tstart={START:.6e}\n.param tstop={STOP:.6e}\n" in text
    assert f"Vtclk tclk_s 0 PULSE(0.7000 0.0000 {timing}" in text
    assert f"Vtclkb tclkb_s 0 PULSE(0.0000 0.7000 {timing}" in text


def test_codes_include_sets_each_bit():
    lines = clock_spacing.codes_include(64, (5, 18), VDD).splitlines()
    high = [line.split()[0] for line in lines if line.endswith(" 0.7000")]
    assert len(lines) == 17
    assert high == ["Vup0", "Vup2", "Vdn1", "Vdn4", "Vdelay6"]


@pytest.mark.parametrize("delay_code, term_codes, name", [(128, (16, 16), "delay"),
                                                          (-1, (16, 16), "delay"),
                                                          (64.5, (16, 16), "delay"),
                                                          (64, (32, 16), "pull-up"),
                                                          (64, (16, -1), "pull-down"),
                                                          (64, (True, 16), "pull-up")])
def test_codes_out_of_range_fail(delay_code, term_codes, name):
    with pytest.raises(ValueError, match=f"{name} code"):
        clock_spacing.codes_include(delay_code, term_codes, VDD)


# ---------------------------------------------------------------------------
# measure with a stand-in for ngspice
# ---------------------------------------------------------------------------

def stand_in(seen):
    """deck.run and deck.read_waveform of a deck whose spacing is
    PS_PER_VOLT times dvt_n - dvt_p."""
    def run(name, folder, includes, timeout=None, part=None):
        assert name == clock_spacing.DECK and part == clock_spacing.PART
        assert set(includes) == {"mismatch.inc", "clock.inc", "codes.inc"}
        seen[folder.name] = includes
        return {}

    def read_waveform(path, names, t_stop):
        assert path.name == "clk_spacing.dat" and names == clock_spacing.VECTORS
        assert t_stop == pytest.approx(STOP)
        text = seen[path.parent.name]["mismatch.inc"]
        values = {name: float(value) for name, value in re.findall(r"mm_crx_(\w+)=(\S+)", text)}
        t, clk0, clk180 = clocks(PS_PER_VOLT * (values["n"] - values["p"]) * 1e-12)
        return t, {"v(clk0)": clk0, "v(clk180)": clk180}
    return run, read_waveform


def cpu_counter(readings):
    def part_seconds(*parts):
        assert parts == (clock_spacing.PART,)
        return readings.pop(0)
    return part_seconds


@pytest.mark.parametrize("seeds", [(3, 5, 8), None])
def test_measure_gives_one_figure_a_seed(seeds, tmp_path, monkeypatch):
    seen = {}
    run, read_waveform = stand_in(seen)
    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(deck, "read_waveform", read_waveform)
    monkeypatch.setattr(deck, "part_seconds", cpu_counter([4.0, 10.5]))
    out = clock_spacing.measure(tmp_path, VDD, 64, (5, 18), seeds=seeds)

    seeds = mismatch.SEEDS if seeds is None else seeds
    assert set(seen) == {"nominal"} | {f"seed{seed}" for seed in seeds}
    assert "Vdelay6 delay6 0 0.7000" in seen["nominal"]["codes.inc"]
    assert f".param tstart={START:.6e}" in seen["nominal"]["clock.inc"]

    # mismatch.inc rounds each value to 1 uV, 1e-4 ps of spacing
    expected = {}
    for seed in seeds:
        values = clock_spacing.draw(seed)
        expected[seed] = PS_PER_VOLT * (values["dvt_n"] - values["dvt_p"])
        assert out[f"spacing_seed{seed}_ps"] == pytest.approx(expected[seed], abs=1e-3)
    mean, sigma, three = clock_spacing.spread(expected.values())
    assert out["spacing_nominal_ps"] == pytest.approx(0.0, abs=1e-6)
    assert out["spacing_mean_ps"] == pytest.approx(mean, abs=1e-3)
    assert out["spacing_spread_ps"] == pytest.approx(three, abs=1e-3)
    assert out["spacing_seeds"] == len(seeds)
    assert out["clock_spacing_cpu_seconds"] == 6.5
    assert len(out) == len(seeds) + 6


@pytest.mark.parametrize("seeds", [[3, 5, 3], [11], []])
def test_measure_with_repeated_or_too_few_seeds_fails(tmp_path, monkeypatch, seeds):
    seen = {}
    run, read_waveform = stand_in(seen)
    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(deck, "read_waveform", read_waveform)
    with pytest.raises(SpiceError, match="repeat or are fewer"):
        clock_spacing.measure(tmp_path, VDD, 64, seeds=seeds)
    assert seen == {}
