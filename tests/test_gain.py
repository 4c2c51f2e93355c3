# ---------------------------------------------------------------------------
# test_gain.py: gain stage figures from printed values
# ---------------------------------------------------------------------------
import pytest

from mocpamrx import gain
from mocpamrx.spice import SpiceError


def log_text(**changes):
    values = {name: 1.0 for name in gain.PRINTED}
    values.update(changes)
    lines = [f"{name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(["Circuit: rx_gain"] + lines + ["run_done"])


# ---------------------------------------------------------------- known values

def test_a_printed_value_is_read_back():
    text = log_text(gain_dc="2.0134", gain_cm_error_mv="-0.412")
    out = gain.read_log(text)
    assert out["gain_dc"] == pytest.approx(2.0134, abs=1e-12)
    assert out["gain_cm_error_mv"] == pytest.approx(-0.412, abs=1e-12)
    assert set(out) == set(gain.PRINTED)


def test_exponent_form_is_read():
    assert gain.read_log(log_text(gain_noise_in_mv="4.5e-01"))["gain_noise_in_mv"] == 0.45


# ---------------------------------------------------------------- missing or garbled

@pytest.mark.parametrize("name", gain.PRINTED)
def test_a_missing_figure_fails(name):
    with pytest.raises(SpiceError, match=name):
        gain.read_log(log_text(**{name: None}))


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "failed", "1.2.3", ""])
def test_a_garbled_figure_fails(value):
    with pytest.raises(SpiceError):
        gain.read_log(log_text(gain_bw_ghz=value))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "abc", None])
def test_a_garbled_measure_fails(value):
    measures = {name: 1.0 for name in gain.PRINTED}
    measures["gain_ratio_150mv"] = value
    with pytest.raises(SpiceError, match="gain_ratio_150mv"):
        gain.figures(measures)
