# ---------------------------------------------------------------------------
# test_trips.py: selector levels, trip bisection and threshold tables
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from mocpamrx import deck, trips

VDD = 0.7
DAC = 0.245 + 0.00082 * np.arange(256)


def parse_lines(text):
    """Element or parameter name against the rest of its line."""
    out = {}
    for line in text.splitlines():
        words = line.split()
        if words[0] == ".param":
            name, value = words[1].split("=")
            out[name] = value
        else:
            out[words[0]] = words[1:]
    return out


# ---------------------------------------------------------------------------
# Ladder and selector levels
# ---------------------------------------------------------------------------

def test_ladder_taps_span_35_to_65_percent():
    taps = trips.ladder_taps(VDD)
    assert len(taps) == 17
    assert taps[0] == pytest.approx(0.245, abs=1e-12)
    assert taps[8] == pytest.approx(0.35, abs=1e-12)
    assert taps[16] == pytest.approx(0.455, abs=1e-12)
    assert np.diff(taps) == pytest.approx([0.013125] * 16, abs=1e-12)


def test_tree_levels_follow_the_select_bits():
    inputs = [100.0 + k for k in range(16)]
    nodes, root = trips.tree_levels(inputs, 0b0101)

    # bit 0 picks odd leaves, bit 1 even middles, bit 2 odd uppers
    assert root == 105.0
    assert [nodes[f"a{i}"] for i in range(8)] == [101.0 + 2 * i for i in range(8)]
    assert [nodes[f"b{i}"] for i in range(4)] == [101.0 + 4 * i for i in range(4)]
    assert [nodes["c0"], nodes["c1"]] == [105.0, 113.0]
    assert sorted(nodes) == sorted([f"a{i}" for i in range(8)] +
                                   [f"b{i}" for i in range(4)] + ["c0", "c1"])


def test_tree_root_is_the_selected_input_at_every_select():
    inputs = list(np.linspace(-1.0, 1.0, 16) ** 3)
    assert [trips.tree_levels(inputs, s)[1] for s in range(16)] == inputs


def test_tree_of_too_few_inputs_raises():
    with pytest.raises(IndexError):
        trips.tree_levels([0.1] * 15, 15)


def test_selector_output_at_every_code():
    lsb = 0.30 * VDD / 256
    vth = [trips.selector_levels(code, VDD)["vth"] for code in range(256)]
    assert lsb * 1e3 == pytest.approx(0.8203125)
    assert vth[0] == pytest.approx(0.245, abs=1e-12)
    assert vth[128] == pytest.approx(0.35, abs=1e-12)
    assert vth == pytest.approx([0.245 + lsb * code for code in range(256)], abs=1e-12)


def test_selector_node_names_and_code_complements():
    code = 0b10100110
    nodes = trips.selector_levels(code, VDD)
    taps = trips.ladder_taps(VDD)

    assert [nodes[f"code{k}b"] for k in range(8)] == \
        [VDD, 0.0, 0.0, VDD, VDD, 0.0, VDD, 0.0]
    # coarse 10 picks taps 10 and 11, and the fine string runs between them
    assert nodes["fine0"] == pytest.approx(taps[10], abs=1e-12)
    assert nodes["fine16"] == pytest.approx(taps[11], abs=1e-12)
    assert nodes["fine6"] == pytest.approx(taps[10] + 6 / 16 * (taps[11] - taps[10]),
                                           abs=1e-12)
    assert nodes["vth"] == pytest.approx(nodes["fine6"], abs=1e-12)
    assert nodes["xlow.c1"] == pytest.approx(taps[10], abs=1e-12)
    assert nodes["xhigh.c1"] == pytest.approx(taps[11], abs=1e-12)
    assert nodes["xfine.a3"] == pytest.approx(nodes["fine6"], abs=1e-12)
    assert len(nodes) == 8 + 3 * 14 + 17 + 1


@pytest.mark.parametrize("code", [256, -1, 12.5, True])
def test_selector_code_beyond_the_ladder_raises(code):
    with pytest.raises(ValueError):
        trips.selector_levels(code, VDD)


# ---------------------------------------------------------------------------
# Trip deck include and its run
# ---------------------------------------------------------------------------

