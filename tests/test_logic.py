# ---------------------------------------------------------------------------
# test_logic.py: logic bench parsing, judgement and reset test
# ---------------------------------------------------------------------------
import json

import numpy as np
import pytest

from mocpamrx import logic, logic_cases
from mocpamrx.link import check_case
from mocpamrx.pam4 import gray_level, lane_symbols

UI = 62.5e-12


# ---------------------------------------------------------------------------
# Figures and the reset test
# ---------------------------------------------------------------------------

def test_figure_reads_one_line():
    assert logic.figure("a = 1\nreset_unknown_outputs = 17\n", "reset_unknown_outputs") == 17


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = 1\nreset_unknown_outputs = 2\n",
                                  "reset_unknown_outputs = x\n", "reset_unknown_outputs: 3\n"])
def test_figure_refuses_missing_or_garbled_lines(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "reset_unknown_outputs")


def test_reset_test_finds_no_unknown_output(tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_counts_the_received_word_when_the_demux_floats(tmp_path):
    assert logic.reset_test(tmp_path, defines=["DEMUX_UNDRIVEN"]) == 32


# ---------------------------------------------------------------------------
# Words, decisions and codes
# ---------------------------------------------------------------------------

def test_word_levels_follow_the_gray_map():
    levels = lane_symbols(64, logic.MSB_SEED, logic.LSB_SEED)
    for chunk in levels.reshape(-1, 16):
        msb, lsb = chunk >> 1, (chunk >> 1) ^ (chunk & 1)
        word = sum((int(m) << (2 * k + 1)) | (int(b) << (2 * k))
                   for k, (m, b) in enumerate(zip(msb, lsb)))
        np.testing.assert_array_equal(logic.word_levels(word), chunk)
        np.testing.assert_array_equal(gray_level(msb, lsb), chunk)
    with pytest.raises(ValueError):
        logic.word_levels(1 << 32)


@pytest.mark.parametrize("slicer, decision, bit", [(0, 0, 0), (0, 3, 3), (0, 4, 24),
                                                    (5, 0, 20), (5, 7, 47), (2, 5, 33)])
def test_pack_decisions_places_each_decision(slicer, decision, bit):
    rows = np.zeros((6, 8), dtype=np.int8)
    rows[slicer, decision] = 1
    assert logic.pack_decisions(rows) == 1 << bit


def test_pack_decisions_refuses_a_wrong_shape():
    with pytest.raises(ValueError):
        logic.pack_decisions(np.zeros((6, 7), dtype=np.int8))


def test_codes_from_observed_reads_each_field():
    thresholds = [10, 20, 30, 40, 50, 250]
    mux = [0, 1, 2, 3, 1, 0]
    value = sum(code << (8 * s) for s, code in enumerate(thresholds))
    value |= 99 << 48
    value |= sum(m << (55 + 2 * s) for s, m in enumerate(mux))
    value |= 7 << 67 | 25 << 72 | 1 << 77 | 0 << 78
    codes = logic.codes_from_observed(value)
    assert codes.thresholds == thresholds
    assert codes.delay == 99
    assert codes.mux_sel == mux
    assert (codes.term_up, codes.term_dn, codes.cal_en, codes.boost) == (7, 25, True, 0)


def test_flags_from_status_names_each_step():
    flags = logic.flags_from_status((1 << 9) | (1 << 15) | 0x1)
    assert [name for name, on in flags.items() if on] == ["term_up", "final"]


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def test_generated_cases_are_readable_and_say_so():
    cases = logic.read_cases()
    names = [case["name"] for case in cases]
    assert len(names) == len(set(names)) >= 6
    for stem in ("tt_long", "ss_hot_long", "ff_cold_long", "tt_short"):
        assert f"model_{stem}" in names
    for path in sorted(logic.CASES.glob("*.json")):
        assert path.read_text().split("\n", 1)[0].startswith('{"generator": ')


def test_case_files_match_the_generator():
    for case in logic_cases.cases():
        stored = json.loads((logic.CASES / f"{case['name']}.json").read_text())
        assert stored == json.loads(json.dumps(case))


@pytest.mark.parametrize("text", ["{", "[]", '{"name": "x"}'])
def test_read_case_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.json"
    path.write_text(text)
    with pytest.raises(logic.LogicError):
        logic.read_case(path)


def test_read_case_refuses_unknown_steps(tmp_path):
    case = logic_cases.case("x", "unknown step", flags=["termination"])
    path = tmp_path / "x.json"
    logic_cases.write_json(path, case)
    with pytest.raises(logic.LogicError):
        logic.read_case(path)


def test_missing_model_file_is_a_failed_case():
    case = logic_cases.case("x", "missing model", model="tests/cases/model/nokit_long.json")
    with pytest.raises(logic.ModelMissing):
        logic.model_of(case)


def test_synthetic_model_is_a_valid_case():
    model = logic.model_of(logic_cases.case("x", "synthetic", rref_ohm=200.0))
    checked = check_case(model)
    assert checked["rref_ohm"] == 200.0
    assert checked["leg_up_ohm"][0] == pytest.approx(135.0)
    assert checked["leg_up_ohm"][31] == pytest.approx(65.0)


@pytest.mark.parametrize("skew", [0.25, 0.5, 0.75, 1.0])
def test_skew_shifts_instants_within_one_period(skew):
    base = np.asarray(logic.model_of(logic_cases.case("x", "base"))["instants_s"])
    moved = np.asarray(logic.model_of(logic_cases.case("x", "moved", skew_ui=skew))["instants_s"])
    assert moved.min() >= 0 and moved.max() < 2 * UI
    shift = np.mod(moved - base, 2 * UI)
    np.testing.assert_allclose(shift, skew * UI, atol=1e-18)


def test_cases_sharing_a_training_run_are_grouped():
    groups = logic.group_cases(logic_cases.cases())
    shared = [sorted(case["name"] for case in group) for group in groups if len(group) > 1]
    assert shared == [["clean_period", "delay_move", "skew_000"]]


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def passing_result():
    flags = {name: False for name in logic.STEP_NAMES}
    return {"error": None, "done": True, "flags": flags, "delay_jumps": 0,
            "codes": {"thresholds": [100, 130, 160, 101, 131, 161], "delay": 40,
                      "term_up": 12, "term_dn": 14},
            "clean": {"msb_errors": 0, "symbol_errors": 0, "bits_checked": 16 * 2048},
            "delay_move": {"start": 40, "target": 100, "path": [40, 40] + list(range(41, 101))
                           + [100, 100]}}


def fine_scan(*runs):
    """Fine scan with error-free codes first..last of each run, 5 errors elsewhere."""
    errors = [5] * 128
    for first, last in runs:
        errors[first:last + 1] = [0] * (last - first + 1)
    return {"codes": list(range(128)), "errors": errors}


def reference_result():
    thresholds = [100, 130, 160, 101, 131, 161]
    return {"thresholds": thresholds, "delay": 40, "term_up": 12,
            "term_dn": 14, "flags": {name: False for name in logic.STEP_NAMES},
            "fine_scan": fine_scan((20, 60)),
            "runs": [{"delay": 40, "thresholds": list(thresholds), "final": False}]}


def two_run_reference(low, high):
    """Reference with error-free runs low and high, thresholds 5 codes apart."""
    reference = reference_result()
    reference["fine_scan"] = fine_scan(low, high)
    centres = logic.fine_candidates(reference["fine_scan"]["codes"],
                                    reference["fine_scan"]["errors"])
    reference["delay"] = centres[0]
    reference["runs"] = [{"delay": centre, "final": False,
                          "thresholds": [code + 5 * (centre > 64) for code in
                                         reference["thresholds"]]}
                         for centre in centres]
    reference["thresholds"] = list(reference["runs"][0]["thresholds"])
    return reference


def result_at(reference, delay, centre):
    """Passing result at delay, with the reference's thresholds of the run at centre."""
    result = passing_result()
    result["codes"]["delay"] = delay
    result["codes"]["thresholds"] = next(list(run["thresholds"]) for run in reference["runs"]
                                         if run["delay"] == centre)
    return result


def test_judge_passes_a_matching_run():
    case = logic_cases.case("x", "x", clean_cycles=2050, delay_move=60)
    assert logic.judge(case, passing_result(), reference_result()) == []


@pytest.mark.parametrize("field, value", [("delay", 43), ("delay", 37)])
def test_judge_holds_the_delay_to_two_codes(field, value):
    case = logic_cases.case("x", "x")
    result = passing_result()
    result["codes"][field] = value
    assert logic.judge(case, result, reference_result())
    result["codes"][field] = 40 + (2 if value > 40 else -2)
    assert logic.judge(case, result, reference_result()) == []


@pytest.mark.parametrize("slicer, step", [(0, 4), (5, -4)])
def test_judge_holds_thresholds_to_three_codes(slicer, step):
    case = logic_cases.case("x", "x")
    result = passing_result()
    result["codes"]["thresholds"][slicer] += step
    assert logic.judge(case, result, reference_result())
    result["codes"]["thresholds"][slicer] -= step // 4
    assert logic.judge(case, result, reference_result()) == []


@pytest.mark.parametrize("low, high, centres", [((10, 40), (80, 110), [25, 95]),
                                                 ((10, 38), (80, 110), [95, 24]),
                                                 ((10, 40), (80, 108), [25, 94])])
def test_judge_takes_either_of_two_near_equal_runs(low, high, centres):
    case = logic_cases.case("x", "x")
    reference = two_run_reference(low, high)
    assert [run["delay"] for run in reference["runs"]] == centres
    for centre in centres:
        for delay in (centre - 2, centre, centre + 2):
            assert logic.judge(case, result_at(reference, delay, centre), reference) == []


@pytest.mark.parametrize("low, high, narrow", [((10, 37), (80, 110), 23),
                                               ((10, 40), (83, 110), 96)])
def test_judge_refuses_a_run_three_codes_narrower(low, high, narrow):
    case = logic_cases.case("x", "x")
    reference = two_run_reference(low, high)
    assert [run["delay"] for run in reference["runs"]] == [reference["delay"]]
    result = result_at(reference, narrow, reference["delay"])
    assert any(miss.startswith("delay") for miss in logic.judge(case, result, reference))


@pytest.mark.parametrize("delay, centre", [(28, 25), (22, 25), (98, 95), (92, 95)])
def test_judge_refuses_three_codes_off_a_run_centre(delay, centre):
    case = logic_cases.case("x", "x")
    reference = two_run_reference((10, 40), (80, 110))
    assert logic.judge(case, result_at(reference, delay, centre), reference)


@pytest.mark.parametrize("delay, centre", [(25, 25), (95, 95)])
def test_judge_holds_thresholds_to_the_chosen_run(delay, centre):
    case = logic_cases.case("x", "x")
    reference = two_run_reference((10, 40), (80, 110))
    result = result_at(reference, delay, centre)
    result["codes"]["thresholds"][2] += 3
    assert logic.judge(case, result, reference) == []
    result["codes"]["thresholds"][2] += 1
    assert logic.judge(case, result, reference)

    # the other run's thresholds lie 5 codes away
    other = 95 if centre == 25 else 25
    assert logic.judge(case, result_at(reference, delay, other), reference)


def test_judge_takes_the_final_flag_of_the_chosen_run():
    case = logic_cases.case("x", "x")
    reference = two_run_reference((10, 40), (80, 110))
    reference["runs"][1]["final"] = True
    assert logic.judge(case, result_at(reference, 95, 95), reference) == \
        ["flags differ from the reference: final"]
    assert logic.judge(case, result_at(reference, 25, 25), reference) == []


def test_fine_candidates_take_the_widest_run():
    scan = fine_scan((0, 50), (70, 100))
    assert logic.fine_candidates(scan["codes"], scan["errors"]) == [25]
    scan = fine_scan((0, 30), (70, 100))
    assert logic.fine_candidates(scan["codes"], scan["errors"]) == [15, 85]
    scan = fine_scan((5, 50), (70, 100), (110, 127))
    assert logic.fine_candidates(scan["codes"], scan["errors"]) == [27]
    scan = fine_scan((0, 40), (70, 109))
    assert logic.fine_candidates(scan["codes"], scan["errors"]) == [20, 89]
    dead = {"codes": list(range(128)), "errors": [9] * 60 + [3] + [9] * 67}
    assert logic.fine_candidates(dead["codes"], dead["errors"]) == [60]


def garble(reference, how):
    scan = reference["fine_scan"]
    if how == "missing":
        del reference["fine_scan"]
    elif how == "short":
        scan["errors"].pop()
    elif how == "negative":
        scan["errors"][3] = -1
    elif how == "text":
        scan["errors"][3] = "x"
    elif how == "unordered":
        scan["codes"][3], scan["codes"][4] = scan["codes"][4], scan["codes"][3]
    elif how == "beyond":
        scan["codes"] = [code + 1 for code in scan["codes"]]
    elif how == "other_delay":
        reference["delay"] = 26
    elif how == "run_missing":
        reference["runs"].pop()
    elif how == "run_garbled":
        reference["runs"][1]["thresholds"] = reference["runs"][1]["thresholds"][:5]
    return reference


@pytest.mark.parametrize("how", ["missing", "short", "negative", "text", "unordered",
                                 "beyond", "other_delay", "run_missing", "run_garbled"])
def test_judge_fails_a_missing_or_garbled_fine_scan(how):
    case = logic_cases.case("x", "x")
    reference = two_run_reference((10, 40), (80, 110))
    assert logic.judge(case, result_at(reference, 25, 25), reference) == []
    reference = garble(reference, how)
    assert logic.judge(case, result_at(two_run_reference((10, 40), (80, 110)), 25, 25),
                       reference)


def test_judge_wants_the_expected_flags_and_no_others():
    case = logic_cases.case("x", "x", flags=["term_up"], flags_optional=["term_dn"])
    reference = reference_result()
    reference["flags"]["term_up"] = True
    result = passing_result()
    assert logic.judge(case, result, reference)
    result["flags"]["term_up"] = True
    assert logic.judge(case, result, reference) == []
    result["flags"]["term_dn"] = True
    assert logic.judge(case, result, reference) == []
    result["flags"]["fine"] = True
    assert logic.judge(case, result, reference)


def test_judge_fails_errors_after_training_and_a_passed_dead_stream():
    case = logic_cases.case("x", "x")
    result = passing_result()
    result["clean"]["symbol_errors"] = 1
    assert logic.judge(case, result, reference_result())

    dead = logic_cases.case("dead", "dead", reference=False, clean=False,
                            flags=list(logic.STEP_NAMES))
    result = passing_result()
    result["flags"] = {name: True for name in logic.STEP_NAMES}
    assert logic.judge(dead, result, None)
    result["clean"]["msb_errors"] = 900
    assert logic.judge(dead, result, None) == []


def test_judge_fails_a_bench_error_an_unfinished_run_and_a_jump():
    case = logic_cases.case("x", "x")
    assert logic.judge(case, dict(passing_result(), error="boom"), reference_result())
    assert logic.judge(case, dict(passing_result(), done=False), reference_result())
    assert logic.judge(case, dict(passing_result(), delay_jumps=1), reference_result())


@pytest.mark.parametrize("path, good", [
    ([40, 40, 41, 42, 43, 43], True),
    ([40, 39, 38, 37, 37], True),
    ([40, 41, 43, 43], False),
    ([40, 41, 42, 42], False),
    ([40, 41, 41, 42, 43, 43], False),
])
def test_delay_move_is_one_code_a_cycle(path, good):
    move = {"start": path[0], "target": 43 if path[-1] != 37 else 37, "path": path}
    assert (logic.delay_move_misses(move) == []) == good


# ---------------------------------------------------------------------------
# Reference and RTL on the synthetic link
# ---------------------------------------------------------------------------

def test_reference_trains_the_synthetic_link():
    case = logic_cases.case("x", "x")
    reference = logic.reference_training(logic.model_of(case), case["registers"])
    assert not any(reference["flags"].values())

    # eye centre of the first eye of the synthetic link, 8 to 42 at skew 0
    assert 22 <= reference["delay"] <= 28
    scan = reference["fine_scan"]
    assert scan["codes"] == list(range(128)) and len(scan["errors"]) == 128
    runs = reference["runs"]
    assert [run["delay"] for run in runs] == logic.fine_candidates(scan["codes"],
                                                                  scan["errors"])
    assert runs[0]["thresholds"] == reference["thresholds"]
    offsets = reference["offsets"]
    low, mid, high = reference["thresholds"][:3]
    assert low < offsets[0] and high > offsets[2] and abs(mid - offsets[1]) <= 20


def test_train_on_model_returns_the_codes(tmp_path):
    model = logic_cases.synthetic_model(**logic_cases.SYNTHETIC)
    found = logic.train_on_model(model, tmp_path, rref_ohm=200.0)
    assert set(logic.CODE_FIELDS) <= set(found)
    assert found["flags"]["term_up"]
    assert found["term_up"] == 0
    assert found["mux_sel"] == [0] * 6 and found["cal_en"] is False
    assert 22 <= found["delay"] <= 28


def test_main_fails_on_an_unreadable_case(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "cases"
    folder.mkdir()
    (folder / "broken.json").write_text("{")
    monkeypatch.setattr(logic, "CASES", folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 1
    assert "failures =" not in capsys.readouterr().out
