# ---------------------------------------------------------------------------
# test_deck.py: run folders, ngspice logs and waveform files
# ---------------------------------------------------------------------------
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from mocpamrx import deck
from mocpamrx.spice import SpiceError

GOOD_LOG = """Circuit: trip
q0                  =  6.500000e-01
inp0                =  3.421711e-01 from=  1.000000e-10 to=  3.005000e-10
run_done
"""


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "corner.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    kit = tmp_path / "pdk"
    (kit / "asap7").mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("PDK_ROOT", str(kit))
    return header, netlist, kit


# ---------------------------------------------------------------------------
# Sign-off files and run folder
# ---------------------------------------------------------------------------

def test_signoff_files_in_order(signoff):
    header, netlist, _ = signoff
    assert deck.signoff_files() == [header.resolve(), netlist.resolve()]


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_signoff_files_unset_raise(signoff, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(SpiceError):
        deck.signoff_files()


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
@pytest.mark.parametrize("value", ["", "missing.spice", "."])
def test_signoff_files_missing_raise(signoff, monkeypatch, tmp_path, name, value):
    monkeypatch.setenv(name, str(tmp_path / value) if value else "")
    with pytest.raises(SpiceError):
        deck.signoff_files()


def test_prepare_links_and_writes_includes(signoff, tmp_path):
    header, netlist, kit = signoff
    folder = deck.prepare(tmp_path / "run" / "step00",
                          {"trip.inc": ".param pad0=0.35\n\n", "codes.inc": "Vx x 0 0"})

    assert (folder / "header.spice").read_text().splitlines() == [
        f'.include "{header.resolve()}"', ".param wire_scale=1"]
    assert (folder / "cells.spice").resolve() == netlist.resolve()
    assert (folder / "trip.inc").read_text() == ".param pad0=0.35\n"
    assert (folder / "codes.inc").read_text() == "Vx x 0 0\n"
    init = (folder / ".spiceinit").read_text().splitlines()
    assert init == ["set num_threads=1",
                    f"osdi {kit}/asap7/models/osdi/bsimcmg.osdi"]


def test_prepare_again_replaces_old_links(signoff, tmp_path, monkeypatch):
    _, netlist, _ = signoff
    folder = tmp_path / "run"
    deck.prepare(folder, {})
    other = tmp_path / "other.spice"
    other.write_text("* ss_hot\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(other))
    deck.prepare(folder, {})
    assert f'.include "{other.resolve()}"' in (folder / "header.spice").read_text()
    assert (folder / "cells.spice").resolve() == netlist.resolve()


def test_prepare_takes_the_wire_scale(signoff, tmp_path, monkeypatch):
    monkeypatch.setenv("WIRE_SCALE", "2")
    folder = deck.prepare(tmp_path / "run", {})
    assert (folder / "header.spice").read_text().splitlines()[1] == ".param wire_scale=2"


@pytest.mark.parametrize("text", ["two", "", "0", "20"])
def test_prepare_refuses_a_garbled_wire_scale(signoff, tmp_path, monkeypatch, text):
    monkeypatch.setenv("WIRE_SCALE", text)
    with pytest.raises(SpiceError):
        deck.prepare(tmp_path / "run", {})


@pytest.mark.parametrize("kit", ["unset", "no_asap7"])
def test_prepare_without_the_kit_raises(signoff, tmp_path, monkeypatch, kit):
    if kit == "unset":
        monkeypatch.delenv("PDK_ROOT")
    else:
        (tmp_path / "nokit").mkdir()
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError):
        deck.prepare(tmp_path / "run", {})


def test_prepare_without_signoff_files_raises(signoff, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SpiceError):
        deck.prepare(tmp_path / "run", {})


# ---------------------------------------------------------------------------
# Deck run with ngspice replaced
# ---------------------------------------------------------------------------

def fake_ngspice(monkeypatch, log, returncode=0, hangs=False):
    calls = []

    def run(path, workdir, timeout, part):
        calls.append((["ngspice", "-b", str(path)], workdir, timeout, part))
        if hangs:
            raise SpiceError(f"{part}: ngspice ran past {timeout} s")
        return returncode, log

    monkeypatch.setattr(deck, "ngspice", run)
    return calls


@pytest.fixture
def bench(tmp_path):
    path = tmp_path / "trip.sp"
    path.write_text("trip\n.end\n")
    return path


def test_run_returns_measures_and_keeps_the_log(signoff, monkeypatch, tmp_path, bench):
    calls = fake_ngspice(monkeypatch, GOOD_LOG)
    found = deck.run(bench, tmp_path / "step00", {"trip.inc": "* pads"}, timeout=60)

    assert found == {"q0": pytest.approx(0.65), "inp0": pytest.approx(0.3421711)}
    command, cwd, timeout, part = calls[0]
    assert command == ["ngspice", "-b", str(bench)]
    assert cwd == tmp_path / "step00"
    assert timeout == 60
    assert part == "trip"
    assert (tmp_path / "step00" / "ngspice.log").read_text() == GOOD_LOG
    assert (tmp_path / "step00" / "trip.inc").read_text() == "* pads\n"


def test_run_finds_a_deck_under_benches(signoff, monkeypatch, tmp_path):
    calls = fake_ngspice(monkeypatch, GOOD_LOG)
    deck.run("lane/trip.sp", tmp_path / "step00", {})
    assert calls[0][0] == ["ngspice", "-b", str(deck.BENCHES / "lane" / "trip.sp")]


def test_run_without_the_deck_raises(signoff, monkeypatch, tmp_path):
    calls = fake_ngspice(monkeypatch, GOOD_LOG)
    with pytest.raises(SpiceError):
        deck.run("lane/missing.sp", tmp_path / "step00", {})
    with pytest.raises(SpiceError):
        deck.run(tmp_path / "missing.sp", tmp_path / "step00", {})
    assert calls == []


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("run_done\n", ""),
    "Error: unknown subckt: xlane\n" + GOOD_LOG,
    GOOD_LOG.replace("6.500000e-01", "failed"),
    "measure tdelay failed: no crossing\n" + GOOD_LOG,
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10\n" + GOOD_LOG,
    "tran simulation(s) aborted\n" + GOOD_LOG,
    "",
], ids=["no_end", "error", "failed_value", "failed_measure", "timestep", "aborted",
        "empty"])