def test_trip_include_names_and_values():
    pads = [0.30 + 0.01 * s for s in range(6)]
    codes = [0, 1, 128, 255, 17, 200]
    lines = parse_lines(trips.trip_include(pads, codes, VDD, sel=2))

    assert [float(lines[f"pad{s}"]) for s in range(6)] == pytest.approx(pads, abs=1e-9)
    for s, code in enumerate(codes):
        for bit in range(8):
            level = VDD if (code >> bit) & 1 else 0.0
            assert lines[f"Vcode{s}_{bit}"][:2] == [f"code{s}_{bit}", "0"]
            assert float(lines[f"Vcode{s}_{bit}"][2]) == level
    assert float(lines["Vsel1"][2]) == VDD
    assert float(lines["Vsel0"][2]) == 0.0
    assert len(lines) == 6 + 48 + 2


def test_trip_include_select_one():
    lines = parse_lines(trips.trip_include([0.35] * 6, [128] * 6, VDD, sel=1))
    assert float(lines["Vsel1"][2]) == 0.0
    assert float(lines["Vsel0"][2]) == VDD


def test_trip_include_of_five_pads_raises():
    with pytest.raises(IndexError):
        trips.trip_include([0.35] * 5, [128] * 6, VDD)


def fake_deck(measures, seen):
    def run(name, folder, includes, timeout, part=None):
        seen.update(name=name, folder=folder, includes=includes, timeout=timeout)
        return dict(measures)
    return run


def test_trip_run_reads_decisions_and_inputs(monkeypatch, tmp_path):
    measures = {}
    for s in range(6):
        measures[f"q{s}"] = 0.69 if s in (1, 4) else 0.01
        measures[f"inp{s}"] = 0.36 + 0.002 * s
        measures[f"inn{s}"] = 0.35
    seen = {}
    monkeypatch.setattr(deck, "run", fake_deck(measures, seen))
    pads = [0.35 + 0.001 * s for s in range(6)]
    codes = [128, 129, 130, 131, 132, 133]

    decisions, inputs = trips.trip_run(tmp_path / "step00", "* mismatch", pads,
                                       codes, VDD)
    assert decisions == [0, 1, 0, 0, 1, 0]
    assert inputs == pytest.approx([0.010 + 0.002 * s for s in range(6)], abs=1e-12)
    assert seen["name"] == trips.TRIP_DECK
    assert seen["includes"]["mismatch.inc"] == "* mismatch"
    assert seen["includes"]["trip.inc"] == trips.trip_include(pads, codes, VDD)


@pytest.mark.parametrize("missing", ["q3", "inp0", "inn5"])
def test_trip_run_without_a_measure_raises(monkeypatch, tmp_path, missing):
    measures = {f"{key}{s}": 0.35 for s in range(6) for key in ("q", "inp", "inn")}
    del measures[missing]
    monkeypatch.setattr(deck, "run", fake_deck(measures, {}))
    with pytest.raises(trips.SpiceError):
        trips.trip_run(tmp_path / "step00", "", [0.35] * 6, [128] * 6, VDD)


# ---------------------------------------------------------------------------
# Slicers behind a linear CTLE, in place of the trip deck
# ---------------------------------------------------------------------------

class Slicers:
    """Data input gain x (pad - v50), decided 1 above offset + G x (dac(code) -
    dac(128)), both referred to the data input."""

    def __init__(self, ctle, offsets, slopes, dac=DAC):
        self.ctle, self.offsets, self.slopes, self.dac = ctle, offsets, slopes, dac
        self.calls = []

    def threshold(self, s, code):
        return self.offsets[s] + self.slopes[s] * (self.dac[code] - self.dac[128])

    def __call__(self, folder, mismatch_text, pads, codes, vdd, trip_deck=None):
        self.calls.append((Path(folder), mismatch_text, list(pads), list(codes)))
        inputs = [a * (p - vdd / 2) for a, p in zip(self.ctle, pads)]
        decisions = [int(x > self.threshold(s, code))
                     for s, (x, code) in enumerate(zip(inputs, codes))]
        return decisions, inputs


CTLE    = [0.60, 0.70, 0.80, 0.90, 0.75, 0.65]
OFFSETS = [0.012, -0.009, 0.003, -0.015, 0.0005, -0.001]
SLOPES  = [3.0, 3.4, 3.8, 4.2, 3.5, 3.6]


