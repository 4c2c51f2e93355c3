# ---------------------------------------------------------------------------
# test_mismatch.py: offset searches, trim figures and deck includes
# ---------------------------------------------------------------------------
import math

import pytest

from mocpamrx import mismatch, training
from mocpamrx.mismatch import Probe, SlicerTrim
from mocpamrx.spice import SpiceError

VDD = 0.7
LSB = 0.30 * VDD / 256


class FakeRunner:
    """Slicers with a known offset and G behind a CTLE of known gain: the
    decision is 1 when the data input exceeds offset + G x threshold."""

    def __init__(self, offsets, gains, ctle=0.75, ctle_offset=0.0005):
        self.offsets = offsets
        self.gains = gains
        self.ctle = ctle
        self.ctle_offset = ctle_offset
        self.count = 0
        self.calls = []

    @property
    def slots(self):
        return len(self.offsets)

    def run(self, name, pads, codes, sel):
        self.count += 1
        self.calls.append((name, list(pads), list(codes), sel))
        probes = []
        for k, (pad, code) in enumerate(zip(pads, codes)):
            threshold = (code - 128) * LSB
            data = 0.0 if sel else self.ctle * pad + self.ctle_offset
            trip = self.offsets[k] + self.gains[k] * threshold
            probes.append(Probe(int(data > trip), data, threshold))
        return probes