def test_run_bad_log_raises(signoff, monkeypatch, tmp_path, bench, log):
    fake_ngspice(monkeypatch, log)
    with pytest.raises(SpiceError):
        deck.run(bench, tmp_path / "step00", {})


def test_run_nonzero_exit_raises(signoff, monkeypatch, tmp_path, bench):
    fake_ngspice(monkeypatch, GOOD_LOG, returncode=1)
    with pytest.raises(SpiceError):
        deck.run(bench, tmp_path / "step00", {})


def test_run_past_its_timeout_raises(signoff, monkeypatch, tmp_path, bench):
    fake_ngspice(monkeypatch, GOOD_LOG, hangs=True)
    with pytest.raises(SpiceError):
        deck.run(bench, tmp_path / "step00", {}, timeout=5)


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def write_waveform(path, names, rows):
    header = " ".join(f"time {name}" for name in names)
    lines = [" " + header]
    for row in rows:
        lines.append(" " + " ".join(f"{x: .8e}" for x in row))
    path.write_text("\n".join(lines) + "\n")


def two_vectors(t_end=1e-9, points=11):
    t = np.linspace(0.0, t_end, points)
    return [(x, 0.1 + x * 1e8, x, 0.7 - x * 1e8) for x in t]


def test_read_waveform_by_name(tmp_path):
    path = tmp_path / "delay.dat"
    write_waveform(path, ["v(clock)", "v(line)"], two_vectors())
    t, columns = deck.read_waveform(path, ["v(clock)", "v(line)"], 1e-9)

    assert t * 1e12 == pytest.approx(np.linspace(0.0, 1000.0, 11), abs=1e-6)
    assert columns["v(clock)"] == pytest.approx(0.1 + t * 1e8, abs=1e-9)
    assert columns["v(line)"] == pytest.approx(0.7 - t * 1e8, abs=1e-9)
    assert sorted(columns) == ["v(clock)", "v(line)"]


def test_read_waveform_within_rounding_of_its_stop(tmp_path):
    path = tmp_path / "delay.dat"
    write_waveform(path, ["v(clock)", "v(line)"], two_vectors())
    t, _ = deck.read_waveform(path, ["v(clock)", "v(line)"], 1e-9 * (1 + 1e-7))
    assert t[-1] * 1e12 == pytest.approx(1000.0, abs=1e-6)


def test_read_waveform_ending_early_raises(tmp_path):
    path = tmp_path / "delay.dat"
    write_waveform(path, ["v(clock)", "v(line)"], two_vectors(t_end=0.99e-9))
    with pytest.raises(SpiceError):
        deck.read_waveform(path, ["v(clock)", "v(line)"], 1e-9)


