# ---------------------------------------------------------------------------
# test_front_noise.py: front-end noise by part over the aperture
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mocpamrx import deck, front_noise
from mocpamrx.spice import SpiceError

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15                       # ngspice's default 27 C
GRID      = np.logspace(7, 12, 101)      # the decks' dec 20 sweep, 10 MHz to 1 THz

# one noisy device of each part, with a generator vector behind each
DEVICES = {
    "onoise_rpad":                 "term",
    "onoise_n.xterm.n11":          "term",
    "onoise_n.xctle.xdata.nin":    "ctle_data",
    "onoise_n.xctle.xref.nin":     "ctle_reference",
    "onoise_n.xctle.nsense":       "ctle_reference",
    "onoise_n.xmux0.nmpn":         "mux",
    "onoise_n.xmux3.nmpp":         "mux",
    "onoise_r.xladder.rbottom":    "other",
    "onoise_n.xslicer0.nthp":      "other",
}


def write_spectrum(path, frequency, columns):
    """A wrdata file of one scale and named vectors, as the decks write it."""
    names = " ".join(name for name, _ in columns)
    rows = [" ".join(f"{x:.8e}" for x in [f] + [v[k] for _, v in columns])
            for k, f in enumerate(frequency)]
    path.write_text(f" frequency {names}\n" + "\n".join(rows) + "\n")
    return path


def synthetic_columns(levels):
    """Flat densities, one a device, each with its generator and the total."""
    columns = [("frequency", GRID)]
    for name, level in levels.items():
        columns += [(name, np.full(GRID.size, level)),
                    (name + "_thermal", np.full(GRID.size, level))]
    total = np.sqrt(sum(level ** 2 for level in levels.values()))
    return columns + [("onoise_spectrum", np.full(GRID.size, total))]


def levels():
    return {name: 1e-9 * (k + 1) for k, name in enumerate(DEVICES)}


def fake_run(write):
    def run(name, folder, includes, timeout, part=None):
        folder.mkdir(parents=True, exist_ok=True)
        write(folder)
        return {}
    return run


# ---------------------------------------------------------------- aperture
def test_flat_density_gives_s_over_twice_the_aperture():
    density = np.full(GRID.size, 3e-9)
    for aperture in (12e-12, 24e-12):
        power = front_noise.aperture_power(GRID, density, aperture)
        assert power == pytest.approx(9e-18 / (2 * aperture), rel=1e-3)


def test_r_parallel_c_gives_kt_over_c():
    resistance, capacitance = 1e3, 1e-12
    power = 4 * BOLTZMANN * KELVIN * resistance \
        / (1 + (2 * np.pi * GRID * resistance * capacitance) ** 2)
    found = front_noise.aperture_power(GRID, np.sqrt(power))
    assert found == pytest.approx(BOLTZMANN * KELVIN / capacitance, rel=0.01)


def test_window_tail_matches_its_far_limit():
    # far out, sin^2 averages to one half of 1/(pi f T)^2
    far = 100e12
    expected = 1 / (2 * np.pi ** 2 * front_noise.APERTURE ** 2 * far)
    assert front_noise.window_tail(far) == pytest.approx(expected, rel=0.01)
    assert front_noise.window_tail(0.0) == pytest.approx(1 / (2 * front_noise.APERTURE),
                                                         rel=1e-3)


# ---------------------------------------------------------------- grouping
def test_instance_paths():
    assert front_noise.instance_path("onoise_n.xctle.xdata.nin") == ("xctle", "xdata", "nin")
    assert front_noise.instance_path("onoise_rpad") == ("rpad",)
    assert front_noise.instance_path("onoise_r.xladder.rbottom") == ("xladder", "rbottom")
    for name in ("inoise_spectrum", "onoise_n..nin"):
        with pytest.raises(SpiceError):
            front_noise.instance_path(name)


def test_parts_by_longest_prefix_in_both_orders():
    backward = dict(reversed(list(front_noise.GROUPS.items())))
    for name, part in DEVICES.items():
        path = front_noise.instance_path(name)
        assert front_noise.part_of(path) == part
        assert front_noise.part_of(path, backward) == part
    assert front_noise.part_of(("xmux6", "nmpn")) == "other"
    assert front_noise.part_of(("xctlex", "nin")) == "other"


def test_device_vectors_leave_out_generators():
    names = [name for name, _ in synthetic_columns(levels())]
    assert front_noise.device_vectors(names) == sorted(DEVICES)
    with pytest.raises(SpiceError):
        front_noise.device_vectors(names + ["onoise_stray"])
    with pytest.raises(SpiceError):
        front_noise.device_vectors(["frequency", "onoise_spectrum"])


def test_parts_in_either_column_order(tmp_path):
    columns = synthetic_columns(levels())
    results = []
    for order, body in (("forward", columns[1:]), ("backward", columns[:0:-1])):
        path = write_spectrum(tmp_path / f"{order}.dat", GRID, [columns[0]] + body)
        results.append(front_noise.parts_from_spectrum(*front_noise.read_spectrum(path)))
    assert results[0] == results[1]
    total, parts = results[0]
    bandwidth = 1 / (2 * front_noise.APERTURE)
    for part in front_noise.PARTS:
        power = sum(v ** 2 for n, v in levels().items() if DEVICES[n] == part)
        assert parts[part] == pytest.approx(np.sqrt(power * bandwidth), rel=0.01)
    assert total == pytest.approx(np.sqrt(sum(v ** 2 for v in parts.values())), rel=1e-6)