def test_bisect_trips_finds_each_offset(monkeypatch, tmp_path):
    slicers = Slicers(CTLE, OFFSETS, SLOPES)
    monkeypatch.setattr(trips, "trip_run", slicers)
    found, pads, gains = trips.bisect_trips(tmp_path / "mid", "* mm", [128] * 6, VDD,
                                            [0.0] * 6, 0.2, 10)

    assert np.array(found) * 1e3 == pytest.approx(np.array(OFFSETS) * 1e3, abs=0.2)
    assert np.array(pads) * 1e3 == \
        pytest.approx(np.array(OFFSETS) / np.array(CTLE) * 1e3, abs=0.4)
    assert gains == pytest.approx(CTLE, abs=1e-9)
    assert len(slicers.calls) == 10
    assert slicers.calls[0][0] == tmp_path / "mid" / "step00"
    assert slicers.calls[-1][0] == tmp_path / "mid" / "step09"
    assert slicers.calls[0][2] == pytest.approx([VDD / 2] * 6, abs=1e-12)
    assert all(call[1] == "* mm" for call in slicers.calls)


def test_bisect_trips_around_a_centre(monkeypatch, tmp_path):
    # each slicer at code 113 trips 15 LSB x G below its mid-code trip
    slicers = Slicers(CTLE, OFFSETS, SLOPES)
    monkeypatch.setattr(trips, "trip_run", slicers)
    wanted = [slicers.threshold(s, 113) for s in range(6)]
    centre = [x / a for x, a in zip(wanted, CTLE)]
    found, _, _ = trips.bisect_trips(tmp_path / "second", "", [113] * 6, VDD,
                                     centre, 0.03, 7)
    assert np.array(found) * 1e3 == pytest.approx(np.array(wanted) * 1e3, abs=0.25)
    assert slicers.calls[0][2] == pytest.approx([VDD / 2 + c for c in centre],
                                                abs=1e-12)


def test_bisect_trips_slicer_out_of_reach_raises(monkeypatch, tmp_path):
    offsets = list(OFFSETS)
    offsets[2] = 0.2
    monkeypatch.setattr(trips, "trip_run", Slicers(CTLE, offsets, SLOPES))
    with pytest.raises(trips.SpiceError):
        trips.bisect_trips(tmp_path / "mid", "", [128] * 6, VDD, [0.0] * 6, 0.2, 10)


# ---------------------------------------------------------------------------
# CTLE gain and second point
# ---------------------------------------------------------------------------

def test_ctle_gain_skips_saturated_probes():
    probes = [(u, 0.7 * u) for u in (-0.05, -0.01, 0.0, 0.02, 0.08)]
    probes += [(0.2, 0.09), (-0.2, -0.09)]
    assert trips.ctle_gain(probes) == pytest.approx(0.7, abs=1e-9)


def test_ctle_gain_of_a_falling_line_is_negative():
    probes = [(u, -0.6 * u + 0.01) for u in (-0.04, 0.0, 0.03)]
    assert trips.ctle_gain(probes) == pytest.approx(-0.6, abs=1e-9)


@pytest.mark.parametrize("probes", [
    [],
    [(0.01, 0.007)],
    [(0.01, 0.007), (0.01, 0.007), (0.0102, 0.0071)],
    [(0.2, 0.09), (-0.2, -0.09), (0.01, 0.007)],
])
def test_ctle_gain_too_few_probes_raise(probes):
    with pytest.raises(trips.SpiceError):
        trips.ctle_gain(probes)


@pytest.mark.parametrize("trip, target", [
    (0.010, -0.040),
    (-0.010, 0.040),
    (0.070, 0.020),
    (-0.070, -0.020),
])
def test_second_target_steps_towards_zero(trip, target):
    assert trips.second_target(trip) == pytest.approx(target, abs=1e-12)


# ---------------------------------------------------------------------------
# Threshold table
# ---------------------------------------------------------------------------

def test_threshold_table_through_two_points():
    table, slopes = trips.threshold_table(DAC, [128, 150], [0.005, 0.005 + 3.5 * 22 * 0.00082])
    assert slopes == pytest.approx([3.5], abs=1e-9)
    assert table[128] == pytest.approx(0.005, abs=1e-12)
    assert table[150] == pytest.approx(0.005 + 3.5 * 22 * 0.00082, abs=1e-12)
    assert table[0] == pytest.approx(0.005 - 3.5 * 128 * 0.00082, abs=1e-12)
    assert table[255] == pytest.approx(0.005 + 3.5 * 127 * 0.00082, abs=1e-12)
    assert np.all(np.diff(table) > 0)


