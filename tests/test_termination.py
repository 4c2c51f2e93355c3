# ---------------------------------------------------------------------------
# test_termination.py: trim search and table reading on known tables
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from mocpamrx import termination
from mocpamrx.termination import CODES, TableError

VDD = 0.7
V50 = VDD / 2


def ramp(first, step):
    return [first + step * code for code in range(CODES)]


def legs(unit_up=4520.0, unit_dn=4700.0, base=32):
    """Leg resistances of an ideal conductance trim, indexed by code."""
    up = [unit_up / (base + code) for code in range(CODES)]
    dn = [unit_dn / (base + code) for code in range(CODES)]
    return up, dn


def measures_of(up, dn, vdd=VDD):
    """Measures of the table deck for ideal linear legs."""
    force = termination.force_points(vdd)
    out = {"vdd_v": vdd, "force_first_v": force[0], "force_last_v": force[-1],
           "zqcal_off_na": 100.0}
    for code in range(CODES):
        out[f"up_ohm_{code}"] = up[code]
        out[f"dn_ohm_{code}"] = dn[code]
        for suffix in ("low", "high"):
            out[f"up_ohm_{suffix}_{code}"] = up[code]
            out[f"dn_ohm_{suffix}_{code}"] = dn[code]
        out[f"up_ma_{code}"] = 1e3 * vdd / 2 / up[code]
        out[f"dn_ma_{code}"] = 1e3 * vdd / 2 / dn[code]
        out[f"vcal_up_{code}"] = vdd * 100 / (up[code] + 100)
        for point, volts in enumerate(force):
            out[f"copy_ma_{code}_{point}"] = 1e3 * (vdd - volts) / up[code]
            out[f"pd_ma_{code}_{point}"] = 1e3 * volts / dn[code]
    return out


# search with a known answer

def test_rising_table_stops_at_first_code_above():
    # 0.28 + 0.004 * code crosses 0.35 at code 17.5
    result = termination.search_code(ramp(0.28, 0.004), V50, rising=True)
    assert result == termination.Search(18, False)


def test_falling_table_stops_at_first_code_below():
    # 0.4205 - 0.005 * code crosses 0.35 at code 14.1
    result = termination.search_code(ramp(0.4205, -0.005), V50, rising=False)
    assert result == termination.Search(15, False)


def test_search_from_the_top_end():
    result = termination.search_code(ramp(0.28, 0.004), V50, rising=True,
                                     start=CODES - 1)
    assert result == termination.Search(17, False)


def test_value_equal_to_reference_is_not_above():
    table = [0.30] * 10 + [V50] + [0.40] * 21
    assert termination.search_code(table, V50).code == 11


def test_search_stops_at_the_toggle_not_the_nearest_value():
    # unequal steps: code 9 sits 0.1 mV under the reference, code 10 far above
    table = [0.20, 0.21, 0.25, 0.26, 0.30, 0.31, 0.33, 0.34, 0.345, V50 - 1e-4,
             0.42] + [0.43 + 0.001 * k for k in range(21)]
    assert termination.search_code(table, V50) == termination.Search(10, False)


@pytest.mark.parametrize("first, second", [(0.30, 0.40), (0.40, 0.30)])
def test_single_step_in_both_orders(first, second):
    table = [first] * 7 + [second] * 25
    rising = second > first
    assert termination.search_code(table, V50, rising=rising) == \
        termination.Search(7, False)


def test_wrong_direction_ends_flagged_at_start():
    # a rising table searched as falling heads out of the range at once
    result = termination.search_code(ramp(0.28, 0.004), V50, rising=False)
    assert result == termination.Search(0, True)


# calibration that cannot succeed

def test_reference_below_trim_range_runs_to_last_code():
    # every code leaves vcal_up under v50: the pull-up never reaches 100 ohm
    result = termination.search_code(ramp(0.20, 0.001), V50, rising=True)
    assert result == termination.Search(CODES - 1, True)


def test_reference_above_trim_range_stops_flagged_at_first_code():
    result = termination.search_code(ramp(0.36, 0.001), V50, rising=True)
    assert result == termination.Search(0, True)


def test_pull_down_search_beyond_range_is_flagged():
    result = termination.search_code(ramp(0.50, -0.001), V50, rising=False)
    assert result == termination.Search(CODES - 1, True)


# missing or garbled tables

@pytest.mark.parametrize("table", [None, [], ramp(0.3, 0.001)[:-1],
                                   ramp(0.3, 0.001) + [0.4], "0.35" * 32,
                                   [0.3] * 31 + [float("nan")],
                                   [0.3] * 31 + [float("inf")],
                                   [0.3] * 31 + ["high"]])
def test_garbled_table_raises(table):
    with pytest.raises(TableError):
        termination.search_code(table, V50)


@pytest.mark.parametrize("reference", [None, float("nan"), "mid"])
def test_garbled_reference_raises(reference):
    with pytest.raises(TableError):
        termination.search_code(ramp(0.3, 0.001), reference)


def test_start_inside_the_range_raises():
    with pytest.raises(ValueError):
        termination.search_code(ramp(0.3, 0.001), V50, start=16)


# leg crossing

