# ---------------------------------------------------------------------------
# test_plots.py: training trace reading and plot
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mocpamrx import plots


def trace():
    return [[0, 0, 128, 128, 128, 128, 128, 128, 16, 16],
            [40, 0, 127, 128, 128, 128, 128, 128, 16, 16],
            [900, 4, 127, 140, 129, 128, 131, 128, 15, 17]]


def test_training_rows_known_answer():
    cycles, delay, thresholds = plots.training_rows(trace())
    assert list(cycles) == [0, 40, 900]
    assert list(delay) == [0, 0, 4]
    assert thresholds.shape == (3, 6)
    assert list(thresholds[2]) == [127, 140, 129, 128, 131, 128]


@pytest.mark.parametrize("rows", [[], [[0] * 10], [[0] * 9, [1] * 9],
                                  [[5] + [0] * 9, [4] + [0] * 9]])
def test_training_rows_refuse_garbled_traces(rows):
    with pytest.raises(ValueError):
        plots.training_rows(rows)


def test_training_plot_writes_a_png(tmp_path):
    path = tmp_path / "training.png"
    plots.training_plot(trace(), 900, "test", path)
    assert path.read_bytes()[:4] == b"\x89PNG"
