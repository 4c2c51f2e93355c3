# ---------------------------------------------------------------------------
# test_short.py: include files, segments and figures of the short bench
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from mocpamrx import deck, lane, short, trips
from mocpamrx.pam4 import lane_symbols
from mocpamrx.spice import SpiceError

UI     = short.UI
PERIOD = short.PERIOD
VDD    = 0.7
STEP   = 0.5e-12
RAMP   = 4e-12


def parse(text):
    """Element and parameter lines by name, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line)
    out = {}
    for line in lines:
        words = line.split()
        if words[0] == ".param":
            name, value = words[1].split("=")
            out[name] = float(value)
        else:
            out[words[0]] = line
    return out


def number(word):
    return float(word[:-1]) * 1e-12 if word.endswith("p") else float(word)


def pwl_wave(line, t):
    inside = line[line.index("PWL(") + 4:line.rindex(")")]
    values = [number(w) for w in inside.split()]
    return np.interp(t, values[0::2], values[1::2])


def crossings(t, v, level):
    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


# ---------------------------------------------------------------------------
# Data and clock sources
# ---------------------------------------------------------------------------

def test_data_source_levels_edges_and_impedance():
    levels = np.array([0, 3, 1, 2, 2, 0])
    lines = parse(short.data_source(levels, VDD))
    assert lines["Rdata"].split()[1:] == ["pad_tx_s", "pad_tx", "50"]
    t = np.arange(0, short.T0 + levels.size * UI, 0.1e-12)
    v = pwl_wave(lines["Vdata"], t)

    centres = short.T0 + (np.arange(levels.size) + 0.5) * UI
    assert np.interp(centres, t, v) == pytest.approx(VDD * levels / 3, abs=1e-6)

    # the step from level 0 to 3 crosses half its swing on the boundary and
    # takes EDGE from 10% to 90%
    first = (t > short.T0 + 0.5 * UI) & (t < short.T0 + 1.5 * UI)
    middle = crossings(t[first], v[first], VDD / 2)
    assert middle == pytest.approx([short.T0 + UI], abs=0.2e-12)
    low = crossings(t[first], v[first], 0.1 * VDD)
    high = crossings(t[first], v[first], 0.9 * VDD)
    assert high - low == pytest.approx([short.EDGE], abs=0.3e-12)


@pytest.mark.parametrize("levels", [[], [0, 4, 1], [-1, 2]])
def test_data_source_of_no_pam4_level_fails(levels):
    with pytest.raises(ValueError):
        short.data_source(np.array(levels, dtype=int), VDD)


def test_clock_source_rises_each_period_from_the_first():
    words = parse(short.clock_source(VDD))["Vclock"].split()
    pulse = [number(w.strip("PULSE()")) for w in words[3:10]]
    low, high, delay, rise, fall, width, period = pulse
    assert (low, high) == (0, pytest.approx(VDD))
    assert period == pytest.approx(PERIOD)
    assert delay + rise / 2 == pytest.approx(PERIOD, abs=1e-15)
    # a linear ramp spends 80% of its time between 10% and 90%
    assert 0.8 * rise == pytest.approx(short.EDGE, abs=0.1e-12)
    assert fall == pytest.approx(rise)
    # half supply crossed for exactly one UI
    assert width + rise / 2 + fall / 2 == pytest.approx(UI, abs=1e-15)


def test_stimulus_include_stop_time_and_delay_bits():
    levels = lane_symbols(40, 0x1357, 0x52C9)
    steps = [(5, 1e-9), (127, 1.5e-9), (64, 2e-9)]
    text, t_stop = short.stimulus_include(levels, VDD, steps)
    lines = parse(text)
    assert t_stop == pytest.approx(short.T0 + 40 * UI)
    assert lines["tstop"] == pytest.approx(t_stop, rel=1e-6)
    t = np.array([1.25e-9, 1.75e-9, 2.25e-9])
    for bit in range(7):
        wanted = [VDD * ((code >> bit) & 1) for code, _ in steps]
        assert pwl_wave(lines[f"Vdelay{bit}"], t) == pytest.approx(wanted, abs=1e-9)


def test_stimulus_include_without_steps_has_no_delay_sources():
    text, _ = short.stimulus_include(np.array([0, 1, 2, 3]), VDD)
    assert not any(name.startswith("Vdelay") for name in parse(text))


@pytest.mark.parametrize("code", [128, -1, 2.5])
def test_stimulus_include_delay_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        short.stimulus_include(np.array([0, 1, 2, 3]), VDD, [(0, 1e-9), (code, 1.5e-9)])


# ---------------------------------------------------------------------------
# Initial conditions
# ---------------------------------------------------------------------------

def ic_values(text):
    assert text.startswith(".ic ")
    out = {}
    for word in text.split()[1:]:
        name, value = word.split("=")
        out[name[2:-1]] = float(value)
    return out


def test_initial_include_ladder_and_each_dac_output():
    table = np.linspace(0.245, 0.455, 256)
    codes = [0, 40, 128, 255, 90, 200]
    values = ic_values(short.initial_include(VDD, codes, table))
    assert values["taps0"] == pytest.approx(0.35 * VDD, abs=1e-5)
    assert values["taps16"] == pytest.approx(0.65 * VDD, abs=1e-5)
    assert values["v50"] == pytest.approx(VDD / 2, abs=1e-5)
    for s, code in enumerate(codes):
        assert values[f"xslice{s}.vth"] == pytest.approx(table[code], abs=1e-5)
        nodes = trips.selector_levels(code, VDD)
        assert values[f"xslice{s}.xth.fine0"] == pytest.approx(nodes["fine0"], abs=1e-5)
    assert not any(name.startswith("xlane") for name in values)


@pytest.mark.parametrize("codes", [[0, 0, 0, 0, 0, 256], [0, 0, -1, 0, 0, 0]])
def test_initial_include_code_outside_the_table_fails(codes):
    with pytest.raises(ValueError):
        short.initial_include(VDD, codes, np.zeros(256))


# ---------------------------------------------------------------------------
# Front run and segments
# ---------------------------------------------------------------------------

def test_front_steps_hold_each_anchor_inside_the_front_run():
    steps = short.front_steps()
    assert [code for code, _ in steps] == short.ANCHORS
    starts = np.array([start for _, start in steps])
    assert starts[0] == pytest.approx(short.SETTLE * PERIOD)
    assert np.diff(starts) == pytest.approx(short.HOLD * PERIOD)
    assert starts[-1] + short.HOLD * PERIOD <= short.T0 + short.FRONT * UI


def test_segments_check_one_contiguous_stretch():
    levels = lane_symbols(short.CHECKED + short.WARM + short.TAIL, 0x1357, 0x52C9)
    checked = [short.segment_symbols(levels, k)[short.WARM:short.WARM + short.PER_SEGMENT]
               for k in range(short.SEGMENTS)]
    assert all(part.size == short.PER_SEGMENT for part in checked)
    assert np.array_equal(np.concatenate(checked),
                          levels[short.WARM:short.WARM + short.CHECKED])
    assert short.segment_symbols(levels, short.SEGMENTS - 1).size == \
        short.WARM + short.PER_SEGMENT + short.TAIL


def demux_columns(levels, wrong=None):
    """Demux words of the given symbols as the short deck writes them, words
    changing between the edges of clk1. wrong = (slicer, symbol) flips one
    decision."""
    words = levels.size // 8
    t = np.arange(0, (words + 1) * 4 * PERIOD, STEP)
    clk1 = np.where(np.mod(t - 40e-12, 8 * PERIOD) < 4 * PERIOD, VDD, 0.0)
    clk1[t < 40e-12] = 0.0
    columns = {"v(clk1)": np.convolve(clk1, np.ones(8) / 8, mode="same")}
    index = np.clip(np.floor((t - 290e-12) / (4 * PERIOD)).astype(int), 0, words - 1)
    for slicer, (phase, eye) in enumerate(lane.SLICERS):
        decisions = (levels[phase::2] > eye).astype(int)
        if wrong and wrong[0] == slicer:
            decisions[wrong[1] // 2] ^= 1
        for bit in range(4):
            columns[f"v(dq{slicer}_{bit})"] = VDD * decisions[4 * index + bit]
    for name in list(short.PHASE_INPUT.values()) + list(short.PHASE_CLOCK.values()):
        columns[name] = np.zeros_like(t)
    return t, columns


@pytest.fixture(scope="module")
def part():
    return lane_symbols(short.WARM + short.PER_SEGMENT + short.TAIL, 0x1357, 0x52C9)


def padded(part):
    """The segment's symbols behind 16 leading ones, so that the first word
    after the decode's start holds symbols before the checked stretch."""
    return np.concatenate([np.ones(16, dtype=part.dtype), part])


