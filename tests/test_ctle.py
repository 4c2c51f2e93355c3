# ---------------------------------------------------------------------------
# test_ctle.py: CTLE and clock receiver figures from printed values
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from mocpamrx import ctle
from mocpamrx.spice import SpiceError


# ---------------------------------------------------------------- DAC range

def test_dac_slack_of_the_architecture_example_is_zero():
    # G = 3, VDD = 0.665 V, A = 0.55 and e_cm = 10 mV leave room for T = 85 mV
    slack = ctle.dac_slack_mv(0.665, 85.0, 0.55, 10.0, ratio=3.0)
    assert slack == pytest.approx(0.0, abs=0.3)


def test_dac_slack_at_the_design_ratio():
    spread = 3 * math.sqrt(225 * 26.5 + (0.8 * 21) ** 2)
    expected = 3.5 * 0.15 * 665 - 89.0 - spread - 3.0
    assert ctle.dac_slack_mv(0.665, 89.0, 0.8, 3.0) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(20.06, abs=0.01)


def test_dac_slack_takes_the_common_mode_error_either_sign():
    assert ctle.dac_slack_mv(0.7, 64.0, 0.75, -2.5) == \
        pytest.approx(ctle.dac_slack_mv(0.7, 64.0, 0.75, 2.5), abs=1e-12)
    assert ctle.dac_slack_mv(0.7, 64.0, 0.75, 2.5) < ctle.dac_slack_mv(0.7, 64.0, 0.75, 0.0)


@pytest.mark.parametrize("vdd, outer, gain", [(0.0, 64.0, 0.75), (0.7, -1.0, 0.75),
                                              (0.7, 64.0, 0.0)])
def test_dac_slack_refuses_a_garbled_input(vdd, outer, gain):
    with pytest.raises(ValueError):
        ctle.dac_slack_mv(vdd, outer, gain, 1.0)


# ---------------------------------------------------------------- worst value

@pytest.mark.parametrize("values, worst", [([-0.8, 1.3], 1.3), ([1.3, -0.8], 1.3),
                                           ([-2.0, 1.0], -2.0), ([1.0, -2.0], -2.0)])
def test_worst_signed_in_both_orders(values, worst):
    assert ctle.worst_signed(values) == worst


def test_worst_signed_of_nothing_raises():
    with pytest.raises(ValueError):
        ctle.worst_signed([])


# ---------------------------------------------------------------- printed values

def test_required_returns_the_named_values():
    assert ctle.required({"a": "1.5", "b": 2.0}, ["a"], "run") == {"a": 1.5}


@pytest.mark.parametrize("measures", [{}, {"a": float("nan")}, {"a": float("inf")}])
def test_required_refuses_a_missing_or_garbled_value(measures):
    with pytest.raises(SpiceError):
        ctle.required(measures, ["a"], "run")


def test_codes_include_sets_the_code_bits():
    lines = ctle.codes_include(5, 16).splitlines()
    high = sorted(line.split()[1] for line in lines if line.endswith("{vdd}"))
    assert high == ["dn4", "up0", "up2"]
    assert len(lines) == 10


@pytest.mark.parametrize("up, dn", [(32, 0), (0, -1)])
def test_codes_include_refuses_a_code_out_of_range(up, dn):
    with pytest.raises(ValueError):
        ctle.codes_include(up, dn)


# ---------------------------------------------------------------- duty cycle

def square(high, period=125e-12, periods=8, edge=4e-12, start=1.9e-9, vdd=0.7):
    """Clock with real edges whose high time, at half swing, is high."""
    t, v = [0.0, start - 10e-12], [0.0, 0.0]
    for k in range(periods):
        rise = start + k * period
        t += [rise, rise + edge, rise + high, rise + high + edge]
        v += [0.0, vdd, vdd, 0.0]
    return np.array(t), np.array(v)


@pytest.mark.parametrize("high, error", [(64e-12, 1.5), (61e-12, -1.5), (62.5e-12, 0.0)])
def test_duty_error_known_answers(high, error):
    t, v = square(high)
    assert ctle.duty_error_ps(t, v, 0.35) == pytest.approx(error, abs=1e-6)


def test_duty_error_of_the_inverted_clock_changes_sign():
    t, v = square(64e-12)
    assert ctle.duty_error_ps(t, 0.7 - v, 0.35) == pytest.approx(-1.5, abs=1e-6)


def test_duty_error_needs_whole_periods_after_the_start():
    t, v = square(64e-12, periods=3)
    with pytest.raises(SpiceError):
        ctle.duty_error_ps(t, v, 0.35)


def test_duty_error_refuses_a_missing_cycle():
    t, v = square(64e-12)
    keep = (t < 2.14e-9) | (t > 2.26e-9)
    with pytest.raises(SpiceError):
        ctle.duty_error_ps(t[keep], v[keep], 0.35)


def test_duty_error_refuses_a_period_with_two_falls():
    t, v = square(64e-12)
    t = np.sort(np.concatenate([t, [2.071e-9, 2.072e-9, 2.073e-9, 2.074e-9]]))
    v = np.interp(t, *square(64e-12))
    v[(t > 2.0715e-9) & (t < 2.0735e-9)] = 0.0
    with pytest.raises(SpiceError):
        ctle.duty_error_ps(t, v, 0.35)


# ---------------------------------------------------------------------------
# Outer-step ratio
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("low, high, ratio", [(40.9, 47.8, 40.9 / 61.4),
                                              (47.8, 40.9, 40.9 / 61.4),
                                              (61.4, 61.4, 1.0)])
def test_outer_ratio_takes_the_smaller_step_either_side(low, high, ratio):
    assert ctle.outer_ratio(low, 61.4, high) == pytest.approx(ratio, rel=1e-12)


@pytest.mark.parametrize("steps", [(40.0, 0.0, 45.0), (-40.0, 60.0, 45.0),
                                   (40.0, float("nan"), 45.0)])
def test_outer_ratio_refuses_steps_that_do_not_rise(steps):
    with pytest.raises(SpiceError, match="do not all rise"):
        ctle.outer_ratio(*steps)