def test_crossing_of_linear_legs():
    force = termination.force_points(VDD)
    source = (VDD - force) / 120.0
    sink = force / 80.0
    assert termination.crossing(force, source, sink) == \
        pytest.approx(VDD * 80 / 200, abs=1e-12)


def test_crossing_outside_sweep_raises():
    force = termination.force_points(VDD)
    with pytest.raises(TableError):
        termination.crossing(force, (VDD - force) / 20.0, force / 200.0)
    with pytest.raises(TableError):
        termination.crossing(force, (VDD - force) / 200.0, force / 20.0)


def test_crossing_length_mismatch_raises():
    force = termination.force_points(VDD)
    with pytest.raises(TableError):
        termination.crossing(force, force[:-1], force[:-1])


# tables read from measures

def test_tables_and_codes_from_measures():
    up, dn = legs()
    tables = termination.read_tables(measures_of(up, dn))
    assert tables.vcal_dn[3][20] == pytest.approx(
        VDD * dn[20] / (up[3] + dn[20]), abs=1e-9)
    assert tables.vcal_dn[20][3] == pytest.approx(
        VDD * dn[3] / (up[20] + dn[3]), abs=1e-9)

    # up: 4520/(32+c) < 100 first at c = 14; dn: 4700/(32+d) < up[14] first at d = 16
    first, second = termination.search_codes(tables)
    assert first == termination.Search(14, False)
    assert second == termination.Search(16, False)
    assert termination.term_ohm(tables, 14, 16) == pytest.approx(
        1 / (46 / 4520 + 48 / 4700), rel=1e-12)


def test_supply_scales_reference():
    up, dn = legs()
    tables = termination.read_tables(measures_of(up, dn, vdd=0.665))
    assert tables.v50 == pytest.approx(0.3325)
    assert termination.search_codes(tables)[0].code == 14


def test_reference_resistor_beyond_range_flags_the_pull_up():
    # legs 20% strong everywhere: even code 0 is under 100 ohm
    up, dn = legs(unit_up=2800.0, unit_dn=2800.0)
    first, _ = termination.search_codes(termination.read_tables(
        measures_of(up, dn)))
    assert first == termination.Search(0, True)


def test_term_ohm_of_matched_legs():
    up, dn = legs(unit_up=4600.0, unit_dn=4600.0)
    tables = termination.read_tables(measures_of(up, dn))
    assert termination.term_ohm(tables, 14, 14) == pytest.approx(50.0)


@pytest.mark.parametrize("name", ["vdd_v", "up_ohm_0", "dn_ohm_31",
                                  "vcal_up_17", "copy_ma_5_62", "pd_ma_0_0",
                                  "force_last_v", "zqcal_off_na"])
def test_missing_measure_raises(name):
    up, dn = legs()
    measures = measures_of(up, dn)
    del measures[name]
    with pytest.raises(TableError):
        termination.read_tables(measures)


@pytest.mark.parametrize("name, value", [("up_ohm_4", float("nan")),
                                         ("dn_ohm_9", -3.0),
                                         ("vcal_up_2", 0.9),
                                         ("force_first_v", 0.2),
                                         ("copy_ma_7_30", float("inf"))])
def test_garbled_measure_raises(name, value):
    up, dn = legs()
    measures = measures_of(up, dn)
    measures[name] = value
    with pytest.raises(TableError):
        termination.read_tables(measures)


@pytest.mark.parametrize("name, code", [("up_ohm", 9), ("dn_ohm", 30),
                                        ("vcal_up", 22)])
def test_stuck_code_raises(name, code):
    # a code that repeats its neighbour's value, as a gate that did not switch
    up, dn = legs()
    measures = measures_of(up, dn)
    measures[f"{name}_{code}"] = measures[f"{name}_{code - 6}"]
    with pytest.raises(TableError):
        termination.read_tables(measures)


def test_non_monotonic_leg_curve_raises():
    up, dn = legs()
    measures = measures_of(up, dn)
    measures["pd_ma_12_40"] = measures["pd_ma_12_38"]
    with pytest.raises(TableError):
        termination.read_tables(measures)


def test_log_text_without_tables_raises():
    text = "vdd_v = 0.7\nup_ohm_0 = failed\n"
    with pytest.raises(TableError):
        termination.read_tables(termination.spice.parse_measures(text))


# check deck

def test_check_deck_bit_order():
    deck = termination.check_deck(5, 18)
    levels = {}
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0][:3] in ("Vup", "Vdn") and fields[0][3:].isdigit():
            levels[fields[1]] = fields[3]
    high = {net for net, level in levels.items() if level == "{vdd}"}
    assert len(levels) == 10
    assert high == {"up2", "up0", "dn4", "dn1"}


@pytest.mark.parametrize("up, dn", [(-1, 0), (0, 32), (3.0, 4), (None, 1)])
def test_check_deck_rejects_bad_codes(up, dn):
    with pytest.raises(ValueError):
        termination.check_deck(up, dn)


def test_force_points_hit_the_levels():
    force = termination.force_points(VDD)
    assert len(force) == termination.POINTS
    for point, fraction in ((1, 0.25), (21, 5 / 12), (31, 0.5), (41, 7 / 12),
                            (61, 0.75)):
        assert math.isclose(force[point], fraction * VDD, rel_tol=1e-12)
    assert np.all(np.diff(force) > 0)