def test_segment_figures_of_a_clean_segment(part):
    t, columns = demux_columns(padded(part))
    found = short.segment_figures(t, columns, part, VDD)
    assert found["errors"] == 0
    assert found["compared"] == short.PER_SEGMENT
    assert sum(found["split"].values()) == 0


@pytest.mark.parametrize("slicer", [1, 5])
def test_segment_figures_place_one_wrong_decision(part, slicer):
    sent = part[short.WARM:short.WARM + short.PER_SEGMENT]
    phase = lane.SLICERS[slicer][0]
    # a checked symbol of this slicer's phase, which decides position 16 + symbol
    symbol = next(n for n in range(10, sent.size)
                  if (16 + short.WARM + n) % 2 == phase)
    t, columns = demux_columns(padded(part), (slicer, 16 + short.WARM + symbol))
    found = short.segment_figures(t, columns, part, VDD)
    assert found["errors"] == 1
    level = int(sent[symbol])
    assert found["split"][f"errors_slicer{slicer}_level{level}"] == 1
    assert found["split"][f"errors_phase{phase}"] == 1
    assert found["split"][f"errors_phase{1 - phase}"] == 0


def test_segment_figures_without_a_demux_output_fail(part):
    t, columns = demux_columns(padded(part))
    del columns["v(dq3_2)"]
    with pytest.raises(KeyError):
        short.segment_figures(t, columns, part, VDD)


