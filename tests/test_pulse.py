# ---------------------------------------------------------------------------
# test_pulse.py: noise-free model eyes of the pulse bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mocpamrx import blocks, extract, lane, pulse
from mocpamrx.spice import SpiceError

PER_UI    = extract.PER_UI
AMPLITUDE = 0.04
LEVELS    = lane.symbols(pulse.EYE_SYMBOLS)


def triangle(amplitude=AMPLITUDE, lead=3):
    """Pulse of two UI base peaking one UI after a lead of whole UI."""
    rise = np.arange(PER_UI + 1) / PER_UI
    shape = np.concatenate([np.zeros(lead * PER_UI), rise, rise[-2::-1],
                            np.zeros(2 * PER_UI)])
    return amplitude * shape


def fit(pulse_v, inputs=(-0.2, 0.2), outputs=(-0.2, 0.2), mid=0.0):
    return (pulse_v, mid, 0.0), (list(inputs), list(outputs))


# ---------------------------------------------------------------- known answers
def test_triangle_eye():
    # Main cursor A(1 - x) against 3Ax of the neighbour's spread, so every
    # eye is A high at the peak and shuts at x = 1/4 either side.
    eye = pulse.fit_eye(fit(triangle()), LEVELS)
    assert eye.worst_height == pytest.approx(AMPLITUDE, rel=0.02)
    assert eye.worst_width == pytest.approx(0.5, abs=0.04)
    for opening in eye.eyes:
        assert opening.height == pytest.approx(AMPLITUDE, rel=0.02)


def test_height_scales_with_pulse():
    small = pulse.fit_eye(fit(triangle(AMPLITUDE / 2)), LEVELS)
    assert small.worst_height == pytest.approx(AMPLITUDE / 2, rel=0.02)


def test_mid_level_moves_no_eye():
    eye = pulse.fit_eye(fit(triangle(), mid=0.01), LEVELS)
    assert eye.worst_height == pytest.approx(AMPLITUDE, rel=0.02)


# ---------------------------------------------------------------- worst of three eyes
def squeezed(top):
    """Compression that halves the slope beyond the upper or the lower inner
    level, and with it the upper or the lower eye."""
    if top:
        return (-0.2, 0.02, 0.2), (-0.2, 0.02, 0.11)
    return (-0.2, -0.02, 0.2), (-0.11, -0.02, 0.2)


@pytest.mark.parametrize("top", [True, False])
def test_worst_eye_either_end(top):
    inputs, outputs = squeezed(top)
    eye = pulse.fit_eye(fit(triangle(), inputs, outputs), LEVELS)
    heights = [opening.height for opening in eye.eyes]
    squeezed_eye = 2 if top else 0
    assert heights[squeezed_eye] == pytest.approx(AMPLITUDE / 2, rel=0.05)
    assert heights[2 - squeezed_eye] == pytest.approx(AMPLITUDE, rel=0.02)
    assert eye.worst_height == pytest.approx(AMPLITUDE / 2, rel=0.05)


def test_figures_name_each_trace():
    fits = {"long": fit(triangle(AMPLITUDE / 2)), "short": fit(triangle())}
    out = pulse.eye_figures(fits, LEVELS)
    assert out["eye_long_height_mv"] == pytest.approx(20, rel=0.02)
    assert out["eye_short_height_mv"] == pytest.approx(40, rel=0.02)
    assert out["eye_long_width_ui"] == pytest.approx(0.5, abs=0.04)
    swapped = pulse.eye_figures({"long": fits["short"], "short": fits["long"]}, LEVELS)
    assert swapped["eye_long_height_mv"] == pytest.approx(40, rel=0.02)
    assert swapped["eye_short_height_mv"] == pytest.approx(20, rel=0.02)


# ---------------------------------------------------------------- bad input
def test_missing_trace_fails():
    with pytest.raises(SpiceError, match="short"):
        pulse.eye_figures({"long": fit(triangle())}, LEVELS)


def test_garbled_pulse_fails():
    bad = triangle()
    bad[5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        pulse.fit_eye(fit(bad), LEVELS)


def test_negative_pulse_fails():
    with pytest.raises(ValueError, match="peak"):
        pulse.fit_eye(fit(-triangle()), LEVELS)


def test_bent_compression_fails():
    with pytest.raises(ValueError, match="monotonic"):
        pulse.fit_eye(fit(triangle(), (-0.2, 0.0, 0.2), (-0.2, 0.1, 0.05)), LEVELS)


def test_short_pattern_fails():
    with pytest.raises(ValueError):
        pulse.fit_eye(fit(triangle()), LEVELS[:pulse.EYE_FIRST + 8])


# ---------------------------------------------------------------- pulse runs
def test_stimulus_starts_the_clocks_apart():
    text, t_stop = blocks.pulse_stimulus(np.array([0, 3, 3, 0]), 0.7)
    assert t_stop == pytest.approx(blocks.PULSE_T0 + 4 * lane.UI)
    assert f".param tstop={t_stop:.6e}" in text
    assert "Vtclk tclk_s 0 PULSE(0.0000 0.7000 " in text
    assert "Vtclkb tclkb_s 0 PULSE(0.7000 0.0000 " in text
    # symbol 2 enters the even msb stream half a UI ahead of its slot, with
    # a ramp of 18.75 ps about that instant
    even_msb = text.split("Vdm0 ")[1].split("Rdm0")[0]
    assert even_msb == "dm0_s 0 PWL(\n+ 0 0 209.375p 0 228.125p 0.7 343.75p 0.7)\n"


def test_pulse_seconds_read_from_the_log():
    log = "Doing analysis\nTotal analysis time (seconds) = 812.25\nrun_done\n"
    assert blocks.pulse_seconds(log, "pulse_long") == pytest.approx(812.25)


@pytest.mark.parametrize("log", [
    "Total analysis time (seconds) = \nrun_done\n",
    "run_done\n",
])
def test_pulse_seconds_of_a_void_run_fail(log):
    with pytest.raises(SpiceError):
        blocks.pulse_seconds(log, "pulse_long")
