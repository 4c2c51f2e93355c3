# ---------------------------------------------------------------------------
# test_delay.py: delay table figures
# ---------------------------------------------------------------------------
import pytest

from mocpamrx import delay


def ramp(step=1.5, start=200.0):
    return [start + step * code for code in range(delay.CODES)]


# ---------------------------------------------------------------- known answers

def test_uniform_ramp():
    result = delay.figures(ramp(1.5))
    assert result["delay_step_ps"] == pytest.approx(1.5, abs=1e-9)
    assert result["delay_range_ps"] == pytest.approx(1.5 * 127, abs=1e-9)
    assert result["delay_negative_steps"] == 0
    assert result["delay_mean_step_ps"] == pytest.approx(1.5, abs=1e-9)


def test_range_sign_follows_the_code_order():
    falling = list(reversed(ramp(1.0)))
    result = delay.figures(falling)
    assert result["delay_range_ps"] == pytest.approx(-127.0)
    assert result["delay_negative_steps"] == 127


# ---------------------------------------------------------------- worst step in both orders

def test_large_step_early_and_late():
    early = ramp(1.0)
    for code in range(10, delay.CODES):
        early[code] += 1.4
    late = ramp(1.0)
    for code in range(100, delay.CODES):
        late[code] += 0.6
    assert delay.figures(early)["delay_step_ps"] == pytest.approx(2.4)
    assert delay.figures(early)["delay_step_code"] == 9
    assert delay.figures(late)["delay_step_ps"] == pytest.approx(1.6)
    assert delay.figures(late)["delay_step_code"] == 99


def test_major_carry_step():
    table = ramp(1.2)
    for code in range(64, delay.CODES):
        table[code] += 0.9
    result = delay.figures(table)
    assert result["delay_step_ps"] == pytest.approx(2.1)
    assert result["delay_step_code"] == 63


# ---------------------------------------------------------------- non-monotonic

def test_backward_step_is_reported():
    table = ramp(1.0)
    for code in range(32, delay.CODES):
        table[code] -= 3.0
    result = delay.figures(table)
    assert result["delay_step_ps"] == pytest.approx(2.0)
    assert result["delay_min_step_ps"] == pytest.approx(-2.0)
    assert result["delay_negative_steps"] == 1


def test_backward_step_larger_than_forward_ones():
    table = ramp(1.0)
    for code in range(50, delay.CODES):
        table[code] -= 5.0
    result = delay.figures(table)
    assert result["delay_step_ps"] == pytest.approx(4.0)
    assert result["delay_step_code"] == 49


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("table", [
    None,
    [],
    ramp()[:127],
    ramp() + [400.0],
    ramp()[:60] + [float("nan")] + ramp()[61:],
    ramp()[:60] + ["late"] + ramp()[61:],
    "not a table",
])
def test_bad_table_raises(table):
    with pytest.raises(ValueError):
        delay.figures(table)


# ---------------------------------------------------------------- both edges

def test_edge_figures_known_answer():
    rise = ramp(1.0, 200.0)
    fall = ramp(1.0, 203.0)
    for code in range(64, delay.CODES):
        fall[code] += 0.5
    result = delay.edge_figures(rise, fall)
    assert result["delay_step_rise_ps"] == pytest.approx(1.0)
    assert result["delay_step_fall_ps"] == pytest.approx(1.5)
    assert result["delay_step_ps"] == pytest.approx(1.5)
    assert result["delay_step_ratio"] == pytest.approx(1.5 / (127.5 / 127))
    assert result["delay_range_ps"] == pytest.approx(127.0)
    assert result["delay_code0_ps"] == pytest.approx(200.0)
    assert result["delay_spacing_min_ps"] == pytest.approx(65.5)
    assert result["delay_spacing_max_ps"] == pytest.approx(66.0)
    assert result["delay_duty_shift_ps"] == pytest.approx(0.5)
    assert result["delay_negative_steps"] == 0


def test_spacing_follows_fall_less_rise():
    rise = ramp(1.0, 210.0)
    fall = ramp(1.0, 200.0)
    result = delay.edge_figures(rise, fall)
    assert result["delay_spacing_min_ps"] == pytest.approx(52.5)
    assert result["delay_spacing_max_ps"] == pytest.approx(52.5)
    assert result["delay_duty_shift_ps"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first_wider", [True, False])
def test_worse_edge_in_both_orders(first_wider):
    wide = ramp(1.0)
    wide[40:] = [v + 1.2 for v in wide[40:]]
    narrow = ramp(1.0, 201.0)
    rise, fall = (wide, narrow) if first_wider else (narrow, wide)
    result = delay.edge_figures(rise, fall)
    assert result["delay_step_ps"] == pytest.approx(2.2)
    assert result["delay_range_ps"] == pytest.approx(127.0)


@pytest.mark.parametrize("shift_early", [True, False])
def test_duty_shift_is_the_spread_in_both_orders(shift_early):
    rise = ramp(1.0)
    fall = ramp(1.0)
    codes = range(0, 10) if shift_early else range(100, delay.CODES)
    for code in codes:
        fall[code] -= 0.8
    fall[64] += 0.3
    result = delay.edge_figures(rise, fall)
    assert result["delay_duty_shift_ps"] == pytest.approx(1.1)
    assert result["delay_spacing_min_ps"] == pytest.approx(61.7)
    assert result["delay_spacing_max_ps"] == pytest.approx(62.8)


def test_backward_fall_step_counts():
    rise = ramp(1.0)
    fall = ramp(1.0)
    for code in range(80, delay.CODES):
        fall[code] -= 2.0
    result = delay.edge_figures(rise, fall)
    assert result["delay_negative_steps"] == 1
    assert result["delay_step_fall_ps"] == pytest.approx(1.0)


def test_table_text_rows():
    rise = ramp(1.0, 200.0)
    fall = ramp(2.0, 210.0)
    lines = delay.table_text(rise, fall).splitlines()
    assert len(lines) == delay.CODES + 1
    assert lines[0].startswith("code,rise_ps,fall_ps")
    assert lines[1] == "0,200.0000,210.0000,0.0000,0.0000,72.5000"
    assert lines[3] == "2,202.0000,214.0000,1.0000,2.0000,74.5000"


@pytest.mark.parametrize("broken", [None, [], ramp()[:100], "table",
                                    ramp()[:5] + [float("inf")] + ramp()[6:]])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_figures_bad_table_raises(broken, edge):
    tables = {"rise": ramp(), "fall": ramp()}
    tables[edge] = broken
    with pytest.raises(ValueError):
        delay.edge_figures(tables["rise"], tables["fall"])
    with pytest.raises(ValueError):
        delay.table_text(tables["rise"], tables["fall"])
