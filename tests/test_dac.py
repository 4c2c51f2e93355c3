# ---------------------------------------------------------------------------
# test_dac.py: DAC table figures on known tables
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mocpamrx import dac

VDD = 0.7
LSB = 0.30 * VDD / 256


def ramp(step_lsb=1.0, start=0.35 * VDD):
    return start + step_lsb * LSB * np.arange(256)


def measures_of(table, vdd=VDD):
    out = {f"dac_vth_{code}": value for code, value in enumerate(table)}
    out["dac_vdd"] = vdd
    return out


# ideal ramp

def test_ideal_ramp():
    result = dac.figures(ramp(), VDD)
    assert result["dac_low_pct"] == pytest.approx(35.0, abs=1e-9)
    assert result["dac_high_pct"] == pytest.approx(35.0 + 25500 * 0.30 / 256,
                                                   abs=1e-9)
    assert result["dac_min_step_lsb"] == pytest.approx(1.0, rel=1e-9)
    assert result["dac_lsb_pct"] == pytest.approx(0.1171875, rel=1e-9)


def test_double_step_doubles_lsb():
    result = dac.figures(ramp(step_lsb=2.0), VDD)
    assert result["dac_min_step_lsb"] == pytest.approx(2.0, rel=1e-9)
    assert result["dac_lsb_pct"] == pytest.approx(0.234375, rel=1e-9)


def test_supply_scales_percentages():
    table = ramp()
    result = dac.figures(table, 2 * VDD)
    assert result["dac_low_pct"] == pytest.approx(17.5, abs=1e-9)
    assert result["dac_min_step_lsb"] == pytest.approx(0.5, rel=1e-9)


# monotonicity

def test_decreasing_table_is_not_monotonic():
    result = dac.figures(ramp()[::-1], VDD)
    assert result["dac_min_step_lsb"] == pytest.approx(-1.0, rel=1e-9)
    assert result["dac_low_pct"] > result["dac_high_pct"]


def test_single_reversal_is_found():
    table = ramp()
    table[100] = table[101] + 0.2 * LSB
    result = dac.figures(table, VDD)
    assert result["dac_min_step_lsb"] == pytest.approx(-0.2, rel=1e-6)
    assert result["dac_min_step_code"] == 100


# worst step in both orders

@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_smallest_step_in_either_order(first, second):
    steps = np.full(255, LSB)
    steps[15] = first * LSB
    steps[239] = second * LSB
    table = 0.35 * VDD + np.concatenate(([0.0], np.cumsum(steps)))
    result = dac.figures(table, VDD)
    assert result["dac_min_step_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert result["dac_min_step_code"] == (15 if first < second else 239)


@pytest.mark.parametrize("first, second", [(1.8, 1.2), (1.2, 1.8)])
def test_largest_step_in_either_order(first, second):
    steps = np.full(255, LSB)
    steps[47] = first * LSB
    steps[207] = second * LSB
    table = 0.35 * VDD + np.concatenate(([0.0], np.cumsum(steps)))
    result = dac.figures(table, VDD)
    assert result["dac_max_step_lsb"] == pytest.approx(1.8, rel=1e-9)


# reading a run

def test_read_table_round_trip():
    table = ramp()
    vdd, read = dac.read_table(measures_of(table))
    assert vdd == VDD
    assert np.array_equal(read, table)


def test_missing_code_raises():
    measures = measures_of(ramp())
    del measures["dac_vth_17"]
    with pytest.raises(dac.TableError, match="first 17"):
        dac.read_table(measures)


def test_missing_supply_raises():
    measures = measures_of(ramp())
    del measures["dac_vdd"]
    with pytest.raises(dac.TableError):
        dac.read_table(measures)


def test_empty_run_raises():
    with pytest.raises(dac.TableError):
        dac.read_table({})


@pytest.mark.parametrize("table", [ramp()[:255], ramp()[:1], [],
                                   np.append(ramp(), 0.5)])
def test_wrong_length_raises(table):
    with pytest.raises(dac.TableError):
        dac.figures(table, VDD)


def test_garbled_values_raise():
    table = list(ramp())
    table[3] = "0.2x"
    with pytest.raises(dac.TableError):
        dac.figures(table, VDD)
    table = ramp()
    table[200] = np.nan
    with pytest.raises(dac.TableError):
        dac.figures(table, VDD)


@pytest.mark.parametrize("vdd", [0.0, -0.7, float("nan"), None])
def test_bad_supply_raises(vdd):
    with pytest.raises(dac.TableError):
        dac.figures(ramp(), vdd)


def test_garbled_log_gives_no_table():
    text = "dac_vdd = 0.7\ndac_vth_0 = 0.245\ndac_vth_1 = garbled\n"
    with pytest.raises(dac.TableError):
        dac.read_table(dac.spice.parse_measures(text))


# settling

def settle_measures(full=31.0, lsb=6.0):
    return {"dac_settle_full_ns": full, "dac_settle_lsb_ns": lsb}


def test_settling_passes_values():
    result = dac.settling(settle_measures())
    assert result == {"dac_settle_full_ns": 31.0, "dac_settle_lsb_ns": 6.0}


def test_unsettled_step_raises():
    with pytest.raises(dac.TableError, match="did not settle"):
        dac.settling(settle_measures(full=199.99))


def test_missing_settling_raises():
    measures = settle_measures()
    del measures["dac_settle_lsb_ns"]
    with pytest.raises(dac.TableError):
        dac.settling(measures)


# one-selector table deck

def test_one_selector_keeps_only_the_selector_under_test():
    deck = dac.DECK.read_text().split("* settling")[0]
    reduced = dac.one_selector(deck)
    words = [line.split()[0] for line in reduced.splitlines() if line.split()]
    assert "X1" in words and "Cload1" in words and "Xladder" in words
    assert not {"X2", "X3", "X4", "X5", "X6", "Cload6"} & set(words)
    # the selector under test keeps its continuation line
    lines = reduced.splitlines()
    assert lines[lines.index(next(l for l in lines if l.startswith("X1 "))) + 1] \
        .startswith("+")
    assert "rx_thsel" in reduced
