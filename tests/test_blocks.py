# ---------------------------------------------------------------------------
# test_blocks.py: outer codes and each slicer's noise
# ---------------------------------------------------------------------------
import math

import pytest

from mocpamrx import blocks
from mocpamrx.link import Codes
from mocpamrx.spice import SpiceError


def test_outer_codes_are_each_outer_eyes_mean():
    codes = Codes(thresholds=[95, 127, 164, 99, 131, 160])
    assert blocks.outer_codes(codes) == (97, 162)


def test_outer_codes_on_the_wrong_side_of_mid_code_fail():
    with pytest.raises(SpiceError, match="outer codes"):
        blocks.outer_codes(Codes(thresholds=[164, 128, 95, 160, 128, 99]))


def test_each_slicer_takes_the_noise_of_its_own_threshold():
    noise = blocks.slicer_noise_of(3e-3, 4e-3, 12e-3, 5e-3)
    low, middle, high = math.hypot(3e-3, 12e-3), 5e-3, math.hypot(3e-3, 5e-3)
    assert noise == pytest.approx([low, middle, high, low, middle, high])

    # the lower and upper thresholds the other way round
    swapped = blocks.slicer_noise_of(3e-3, 4e-3, 5e-3, 12e-3)
    assert swapped == pytest.approx([high, middle, low, high, middle, low])


@pytest.mark.parametrize("values", [(0.0, 0.0, 0.0, 0.0), (1e-3, float("nan"), 1e-3, 1e-3)])
def test_slicer_noise_that_is_zero_or_not_finite_fails(values):
    with pytest.raises(SpiceError, match="not positive and finite"):
        blocks.slicer_noise_of(*values)
