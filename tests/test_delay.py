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