def test_read_waveform_missing_file_raises(tmp_path):
    with pytest.raises(SpiceError):
        deck.read_waveform(tmp_path / "delay.dat", ["v(clock)", "v(line)"], 1e-9)


@pytest.mark.parametrize("written", [["v(clock)"], ["v(clock)", "v(line)", "v(load)"]])
def test_read_waveform_wrong_vector_count_raises(tmp_path, written):
    path = tmp_path / "delay.dat"
    rows = [row[:2 * len(written)] if len(written) < 2 else row + row[:2]
            for row in two_vectors()]
    write_waveform(path, written, rows)
    with pytest.raises(SpiceError):
        deck.read_waveform(path, ["v(clock)", "v(line)"], 1e-9)


@pytest.mark.parametrize("garble", ["text", "short_row", "one_row", "header_only"])
def test_read_waveform_garbled_raises(tmp_path, garble):
    path = tmp_path / "delay.dat"
    write_waveform(path, ["v(clock)", "v(line)"], two_vectors())
    lines = path.read_text().splitlines()
    if garble == "text":
        lines[5] = lines[5].replace("e-", "x-", 1)
    elif garble == "short_row":
        lines[5] = " ".join(lines[5].split()[:3])
    elif garble == "one_row":
        lines = lines[:2]
    elif garble == "header_only":
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceError):
        deck.read_waveform(path, ["v(clock)", "v(line)"], 0.0)


def test_read_waveform_header_of_other_vectors_raises(tmp_path):
    path = tmp_path / "delay.dat"
    write_waveform(path, ["v(clk0)", "v(clk180)"], two_vectors())
    with pytest.raises(SpiceError):
        deck.read_waveform(path, ["v(clock)", "v(line)"], 1e-9)


def test_read_waveform_in_another_order_reads_by_name_or_raises(tmp_path):
    path = tmp_path / "delay.dat"
    write_waveform(path, ["v(line)", "v(clock)"], two_vectors())
    try:
        t, columns = deck.read_waveform(path, ["v(clock)", "v(line)"], 1e-9)
    except SpiceError:
        return
    assert columns["v(line)"] == pytest.approx(0.1 + t * 1e8, abs=1e-9)


def test_spice_context_without_signoff_files_fails(tmp_path, monkeypatch):
    from mocpamrx import spice
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.context(tmp_path, "tt")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(spice.SpiceError):
        spice.context(tmp_path, "tt")