def fake_trims(offsets, gains):
    runner = FakeRunner(offsets, gains)
    groups = [None] * (len(offsets) // 6)
    trims, runs = mismatch.trim(None, groups, VDD, runner=runner)
    return trims, runs, runner


# ---------------------------------------------------------------------------
# Code search
# ---------------------------------------------------------------------------

def code_runner(trips):
    """Decision 1 below each slot's trip code, as the slicer at v50."""
    calls = []

    def run(codes):
        calls.append(list(codes))
        return [Probe(int(c < t), 0.0, (c - 128) * LSB) for c, t in zip(codes, trips)]
    return run, calls


@pytest.mark.parametrize("trip", [3, 40, 127, 128, 129, 200, 254])
def test_code_search_holds_the_code_of_the_sequencer_walk(trip):
    run, calls = code_runner([trip])
    held, at_mid = mismatch.code_search(run, 1)
    walk, flag = training.step_search(lambda c: int(c < trip), 128, 0, 255, 255, up=1)
    assert not flag
    assert held == [walk]
    assert held == [trip if trip > 128 else trip - 1]
    assert calls[0] == [128]
    assert len(calls) == 8
    assert at_mid[0].decision == int(128 < trip)


def test_code_search_slots_apart_in_either_order():
    run, _ = code_runner([60, 190])
    assert mismatch.code_search(run, 2)[0] == [59, 190]
    run, _ = code_runner([190, 60])
    assert mismatch.code_search(run, 2)[0] == [190, 59]


@pytest.mark.parametrize("trip", [0, 300])
def test_code_search_never_toggling_raises(trip):
    run, _ = code_runner([100, trip])
    with pytest.raises(SpiceError, match=r"\[1\] never changed"):
        mismatch.code_search(run, 2)


# ---------------------------------------------------------------------------
# Pad search
# ---------------------------------------------------------------------------

def pad_runner(trips, gain=0.8, offset=0.001):
    def run(pads):
        probes = []
        for pad, trip in zip(pads, trips):
            data = gain * pad + offset
            probes.append(Probe(int(data > trip), data, 0.01))
        return probes
    return run


def test_pad_search_finds_each_trip_at_the_data_input():
    trips = [0.0031, -0.0042]
    found = mismatch.pad_search(pad_runner(trips), [0.0, 0.0], 0.012, 6)
    for trip, result in zip(trips, found):
        # six steps of 24 mV at the pad leave 0.3 mV at the data input
        assert result.data == pytest.approx(trip, abs=0.2e-3)
        assert result.pad == pytest.approx((trip - 0.001) / 0.8, abs=0.4e-3)
        assert result.threshold == pytest.approx(0.01)
        assert len(result.probes) == 6


def undecided_runner(trips, near, gain=0.8, offset=0.001):
    """pad_runner whose slicers leave a data input within near of the trip
    undecided."""
    def run(pads):
        probes = []
        for pad, trip in zip(pads, trips):
            data = gain * pad + offset
            decision = None if abs(data - trip) < near else int(data > trip)
            probes.append(Probe(decision, data, 0.01))
        return probes
    return run


@pytest.mark.parametrize("trips", [[0.0010, -0.0042], [-0.0042, 0.0010]])
def test_pad_search_takes_an_undecided_probe_as_the_trip(trips):
    # the first probe at pad 0 gives 1.0 mV, within 0.05 mV of the 1.0 mV trip
    found = mismatch.pad_search(undecided_runner(trips, 0.05e-3), [0.0, 0.0], 0.012, 6)
    exact = trips.index(0.0010)
    assert found[exact].data == pytest.approx(0.0010, abs=1e-9)
    assert found[exact].pad == pytest.approx(0.0)
    assert found[1 - exact].data == pytest.approx(-0.0042, abs=0.2e-3)


def test_code_search_without_a_decision_raises():
    def run(codes):
        return [Probe(None if c == 128 else int(c < 120), 0.0, 0.0) for c in codes]
    with pytest.raises(SpiceError, match="no decision"):
        mismatch.code_search(run, 2)


def test_pad_search_with_a_window_each_around_its_centre():
    trips = [0.030, -0.031]
    centres = [0.040, -0.040]
    found = mismatch.pad_search(pad_runner(trips, offset=0.0), centres, [0.02, 0.01], 5)
    assert [f.data for f in found] == pytest.approx(trips, abs=0.5e-3)


def test_pad_search_trip_outside_the_window_raises():
    with pytest.raises(SpiceError, match=r"slots \[1\]"):
        mismatch.pad_search(pad_runner([0.001, 0.020]), [0.0, 0.0], 0.012, 6)


@pytest.mark.parametrize("windows", [[0.01], [0.01, 0.0], -0.01])
def test_pad_search_bad_windows_raise(windows):
    with pytest.raises(ValueError):
        mismatch.pad_search(pad_runner([0.0, 0.0]), [0.0, 0.0], windows, 4)


# ---------------------------------------------------------------------------
# Trim of whole seeds
# ---------------------------------------------------------------------------

OFFSETS = [0.061, -0.083, 0.0124, -0.0007, 0.140, -0.150]
GAINS   = [3.1, 3.6, 4.1, 3.5, 3.3, 3.9]


def test_trim_recovers_offsets_gains_and_residues():
    trims, runs, runner = fake_trims(OFFSETS, GAINS)
    assert runs == 8 + 7 + 6
    for t, offset, gain in zip(trims[0], OFFSETS, GAINS):
        # G to 2% carried over the code distance
        assert t.untrimmed == pytest.approx(offset, rel=0.015, abs=0.6e-3)
        assert t.gain == pytest.approx(gain, rel=0.02)
        # held code leaves at most one referred LSB
        assert abs(t.trimmed) <= gain * LSB + 0.3e-3
        assert t.trimmed == pytest.approx(offset + gain * (t.code - 128) * LSB, abs=0.3e-3)
        assert t.ctle_gain == pytest.approx(0.75, rel=1e-6)


def test_trim_runs_the_code_search_on_v50_and_the_trips_on_the_mission_path():
    _, _, runner = fake_trims(OFFSETS, GAINS)
    selects = [call[3] for call in runner.calls]
    assert selects == [1] * 8 + [0] * 13
    assert runner.calls[0][2] == [128] * 6


def test_trim_second_code_direction_by_eye():
    trims, _, _ = fake_trims(OFFSETS, GAINS)
    low, high = trims[0][0], trims[0][2]
    assert low.second_code < low.code
    assert high.second_code > high.code
    assert trims[0][3].second_code < trims[0][3].code


def test_trim_with_a_slicer_out_of_code_reach_raises():
    with pytest.raises(SpiceError, match="never changed"):
        fake_trims([0.5] + OFFSETS[1:], GAINS)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def slicer(code, trimmed, slope, gain=3.5, ctle=0.75):
    return SlicerTrim(code=code, untrimmed=0.0, trimmed=trimmed, gain=gain,
                      ctle_gain=ctle, second_code=code + 10, slope=slope)


def test_outer_code_on_the_slicer_line():
    t = slicer(120, 0.001, 0.003)
    assert t.outer_code(0.091) == pytest.approx(150.0)
    assert t.outer_code(-0.089) == pytest.approx(90.0)


def test_codes_left_at_each_end():
    seed = [slicer(100, 0.0, 0.003), slicer(128, 0.0, 0.003), slicer(150, 0.0, 0.003)] * 2
    # T = 90 mV is 30 codes: low slicers need 70, high ones 180
    assert mismatch.codes_left([seed], 0.090) == (70, 75)


def test_codes_left_takes_the_worst_slicer_in_either_order():
    a = [slicer(100, 0.0, 0.003), slicer(128, 0.0, 0.003), slicer(150, 0.0, 0.003),
         slicer(60, 0.0, 0.003), slicer(128, 0.0, 0.003), slicer(230, 0.0, 0.003)]
    b = a[3:] + a[:3]
    assert mismatch.codes_left([a], 0.090) == (30, -5)
    assert mismatch.codes_left([b], 0.090) == (30, -5)
    assert mismatch.codes_left([b, a], 0.090) == (30, -5)


def test_outer_threshold_from_the_largest_ctle_gain():
    seed = [slicer(128, 0.0, 0.003, ctle=0.7)] * 5 + [slicer(128, 0.0, 0.003, ctle=0.8)]
    assert mismatch.outer_threshold([seed]) == pytest.approx(0.8 * 0.117)


@pytest.mark.parametrize("values, expected", [([-0.003, 0.002], 0.003),
                                              ([0.002, -0.003], 0.003),
                                              ([0.004, -0.001], 0.004)])
def test_worst_is_the_largest_magnitude_in_either_order(values, expected):
    assert mismatch.worst(values) == expected


@pytest.mark.parametrize("values", [[], [0.001, math.nan], [math.inf]])
def test_worst_of_nothing_or_garbage_raises(values):
    with pytest.raises(ValueError):
        mismatch.worst(values)


def test_figures_of_two_seeds():
    trims, _, _ = fake_trims(OFFSETS, GAINS)
    other = [slicer(128, -0.004, 0.0029, gain=3.2)] * 6
    out = mismatch.figures([11, 23], [trims[0], other], 19)
    assert out["samples"] == 2
    assert out["offset_trimmed_mv"] == pytest.approx(4.0)
    assert out["offset_untrimmed_mv"] == pytest.approx(150.0, rel=0.015)
    assert out["gain_min"] == pytest.approx(3.1, rel=0.02)
    assert out["offset_trimmed_seed23_mv"] == pytest.approx(4.0)
    assert out["offset_trimmed_seed11_mv"] < 3.0


# ---------------------------------------------------------------------------
# Seeds and includes
# ---------------------------------------------------------------------------

def test_seeds_default_to_eight_fixed(monkeypatch):
    monkeypatch.delenv("MISMATCH_SEEDS", raising=False)
    assert mismatch.seeds() == list(mismatch.SEEDS)
    assert len(mismatch.SEEDS) == 8


def test_seeds_from_the_environment(monkeypatch):
    monkeypatch.setenv("MISMATCH_SEEDS", "5, 9,2")
    assert mismatch.seeds() == [5, 9, 2]


@pytest.mark.parametrize("text", ["1,x", "3,3", "-1", "1;2"])
def test_garbled_seeds_raise(monkeypatch, text):
    monkeypatch.setenv("MISMATCH_SEEDS", text)
    with pytest.raises(SpiceError):
        mismatch.seeds()


def test_slicer_mismatch_is_fixed_by_its_seed():
    a, b = mismatch.slicer_mismatch(11), mismatch.slicer_mismatch(11)
    assert a == b
    assert a != mismatch.slicer_mismatch(23)
    assert set(a) == {"ctle"} | {f"slice{s}" for s in range(6)}
    assert all(v == 0.0 for v in a["ctle"].values())
    assert sorted(a["slice0"]) == ["dvt_inn", "dvt_inp", "dvt_thn", "dvt_thp"]


def test_mismatch_include_names_every_parameter():
    text = mismatch.mismatch_include([mismatch.slicer_mismatch(11)])
    names = [line.split()[1].split("=")[0] for line in text.splitlines()]
    assert len(names) == 28
    assert "mm0_slice5_thn" in names and "mm0_ctle_in_p" in names


def test_offset_include_values():
    text = mismatch.offset_include([0.001 * k for k in range(6)], [0, 1, 2, 128, 254, 255],
                                   VDD, 1)
    lines = text.splitlines()
    assert lines[0] == f".param sel1=0 sel0={VDD:.4f}"
    assert lines[6] == ".param pad0_5=0.0050000 code0_5=255"
    assert "maxstep" not in text and "klu" not in text
    assert mismatch.offset_include([0.0] * 6, [128] * 6, VDD, 0).splitlines()[0] == \
        ".param sel1=0 sel0=0.0000"


@pytest.mark.parametrize("pads, codes, sel", [([0.0] * 5, [128] * 6, 0),
                                              ([0.0] * 6, [128] * 5 + [256], 0),
                                              ([0.0] * 6, [128] * 5 + [1.5], 0),
                                              ([0.0] * 5 + [math.nan], [128] * 6, 0),
                                              ([0.0] * 6, [128] * 6, 2)])
def test_offset_include_garbled_raises(pads, codes, sel):
    with pytest.raises(ValueError):
        mismatch.offset_include(pads, codes, VDD, sel)


def test_read_probes_decisions_and_values():
    found = {}
    for s in range(6):
        found.update({f"q0_{s}": VDD * (s % 2), f"d0_{s}": 0.001 * s, f"t0_{s}": -0.002 * s})
    probes = mismatch.read_probes(found, VDD, 6)
    assert [p.decision for p in probes] == [0, 1, 0, 1, 0, 1]
    assert probes[4].data == pytest.approx(0.004)
    assert probes[4].threshold == pytest.approx(-0.008)


@pytest.mark.parametrize("garble", ["missing", "nan"])
def test_read_probes_missing_or_garbled_raise(garble):
    found = {f"{k}0_{s}": 0.0 for k in "qdt" for s in range(6)}
    if garble == "missing":
        del found["d0_3"]
    else:
        found["t0_2"] = math.nan
    with pytest.raises(SpiceError):
        mismatch.read_probes(found, VDD, 6)


@pytest.mark.parametrize("q, decision", [(0.4, None), (0.3, None), (0.56, 1), (0.13, 0)])
def test_read_probes_q_near_mid_supply_has_no_decision(q, decision):
    found = {f"{k}0_{s}": 0.0 for k in "qdt" for s in range(6)}
    found["q0_1"] = q
    found["d0_1"] = 0.0021
    probes = mismatch.read_probes(found, VDD, 6)
    assert probes[1].decision == decision
    assert probes[1].data == pytest.approx(0.0021)
    assert probes[0].decision == 0


def test_main_without_signoff_files_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SpiceError, match="SIGNOFF_HEADER"):
        mismatch.main()


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

