# ---------------------------------------------------------------------------
# test_blocks.py: training repeatability over seeds
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mocpamrx import blocks

UI = 62.5e-12


def case_of(step=1e-12, start=100e-12):
    clk0 = np.mod(start + step * np.arange(128), 2 * UI)
    return {"ui_s": UI, "instants_s": np.stack([clk0, np.mod(clk0 + UI, 2 * UI)], axis=1)}


@pytest.mark.parametrize("delays, expected", [
    ([64, 66, 61], 3e-12),
    ([61, 66, 64], 5e-12),
    ([64, 64, 64], 0.0),
])
def test_repeatability_is_the_largest_move_from_the_first_seed(delays, expected):
    assert blocks.repeatability(case_of(), delays) == pytest.approx(expected, abs=1e-18)


def test_repeatability_across_the_period_wrap():
    # clk0 wraps from 124 ps to 0 between codes 24 and 25
    case = case_of(start=100e-12)
    assert case["instants_s"][25, 0] < case["instants_s"][24, 0]
    assert blocks.repeatability(case, [24, 26]) == pytest.approx(2e-12, abs=1e-18)


def test_repeatability_refuses_a_code_outside_the_table():
    with pytest.raises(IndexError):
        blocks.repeatability(case_of(), [64, 128])
