# ---------------------------------------------------------------------------
# test_link.py: model cases and slicer decisions against hand-worked cases
# ---------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest
from scipy.special import ndtr

from mocpamrx.link import Codes, LinkModel, check_case, load_case, sampling_offsets, vcal
from mocpamrx.pam4 import lane_symbols
from mocpamrx.training import step_search

UI          = 62.5e-12
DT          = UI / 64
PEAK        = 6.5 * UI
SPACING     = 0.1
LSB         = 1e-3
DELAY_STEP  = 1e-12
CENTRE_CODE = 64
MID_CODES   = [28, 128, 228] * 2
LEGS        = np.linspace(140, 62, 32)      # 100 ohm falls between codes 15 and 16


def triangle(t, centre):
    return np.clip(1 - np.abs(t - centre) / UI, 0, None)


def make_case(cursors=None, **keys):
    """Case as JSON would give it: triangles at PEAK + k UI, clk0 on PEAK at CENTRE_CODE."""
    cursors = {0: SPACING} if cursors is None else cursors
    t = DT * np.arange(int(1.25e-9 / DT))
    pulse = sum(height * triangle(t, PEAK + k * UI) for k, height in cursors.items())
    clk0 = np.mod(PEAK + (np.arange(128) - CENTRE_CODE) * DELAY_STEP, 2 * UI)
    values = dict(
        name="triangle", corner="tt", trace="long",
        source="Synthetic triangular pulse built in the test.",
        vdd_v=0.7, ui_s=UI, pulse_dt_s=DT, pulse_v=pulse.tolist(), mid_v=0.0,
        compression_in_v=[-1.0, 1.0], compression_out_v=[-1.0, 1.0],
        instants_s=np.stack([clk0, np.mod(clk0 + UI, 2 * UI)], axis=1).tolist(),
        thresholds_v=np.tile((np.arange(256) - 128) * LSB, (6, 1)).tolist(),
        leg_up_ohm=LEGS.tolist(), leg_dn_ohm=LEGS.tolist(), rref_ohm=100.0,
        noise_v_rms=0.0, jitter_random_s_rms=0.0, jitter_correlated_s_rms=0.0,
        clock_data_skew_s=0.0, decision_memory_v=0.0, cal_slicer=1)
    values.update(keys)
    return values


def thermometer(levels):
    levels = np.asarray(levels)
    return np.array([levels > eye for eye in range(3)], dtype=np.int8)


@pytest.fixture(scope="module")
def levels():
    return lane_symbols(64, 0x1357, 0x52C9)


# ---------------------------------------------------------------------------
# Model cases
# ---------------------------------------------------------------------------

def test_load_case_reads_a_written_case(tmp_path):
    path = tmp_path / "case.json"
    path.write_text(json.dumps(make_case()))
    case = load_case(path)
    assert case["instants_s"].shape == (128, 2)
    assert case["thresholds_v"].shape == (6, 256)
    assert case["pulse_v"].max() == pytest.approx(SPACING)
    assert case["cal_slicer"] == 1


def without(key):
    def change(case):
        del case[key]
    return change


def set_value(key, value):
    def change(case):
        case[key] = value
    return change


def set_entry(key, index, value):
    def change(case):
        table = np.array(case[key], dtype=float)
        table[index] = value
        case[key] = table.tolist()
    return change