# ---------------------------------------------------------------------------
# Figures over the segments
# ---------------------------------------------------------------------------

def segment(errors, compared, phase0=0, latency=30):
    split = {"errors_phase0": phase0, "errors_phase1": errors - phase0,
             "errors_slicer2_level3": errors}
    return dict(errors=errors, compared=compared, latency=latency, split=split)


CODES = lane.Codes(term=(14, 17), delay=71, thresholds=[90, 128, 166, 92, 127, 164],
                   boost=0)


def test_figures_sum_the_segments_in_either_order():
    parts = [segment(0, 64), segment(3, 64, phase0=1, latency=31), segment(1, 63)]
    for order in (parts, parts[::-1]):
        out = short.figures(order, CODES, {"offset": False, "fine_delay": True})
        assert out["symbols"] == 191
        assert out["symbol_errors"] == 4
        assert out["errors_phase0"] == 1
        assert out["errors_phase1"] == 3
        assert out["errors_slicer2_level3"] == 4
        assert out["latency_symbols"] == 31
        assert out["training_flags"] == 1
        assert out["flag_fine_delay"] == 1 and out["flag_offset"] == 0
        assert [out[f"threshold_code_{k}"] for k in range(6)] == CODES.thresholds
        assert (out["delay_code"], out["term_up_code"], out["term_dn_code"]) == (71, 14, 17)


def test_figures_of_no_segment_fail():
    with pytest.raises(ValueError):
        short.figures([], CODES, {})


def test_figures_of_segments_split_differently_fail():
    odd = segment(1, 64)
    odd["split"] = {"errors_phase0": 1}
    with pytest.raises(ValueError):
        short.figures([segment(0, 64), odd], CODES, {})


