# ---------------------------------------------------------------------------
# test_calibration.py: offset and termination walks on known slicers
# ---------------------------------------------------------------------------
import pytest

from mocpamrx import calibration as cal


def slicer(trip):
    """Decision with both inputs on v50: 1 below the trip code."""
    return lambda code: int(code < trip)


# ---------------------------------------------------------------- offset walk
def walk(decide, start=cal.MID_CODE):
    first = decide(start)
    step = 1 if first else -1
    code = start
    while 0 <= code + step < cal.DAC_CODES:
        code += step
        if decide(code) != first:
            return code, False
    return code, True


@pytest.mark.parametrize("trip", [1, 40, 127, 128, 129, 130, 200, 255])
def test_offset_step_holds_the_walks_code(trip):
    step = cal.offset_step(slicer(trip))
    assert (step.code, step.timed_out) == walk(slicer(trip))


def test_offset_step_known_answers():
    assert cal.offset_step(slicer(150)) == cal.Step(150, False)
    assert cal.offset_step(slicer(100)) == cal.Step(99, False)


def test_offset_step_flags_both_ends():
    assert cal.offset_step(slicer(0)) == cal.Step(0, True)
    assert cal.offset_step(slicer(256)) == cal.Step(255, True)


def test_offset_step_rejects_a_garbled_decision():
    with pytest.raises(ValueError):
        cal.offset_step(lambda code: 0.5)


# ---------------------------------------------------------------- trim walks
def test_trim_step_rising_and_falling():
    assert cal.trim_step(lambda code: int(code >= 13), 0) == cal.Step(13, False)
    assert cal.trim_step(lambda code: int(code < 21), 1) == cal.Step(21, False)


def test_trim_step_flags_a_reference_beyond_the_range():
    assert cal.trim_step(lambda code: 0, 0) == cal.Step(31, True)
    assert cal.trim_step(lambda code: 1, 0) == cal.Step(0, True)


# ---------------------------------------------------------------- include
def test_cal_include_codes_and_select():
    text = cal.cal_include(0b10000001, cal.VCAL_DN, 5, 16, 0.7)
    assert "Vcode7 code7 0 0.7000" in text and "Vcode1 code1 0 0.0000" in text
    assert "Vup2 up2 0 0.7000" in text and "Vup1 up1 0 0.0000" in text
    assert "Vdn4 dn4 0 0.7000" in text
    assert "Vsel1 sel1 0 0.7000" in text and "Vsel0 sel0 0 0.7000" in text


@pytest.mark.parametrize("args", [(256, 0, 0, 0), (0, 4, 0, 0), (0, 0, 32, 0),
                                  (0, 0, 0, -1), (1.5, 0, 0, 0)])
def test_cal_include_rejects_codes_out_of_range(args):
    with pytest.raises(ValueError):
        cal.cal_include(*args, 0.7)