@pytest.mark.parametrize("change, key", [
    (without("mid_v"), "mid_v"),
    (without("leg_dn_ohm"), "leg_dn_ohm"),
    (set_entry("thresholds_v", (3, 40), math.nan), "thresholds_v"),
    (set_entry("pulse_v", 5, math.inf), "pulse_v"),
    (set_value("instants_s", [[0.0, UI]] * 127), "instants_s"),
    (set_entry("instants_s", (9, 1), 2.5 * UI), "instants_s"),
    (set_entry("leg_up_ohm", 7, 200.0), "leg_up_ohm"),
    (set_value("thresholds_v", [[0.0] * 256] * 5), "thresholds_v"),
    (set_value("compression_out_v", [1.0, -1.0]), "compression_out_v"),
    (set_value("pulse_v", "flat"), "pulse_v"),
    (set_value("ui_s", 62.5), "ui_s"),
    (set_value("noise_v_rms", -1e-3), "noise_v_rms"),
    (set_value("noise_v_rms", [1e-3] * 5), "noise_v_rms"),
    (set_value("noise_v_rms", [1e-3] * 7), "noise_v_rms"),
    (set_value("noise_v_rms", [1e-3] * 5 + [-1e-3]), "noise_v_rms"),
    (set_value("noise_v_rms", [1e-3] * 5 + [None]), "noise_v_rms"),
    (set_value("noise_v_rms", [1e-3] * 5 + ["1e-3"]), "noise_v_rms"),
    (set_value("noise_v_rms", [[1e-3]] * 6), "noise_v_rms"),
    (set_value("noise_v_rms", "1e-3"), "noise_v_rms"),
    (set_value("trace", "medium"), "trace"),
    (set_value("cal_slicer", 6), "cal_slicer"),
    (set_value("comment", "extra"), "comment"),
])
def test_load_case_names_the_key_at_fault(tmp_path, change, key):
    case = make_case()
    change(case)
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    with pytest.raises(ValueError, match=key):
        load_case(path)


@pytest.mark.parametrize("noise, expected", [
    (2e-3, [2e-3] * 6),
    ([1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 0.0], [1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 0.0]),
])
def test_noise_is_one_number_or_one_a_slicer(noise, expected):
    case = check_case(make_case(noise_v_rms=noise))
    assert case["noise_v_rms"].dtype == float
    assert case["noise_v_rms"].tolist() == expected
    assert check_case(case)["noise_v_rms"].tolist() == expected


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1e-3])
def test_noise_list_refuses_an_entry_that_is_not_finite_or_negative(bad):
    with pytest.raises(ValueError, match=r"noise_v_rms\[2\]"):
        check_case(make_case(noise_v_rms=[1e-3, 1e-3, bad, 1e-3, 1e-3, 1e-3]))


@pytest.mark.parametrize("text", ["{\"name\": ", "[1, 2, 3]", ""])
def test_load_case_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "case.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        load_case(path)
    with pytest.raises(ValueError):
        load_case(tmp_path / "missing.json")


# ---------------------------------------------------------------------------
# Codes and levels
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [
    ("thresholds", [128] * 5), ("thresholds", [128] * 5 + [256]),
    ("thresholds", [128] * 5 + [-1]), ("thresholds", [128] * 5 + [12.0]),
    ("delay", 128), ("delay", True), ("mux_sel", [0] * 5 + [4]),
    ("mux_sel", [0] * 7), ("term_up", 32), ("term_dn", -1), ("boost", 2),
    ("cal_en", "yes"),
])
def test_codes_out_of_range_raise(levels, field, value):
    link = LinkModel(make_case())
    link.decide(levels[:16], Codes(thresholds=list(MID_CODES), delay=CENTRE_CODE))
    codes = Codes(thresholds=list(MID_CODES), delay=CENTRE_CODE)
    setattr(codes, field, value)
    with pytest.raises(ValueError, match=field):
        link.decide(levels[:16], codes)


@pytest.mark.parametrize("bad", [[0, 4], [-1, 2], [0.5, 1], [1, 2, 3], [], [[0, 1]], [True, False]])
def test_levels_out_of_range_raise(bad):
    with pytest.raises(ValueError, match="levels"):
        LinkModel(make_case()).decide(bad, Codes(thresholds=list(MID_CODES), delay=CENTRE_CODE))


# ---------------------------------------------------------------------------
# Mission decisions
# ---------------------------------------------------------------------------

def sent(levels, latency):
    """Levels that a stream's decisions stand for, level 0 filling the latency."""
    return np.concatenate((np.zeros(2 * latency, dtype=int), levels))[:len(levels)]