def eye(height, width):
    eyes = [SimpleNamespace(height=height + 0.01 * k, width=width + 0.01 * k)
            for k in range(3)]
    return SimpleNamespace(worst_height=height, worst_width=width, eyes=eyes)


@pytest.mark.parametrize("first, second", [((0.030, 0.60), (0.024, 0.66)),
                                           ((0.024, 0.66), (0.030, 0.60))])
def test_eye_figures_take_the_worse_phase_in_either_order(first, second):
    out = lane.eye_figures({0: eye(*first), 1: eye(*second)})
    assert out["eye_height_mv"] == pytest.approx(24.0)
    assert out["eye_width_ui"] == pytest.approx(0.60)
    assert out["eye_phase0_height_mv"] == pytest.approx(first[0] * 1e3)
    assert out["eye_phase1_width_ui"] == pytest.approx(second[1])
    assert out["eye_phase0_high_height_mv"] == pytest.approx(first[0] * 1e3 + 20)
    assert out["eye_phase1_mid_width_ui"] == pytest.approx(second[1] + 0.01)


# ---------------------------------------------------------------------------
# Runs that return too little
# ---------------------------------------------------------------------------

def context(tmp_path):
    return SimpleNamespace(vdd=VDD, folder=tmp_path, timeout=60, corner="tt",
                           values=lane.mismatch())


def fake_run(write):
    def run(name, folder, includes, timeout, part=None):
        folder.mkdir(parents=True, exist_ok=True)
        write(folder)
        return {}
    return run


def test_run_short_cut_short_fails(monkeypatch, tmp_path):
    levels = np.array([0, 1, 2, 3] * 4)

    def write(folder):
        header = " ".join(f"time {name}" for name in short.VECTORS)
        row = " ".join(f"{1e-10:.3e} 0.0" for _ in short.VECTORS)
        (folder / "short.dat").write_text(header + "\n" + row + "\n" + row + "\n")

    monkeypatch.setattr(deck, "run", fake_run(write))
    with pytest.raises(SpiceError):
        short.run_short(context(tmp_path), "segment0", levels, CODES, np.zeros(256))


def test_run_short_with_a_garbled_header_fails(monkeypatch, tmp_path):
    levels = np.array([0, 1, 2, 3] * 4)

    def write(folder):
        header = " ".join(f"time {name}" for name in short.VECTORS[::-1])
        row = " ".join(f"{1e-8:.3e} 0.0" for _ in short.VECTORS)
        (folder / "short.dat").write_text(header + "\n" + row + "\n" + row + "\n")

    monkeypatch.setattr(deck, "run", fake_run(write))
    with pytest.raises(SpiceError):
        short.run_short(context(tmp_path), "segment0", levels, CODES, np.zeros(256))


def test_front_noise_without_its_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(deck, "run", fake_run(lambda folder: None))
    with pytest.raises(SpiceError):
        short.front_noise(context(tmp_path), CODES)


def test_main_without_the_signoff_files_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SpiceError):
        short.main()


# ---------------------------------------------------------------- settled start
def test_initial_include_takes_the_settled_state():
    dac_table = np.linspace(0.245, 0.455, 256)
    state = {"v50": 0.3498, "xctle.cm": 0.41, "xdelay.foot2": 0.3,
             "code0_1": 0.7, "xslice2.vth": 0.2}
    text = short.initial_include(0.7, [90] * 6, dac_table, state)
    assert "v(v50)=0.34980" in text and "v(xctle.cm)=0.41000" in text
    assert "xdelay" not in text and "code0_1" not in text
    assert f"v(xslice2.vth)={dac_table[90]:.5f}" in text


def test_initial_include_without_state_holds_the_references():
    text = short.initial_include(0.7, [90] * 6, np.linspace(0.245, 0.455, 256))
    assert "v(xslice5.xslicer.ref)=0.35000" in text and "v(v50)=0.35000" in text