# ---------------------------------------------------------------- saved state
def raw_file(path, names, rows):
    header = ("Title: state\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
    header += "".join(f"\t{k}\t{n}\tvoltage\n" for k, n in enumerate(names))
    path.write_bytes(header.encode() + b"Binary:\n"
                     + np.asarray(rows, dtype=np.float64).tobytes())


def test_read_state_takes_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    raw_file(path, ["time", "v(xlane.v50)", "v(n.xlane.n1#t)", "i(vdd)"],
             [[0.0, 0.1, 9.0, 1.0], [1e-9, 0.35, 9.0, 2.0]])
    assert deck.read_state(path, 1e-9) == {"xlane.v50": 0.35}


def test_read_state_fails_on_a_short_run(tmp_path):
    path = tmp_path / "state.raw"
    raw_file(path, ["time", "v(a)"], [[0.0, 0.1], [0.5e-9, 0.2]])
    with pytest.raises(SpiceError):
        deck.read_state(path, 1e-9)


def test_read_state_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(SpiceError):
        deck.read_state(tmp_path / "none.raw", 1e-9)
    path = tmp_path / "state.raw"
    path.write_bytes(b"Title: state\nNo. Variables: 2\n")
    with pytest.raises(SpiceError):
        deck.read_state(path, 1e-9)
    raw_file(path, ["time", "v(a)"], [[0.0, 0.1], [1e-9, 0.2]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(SpiceError):
        deck.read_state(path, 1e-9)


# ---------------------------------------------------------------------------
# ngspice runs: exit code, log and CPU seconds by part
# ---------------------------------------------------------------------------

def stand_in(tmp_path, monkeypatch, body):
    """An ngspice on PATH that runs body as a shell script."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_ngspice_returns_code_and_log_and_counts_cpu(tmp_path, monkeypatch):
    from mocpamrx import spice
    stand_in(tmp_path, monkeypatch,
             'i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done\n'
             'echo "q0 = 0.65"; echo "to stderr" >&2; exit 3')
    monkeypatch.setattr(spice, "CPU_PARTS", {"other": 1.0})
    code, text = spice.ngspice("deck.sp", tmp_path, 60, "busy")
    assert code == 3
    assert text.splitlines() == ["q0 = 0.65", "to stderr"]
    parts = spice.cpu_parts()
    assert parts["other"] == 1.0
    assert 0.02 < parts["busy"] < 30


def test_ngspice_keeps_warnings_out_of_measure_lines(tmp_path, monkeypatch):
    from mocpamrx import spice
    stand_in(tmp_path, monkeypatch,
             'printf "copy_ma_1_18 = 2.3200"; echo "Warning: singular matrix" >&2; '
             'printf "00e-03\\nrun_done\\n"')
    monkeypatch.setattr(spice, "CPU_PARTS", {})
    _, text = spice.ngspice("deck.sp", tmp_path, 60, "term")
    assert spice.parse_measures(text)["copy_ma_1_18"] == pytest.approx(2.32e-3)
    assert text.splitlines()[-1] == "Warning: singular matrix"


def test_ngspice_adds_the_cpu_of_every_run_of_a_part(tmp_path, monkeypatch):
    from mocpamrx import spice
    stand_in(tmp_path, monkeypatch, 'i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done')
    monkeypatch.setattr(spice, "CPU_PARTS", {})
    spice.ngspice("deck.sp", tmp_path, 60, "twice")
    once = spice.cpu_parts()["twice"]
    spice.ngspice("deck.sp", tmp_path, 60, "twice")
    assert spice.cpu_parts()["twice"] > 1.5 * once


def test_ngspice_past_its_timeout_raises(tmp_path, monkeypatch):
    from mocpamrx import spice
    stand_in(tmp_path, monkeypatch, "exec sleep 30")
    monkeypatch.setattr(spice, "CPU_PARTS", {})
    with pytest.raises(SpiceError, match="ran past 1 s"):
        spice.ngspice("deck.sp", tmp_path, 1, "slow")
    assert "slow" in spice.cpu_parts()


def test_print_cpu_parts_prints_one_figure_a_part(monkeypatch, capsys):
    from mocpamrx import spice
    monkeypatch.setattr(spice, "CPU_PARTS", {"lane": 12.5, "delay": 3.0})
    deck.print_cpu_parts()
    assert capsys.readouterr().out.splitlines() == ["cpu_delay_seconds = 3",
                                                     "cpu_lane_seconds = 12.5"]


def test_part_seconds_adds_the_named_parts_only(monkeypatch):
    from mocpamrx import spice
    monkeypatch.setattr(spice, "CPU_PARTS", {"a": 2.0, "b": 5.0, "c": 11.0})
    assert deck.part_seconds("a", "c") == 13.0
    assert deck.part_seconds("c", "a") == 13.0
    assert deck.part_seconds("missing") == 0.0


# ---------------------------------------------------------------------------
# Fallback operating points, from real ngspice logs
# ---------------------------------------------------------------------------

LOG_DECKS = Path(__file__).parent / "cases" / "ngspice_logs"


def real_log(tmp_path, name):
    from mocpamrx import spice
    source = LOG_DECKS / f"{name}.sp"
    (tmp_path / source.name).write_text(source.read_text())
    returncode, text = spice.ngspice(source.name, tmp_path, 60, "log_cases")
    return returncode, text


def test_plain_log_passes(tmp_path):
    from mocpamrx import spice
    returncode, text = real_log(tmp_path, "plain")
    spice.check_log(text, "plain", returncode)


def test_source_stepping_after_failed_gmin_stepping_passes(tmp_path):
    from mocpamrx import spice
    returncode, text = real_log(tmp_path, "source_stepping")
    assert "gmin stepping failed" in text and "Source stepping completed" in text
    spice.check_log(text, "source_stepping", returncode)


def test_transient_operating_point_voids_the_run(tmp_path):
    from mocpamrx import spice
    returncode, text = real_log(tmp_path, "transient_op")
    assert returncode == 0 and "run_done" in text
    with pytest.raises(SpiceError, match="fallback operating point"):
        spice.check_log(text, "transient_op", returncode)


@pytest.mark.parametrize("line", ["Warning: source stepping failed",
                                  "Note: Transient op started"])
def test_each_fallback_line_alone_voids_the_run(line):
    from mocpamrx import spice
    with pytest.raises(SpiceError, match="fallback operating point"):
        spice.check_log(f"{line}\nrun_done\n", "alone")
