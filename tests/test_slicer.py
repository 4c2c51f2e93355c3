# ---------------------------------------------------------------------------
# test_slicer.py: readings of the slicer bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mocpamrx import slicer
from mocpamrx.spice import SpiceError

VDD = 0.7


def clock(t, first=110e-12, edge=10e-12):
    """Clock whose rising crossings of vdd/2 fall at first + k x period."""
    phase = np.mod(t - first + edge / 2, slicer.PERIOD)
    return np.clip(phase / edge, 0.0, 1.0) * VDD * (phase < slicer.PERIOD / 2) \
        + VDD * ((phase >= edge) & (phase < slicer.PERIOD / 2))


def ramp_decisions(vd, trip_after_zero, trip_after_one):
    dec, prev = [], 0
    for v in vd:
        d = int(v > (trip_after_one if prev else trip_after_zero))
        dec.append(d)
        prev = d
    return np.array(dec)


# ---------------------------------------------------------------- edges
def test_clock_edges_at_known_instants():
    t = np.arange(0, 1.2e-9, 0.5e-12)
    edges = slicer.clock_edges(t, clock(t), VDD)
    expected = 110e-12 + slicer.PERIOD * np.arange(edges.size)
    assert np.max(np.abs(edges - expected)) < 0.3e-12


def test_too_few_edges_fail():
    t = np.arange(0, 0.2e-9, 1e-12)
    with pytest.raises(SpiceError):
        slicer.clock_edges(t, clock(t), VDD)


# ---------------------------------------------------------------- trip points
@pytest.mark.parametrize("after_zero, after_one", [(-1.2e-3, 0.6e-3),
                                                   (0.6e-3, -1.2e-3)])
def test_trips_in_both_orders(after_zero, after_one):
    up = np.linspace(-3e-3, 3e-3, 61)
    vd = np.concatenate([up, up[::-1]])
    dec = ramp_decisions(vd, after_zero, after_one)
    trips = slicer.trip_points(vd[1:], dec[:-1], dec[1:])
    assert trips[0][0] == pytest.approx(after_zero, abs=0.06e-3)
    assert trips[1][0] == pytest.approx(after_one, abs=0.06e-3)
    memory = trips[1][0] - trips[0][0]
    assert np.sign(memory) == np.sign(after_one - after_zero)
    assert abs(memory) == pytest.approx(1.8e-3, abs=0.1e-3)


def test_rising_ramp_reads_the_trip_after_a_zero():
    vd = np.linspace(-3e-3, 3e-3, 31)
    dec = ramp_decisions(vd, 0.5e-3, -5e-3)
    trips = slicer.trip_points(vd[1:], dec[:-1], dec[1:], previous=(0,))
    assert list(trips) == [0]
    assert trips[0][0] == pytest.approx(0.5e-3, abs=0.1e-3)
    with pytest.raises(SpiceError):
        slicer.trip_points(vd[1:], dec[:-1], dec[1:])


def test_ramp_short_of_the_trip_fails():
    vd = np.linspace(-3e-3, -1e-3, 30)
    dec = ramp_decisions(vd, 0.0, 0.0)
    with pytest.raises(SpiceError):
        slicer.trip_points(vd[1:], dec[:-1], dec[1:])


def test_overlapping_decisions_fail():
    vd = np.linspace(-1e-3, 1e-3, 21)
    dec = (np.arange(21) % 2).astype(int)
    with pytest.raises(SpiceError):
        slicer.trip_points(vd[1:], dec[:-1], dec[1:])


def test_unequal_lengths_fail():
    with pytest.raises(SpiceError):
        slicer.trip_points(np.zeros(4), np.zeros(3), np.zeros(4))


def test_referred_removes_threshold_drift():
    vt = np.linspace(0.0, 0.4e-3, 9)
    vd = 3.5 * vt + 1e-3
    assert np.allclose(slicer.referred(vd, vt, 3.5), 1e-3 + 3.5 * vt.mean())