def test_parts_that_miss_the_total_fail(tmp_path):
    columns = synthetic_columns(levels())
    columns[-1] = ("onoise_spectrum", columns[-1][1] * 1.05)
    path = write_spectrum(tmp_path / "spectrum.dat", GRID, columns)
    with pytest.raises(SpiceError):
        front_noise.parts_from_spectrum(*front_noise.read_spectrum(path))


def test_a_part_with_no_device_fails(tmp_path):
    quiet = {n: v for n, v in levels().items() if DEVICES[n] != "mux"}
    path = write_spectrum(tmp_path / "spectrum.dat", GRID, synthetic_columns(quiet))
    with pytest.raises(SpiceError):
        front_noise.parts_from_spectrum(*front_noise.read_spectrum(path))


# ---------------------------------------------------------------- spectrum file
def test_missing_spectrum_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(deck, "run", fake_run(lambda folder: None))
    with pytest.raises(SpiceError):
        front_noise.measure("lane/noise.sp", tmp_path / "noise", "", 10)


def test_stale_spectrum_is_not_read(monkeypatch, tmp_path):
    folder = tmp_path / "noise"
    folder.mkdir()
    write_spectrum(folder / front_noise.SPECTRUM, GRID, synthetic_columns(levels()))
    monkeypatch.setattr(deck, "run", fake_run(lambda folder: None))
    with pytest.raises(SpiceError):
        front_noise.measure("lane/noise.sp", folder, "", 10)


def garble(text, how):
    lines = text.splitlines()
    words = lines[5].split()
    if how == "word":
        words[3] = "nan?"
    elif how == "nan":
        words[3] = "nan"
    elif how == "column":
        words = words[:-1]
    elif how == "negative":
        words[3] = "-" + words[3]
    elif how == "scale":
        words[1] = f"{float(words[1]) * 1.01:.8e}"
    lines[5] = " ".join(words)
    if how == "header":
        lines[0] = lines[0].replace("frequency", "time", 1)
    elif how == "short":
        lines = lines[:-3]
    elif how == "empty":
        lines = lines[:1]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["word", "nan", "column", "header", "short",
                                 "negative", "scale", "empty"])
def test_garbled_spectrum_fails(tmp_path, how):
    path = write_spectrum(tmp_path / "spectrum.dat", GRID, synthetic_columns(levels()))
    path.write_text(garble(path.read_text(), how))
    with pytest.raises(SpiceError):
        front_noise.parts_from_spectrum(*front_noise.read_spectrum(path))


def test_unshuffled_file_reads(tmp_path):
    path = write_spectrum(tmp_path / "spectrum.dat", GRID, synthetic_columns(levels()))
    frequency, names, densities = front_noise.read_spectrum(path)
    assert frequency[-1] == pytest.approx(1e12)
    assert densities.shape == (GRID.size, len(names))


# ---------------------------------------------------------------- include and figures
def test_include_sets_code_bits():
    text = front_noise.include((16, 5), 0.7)
    assert "Vup4 up4 0 0.7000" in text and "Vup0 up0 0 0" in text
    assert "Vdn0 dn0 0 0.7000" in text and "Vdn2 dn2 0 0.7000" in text
    assert "Vdn1 dn1 0 0.0000" in text
    for codes in ((32, 16), (16, -1), (16,)):
        with pytest.raises(ValueError):
            front_noise.include(codes, 0.7)


def test_figures_name_every_part():
    parts = {part: 1e-3 * (k + 1) for k, part in enumerate(front_noise.PARTS)}
    lines = front_noise.FrontNoise(2e-3, parts).figures()
    assert lines[0] == "front_noise_mv = 2"
    assert "front_noise_ctle_reference_mv = 3" in lines
    assert len(lines) == 1 + len(front_noise.PARTS)


# ---------------------------------------------------------------- through ngspice
RC_DECK = """noise: five resistors in parallel with one capacitor
* ------------------------------------------------------------------------
* rc_noise.sp: known kT/C through the front-noise reading
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- includes
.include header.spice
.include cells.spice
.include noise.inc

* ---------------------------------------------------------------- cells
.subckt leg a
R1 a 0 5k
.ends leg
.subckt pair a
Xdata a leg
Xref  a leg
.ends pair

* ---------------------------------------------------------------- source
Vpad    pad_s  0  dc 0 ac 1
Rpad    pad_s  out  5k

* ---------------------------------------------------------------- device under test
Xctle    out  pair
Xmux0    out  leg
Xladder  out  leg
Cout     out  0  1p

* ---------------------------------------------------------------- analysis
.temp 27
.noise v(out) Vpad dec 20 10meg 1t 1

* ---------------------------------------------------------------- control
.control
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectrum.dat all
echo run_done
.endc
.end
"""


def test_five_resistors_through_ngspice(monkeypatch, tmp_path):
    header, netlist = tmp_path / "corner.spice", tmp_path / "cells.spice"
    header.write_text("* no corner\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    path = tmp_path / "rc_noise.sp"
    path.write_text(RC_DECK)
    found = front_noise.measure(path, tmp_path / "run", "* no codes", 60)

    # 1 kohm in all, 200 ohm of it a part, so each part holds a fifth
    each = np.sqrt(BOLTZMANN * KELVIN / 1e-12 / 5)
    assert found.front_noise_v_rms == pytest.approx(np.sqrt(5) * each, rel=0.01)
    assert found.parts["term"] == pytest.approx(each, rel=0.01)
    assert found.parts["mux"] == pytest.approx(each, rel=0.01)
    assert found.parts["other"] == pytest.approx(each, rel=0.01)
    assert found.parts["ctle_data"] == pytest.approx(each, rel=0.01)
    assert found.parts["ctle_reference"] == pytest.approx(each, rel=0.01)
    assert found.cpu_seconds < 30