def test_threshold_table_through_three_points_bends_at_each():
    # G of 3 from 100 to 128 and of 4.5 from 128 to 170
    codes = [170, 100, 128]
    trips_v = [0.002 + 4.5 * 42 * 0.00082, 0.002 - 3.0 * 28 * 0.00082, 0.002]
    table, slopes = trips.threshold_table(DAC, codes, trips_v)
    assert slopes == pytest.approx([3.0, 4.5], abs=1e-9)
    assert table[114] - table[100] == pytest.approx(3.0 * 14 * 0.00082, abs=1e-12)
    assert table[150] - table[128] == pytest.approx(4.5 * 22 * 0.00082, abs=1e-12)
    # beyond the outer points the end slopes carry on
    assert table[200] - table[170] == pytest.approx(4.5 * 30 * 0.00082, abs=1e-12)
    assert table[80] - table[100] == pytest.approx(-3.0 * 20 * 0.00082, abs=1e-12)


def test_threshold_table_either_point_first():
    one, gain_one = trips.threshold_table(DAC, [128, 111], [-0.004, -0.004 - 4.2 * 17 * 0.00082])
    two, gain_two = trips.threshold_table(DAC, [111, 128], [-0.004 - 4.2 * 17 * 0.00082, -0.004])
    assert gain_one == pytest.approx([4.2], abs=1e-9)
    assert gain_two == pytest.approx([4.2], abs=1e-9)
    assert np.max(np.abs(one - two)) < 1e-12


def test_threshold_table_averages_a_repeated_code():
    table, slopes = trips.threshold_table(DAC, [128, 150, 150], [0.0, 0.05, 0.07])
    assert table[150] == pytest.approx(0.06, abs=1e-12)
    assert len(slopes) == 1


@pytest.mark.parametrize("garble", ["short", "nan", "same_code", "same_voltage"])
def test_threshold_table_garbled_raise(garble):
    dac, code_b = DAC.copy(), 150
    if garble == "short":
        dac = dac[:255]
    elif garble == "nan":
        dac[40] = np.nan
    elif garble == "same_code":
        code_b = 128
    elif garble == "same_voltage":
        dac[150] = dac[128]
    with pytest.raises(ValueError):
        trips.threshold_table(dac, [128, code_b], [0.0, 0.05])


@pytest.mark.parametrize("slicer, target", [(0, -0.045), (1, 0.0), (2, 0.045),
                                            (3, -0.045), (4, 0.0), (5, 0.045)])
def test_work_target_of_each_slicer(slicer, target):
    assert trips.work_target(slicer) == target


# ---------------------------------------------------------------------------
# Whole measurement with the trip deck replaced
# ---------------------------------------------------------------------------

def test_measure_gives_each_slicer_its_table(monkeypatch, tmp_path):
    slicers = Slicers(CTLE, OFFSETS, SLOPES)
    monkeypatch.setattr(trips, "trip_run", slicers)
    tables, gains, trips_mid = trips.measure(tmp_path, "* mm", DAC, VDD)

    assert np.array(trips_mid) * 1e3 == pytest.approx(np.array(OFFSETS) * 1e3, abs=0.2)
    assert gains == pytest.approx(SLOPES, rel=0.01)
    assert tables.shape == (6, 256)
    for s in range(6):
        wanted = np.array([slicers.threshold(s, code) for code in range(256)])
        assert tables[s][128] * 1e3 == pytest.approx(wanted[128] * 1e3, abs=0.2)
        # over the codes that training uses; the end slopes, taken over short
        # segments, drift further out
        assert np.max(np.abs(tables[s][88:169] - wanted[88:169])) * 1e3 < 4.0

    # the second code sits 17 codes towards zero, 50 mV at a G of 3.5
    second = [call for call in slicers.calls if call[0].parent.name == "second"]
    assert len(second) == trips.SECOND_STEPS
    assert second[0][3] == [111, 145, 111, 145, 111, 145]
    first = [call for call in slicers.calls if call[0].parent.name == "mid"]
    assert len(first) == trips.OFFSET_STEPS
    assert first[0][3] == [128] * 6
    # the third code sits where each slicer's threshold is its work target
    third = [call for call in slicers.calls if call[0].parent.name == "third0"]
    assert len(third) == trips.THIRD_STEPS
    for s in range(6):
        assert slicers.threshold(s, third[0][3][s]) * 1e3 == \
            pytest.approx(trips.work_target(s) * 1e3, abs=3.0)


