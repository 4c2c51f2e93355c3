# ---------------------------------------------------------------------------
# test_doubled.py: table of the doubled-load runs
# ---------------------------------------------------------------------------
import pytest

from mocpamrx import doubled
from mocpamrx.spice import SpiceError


def write(folder, bench, corner, text):
    path = folder / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def full_run(folder, height):
    for corner in doubled.CORNERS:
        write(folder, "lane", corner, f"eye_height_mv = {height}\neye_width_ui = 0.61\n"
                                      "symbol_errors = 3\ncpu_seconds = 10\n")
        write(folder, "short", corner, "eye_height_mv = 40.25\nsymbol_errors = 0\ncpu_seconds = 5\n")
        write(folder, "blocks", corner, "margin_long_ui = -0.2\nmargin_short_ui = 0.33\ncpu_seconds = 5\n")


def test_figures_read_by_name(tmp_path):
    write(tmp_path, "lane", "tt", "noise\neye_height_mv = 28.7\ncpu_seconds = 4\n")
    assert doubled.figures(tmp_path, "lane", "tt")["eye_height_mv"] == pytest.approx(28.7)


def test_unfinished_bench_fails(tmp_path):
    write(tmp_path, "lane", "tt", "eye_height_mv = 28.7\nTraceback\n")
    with pytest.raises(SpiceError, match="did not finish"):
        doubled.figures(tmp_path, "lane", "tt")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SpiceError, match="no log"):
        doubled.figures(tmp_path, "short", "ss_hot")


def test_table_sets_each_scale_beside_the_other(tmp_path):
    full_run(tmp_path / "one", 43.66)
    full_run(tmp_path / "two", 21.04)
    text, failures = doubled.table({1.0: tmp_path / "one", 2.0: tmp_path / "two"})
    assert failures == []
    rows = [line.split() for line in text.splitlines() if line.startswith("tt")]
    assert rows[0][:5] == ["tt", "1", "43.7", "0.610", "3"]
    assert rows[1][:5] == ["tt", "2", "21.0", "0.610", "3"]
    assert rows[1][-2:] == ["-0.200", "0.330"]


def test_failed_bench_is_written_and_counted(tmp_path, capsys):
    full_run(tmp_path, 30.0)
    (tmp_path / "spec" / "short" / "ss_hot" / "command.log").write_text("symbol_errors = 0\n")
    assert doubled.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    ss_row = next(line for line in out.splitlines() if line.startswith("ss_hot"))
    assert ss_row.split()[5:7] == ["failed", "failed"]
    assert "failed: short at ss_hot" in out
