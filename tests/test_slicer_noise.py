# ---------------------------------------------------------------------------
# test_slicer_noise.py: slicer noise writer, fit and benches
# ---------------------------------------------------------------------------
import multiprocessing
import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor

import numpy as np
import pytest

from mocpamrx import deck
from mocpamrx import slicer_noise as sn
from mocpamrx.spice import SPICE, SpiceError, write_corner_files

VDD = 0.7
SCALE = 4
RUN_DECISIONS = 240


# ---------------------------------------------------------------------------
# Noise samples and the current file
# ---------------------------------------------------------------------------

def test_samples_have_the_density_at_low_frequency():
    rng = np.random.default_rng(3)
    density, step = 4e-24, 1e-12
    samples = sn.noise_samples(np.full(400_000, density), step, rng)
    assert samples.std() == pytest.approx(np.sqrt(density / (2 * step)), rel=0.005)
    # the mean over 100 samples carries the one-sided density over 2 x 100 steps
    means = samples.reshape(-1, 100).mean(axis=1)
    assert 2 * means.var() * 100 * step == pytest.approx(density, rel=0.05)


def test_samples_follow_the_density_at_each_sample():
    rng = np.random.default_rng(4)
    density = np.tile([1e-24, 16e-24], 200_000)
    samples = sn.noise_samples(density, 1e-12, rng)
    ratio = samples[1::2].std() / samples[0::2].std()
    assert ratio == pytest.approx(4.0, rel=0.01)


@pytest.mark.parametrize("density, step", [([1e-24, -1e-24], 1e-12),
                                           ([1e-24, np.nan], 1e-12),
                                           ([1e-24, 1e-24], 0.0)])
def test_bad_densities_fail(density, step):
    with pytest.raises(ValueError):
        sn.noise_samples(np.array(density), step, np.random.default_rng(1))


def test_current_file_rows(tmp_path):
    times = np.arange(4) * 1e-12
    sn.write_currents(tmp_path / "c.txt", times, [[1, 2, 3, 4], [-1e-6, 0, 0, 5e-7]])
    rows = np.loadtxt(tmp_path / "c.txt")
    assert rows.shape == (4, 3)
    assert np.allclose(rows[:, 0], times)
    assert rows[3, 2] == pytest.approx(5e-7)


@pytest.mark.parametrize("times, columns", [
    (np.arange(3) * 1e-12, [[1, 2]]),
    (np.array([0, 2e-12, 1e-12]), [[1, 2, 3]]),
    (np.arange(3) * 1e-12, [[1, np.inf, 3]]),
    (np.arange(3) * 1e-12, np.ones((40, 3))),
])
def test_bad_current_files_fail(tmp_path, times, columns):
    with pytest.raises(ValueError):
        sn.write_currents(tmp_path / "c.txt", times, columns)


def test_source_lines_name_every_pair():
    text = sn.source_lines([("xslicer.x1", "xslicer.taild"), ("vdd_slc", "xslicer.a1")])
    assert "[%id(xslicer.x1 xslicer.taild) %id(vdd_slc xslicer.a1)]" in text
    assert "amploffset=[0 0]" in text and "amplstep=true" in text
    with pytest.raises(ValueError):
        sn.source_lines([])


# ---------------------------------------------------------------------------
# Probit fit
# ---------------------------------------------------------------------------

def synthetic(mu, sigma, count, seed, sign=1):
    rng = np.random.default_rng(seed)
    x = np.resize(np.array([-2.0, -1.2, -0.6, 0.6, 1.2, 2.0]) * 8e-3, count)
    decisions = (sign * (x - mu + sigma * rng.standard_normal(count)) > 0).astype(int)
    return x, decisions