# ---------------------------------------------------------------- regeneration
def test_regeneration_picks_the_slower_edge():
    t = np.arange(0, 1.0e-9, 0.25e-12)
    edges = 110e-12 + slicer.PERIOD * np.arange(7)
    dec = np.array([0, 1, 0, 1, 0, 1, 0])
    q = np.zeros_like(t)
    level = 0.0
    for k, e in enumerate(edges):
        delay = 30e-12 if dec[k] else 20e-12
        q[t >= e + delay] = VDD * dec[k]
        level = dec[k]
    waves = {"v(clk)": clock(t), "v(xslice.decision)": q}
    slow, fast = slicer.regeneration(t, waves, VDD, edges, dec)
    assert slow == pytest.approx(30e-12, abs=0.5e-12)
    assert fast == pytest.approx(20e-12, abs=0.5e-12)
    dec_swapped = 1 - dec
    q2 = np.zeros_like(t)
    for k, e in enumerate(edges):
        q2[t >= e + (30e-12 if dec_swapped[k] else 20e-12)] = VDD * dec_swapped[k]
    waves["v(xslice.decision)"] = q2
    assert slicer.regeneration(t, waves, VDD, edges, dec_swapped)[0] == \
        pytest.approx(30e-12, abs=0.5e-12)


def test_regeneration_without_toggles_fails():
    t = np.arange(0, 1.0e-9, 1e-12)
    edges = 110e-12 + slicer.PERIOD * np.arange(6)
    waves = {"v(clk)": clock(t), "v(xslice.decision)": np.full_like(t, VDD)}
    with pytest.raises(SpiceError):
        slicer.regeneration(t, waves, VDD, edges, np.ones(6, int))


# ---------------------------------------------------------------- kickback
def test_kickback_peak_and_residue():
    t = np.arange(0, 1.0e-9, 0.25e-12)
    edges = 110e-12 + slicer.PERIOD * np.arange(7)
    vt = 1e-6 * t / 1e-9
    for k, e in enumerate(edges):
        sign = 1 if k % 2 else -1
        pulse = (t > e) & (t < e + 30e-12)
        vt = vt + 2e-3 * pulse * (1 if k == 3 else 0.5)
        vt = vt + sign * 0.1e-3 * (t >= e + 40e-12)
    peak, residue = slicer.kickback(t, vt, edges)
    assert peak == pytest.approx(2e-3, abs=0.05e-3)
    assert residue == pytest.approx(0.1e-3, abs=0.02e-3)


# ---------------------------------------------------------------- stimulus
def test_include_sets_the_code_bits():
    text = slicer.include(148, VDD, slicer.ramp_points(0.0, 2e-3, 4), 1e-9)
    assert "Vcode4 code4 0 0.7000" in text and "Vcode7 code7 0 0.7000" in text
    assert "Vcode0 code0 0 0.0000" in text


def test_include_rejects_a_code_past_the_dac():
    with pytest.raises(ValueError):
        slicer.include(256, VDD, slicer.ramp_points(0.0, 2e-3, 4), 1e-9)


def test_ramp_needs_a_span():
    with pytest.raises(ValueError):
        slicer.ramp_points(0.0, 0.0, 10)
    with pytest.raises(ValueError):
        slicer.ramp_points(0.0, 1e-3, 10, legs=3)


def test_ramp_legs_end_where_expected():
    up = slicer.ramp_points(1e-3, 2e-3, 8, legs=1)
    both = slicer.ramp_points(1e-3, 2e-3, 8)
    assert up[-1] == pytest.approx((slicer.WARM + 8 * slicer.PERIOD, 3e-3))
    assert both[-1] == pytest.approx((slicer.WARM + 16 * slicer.PERIOD, -1e-3))


def test_measure_without_signoff_files_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SpiceError):
        slicer.measure("tt", tmp_path)


def test_include_writes_every_mismatch_parameter():
    text = slicer.include(132, VDD, slicer.ramp_points(0.0, 2e-3, 4), 1e-9,
                          {"dvt_thn": -0.012})
    assert ".param dvt_thn=-0.012000" in text
    for name in ("dvt_inp", "dvt_inn", "dvt_thp"):
        assert f".param {name}=0.000000" in text


def test_include_rejects_an_unknown_mismatch_parameter():
    with pytest.raises(ValueError):
        slicer.include(132, VDD, slicer.ramp_points(0.0, 2e-3, 4), 1e-9,
                       {"dvt_tail": 0.01})


def test_toggle_alternates_about_each_centre_between_edges():
    first = 110e-12
    points = slicer.toggle_points([1e-3, 2e-3, 3e-3], 1e-3, first)
    assert points[0] == pytest.approx((0.0, 0.0))
    # level k holds from half a period before edge k to half a period after
    assert points[2] == pytest.approx((first + 0.5 * slicer.PERIOD + 6e-12, 3e-3))
    assert points[4] == pytest.approx((first + 1.5 * slicer.PERIOD + 6e-12, 2e-3))
    times = [t for t, _ in points]
    assert times == sorted(times)
