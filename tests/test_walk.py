# ---------------------------------------------------------------------------
# test_walk.py: code streams, reads and held code of the running walk
# ---------------------------------------------------------------------------
import re

import pytest

from mocpamrx import walk
from mocpamrx.mismatch import SLICERS
from mocpamrx.spice import SpiceError

VDD = 0.7


# ---------------------------------------------------------------------------
# Code streams
# ---------------------------------------------------------------------------

def test_direction_from_decision():
    assert walk.direction(1) == 1
    assert walk.direction(0) == -1
    for bad in (2, -1, 0.5, None):
        with pytest.raises(ValueError):
            walk.direction(bad)


def test_walk_up_and_down():
    assert walk.walk_codes(131, 6) == [128, 129, 130, 131, 131, 131]
    assert walk.walk_codes(125, 5) == [128, 127, 126, 125, 125]
    assert walk.walk_codes(128, 2) == [128, 128]


def test_walk_too_short_raises():
    with pytest.raises(ValueError):
        walk.walk_codes(140, 12)


def test_walk_end_beyond_held():
    assert walk.BEYOND == 12
    assert walk.walk_end(142, 1) == 142 + walk.BEYOND
    assert walk.walk_end(119, -1) == 119 - walk.BEYOND


def test_walk_end_bounds():
    assert walk.walk_end(254, 1) == 255
    assert walk.walk_end(1, -1) == 0
    for held, step in ((256, 1), (-1, -1), (130, 2)):
        with pytest.raises(ValueError):
            walk.walk_end(held, step)
    with pytest.raises(ValueError):
        walk.walk_codes(256, 200)


def test_held_code_on_wrong_side_raises():
    with pytest.raises(ValueError):
        walk.walk_end(120, 1)
    with pytest.raises(ValueError):
        walk.walk_end(131, -1)


def test_code_bits():
    codes = [128, 127, 126]
    assert walk.code_bits(codes, 7) == [1, 0, 0]
    assert walk.code_bits(codes, 0) == [0, 1, 0]
    assert walk.code_bits(codes, 1) == [0, 1, 1]
    with pytest.raises(ValueError):
        walk.code_bits(codes, 8)
    with pytest.raises(ValueError):
        walk.code_bits([300], 0)


def test_include_steps_on_the_dwell():
    streams = [walk.walk_codes(130, 3)] + [walk.walk_codes(127, 3)] * (SLICERS - 1)
    text = walk.walk_include(streams, VDD)

    # bit 0 of slicer 0 rises at the first change and falls at the second
    source = text.split("Vcode0_0 source0_0 0 ")[1].split("Rcode0_0")[0]
    words = re.sub(r"PWL\(|\+|\)", " ", source).split()
    times = [float(t.removesuffix("p")) for t in words[0::2]]
    values = [float(v) for v in words[1::2]]
    first = walk.change_time(0) * 1e12
    second = walk.change_time(1) * 1e12
    assert first == pytest.approx(615.0)
    assert second == pytest.approx(1115.0)
    ramp = walk.EDGE * 1.25e12
    assert times[1:5] == pytest.approx([first - ramp / 2, first + ramp / 2,
                                        second - ramp / 2, second + ramp / 2])
    assert values[1:5] == pytest.approx([0.0, VDD, VDD, 0.0])
    assert "Rcode5_7 source5_7 code5_7 1000" in text

    # every read lies before its change, clk0 further ahead than clk180
    assert ".meas tran q0_1 find v(q0) at=1020.0p" in text
    assert ".meas tran q3_1 find v(q3) at=1100.0p" in text
    assert ".meas tran r3_1 find v(xch3.xslicer.ref) at=1100.0p" in text
    assert ".meas tran v0_1 find v(xch0.vth) at=1020.0p" in text
    assert ".csparam tstop=1.615000e-09" in text


def test_include_rejects_uneven_streams():
    with pytest.raises(ValueError):
        walk.walk_include([[128, 129]] * (SLICERS - 1) + [[128]], VDD)
    with pytest.raises(ValueError):
        walk.walk_include([[128, 129]] * (SLICERS - 1), VDD)


def test_dwell_whole_periods():
    assert walk.change_time(2, 1e-9) == pytest.approx(3.115e-9)
    for bad in (300e-12, 125e-12, float("nan")):
        with pytest.raises(ValueError):
            walk.check_dwell(bad)


# ---------------------------------------------------------------------------
# Held code
# ---------------------------------------------------------------------------

def test_held_code_walking_up():
    codes = [128, 129, 130, 131, 132, 132]
    assert walk.held_code(codes, [1, 1, 1, 0, 0, 0]) == (131, 3)


def test_held_code_walking_down():
    codes = [128, 127, 126, 125, 124]
    assert walk.held_code(codes, [0, 0, 1, 1, 0]) == (126, 2)


def test_held_code_never_toggles():
    with pytest.raises(SpiceError):
        walk.held_code([128, 129, 130], [1, 1, 1])


def test_held_code_garbled():
    with pytest.raises(ValueError):
        walk.held_code([128, 129], [1])
    with pytest.raises(ValueError):
        walk.held_code([128, 129], [1, 0.5])
    with pytest.raises(ValueError):
        walk.held_code([], [])