@pytest.mark.parametrize("mu", [1.5e-3, -1.5e-3])
def test_probit_known_sigma_and_offset(mu):
    x, d = synthetic(mu, 5e-3, 20_000, seed=11)
    fit = sn.probit_fit(x, d)
    assert fit["sigma"] == pytest.approx(5e-3, abs=3 * fit["sigma_error"])
    assert fit["mu"] == pytest.approx(mu, abs=3 * fit["mu_error"])
    assert fit["sigma_error"] < 0.02 * 5e-3
    assert np.sign(fit["mu"]) == np.sign(mu)


def test_probit_error_matches_the_spread_of_fits():
    fits = [sn.probit_fit(*synthetic(0.0, 8e-3, 300, seed=s)) for s in range(60)]
    sigmas = np.array([f["sigma"] for f in fits])
    stated = np.median([f["sigma_error"] for f in fits])
    assert sigmas.std() == pytest.approx(stated, rel=0.3)
    assert sigmas.mean() == pytest.approx(8e-3, rel=0.05)


def test_probit_swapped_sign_fails():
    x, d = synthetic(0.0, 5e-3, 2000, seed=12, sign=-1)
    with pytest.raises(SpiceError, match="fall"):
        sn.probit_fit(x, d)


@pytest.mark.parametrize("case", ["length", "nan", "value", "same", "few",
                                  "one offset", "separated"])
def test_probit_garbled_decisions_fail(case):
    x, d = synthetic(0.0, 5e-3, 600, seed=13)
    if case == "length":
        d = d[:-1]
    elif case == "nan":
        x = x.copy()
        x[5] = np.nan
    elif case == "value":
        d = d.copy()
        d[3] = 2
    elif case == "same":
        d = np.ones_like(d)
    elif case == "few":
        x, d = x[:10], d[:10]
    elif case == "one offset":
        x = np.full_like(x, 1e-3)
    elif case == "separated":
        d = (x > 0).astype(int)
    with pytest.raises(SpiceError):
        sn.probit_fit(x, d)


# ---------------------------------------------------------------------------
# Decisions from waveforms
# ---------------------------------------------------------------------------

def waveforms(bits, first=110e-12, q_level=None):
    t = np.arange(0, first + (len(bits) + 1) * sn.PERIOD, 0.5e-12)
    phase = np.mod(t - first + 5e-12, sn.PERIOD)
    clk = VDD * np.clip(phase / 10e-12, 0, 1) * (phase < sn.PERIOD / 2)
    q = np.zeros_like(t)
    for k, bit in enumerate(bits):
        q[t >= first + k * sn.PERIOD + 40e-12] = VDD * bit
    if q_level is not None:
        q[t >= first + (len(bits) - 1) * sn.PERIOD + 40e-12] = q_level
    return t, clk, q


def test_decisions_read_after_each_edge():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    t, clk, q = waveforms(bits)
    edges, decided = sn.read_decisions(t, clk, q, VDD, len(bits))
    assert list(decided) == bits
    assert edges[0] == pytest.approx(110e-12, abs=0.5e-12)


def test_unsettled_decision_fails():
    t, clk, q = waveforms([0, 1, 0, 1], q_level=VDD / 2)
    with pytest.raises(SpiceError, match="mid-supply"):
        sn.read_decisions(t, clk, q, VDD, 4)


def test_too_few_edges_fail():
    t, clk, q = waveforms([0, 1, 0])
    with pytest.raises(SpiceError, match="edges"):
        sn.read_decisions(t, clk, q, VDD, 6)


def write_run(folder, t, clk, q, log="run_done\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ngspice.log").write_text(log)
    with open(folder / sn.WAVES, "w") as stream:
        stream.write(" time v(clk) time v(q)\n")
        for row in zip(t, clk, t, q):
            stream.write(" ".join(f"{v:.8e}" for v in row) + "\n")


def test_run_files_give_decisions(tmp_path):
    bits = [1, 0, 0, 1, 1]
    t, clk, q = waveforms(bits)
    write_run(tmp_path, t, clk, q)
    assert list(sn.read_run(tmp_path, t[-1], VDD, len(bits))) == bits


@pytest.mark.parametrize("fault", ["no file", "no log", "garbled", "short",
                                   "error line", "header"])