def measures(decisions):
    found = {}
    for s, q in enumerate(decisions):
        found.update({f"q0_{s}": VDD * q, f"d0_{s}": 0.0, f"t0_{s}": 0.0})
    return found


def test_runner_repeats_a_failed_run_with_the_other_solver(monkeypatch, tmp_path):
    calls = []

    def run(deck_name, folder, includes, timeout, part=None):
        calls.append((folder.name, includes["offset.inc"]))
        if len(calls) == 1:
            raise SpiceError("code00_0: Transient solution failed -")
        return measures([1, 0, 1, 0, 1, 0])

    monkeypatch.setattr(mismatch.deck, "run", run)
    runner = mismatch.Runner(tmp_path, [mismatch.slicer_mismatch(11)], VDD)
    probes = runner.run("code00", [0.0] * 6, [128] * 6, 1)
    assert [p.decision for p in probes] == [1, 0, 1, 0, 1, 0]
    assert [c[0] for c in calls] == ["code00_0", "code00_0_retry1"]
    assert calls[0][1].endswith(".options klu=1\n.csparam maxstep=2e-12")
    assert calls[1][1].endswith(".options klu=0\n.csparam maxstep=1e-12")
    assert calls[1][1].count("maxstep") == 1


def test_runner_takes_the_third_attempt(monkeypatch, tmp_path):
    calls = []

    def run(deck_name, folder, includes, timeout, part=None):
        calls.append((folder.name, includes["offset.inc"]))
        if len(calls) < 3:
            raise SpiceError("Transient op failed, timestep too small")
        return measures([0, 1, 0, 1, 0, 1])

    monkeypatch.setattr(mismatch.deck, "run", run)
    runner = mismatch.Runner(tmp_path, [mismatch.slicer_mismatch(11)], VDD)
    assert [p.decision for p in runner.run("code00", [0.0] * 6, [128] * 6, 1)] == \
        [0, 1, 0, 1, 0, 1]
    assert [c[0] for c in calls] == ["code00_0", "code00_0_retry1", "code00_0_retry2"]
    assert calls[2][1].endswith(".options klu=1\n.csparam maxstep=1e-12")