def test_mission_decisions_follow_the_levels(levels):
    link = LinkModel(make_case())
    decisions = link.decide(levels, Codes(thresholds=list(MID_CODES), delay=CENTRE_CODE))
    assert link.latency == 1
    assert decisions.dtype == np.int8 and decisions.shape == (6, levels.size // 2)
    assert np.array_equal(decisions[:3], thermometer(sent(levels, 1)[0::2]))
    assert np.array_equal(decisions[3:], thermometer(sent(levels, 1)[1::2]))


def test_isi_history_is_carried_across_calls(levels):
    # level 2 after level 3 with a 30 mV post-cursor: 0.05 + 1.5 x 0.03 = 95 mV
    case = make_case({0: SPACING, 1: 0.03})
    codes = Codes(thresholds=[28, 138, 228] * 2, delay=CENTRE_CODE)
    stream = levels[:32].copy()
    stream[15], stream[16] = 3, 2

    whole = LinkModel(case).decide(stream, codes)
    link = LinkModel(case)
    split = np.concatenate([link.decide(stream[:16], codes),
                            link.decide(stream[16:], codes)], axis=1)
    assert np.array_equal(split, whole)
    assert split[1, 8 + link.latency] == 1

    # a fresh model puts level 0 ahead of symbol 16, which gives 5 mV, under 10 mV
    fresh = LinkModel(case).decide(stream[16:], codes)
    assert np.all(fresh[:, 0] == 0) and fresh[1, 1] == 0


def test_delay_code_moves_the_sample(levels):
    # 16 ps late on the triangle: main 0.744 and next symbol 0.256 of SPACING
    link = LinkModel(make_case())
    codes = Codes(thresholds=list(MID_CODES), delay=CENTRE_CODE + 16)
    stream = np.concatenate((np.zeros(2, dtype=int), levels))
    decisions = link.decide(levels, codes)
    main, next_symbol = SPACING * (1 - 16 / 62.5), SPACING * 16 / 62.5
    x = main * (stream[0:-2:2] - 1.5) + next_symbol * (stream[1:-1:2] - 1.5)
    assert np.array_equal(decisions[1], (x > 0).astype(np.int8))
    assert np.any(x[stream[0:-2:2] == 2] < 0)


def test_delay_past_one_ui_decides_the_symbol_before(levels):
    # code 127 is 63 ps late, past one UI, so phase 0 reads each odd symbol
    link = LinkModel(make_case())
    decisions = link.decide(levels, Codes(thresholds=list(MID_CODES), delay=127))
    before = np.concatenate(([0, 0], levels[1:-3:2]))
    assert np.array_equal(decisions[:3], thermometer(before))


def test_compression_moves_the_outer_levels(levels):
    # slope 0.8/0.9 beyond 0.1 V puts level 3 at 0.1444 V, between codes 248 and 249
    case = make_case(compression_in_v=[-1.0, -0.1, 0.1, 1.0],
                     compression_out_v=[-0.9, -0.1, 0.1, 0.9],
                     thresholds_v=np.tile((np.arange(256) - 128) * 1.2e-3, (6, 1)).tolist())
    top = sent(levels, 1)[0::2] == 3
    for code, expected in ((248, 1), (249, 0)):
        codes = Codes(thresholds=[28, 128, code, 28, 128, 228], delay=CENTRE_CODE)
        decisions = LinkModel(case).decide(levels, codes)
        assert np.all(decisions[2][top] == expected)


# ---------------------------------------------------------------------------
# Latency
# ---------------------------------------------------------------------------

# every code samples half a UI before the peak, where no later pulse has begun
EARLY = [[0.0, UI]] * 128


@pytest.mark.parametrize("cursors, instants, precursors, latency", [
    ({0: SPACING}, None, 2, 1),                 # slope of the second pulse at 62 ps late
    ({0: SPACING, -1: 0.04}, None, 3, 2),
    ({0: SPACING, -2: 0.02}, None, 4, 2),
    ({0: SPACING}, EARLY, 0, 0),
])
def test_latency_covers_the_precursors_of_every_code(levels, cursors, instants, precursors,
                                                     latency):
    keys = {} if instants is None else {"instants_s": instants}
    link = LinkModel(make_case(cursors, **keys))
    assert (link.precursors, link.latency) == (precursors, latency)
    for delay in (0, CENTRE_CODE, 127):
        decisions = link.decide(levels[:16], Codes(thresholds=list(MID_CODES), delay=delay))
        assert decisions.shape == (6, 8)


@pytest.mark.parametrize("sizes", [[16], [2], [2, 16, 6, 2, 30, 4, 64, 8, 2, 124]])
def test_calls_of_any_even_size_give_the_decisions_of_one_call(levels, sizes):
    # four pre-cursors, so a call of 2 levels is shorter than the 4 held back
    case = make_case({0: SPACING, 1: 0.02, -2: 0.02}, noise_v_rms=5e-3,
                     jitter_random_s_rms=1e-12, decision_memory_v=1e-3)
    codes = Codes(thresholds=list(MID_CODES), delay=CENTRE_CODE + 40)
    stream = np.concatenate((levels, levels))
    whole = LinkModel(case, seed=7).decide(stream, codes)

    link = LinkModel(case, seed=7)
    assert link.latency == 2
    parts, start = [], 0
    while start < stream.size:
        for size in sizes:
            size = min(size, stream.size - start)
            if size:
                parts.append(link.decide(stream[start:start + size], codes))
                assert parts[-1].shape == (6, size // 2)
            start += size
    assert np.array_equal(np.concatenate(parts, axis=1), whole)


def test_strong_precursor_sampled_late_is_decided_whole():
    # A 40 mV pre-cursor sampled 25 ps late: the sample sees 0.06 of its own
    # symbol, 0.064 of the next one and 0.016 of the one after.
    stream = lane_symbols(512, 0x1357, 0x52C9)
    link = LinkModel(make_case({0: SPACING, -1: 0.04}))
    codes = Codes(thresholds=list(MID_CODES), delay=CENTRE_CODE + 25)
    decisions = np.concatenate([link.decide(stream[k:k + 16], codes)
                                for k in range(0, stream.size, 16)], axis=1)
    assert link.latency == 2

    values = np.concatenate((np.zeros(4, dtype=int), stream)) - 1.5
    x = 0.06 * values[:512] + 0.064 * values[1:513] + 0.016 * values[2:514]
    for eye, threshold in enumerate((-0.1, 0.0, 0.1)):
        assert np.array_equal(decisions[eye], (x[0::2] > threshold).astype(np.int8))
        assert np.array_equal(decisions[3 + eye], (x[1::2] > threshold).astype(np.int8))

    # the same decisions with the symbols after each call at the mid level
    ahead = np.append(values[4:], [0.0, 0.0])
    place = np.arange(512) % 16
    whole = 0.06 * ahead[:512] + 0.064 * ahead[1:513] + 0.016 * ahead[2:514]
    clipped = 0.06 * ahead[:512] + 0.064 * np.where(place < 15, ahead[1:513], 0.0) \
        + 0.016 * np.where(place < 14, ahead[2:514], 0.0)
    flips = sum(np.count_nonzero((whole[:-16] > t) != (clipped[:-16] > t))
                for t in (-0.1, 0.0, 0.1))
    assert flips >= 10


# ---------------------------------------------------------------------------
# Offset search, noise and jitter
# ---------------------------------------------------------------------------

def offset_case(memory):
    table = [((np.arange(256) - 100.3 - 10 * s) * LSB).tolist() for s in range(6)]
    return make_case(thresholds_v=table, decision_memory_v=memory)


@pytest.mark.parametrize("memory, expected", [
    (0.0, [100, 110, 120, 131, 141, 151]),
    (0.5e-3, [99, 109, 119, 131, 141, 151]),
])
def test_offset_search_toggles_where_the_table_crosses_zero(levels, memory, expected):
    # slicer s crosses 0 V between codes 100 + 10 s and 101 + 10 s; walking
    # down from 0, the memory holds 0 while the threshold is under 0.5 mV
    link = LinkModel(offset_case(memory))
    codes = Codes(thresholds=[128] * 6, delay=CENTRE_CODE, mux_sel=[1] * 6, boost=0)
    found = []
    for slicer in range(6):
        def out_at(code, slicer=slicer):
            codes.thresholds[slicer] = code
            return int(link.decide(levels[:16], codes)[slicer].mean() > 0.5)
        found.append(step_search(out_at, 128, 0, 255, 255, up=1)[0])
    assert found == expected


def test_noise_gives_the_gaussian_fraction(levels):
    sigma = 2e-3
    link = LinkModel(make_case(noise_v_rms=sigma), seed=5)
    codes = Codes(thresholds=[130] * 6, delay=CENTRE_CODE, mux_sel=[1] * 6)
    ones = np.mean([link.decide(levels, codes).mean() for _ in range(300)])
    assert ones == pytest.approx(ndtr(-1.0), abs=0.01)


@pytest.mark.parametrize("noisy", [1, 4])
def test_each_slicer_draws_its_own_noise(levels, noisy):
    # one slicer 2 mV below its threshold on 2 mV of noise, the others quiet
    sigmas = [0.0] * 6
    sigmas[noisy] = 2e-3
    link = LinkModel(make_case(noise_v_rms=sigmas), seed=5)
    codes = Codes(thresholds=[130] * 6, delay=CENTRE_CODE, mux_sel=[1] * 6)
    ones = np.mean([link.decide(levels, codes).mean(axis=1) for _ in range(300)], axis=0)
    assert ones[noisy] == pytest.approx(ndtr(-1.0), abs=0.01)
    assert np.all(np.delete(ones, noisy) == 0)


def test_one_noise_and_six_equal_give_the_same_decisions(levels):
    case = make_case({0: SPACING, 1: 0.02}, noise_v_rms=5e-3, jitter_random_s_rms=1e-12)
    codes = Codes(thresholds=list(MID_CODES), delay=CENTRE_CODE + 10)
    one = LinkModel(case, seed=4)
    six = LinkModel(dict(case, noise_v_rms=[5e-3] * 6), seed=4)
    for _ in range(4):
        assert np.array_equal(one.decide(levels, codes), six.decide(levels, codes))


def test_random_jitter_moves_the_sample_along_the_slope():
    # Alternating 3 and 0 sampled 31 ps before the peak: the cursors are
    # 0.504 and 0.496 of SPACING, so x = 1.2 mV on a slope of 3 SPACING / UI,
    # and 1 ps rms of jitter gives x a sigma of 4.8 mV. A threshold at
    # 6.0 mV is then one sigma above x.
    case = make_case(jitter_random_s_rms=1e-12,
                     thresholds_v=np.tile((np.arange(256) - 128) * 1.2e-3, (6, 1)).tolist())
    link = LinkModel(case, seed=3)
    codes = Codes(thresholds=[133] * 6, delay=CENTRE_CODE - 31)
    pattern = np.tile([3, 0], 64)
    ones = np.mean([link.decide(pattern, codes)[:3].mean() for _ in range(100)])
    assert ones == pytest.approx(ndtr(-1.0), abs=0.015)


def test_seed_repeats_the_decisions(levels):
    case = make_case(noise_v_rms=30e-3)
    codes = Codes(thresholds=list(MID_CODES), delay=CENTRE_CODE)
    first = LinkModel(case, seed=11).decide(levels, codes)
    assert np.array_equal(first, LinkModel(case, seed=11).decide(levels, codes))
    assert not np.array_equal(first, LinkModel(case, seed=12).decide(levels, codes))


# ---------------------------------------------------------------------------
# Termination calibration
# ---------------------------------------------------------------------------

def test_vcal_is_half_supply_at_equal_legs():
    legs = (100 + 2.5 * (10 - np.arange(32))).tolist()
    case = check_case(make_case(leg_up_ohm=legs, leg_dn_ohm=legs))
    up, dn = vcal(case, 10, 10)
    assert up == 0.35 and dn == 0.35
    up, dn = vcal(case, 9, 12)
    assert up < 0.35 and dn < 0.35


def test_termination_searches_toggle_at_the_leg_crossings(levels):
    link = LinkModel(make_case())
    codes = Codes(thresholds=[128] * 6, delay=CENTRE_CODE, mux_sel=[1, 2, 1, 1, 1, 1],
                  cal_en=True)

    def up_at(code):
        codes.term_up = code
        return int(link.decide(levels[:16], codes)[1].mean() > 0.5)

    # vcal_up rises with the code and passes v50 where the leg passes 100 ohm
    up, flag = step_search(up_at, 0, 0, 31, 31, up=-1)
    assert not flag and LEGS[up - 1] > 100 > LEGS[up]

    def dn_at(code):
        codes.term_dn = code
        return int(link.decide(levels[:16], codes)[1].mean() > 0.5)

    # vcal_dn falls with the code and meets v50 at the equal leg, where the
    # strict comparison already gives 0
    codes.mux_sel[1] = 3
    dn, flag = step_search(dn_at, 0, 0, 31, 31, up=1)
    assert not flag and dn == up


def test_calibration_needs_cal_en(levels):
    codes = Codes(mux_sel=[1, 2, 1, 1, 1, 1], cal_en=False)
    with pytest.raises(ValueError, match="cal_en"):
        LinkModel(make_case()).decide(levels[:16], codes)


def test_boost_must_match_the_trace_on_the_mission_path(levels):
    link = LinkModel(make_case(trace="short"))
    with pytest.raises(ValueError, match="boost"):
        link.decide(levels[:16], Codes(boost=1))
    link.decide(levels[:16], Codes(boost=0))
    link.decide(levels[:16], Codes(boost=1, mux_sel=[1] * 6))


# ---------------------------------------------------------------------------
# Long records
# ---------------------------------------------------------------------------

def test_decide_keeps_every_cursor_of_a_long_record(levels):
    # a 3 ns record, about 50 cursors, as a corner's pulse would give
    t = DT * np.arange(int(3e-9 / DT))
    pulse = SPACING * triangle(t, PEAK) + 0.02 * triangle(t, PEAK + UI)
    case = make_case(pulse_v=pulse.tolist(), noise_v_rms=1e-3, jitter_random_s_rms=0.3e-12,
                     decision_memory_v=0.5e-3)
    link = LinkModel(case)
    codes = Codes(thresholds=list(MID_CODES), delay=CENTRE_CODE)
    assert link.decide(levels[:16], codes).shape == (6, 8)
    assert link.cursors.shape[-1] >= 45


# ---------------------------------------------------------------------------
# Phase order where the two phases wrap at different codes
# ---------------------------------------------------------------------------

def late_clk180_case(late, centre=PEAK):
    """clk0 at `centre` at CENTRE_CODE, 1 ps a code, and clk180 `late` s
    after it plus one UI."""
    case = make_case()
    clk0 = np.mod(centre + (np.arange(128) - CENTRE_CODE) * DELAY_STEP, 2 * UI)
    case["instants_s"] = np.stack([clk0, np.mod(clk0 + UI + late, 2 * UI)], axis=1).tolist()
    return case


@pytest.mark.parametrize("late", [3e-12, -3e-12])
def test_phase1_samples_the_symbol_after_phase0_at_every_code(late):
    offsets = sampling_offsets(check_case(late_clk180_case(late)))
    # phase 1 sits exactly one UI plus `late` after phase 0, never a period away
    assert (offsets[:, 1] - offsets[:, 0]) * 1e12 == pytest.approx(np.full(128, late * 1e12), abs=1e-6)


def test_no_swapped_pair_where_the_phases_wrap(levels):
    # clk0 meets the peak of an odd symbol at CENTRE_CODE, where its decision
    # passes from one even symbol to the next, and clk180 runs 3 ps late, so
    # it passes three codes earlier. Within 10 ps of the peak every MSB must
    # come out right and in order, at a latency of whole pairs.
    case = late_clk180_case(3e-12, centre=PEAK + UI)
    sent = np.concatenate([levels, levels, levels])
    expect = thermometer(sent)[1]
    wrong = []
    for code in range(CENTRE_CODE - 10, CENTRE_CODE + 11):
        link = LinkModel(case)
        codes = Codes(thresholds=list(MID_CODES), delay=code)
        got = np.concatenate([link.decide(sent[:64], codes), link.decide(sent[64:128], codes),
                              link.decide(sent[128:], codes)], axis=1)
        stream = np.empty(2 * got.shape[1], dtype=np.int8)
        stream[0::2], stream[1::2] = got[1], got[4]
        if not any(np.array_equal(stream[shift:shift + 120], expect[:120])
                   for shift in range(0, 8)):
            wrong.append(code)
    assert wrong == []
