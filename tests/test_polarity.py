# ---------------------------------------------------------------------------
# test_polarity.py: threshold sense from two calibration decisions
# ---------------------------------------------------------------------------
import pytest

from mocpamrx import polarity


def slicer(trip):
    """Decisions of an ideal slicer on v50 that trips at code trip."""
    return lambda code: 1 if code < trip else 0


@pytest.mark.parametrize("trip", [100, 128, 150])
def test_sense_ok(trip):
    assert polarity.sense(slicer(trip)) == "ok"


def test_sense_reversed():
    assert polarity.sense(lambda code: 0 if code < 128 else 1) == "reversed"


@pytest.mark.parametrize("trip", [0, 256, polarity.LOW_CODE, polarity.HIGH_CODE + 1])
def test_sense_stuck(trip):
    assert polarity.sense(slicer(trip)) == "stuck"


def test_codes_straddle_mid_code():
    assert polarity.LOW_CODE < 128 < polarity.HIGH_CODE


def test_garbled_decision_fails():
    with pytest.raises(ValueError, match="decision"):
        polarity.sense(lambda code: 0.5)
    with pytest.raises(ValueError, match="decision"):
        polarity.sense(lambda code: None if code > 128 else 1)