# ---------------------------------------------------------------------------
# Measure reads
# ---------------------------------------------------------------------------

def measures(dwells, q=None, t=None):
    found = {}
    for s in range(SLICERS):
        for n in range(dwells):
            found[f"q{s}_{n}"] = VDD if (q or {}).get((s, n), 0) else 0.0
            found[f"v{s}_{n}"] = VDD / 2 + (t or {}).get((s, n), 1e-4 * n)
            found[f"r{s}_{n}"] = VDD / 2 - 2e-3
    return found


def test_read_walk_known_answer():
    found = measures(3, q={(2, 0): 1, (2, 1): 1}, t={(4, 2): -2.5e-3})
    decisions, thresholds = walk.read_walk(found, VDD, 3)
    assert decisions[2] == [1, 1, 0]
    assert decisions[0] == [0, 0, 0]
    assert thresholds[4][2] == pytest.approx(-0.5e-3)
    assert thresholds[1][1] == pytest.approx(2.1e-3)


@pytest.mark.parametrize("key", ["q0_0", "v2_1", "r5_2"])
def test_read_walk_missing_measure(key):
    found = measures(3)
    del found[key]
    with pytest.raises(SpiceError):
        walk.read_walk(found, VDD, 3)


def test_read_walk_garbled_measure():
    found = measures(2)
    found["q1_1"] = float("nan")
    with pytest.raises(SpiceError):
        walk.read_walk(found, VDD, 2)


def test_read_walk_undecided_q():
    found = measures(2)
    found["q3_0"] = VDD / 2 + 0.05
    with pytest.raises(SpiceError):
        walk.read_walk(found, VDD, 2)


# ---------------------------------------------------------------------------
# Settling errors
# ---------------------------------------------------------------------------

def test_settle_errors_known_answer():
    streams = [[128, 129, 130]] * SLICERS
    thresholds = [[0.3e-3, 0.9e-3, 1.4e-3]] * SLICERS
    static = {(0, 128): 0.2e-3, (0, 130): 1.9e-3, (3, 129): 1.2e-3}
    errors = walk.settle_errors(streams, thresholds, static)
    assert errors == pytest.approx({(0, 0): 0.1e-3, (0, 2): -0.5e-3,
                                    (3, 1): -0.3e-3})


def test_settle_errors_without_static_raises():
    with pytest.raises(ValueError):
        walk.settle_errors([[128]] * SLICERS, [[0.0]] * SLICERS, {})
    with pytest.raises(ValueError):
        walk.settle_errors([[128, 129]] * SLICERS, [[0.0]] * SLICERS, {(0, 128): 0.0})


# ---------------------------------------------------------------------------
# Time constant
# ---------------------------------------------------------------------------

def test_time_constant_known_answer():
    codes = [128, 127, 126, 126, 126, 126, 126]
    errors = {2: 4e-3, 6: 4e-3 * 2.718281828 ** -2}
    assert walk.time_constant(codes, errors, 500e-12) == pytest.approx(1e-9)
    negative = {2: -4e-3, 6: -4e-3 * 2.718281828 ** -2}
    assert walk.time_constant(codes, negative, 500e-12) == pytest.approx(1e-9)


def test_time_constant_rejects_growth_and_sign_change():
    codes = [128, 127, 126, 126, 126, 126, 126]
    with pytest.raises(ValueError):
        walk.time_constant(codes, {2: 1e-3, 6: 4e-3}, 500e-12)
    with pytest.raises(ValueError):
        walk.time_constant(codes, {2: 4e-3, 6: -1e-3}, 500e-12)


def test_time_constant_without_hold_raises():
    with pytest.raises(ValueError):
        walk.time_constant([128, 127, 126, 126], {2: 4e-3, 3: 2e-3}, 500e-12)
    with pytest.raises(ValueError):
        walk.time_constant([128, 127, 126, 126, 126], {4: 2e-3}, 500e-12)


# ---------------------------------------------------------------------------
# Trip of the walk against the static trip
# ---------------------------------------------------------------------------

def test_trip_difference_walking_up():
    static = {(2, 142): 11.0e-3, (2, 141): 10.0e-3}
    thresholds = [0.0, 9.0e-3, 10.8e-3, 11.2e-3]
    difference = walk.trip_difference(thresholds, 3, static, 2, 142, 1)
    assert difference == pytest.approx(0.5e-3)


def test_trip_difference_walking_down():
    static = {(0, 119): -7.0e-3, (0, 120): -6.0e-3}
    thresholds = [0.0, -5.0e-3, -7.5e-3]
    difference = walk.trip_difference(thresholds, 2, static, 0, 119, -1)
    assert difference == pytest.approx(0.25e-3)


def test_trip_difference_without_neighbour_raises():
    with pytest.raises(ValueError):
        walk.trip_difference([0.0, 1e-3], 1, {(0, 142): 1e-3}, 0, 142, 1)
    with pytest.raises(ValueError):
        walk.trip_difference([0.0, 1e-3], 0, {(0, 142): 1e-3, (0, 141): 0.0}, 0, 142, 1)