def test_runner_failing_every_attempt_raises(monkeypatch, tmp_path):
    folders = []

    def run(deck_name, folder, includes, timeout, part=None):
        folders.append(folder.name)
        raise SpiceError("Transient solution failed -")

    monkeypatch.setattr(mismatch.deck, "run", run)
    runner = mismatch.Runner(tmp_path, [mismatch.slicer_mismatch(11)], VDD)
    with pytest.raises(SpiceError):
        runner.run("code00", [0.0] * 6, [128] * 6, 1)
    assert len(folders) == len(mismatch.ATTEMPTS)


def test_runner_splits_seeds_one_deck_each(monkeypatch, tmp_path):
    folders = []

    def run(deck_name, folder, includes, timeout, part=None):
        folders.append(folder.name)
        return measures([0] * 6)

    monkeypatch.setattr(mismatch.deck, "run", run)
    runner = mismatch.Runner(tmp_path, [mismatch.slicer_mismatch(s) for s in (1, 2, 3)], VDD)
    assert len(runner.run("residue08", [0.0] * 18, [128] * 18, 0)) == 18
    assert sorted(folders) == ["residue08_0", "residue08_1", "residue08_2"]
    with pytest.raises(ValueError):
        runner.run("residue09", [0.0] * 12, [128] * 12, 0)