def test_missing_or_garbled_run_files_fail(tmp_path, fault):
    bits = [1, 0, 0, 1, 1]
    t, clk, q = waveforms(bits)
    write_run(tmp_path, t, clk, q)
    path = tmp_path / sn.WAVES
    if fault == "no file":
        path.unlink()
    elif fault == "no log":
        (tmp_path / "ngspice.log").unlink()
    elif fault == "garbled":
        lines = path.read_text().splitlines()
        lines[40] = lines[40][:20] + " nan? x"
        path.write_text("\n".join(lines) + "\n")
    elif fault == "short":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    elif fault == "error line":
        (tmp_path / "ngspice.log").write_text("Error: no such vector v(q)\nrun_done\n")
    elif fault == "header":
        text = path.read_text().replace("v(q)", "v(qb)")
        path.write_text(text)
    with pytest.raises(SpiceError):
        sn.read_run(tmp_path, t[-1], VDD, len(bits))


# ---------------------------------------------------------------------------
# Outer threshold
# ---------------------------------------------------------------------------

def synthetic_slicer(trip, calls=None):
    def decide(stage, levels):
        if calls is not None:
            calls.append((stage, np.array(levels)))
        return (np.asarray(levels) > trip).astype(int)
    return decide


@pytest.mark.parametrize("threshold, trip", [(0.020, 0.0913), (-0.020, -0.0827),
                                             (0.025, 0.1931), (-0.0233, -0.0601)])
def test_trip_finder_known_trip(threshold, trip):
    calls = []
    found, resolution = sn.find_trip(synthetic_slicer(trip, calls), threshold)
    assert [stage for stage, _ in calls] == ["coarse", "fine"]
    assert resolution < 0.03 * abs(threshold)
    assert abs(found - trip) <= resolution / 2 + 1e-12
    assert found / threshold == pytest.approx(trip / threshold, abs=0.05)


@pytest.mark.parametrize("threshold, trip", [(0.020, 0.19), (0.020, 0.045),
                                             (-0.020, -0.19), (-0.020, -0.045),
                                             (0.020, -0.09), (-0.020, 0.09)])
def test_trip_outside_the_staircase_fails(threshold, trip):
    with pytest.raises(SpiceError, match="outside"):
        sn.find_trip(synthetic_slicer(trip), threshold)


def test_falling_staircase_decisions_fail():
    def decide(stage, levels):
        return (np.asarray(levels) < 0.09).astype(int)
    with pytest.raises(SpiceError):
        sn.find_trip(decide, 0.020)


def test_threshold_at_balance_is_refused():
    with pytest.raises(ValueError):
        sn.find_trip(synthetic_slicer(0.0), 0.0)


def test_trip_of_a_staircase_with_a_stray_decision():
    levels = np.arange(10) * 1e-3
    trip, step = sn.trip_of(levels, [0, 0, 0, 0, 1, 0, 1, 1, 1, 1])
    assert step == pytest.approx(1e-3)
    assert trip == pytest.approx(4.5e-3)


@pytest.mark.parametrize("case", ["scattered", "value", "length", "unequal", "falling"])
def test_garbled_staircase_fails(case):
    levels = np.arange(10) * 1e-3
    decisions = np.array([0, 0, 0, 0, 0, 1, 1, 1, 1, 1])
    if case == "scattered":
        decisions = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1])
    elif case == "value":
        decisions[6] = 2
    elif case == "length":
        decisions = decisions[:-1]
    elif case == "unequal":
        levels = levels ** 1.5
    elif case == "falling":
        levels = levels[::-1]
    with pytest.raises(SpiceError):
        sn.trip_of(levels, decisions)


def staircase_bits(read):
    """Run bits of a staircase: warm cycles, then each level's cycles, the
    ones not read set opposite to the one read."""
    bits = [0, 1][:sn.WARM_CYCLES]
    for bit in read:
        bits += [1 - bit] * (sn.HOLD - 1) + [bit]
    return bits