class BentSlicers(Slicers):
    """G grows by half for every 20 mV that the threshold pair sits off v50."""

    def threshold(self, s, code):
        dv = self.dac[code] - self.dac[128]
        return self.offsets[s] + self.slopes[s] * dv * (1 + 0.5 * abs(dv) / 0.020)


def test_measure_follows_a_bent_gain_where_the_slicer_works(monkeypatch, tmp_path):
    slicers = BentSlicers(CTLE, OFFSETS, SLOPES)
    monkeypatch.setattr(trips, "trip_run", slicers)
    tables, _, _ = trips.measure(tmp_path, "* mm", DAC, VDD)
    second = [call for call in slicers.calls if call[0].parent.name == "second"][0][3]
    misses = []
    for s in range(6):
        wanted = np.array([slicers.threshold(s, code) for code in range(256)])
        work = int(np.argmin(np.abs(wanted - trips.work_target(s))))
        line, _ = trips.threshold_table(DAC, [128, second[s]],
                                        [slicers.threshold(s, 128), slicers.threshold(s, second[s])])
        assert abs(tables[s][work] - wanted[work]) * 1e3 < 2.0
        misses.append(abs(line[work] - wanted[work]))
    # where a slicer works far from its first two points, a line through them
    # alone misses by several mV
    assert max(misses) * 1e3 > 4.0


def test_measure_second_point_out_of_reach_raises(monkeypatch, tmp_path):
    # a G of 9 puts the second trip outside the window around its aim
    slopes = list(SLOPES)
    slopes[5] = 9.0
    monkeypatch.setattr(trips, "trip_run", Slicers(CTLE, OFFSETS, slopes))
    with pytest.raises(trips.SpiceError):
        trips.measure(tmp_path, "", DAC, VDD)


def test_measure_short_dac_table_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(trips, "trip_run", Slicers(CTLE, OFFSETS, SLOPES))
    with pytest.raises(ValueError):
        trips.measure(tmp_path, "", DAC[:200], VDD)


class LimitedSlicers(Slicers):
    """Slicer 2's data input cannot rise past `top`, as where the CTLE's
    output runs out."""

    top = 0.040

    def __call__(self, folder, mismatch_text, pads, codes, vdd, trip_deck=None):
        self.calls.append((Path(folder), mismatch_text, list(pads), list(codes)))
        inputs = [a * (p - vdd / 2) for a, p in zip(self.ctle, pads)]
        inputs[2] = min(inputs[2], self.top)
        decisions = [int(x > self.threshold(s, code))
                     for s, (x, code) in enumerate(zip(inputs, codes))]
        return decisions, inputs


def test_third_point_past_the_ctle_reach_is_tried_nearer(monkeypatch, tmp_path):
    slicers = LimitedSlicers(CTLE, OFFSETS, SLOPES)
    monkeypatch.setattr(trips, "trip_run", slicers)
    tables, _, _ = trips.measure(tmp_path, "* mm", DAC, VDD)
    tries = sorted({call[0].parent.name for call in slicers.calls
                    if call[0].parent.name.startswith("third")})
    assert tries == ["third0", "third1"]
    first = [c for c in slicers.calls if c[0].parent.name == "third0"][0][3]
    again = [c for c in slicers.calls if c[0].parent.name == "third1"][0][3]
    second = [c for c in slicers.calls if c[0].parent.name == "second"][0][3]
    assert again[2] == (first[2] + second[2]) // 2
    assert [again[s] for s in (0, 1, 3, 4, 5)] == [first[s] for s in (0, 1, 3, 4, 5)]
    wanted = slicers.threshold(2, again[2])
    assert tables[2][again[2]] * 1e3 == pytest.approx(wanted * 1e3, abs=0.3)


def test_third_point_never_reached_raises(monkeypatch, tmp_path):
    slicers = LimitedSlicers(CTLE, OFFSETS, SLOPES)
    slicers.top = 0.006
    monkeypatch.setattr(trips, "trip_run", slicers)
    with pytest.raises(trips.SpiceError):
        trips.measure(tmp_path, "", DAC, VDD)