def test_staircase_reads_the_last_cycle_of_each_level(tmp_path):
    read = [0, 0, 0, 1, 0, 1, 1]
    levels = np.linspace(0.08, 0.10, len(read))
    assert list(sn.staircase_cycles(levels)[sn.WARM_CYCLES:]) == \
        pytest.approx(list(np.repeat(levels, sn.HOLD)))
    t, clk, q = waveforms(staircase_bits(read))
    write_run(tmp_path, t, clk, q)
    assert list(sn.read_staircase(tmp_path, levels, VDD)) == read


@pytest.mark.parametrize("fault", ["no file", "garbled", "short", "mid-supply"])
def test_missing_or_garbled_staircase_fails(tmp_path, fault):
    read = [0, 0, 1, 1, 1]
    levels = np.linspace(0.08, 0.10, len(read))
    t, clk, q = waveforms(staircase_bits(read),
                          q_level=VDD / 2 if fault == "mid-supply" else None)
    write_run(tmp_path, t, clk, q)
    path = tmp_path / sn.WAVES
    if fault == "no file":
        path.unlink()
    elif fault == "garbled":
        lines = path.read_text().splitlines()
        lines[60] = "0.1e-9 x 0.2e-9"
        path.write_text("\n".join(lines) + "\n")
    elif fault == "short":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[: 2 * len(lines) // 3]) + "\n")
    with pytest.raises(SpiceError):
        sn.read_staircase(tmp_path, levels, VDD)


@pytest.mark.parametrize("threshold", [0.0215, -0.0215])
def test_include_carries_the_threshold_with_its_sign(threshold):
    text = sn.include([0.09, 0.1], 110e-12, 1e-9, VDD, 1, profile=False,
                      threshold=threshold)
    values = re.findall(r"^\.param vth_offset=(\S+)$", text, re.MULTILINE)
    assert len(values) == 1 and float(values[0]) == pytest.approx(threshold)
    assert "vth_offset=0" not in sn.include([0.0, 0.0], 110e-12, 1e-9, VDD, 1,
                                           profile=True, threshold=threshold)
    with pytest.raises(ValueError):
        sn.include([0.0], 110e-12, 1e-9, VDD, 1, profile=False, threshold=np.nan)


def test_bench_offsets_thp_through_the_selector_resistance():
    lines = sn.logical_lines((deck.BENCHES / sn.DECK).read_text())
    sources = [line.split() for line in lines if "vth_offset" in line]
    assert len(sources) == 1
    name, plus, minus, value = sources[0]
    assert name.upper().startswith("V") and minus == "0"
    assert value.replace(" ", "") == "{vdd/2+vth_offset}"
    touching = [line.split() for line in lines if "thp" in line.split()[1:3]]
    assert {tokens[0][0].upper() for tokens in touching} == {"R", "C"}


def test_profile_must_follow_its_data_after_the_warm_cycles():
    levels = [0.09 + 0.002 * (1 if k % 2 else -1) for k in range(6)]
    sn.check_profile(levels, np.array([0, 1, 0, 1, 0, 1]), 0.09)
    sn.check_profile(levels, np.array([1, 1, 0, 1, 0, 1]), 0.09)
    for decided in ([0, 1, 1, 1, 1, 1], [1, 0, 1, 0, 1, 0], [0, 1, 0, 1, 0, 0],
                    [0, 1, 0, 1]):
        with pytest.raises(SpiceError):
            sn.check_profile(levels, np.array(decided), 0.09)


def test_command_line_runs_the_outer_threshold_when_given(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(sn, "hand_corner", lambda argv, bench: (argv[0], tmp_path))
    monkeypatch.setattr(sn, "run_table", lambda folder, part: "table")
    monkeypatch.setattr(sn, "measure", lambda corner, folder, table=None:
                        calls.append(("balance", corner, table)) or {"slicer_noise_mv": 15.8})
    monkeypatch.setattr(sn, "measure_outer", lambda corner, folder, threshold, table=None:
                        calls.append((folder.name, threshold, table))
                        or {"slicer_noise_outer_mv": 17.5})
    sn.main(["ss_hot", "-21.5"])
    assert calls == [("balance", "ss_hot", "table"), ("lower", pytest.approx(-0.0215), "table")]
    printed = capsys.readouterr().out
    assert "slicer_noise_mv = 15.8" in printed and "slicer_noise_outer_mv = 17.5" in printed
    calls.clear()
    monkeypatch.setattr(sn, "measure", lambda corner, folder:
                        calls.append(("balance", corner)) or {"slicer_noise_mv": 15.8})
    sn.main(["ss_hot"])
    assert calls == [("balance", "ss_hot")]
    assert "outer" not in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Kit table and device bias
# ---------------------------------------------------------------------------

def table_text(gates=(0.0, 0.2, 0.4, 0.6), drains=(0.0, 0.1, 0.3, 0.5)):
    lines = ["Circuit: table"]
    for vg in gates:
        for vd in drains:
            root = 1e-12 * (1 + vg + 2 * vd)
            lines.append(f"point {vg} {vd} {root:.6E} {2 * root:.6E} {3 * root:.6E} "
                         f"{4 * root:.6E} 1E-05 2E-05 -3E-05 -4E-05")
    return "\n".join(lines + ["run_done"])


def test_table_lookup_between_points():
    table = sn.parse_table(table_text())
    # density is the square of the printed root, linear between grid points
    low = (1e-12 * (1 + 0.2 + 0.2)) ** 2
    high = (1e-12 * (1 + 0.4 + 0.2)) ** 2
    assert table.lookup("nmos_lvt", np.array(0.3), np.array(0.1)) == \
        pytest.approx((low + high) / 2, rel=1e-6)
    assert table.lookup("pmos_slvt", np.array(0.2), np.array(0.1)) == \
        pytest.approx(16 * low, rel=1e-6)
    assert table.lookup("pmos_lvt", np.array(0.2), np.array(0.1), "gm") == \
        pytest.approx(3e-5)
    with pytest.raises(SpiceError):
        table.lookup("nmos_rvt", np.array(0.2), np.array(0.1))


@pytest.mark.parametrize("fault", ["empty", "garbled", "gap", "nan"])
def test_garbled_table_fails(fault):
    text = table_text()
    if fault == "empty":
        text = "Circuit: table\nrun_done"
    elif fault == "garbled":
        text = text.replace("point 0.2 0.1 ", "point 0.2 0.1 abc ", 1)
    elif fault == "gap":
        text = "\n".join(line for line in text.splitlines()
                         if not line.startswith("point 0.4 0.3 "))
    elif fault == "nan":
        text = re.sub(r"^(point 0\.6 0\.5) \S+", r"\1 nan", text, flags=re.MULTILINE)
    with pytest.raises(SpiceError):
        sn.parse_table(text)


def test_bias_of_each_type_and_direction():
    nmos = sn.Device("Nx", "d", "g", "s", "nmos_slvt", 2)
    pmos = sn.Device("Ny", "d", "g", "vdd", "pmos_lvt", 2)
    vgs, vds = sn.bias(nmos, {"d": 0.5, "g": 0.6, "s": 0.1})
    assert (vgs, vds) == pytest.approx((0.5, 0.4))
    vgs, vds = sn.bias(nmos, {"d": 0.1, "g": 0.6, "s": 0.5})
    assert (vgs, vds) == pytest.approx((0.5, 0.4))
    vgs, vds = sn.bias(pmos, {"d": 0.2, "g": 0.1, "vdd": VDD})
    assert (vgs, vds) == pytest.approx((0.6, 0.5))
    vgs, vds = sn.bias(pmos, {"d": VDD, "g": 0.1, "vdd": 0.5})
    assert (vgs, vds) == pytest.approx((0.6, 0.2))


# ---------------------------------------------------------------------------
# Slicer netlist and bench deck
# ---------------------------------------------------------------------------

def test_slicer_devices_from_the_netlist():
    devices = sn.devices((SPICE / "rx_slicer.sp").read_text())
    assert devices["Ninp"] == sn.Device("Ninp", "x1", "inp", "taild", "nmos_slvt", 2)
    assert devices["Nthn"].gate == "ref" and devices["Nthp"].nfin == 7
    assert devices["Npre1"].model == "pmos_lvt"
    for group in sn.GROUPS.values():
        assert set(group) <= set(devices)


def test_bench_reaches_internal_nodes_by_flattened_name():
    ports, _ = sn.subcircuit((SPICE / "rx_slicer.sp").read_text())
    nodes = sn.instance_nodes((deck.BENCHES / sn.DECK).read_text(), ports)
    assert nodes["thn"] == "v50" and nodes["vdd"] == "vdd_slc" and nodes["vss"] == "0"
    assert sn.top_name("x1", nodes) == "xslicer.x1"
    assert sn.top_name("clk", nodes) == "clk"


@pytest.mark.parametrize("fault", ["nfin", "ends", "twice"])
def test_garbled_slicer_netlist_fails(fault):
    text = (SPICE / "rx_slicer.sp").read_text()
    if fault == "nfin":
        text = text.replace("nfin=7", "fins=7", 1)
    elif fault == "ends":
        text = text.replace(".ends rx_slicer", "")
    elif fault == "twice":
        text = text + text
    with pytest.raises(SpiceError):
        sn.devices(text)


def test_missing_include_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{tmp_path / "nothing.sp"}"\n')
    with pytest.raises(SpiceError):
        sn.included_text(netlist)


def test_design_holds_equal_blocks_of_each_level():
    levels = sn.design(5e-3, 480, np.random.default_rng(2))
    counted = levels[sn.WARM_CYCLES:]
    assert counted.size == 480
    values, counts = np.unique(counted, return_counts=True)
    assert values == pytest.approx(5e-3 * np.array([-2, -1.2, -0.6, 0.6, 1.2, 2]))
    assert np.all(counts == 80)
    assert np.all(counted.reshape(-1, sn.BLOCK) == counted[::sn.BLOCK, None])


def test_parts_check_in_standard_errors():
    total = {"sigma": 5e-3, "sigma_error": 0.25e-3}
    parts = [{"sigma": 3e-3, "sigma_error": 0.2e-3}, {"sigma": 4e-3, "sigma_error": 0.2e-3}]
    power, z = sn.parts_check(total, parts)
    assert power == pytest.approx(25e-6)
    assert z == pytest.approx(0.0, abs=1e-9)
    parts[1]["sigma"] = 6e-3
    _, z_high = sn.parts_check(total, parts)
    _, z_low = sn.parts_check({"sigma": 8e-3, "sigma_error": 0.25e-3}, parts[:1])
    assert z_high > 3 and z_low < -3


# ---------------------------------------------------------------------------
# Benches on ngspice at tt
# ---------------------------------------------------------------------------

def scaled_slicer(text, factor):
    """A self-similar copy: every fin times factor, every capacitor times
    factor and every resistor over factor."""
    out, scaled = [], 0
    for line in text.splitlines():
        head = line.split()[0] if line.split() else ""
        if head[:1] == "N" and "nfin=" in line:
            line = re.sub(r"nfin=(\d+)", lambda m: f"nfin={int(m.group(1)) * factor}", line)
            scaled += 1
        elif head[:1] in ("C", "R"):
            operator = "*" if head[0] == "C" else "/"
            line, count = re.subn(r"\{([^}]*)\}", rf"{{(\1){operator}{factor}}}", line, count=1)
            if count != 1:
                raise ValueError(f"no value to scale in {line}")
            scaled += 1
        out.append(line)
    return "\n".join(out) + "\n", scaled


def total_sigma(header, netlist, folder, scale):
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = str(header), str(netlist)
    start = deck.cpu_seconds()
    setup = sn.prepare("tt", folder, scale=scale, workers=1)
    fit = sn.noise_run(setup, folder / "total", "total", RUN_DECISIONS,
                       sn.SEEDS["total"], sn.EXPECTED_MV["total"] * 1e-3)
    return fit, deck.cpu_seconds() - start


def resistor(header, netlist, folder):
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = str(header), str(netlist)
    start = deck.cpu_seconds()
    check = sn.resistor_check(folder, 20e3, 2e-15, 1500)
    missing = None
    try:
        deck.run(sn.RESISTOR_DECK, folder / "missing",
                 {"slicer_noise_resistor.inc": "\n".join([
                     ".param tstop=1e-10", ".csparam tstop=1e-10",
                     ".param resistance=1k", ".param capacitance=1f",
                     sn.source_lines([("xnoisy.hold", "0"), ("xsteady.hold", "0")],
                                     file="absent.txt")])}, timeout=60)
    except SpiceError as exc:
        missing = str(exc)
    return check, missing, deck.cpu_seconds() - start


@pytest.fixture(scope="module")
def bench_runs(tmp_path_factory):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.skip("ngspice and the kit are needed")
    root = tmp_path_factory.mktemp("slicer_noise")
    header, netlist = write_corner_files(root / "corner", "tt")
    text, count = scaled_slicer((SPICE / "rx_slicer.sp").read_text(), SCALE)
    assert count == 43
    (root / "scaled").mkdir()
    (root / "scaled" / "rx_slicer.sp").write_text(text)
    scaled_netlist = root / "scaled" / "cells.spice"
    scaled_netlist.write_text(f'.include "{root / "scaled" / "rx_slicer.sp"}"\n')

    # two ngspice processes at a time, each job in its own process so that
    # each sees its own netlist
    with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("fork")) as pool:
        real = pool.submit(total_sigma, header, netlist, root / "real", 1)
        scaled = pool.submit(total_sigma, header, scaled_netlist, root / "copy", SCALE)
        rc = pool.submit(resistor, header, netlist, root / "resistor")
        out = {"real": real.result(), "scaled": scaled.result(), "resistor": rc.result()}
    cpu = sum(job[-1] for job in out.values())
    print(f"ngspice CPU of the bench tests: {cpu:.1f} s")
    out["cpu"] = cpu
    return out


def test_scaled_copy_halves_the_sigma(bench_runs):
    real, _ = bench_runs["real"]
    scaled, _ = bench_runs["scaled"]
    ratio = scaled["sigma"] / real["sigma"]
    error = ratio * np.hypot(real["sigma_error"] / real["sigma"],
                             scaled["sigma_error"] / scaled["sigma"])
    print(f"real {real['sigma'] * 1e3:.2f} +- {real['sigma_error'] * 1e3:.2f} mV, "
          f"copy {scaled['sigma'] * 1e3:.2f} +- {scaled['sigma_error'] * 1e3:.2f} mV, "
          f"ratio {ratio:.3f} +- {error:.3f}")
    assert error < 0.1
    assert ratio == pytest.approx(0.5, abs=3 * error)


def test_resistor_gives_kt_over_c(bench_runs):
    check, _, _ = bench_runs["resistor"]
    print(f"rms {check['rms'] * 1e3:.4f} +- {check['rms_error'] * 1e3:.4f} mV, "
          f"kT/C {check['expected'] * 1e3:.4f} mV")
    assert check["rms_error"] < 0.03 * check["expected"]
    assert check["rms"] == pytest.approx(check["expected"], abs=3 * check["rms_error"])


def test_source_on_a_flattened_node_connects(bench_runs):
    check, _, _ = bench_runs["resistor"]
    assert check["steady"] == pytest.approx(check["steady_expected"], rel=1e-4)


def test_missing_current_file_fails_the_run(bench_runs):
    _, missing, _ = bench_runs["resistor"]
    assert missing is not None


def test_bench_tests_keep_their_budget(bench_runs):
    assert bench_runs["cpu"] < 120
