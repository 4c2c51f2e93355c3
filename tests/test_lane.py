# ---------------------------------------------------------------------------
# test_lane.py: include files, decode, tables and figures of the lane bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mocpamrx import lane, trips
from mocpamrx.measure import EyeOpening, Pam4Eye
from mocpamrx.pam4 import lane_symbols

UI     = lane.UI
PERIOD = lane.PERIOD
VDD    = 0.7
STEP   = 0.5e-12
RAMP   = 4e-12
VOLTS  = np.array([-0.09, -0.03, 0.03, 0.09])


def logic(t, rises, falls, high=VDD):
    """Logic wave with linear edges of RAMP centred on each event, low first.
    Events that would not finish inside t are left out."""
    events = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    events = [e for e in events if e[0] + RAMP / 2 < t[-1]]
    assert all(a[1] != b[1] for a, b in zip(events, events[1:]))
    assert not events or events[0][1] == 1
    times, values = [t[0]], [0.0]
    for time, level in events:
        times += [time - RAMP / 2, time + RAMP / 2]
        values += [high * (1 - level), high * level]
    times.append(t[-1])
    values.append(values[-1])
    return np.interp(t, times, values)


def clock(t, first_rise, period=PERIOD, high=UI):
    """Clock of the given period, rising through half supply at first_rise + k period."""
    start = first_rise - np.ceil((first_rise - t[0]) / period) * period
    rises = np.arange(start, t[-1], period)
    rises = rises[rises - RAMP > t[0]]
    return logic(t, rises, rises + high)


def flat_top_wave(t, levels, volts, t_first, hold=0.7):
    """Each symbol flat over hold of its UI around t_first + n UI, linear between."""
    centres = t_first + UI * np.arange(levels.size)
    times = np.ravel([centres - hold * UI / 2, centres + hold * UI / 2], "F")
    return np.interp(t, times, np.repeat(volts[levels], 2))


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


def pwl_corners(line):
    inside = line[line.index("PWL(") + 4:line.rindex(")")]
    values = [number(w) for w in inside.split()]
    return np.array(values[0::2]), np.array(values[1::2])


# ---------------------------------------------------------------------------
# Demux words and decode
# ---------------------------------------------------------------------------

def demux_columns(levels, clk1_rise=40e-12, change=290e-12):
    """Demux outputs of the given symbols, words changing between clk1 edges.

    Word w of each demux holds decisions 4w..4w+3 of its phase and changes at
    change + w x 500 ps; clk1 rises at clk1_rise + k ns and falls 500 ps later.
    """
    words = levels.size // 8
    t = np.arange(0, (words + 1) * 4 * PERIOD, STEP)
    columns = {"v(clk1)": clock(t, clk1_rise, 8 * PERIOD, 4 * PERIOD)}
    index = np.clip(np.floor((t - change) / (4 * PERIOD)).astype(int), 0, words - 1)
    for slicer, (phase, eye) in enumerate(lane.SLICERS):
        decisions = (levels[phase::2] > eye).astype(int)
        for bit in range(4):
            columns[f"v(dq{slicer}_{bit})"] = VDD * decisions[4 * index + bit]
    return t, columns


@pytest.fixture(scope="module")
def pattern():
    return lane_symbols(800, 0x7FFF, 0x1D2B)


def test_decode_gives_every_slicer_its_decisions(pattern):
    t, columns = demux_columns(pattern)
    streams = lane.decode(t, columns, VDD, 100e-12)

    assert sorted(streams) == list(range(6))
    for slicer, (phase, eye) in enumerate(lane.SLICERS):
        wanted = (pattern[phase::2] > eye).astype(int)
        assert np.array_equal(streams[slicer], wanted)


def test_phase_levels_of_decoded_streams(pattern):
    t, columns = demux_columns(pattern)
    group = lane.phase_levels(lane.decode(t, columns, VDD, 100e-12))
    assert np.array_equal(group[0], pattern[0::2])
    assert np.array_equal(group[1], pattern[1::2])


def test_decode_from_a_later_edge_drops_the_words_before(pattern):
    t, columns = demux_columns(pattern)
    streams = lane.decode(t, columns, VDD, 3.1e-9)
    # edges from 3.54 ns read words 6 onwards
    assert np.array_equal(streams[4], (pattern[1::2] > 1).astype(int)[24:])


def test_decode_fails_without_clock_edges(pattern):
    t, columns = demux_columns(pattern)
    columns["v(clk1)"] = np.zeros_like(t)
    with pytest.raises(lane.SpiceError):
        lane.decode(t, columns, VDD, 0.0)


def test_decode_fails_with_too_few_edges(pattern):
    t, columns = demux_columns(pattern)
    with pytest.raises(lane.SpiceError):
        lane.decode(t, columns, VDD, t[-1] - 3e-9)


def test_decode_fails_on_missing_output(pattern):
    t, columns = demux_columns(pattern)
    del columns["v(dq4_2)"]
    with pytest.raises(KeyError):
        lane.decode(t, columns, VDD, 0.0)


def test_interleave_in_both_orders():
    group = {0: np.array([0, 1, 2]), 1: np.array([3, 2, 1])}
    assert lane.interleave(group, 0).tolist() == [0, 3, 1, 2, 2, 1]
    assert lane.interleave(group, 1).tolist() == [3, 0, 2, 1, 1, 2]


def test_interleave_of_unequal_phases_fails():
    with pytest.raises(ValueError):
        lane.interleave({0: np.array([0, 1, 2]), 1: np.array([3, 2])}, 0)
    with pytest.raises(ValueError):
        lane.interleave({0: np.array([0, 1]), 1: np.array([3, 2, 1])}, 1)


# ---------------------------------------------------------------------------
# Compare and error split
# ---------------------------------------------------------------------------

def streams_of(group):
    return {phase * 3 + eye: (group[phase] > eye).astype(np.int8)
            for phase, eye in lane.SLICERS}


def received(levels, offset, first, count=lane.PER_SEGMENT // 2 + 22):
    stream = levels[offset:offset + 2 * count]
    return {first: stream[0::2].copy(), 1 - first: stream[1::2].copy()}


@pytest.fixture(scope="module")
def sequence():
    return lane.symbols(lane.WARM + lane.PER_SEGMENT + 400)


def sent_of(levels):
    return levels[lane.WARM:lane.WARM + lane.PER_SEGMENT]


@pytest.mark.parametrize("first", [0, 1])
@pytest.mark.parametrize("latency", [20, 21])
def test_compare_finds_either_phase_order(sequence, first, latency):
    group = received(sequence, lane.WARM - latency, first)
    result = lane.compare(sent_of(sequence), streams_of(group))
    assert result == (0, lane.PER_SEGMENT, latency, first)


@pytest.mark.parametrize("first", [0, 1])
def test_compare_counts_planted_errors(sequence, first):
    group = received(sequence, lane.WARM - 20, first)
    group[0][30] = (group[0][30] + 1) % 4
    group[1][50] = (group[1][50] + 2) % 4
    errors, compared, latency, order = lane.compare(sent_of(sequence), streams_of(group))
    assert (errors, compared, latency, order) == (2, lane.PER_SEGMENT, 20, first)


def test_compare_counts_a_dead_stream(sequence):
    length = lane.PER_SEGMENT // 2 + 22
    dead = {0: np.zeros(length, dtype=np.int8), 1: np.zeros(length, dtype=np.int8)}
    sent = sent_of(sequence)
    errors, compared, _, _ = lane.compare(sent, streams_of(dead))
    assert compared == lane.PER_SEGMENT
    assert errors == np.count_nonzero(sent)


def test_compare_counts_one_dead_phase(sequence):
    group = received(sequence, lane.WARM - 20, 0)
    group[1][:] = 0
    sent = sent_of(sequence)
    errors, _, latency, first = lane.compare(sent, streams_of(group))
    assert (latency, first) == (20, 0)
    assert errors == np.count_nonzero(sent[1::2])


def test_compare_of_too_short_a_stream_fails(sequence):
    group = received(sequence, lane.WARM - 20, 0, count=40)
    with pytest.raises(ValueError):
        lane.compare(sent_of(sequence), streams_of(group))


def plant(sequence, first, latency, slicer, level):
    """Streams with one decision of one slicer flipped on a symbol of the level."""
    phase, eye = lane.SLICERS[slicer]
    group = received(sequence, lane.WARM - latency, first)
    streams = streams_of(group)
    sent = sent_of(sequence)
    for n in range(10, sent.size):
        m = n + latency
        if sent[n] == level and (first + m) % 2 == phase:
            streams[slicer][m // 2] ^= 1
            return sent, streams
    raise AssertionError("no symbol of that level on that phase")


@pytest.mark.parametrize("first, latency", [(0, 20), (1, 20), (0, 21), (1, 21)])
@pytest.mark.parametrize("slicer, level", [
    (0, 0), (0, 1), (1, 1), (1, 2), (2, 2), (2, 3),
    (3, 0), (4, 2), (5, 3),
])
def test_error_split_names_phase_slicer_and_level(sequence, first, latency, slicer,
                                                  level):
    sent, streams = plant(sequence, first, latency, slicer, level)
    assert lane.compare(sent, streams)[2:] == (latency, first)
    split = lane.error_split(sent, streams, latency, first)

    phase = lane.SLICERS[slicer][0]
    wanted = {f"errors_phase{p}": int(p == phase) for p in (0, 1)}
    wanted.update({f"errors_slicer{s}_level{k}": int((s, k) == (slicer, level))
                   for s in range(6) for k in range(4)})
    assert split == wanted


@pytest.mark.parametrize("slicer, level", [(2, 1), (0, 3), (5, 0)])
def test_error_split_names_the_slicer_of_a_bubble(sequence, slicer, level):
    # the upper slicer firing on level 1 leaves the thermometer code 101
    sent, streams = plant(sequence, 0, 20, slicer, level)
    split = lane.error_split(sent, streams, 20, 0)
    assert split[f"errors_slicer{slicer}_level{level}"] == 1
    assert sum(v for k, v in split.items() if k.startswith("errors_slicer")) == 1


def test_error_split_with_a_phase_missing_fails(sequence):
    group = received(sequence, lane.WARM - 20, 0)
    streams = streams_of(group)
    del streams[4]
    with pytest.raises(KeyError):
        lane.error_split(sent_of(sequence), streams, 20, 0)


# ---------------------------------------------------------------------------
# Eye centre, phase error and supply mean
# ---------------------------------------------------------------------------

def eye_of(phases, widths, voltages=(0.0, 0.0, 0.0)):
    eyes = tuple(EyeOpening(0.05, w, p, v, False)
                 for p, w, v in zip(phases, widths, voltages))
    return Pam4Eye(eyes, 0.05, min(widths), 500)


def test_common_centre_is_middle_of_shared_opening():
    # open intervals [-10, 20], [-5, 25] and [-15, 15] ps share [-5, 15]
    eye = eye_of([5e-12, 10e-12, 0.0], [30e-12 / UI] * 3)
    assert lane.common_centre(eye) * 1e12 == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("phases, centre", [
    ([-5e-12, 0.0, -10e-12], -5.0),
    ([-10e-12, 0.0, -5e-12], -5.0),
    ([0.0, 6e-12, 2e-12], 3.0),
    ([6e-12, 2e-12, 0.0], 3.0),
])
def test_common_centre_in_either_order(phases, centre):
    eye = eye_of(phases, [20e-12 / UI] * 3)
    assert lane.common_centre(eye) * 1e12 == pytest.approx(centre, abs=1e-6)


def test_common_centre_of_unequal_widths():
    # [-2, 2] inside [-20, 20] and [-15, 25]
    eye = eye_of([0.0, 0.0, 5e-12], [4e-12 / UI, 40e-12 / UI, 40e-12 / UI])
    assert lane.common_centre(eye) * 1e12 == pytest.approx(0.0, abs=1e-6)
    eye = eye_of([0.0, 0.0, 5e-12], [40e-12 / UI, 40e-12 / UI, 4e-12 / UI])
    assert lane.common_centre(eye) * 1e12 == pytest.approx(5.0, abs=1e-6)


def test_common_centre_of_eyes_open_at_no_common_phase_fails():
    eye = eye_of([-20e-12, 0.0, 20e-12], [10e-12 / UI] * 3)
    with pytest.raises((ValueError, lane.SpiceError)):
        lane.common_centre(eye)


def segment_time():
    return np.arange(0.0, lane.T0 + (lane.WARM + lane.PER_SEGMENT + lane.TAIL) * UI,
                     STEP)


@pytest.mark.parametrize("shift_ps", [3.0, -2.0, 0.0, 20.0, -25.0])
@pytest.mark.parametrize("phase", [0, 1])
def test_phase_error_known_offset(shift_ps, phase):
    t = segment_time()
    t_first, centre = 540e-12, 10e-12
    edges = clock(t, t_first + centre + phase * UI + shift_ps * 1e-12)
    error = lane.phase_error(t, edges, t_first, centre, VDD)
    assert error * 1e12 == pytest.approx(shift_ps, abs=0.01)


def test_phase_error_counts_rising_edges_only():
    t = segment_time()
    t_first, centre = 540e-12, 0.0
    # high for 50 ps, so the falling edges sit 50 ps after the rising ones
    edges = clock(t, t_first + 4e-12, high=50e-12)
    assert lane.phase_error(t, edges, t_first, centre, VDD) * 1e12 == \
        pytest.approx(4.0, abs=0.01)


def test_phase_error_without_edges_fails():
    t = segment_time()
    with pytest.raises(lane.SpiceError):
        lane.phase_error(t, np.zeros_like(t), 540e-12, 0.0, VDD)


def test_mean_between_constant_and_ramp():
    t = np.linspace(0, 1e-9, 1001)
    assert lane.mean_between(t, np.full(t.size, -2e-3), 0.2e-9, 0.8e-9) == \
        pytest.approx(-2e-3, rel=1e-9)
    assert lane.mean_between(t, t * 1e9, 0.0, 1e-9) == pytest.approx(0.5, rel=1e-9)
    assert lane.mean_between(t, t * 1e9, 0.2e-9, 0.4e-9) == pytest.approx(0.3, rel=1e-9)


def test_mean_between_takes_only_the_window():
    t = np.linspace(0, 1e-9, 1001)
    y = np.where(t < 0.5e-9, -1e-3, -3e-3)
    assert lane.mean_between(t, y, 0.6e-9, 0.9e-9) == pytest.approx(-3e-3, rel=1e-9)
    assert lane.mean_between(t, y, 0.1e-9, 0.4e-9) == pytest.approx(-1e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(2e-9, 3e-9), (0.8e-9, 0.2e-9)])
def test_mean_between_outside_the_waveform_fails(start, stop):
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises((ValueError, IndexError, lane.SpiceError)):
        lane.mean_between(t, np.ones(t.size), start, stop)


# ---------------------------------------------------------------------------
# Include files
# ---------------------------------------------------------------------------

def test_mismatch_include_names_and_values():
    values = {"ctle": {"dvt_in": 0.0012345, "dvt_ref_p": -0.0021},
              "slice3": {"dvt_inp": -0.0123456, "dvt_thn": 0.015}}
    lines = lane.mismatch_include(values).splitlines()
    assert lines == [".param mm_ctle_in=0.001234",
                     ".param mm_ctle_ref_p=-0.002100",
                     ".param mm_slice3_inp=-0.012346",
                     ".param mm_slice3_thn=0.015000"]


def test_mismatch_include_of_the_lane_seed():
    values = lane.mismatch()
    params = parse(lane.mismatch_include(values))
    assert sorted(values) == sorted(["ctle", "crx"] + [f"slice{s}" for s in range(6)])
    for s in range(6):
        for name in ("inp", "inn", "thp", "thn"):
            assert params[f"mm_slice{s}_{name}"] == \
                pytest.approx(values[f"slice{s}"][f"dvt_{name}"], abs=5e-7)
    spread = np.array(list(params.values()))
    assert 0.005 < spread.std() < 0.03
    assert lane.mismatch() == values


def test_mismatch_include_garbled_value_fails():
    with pytest.raises((TypeError, ValueError)):
        lane.mismatch_include({"slice0": {"dvt_inp": None}})


def static_levels(text):
    """Static level of every net: its value, or the end of a ramp from zero."""
    out = {}
    for line in text.splitlines():
        name, net, ground, *value = line.split()
        assert name == f"V{net}" and ground == "0"
        value = " ".join(value)
        if value == "0":
            out[net] = 0.0
        else:
            assert value.startswith("pwl(0 0 ")
            ramp, level = value[len("pwl(0 0 "):-1].split()
            assert float(ramp) == pytest.approx(lane.RAMP, abs=1e-18)
            out[net] = float(level)
    return out


def test_codes_include_every_bit_as_a_static_level():
    thresholds = [0, 1, 128, 255, 0b10100101, 77]
    codes = lane.Codes(term=(0b10110, 0b00001), delay=0b1010011, thresholds=thresholds,
                       sel=2, cal_en=1, boost=0)
    levels = static_levels(lane.codes_include(codes, VDD))

    def bits(prefix, value, width):
        return {f"{prefix}{k}": VDD * ((value >> k) & 1) for k in range(width)}

    wanted = {**bits("up", 0b10110, 5), **bits("dn", 0b00001, 5),
              "cal_en": VDD, "boost": 0.0, **bits("delay", 0b1010011, 7)}
    for s, code in enumerate(thresholds):
        wanted.update(bits(f"sel{s}_", 2, 2))
        wanted.update(bits(f"code{s}_", code, 8))
    assert levels == pytest.approx(wanted, abs=1e-4)
    assert len(levels) == 10 + 2 + 7 + 6 * 10


def test_codes_include_without_the_delay():
    levels = static_levels(lane.codes_include(lane.Codes(delay=127), VDD,
                                              with_delay=False))
    assert not any(net.startswith("delay") for net in levels)
    assert len(levels) == 10 + 2 + 6 * 10
    assert levels["code0_7"] == VDD and levels["code0_6"] == 0.0
    assert levels["boost"] == VDD


@pytest.mark.parametrize("field, value", [
    ("thresholds", [128, 128, 256, 128, 128, 128]),
    ("thresholds", [128, -1, 128, 128, 128, 128]),
    ("thresholds", [128] * 5),
    ("term", (32, 16)),
    ("delay", 128),
])
def test_codes_include_code_out_of_range_fails(field, value):
    codes = lane.Codes()
    setattr(codes, field, value)
    with pytest.raises((ValueError, IndexError)):
        lane.codes_include(codes, VDD)


def test_initial_include_names_and_values():
    dac_table = 0.245 + 0.00082 * np.arange(256)
    thresholds = [68, 128, 188, 72, 132, 192]
    text = lane.initial_include(VDD, thresholds, dac_table)
    assert text.startswith(".ic ")
    values = {}
    for word in text[4:].split():
        node, value = word.split("=")
        assert node.startswith("v(") and node.endswith(")")
        values[node[2:-1]] = float(value)

    assert values["xlane.taps0"] == pytest.approx(0.245, abs=1e-5)
    assert values["xlane.taps8"] == pytest.approx(0.35, abs=1e-5)
    assert values["xlane.taps16"] == pytest.approx(0.455, abs=1e-5)
    assert values["xlane.v50"] == pytest.approx(0.35, abs=1e-5)
    assert values["xlane.xclk_rx.x"] == pytest.approx(0.35, abs=1e-5)
    assert values["xlane.xclk_rx.y1"] == pytest.approx(0.35, abs=1e-5)
    for s, code in enumerate(thresholds):
        assert values[f"xlane.xslice{s}.vth"] == pytest.approx(dac_table[code], abs=1e-5)
        # the fine string spans the two coarse taps that the code selects
        low, high = 0.245 + 0.0131250 * (code >> 4), 0.245 + 0.0131250 * ((code >> 4) + 1)
        assert values[f"xlane.xslice{s}.xth.fine0"] == pytest.approx(low, abs=1e-5)
        assert values[f"xlane.xslice{s}.xth.fine16"] == pytest.approx(high, abs=1e-5)
        assert values[f"xlane.xslice{s}.xth.code0b"] == \
            pytest.approx(0.0 if code & 1 else VDD, abs=1e-5)
        assert values[f"xlane.xslice{s}.xslicer.ref"] == pytest.approx(0.35, abs=1e-5)
    assert len(values) == 17 + 3 + 6 * (len(trips.selector_levels(0, VDD)) + 1)


@pytest.mark.parametrize("thresholds, size", [
    ([128, 128, 256, 128, 128, 128], 256),
    ([128, 128, 128, 128, 128, 200], 150),
    ([128, -1, 128, 128, 128, 128], 256),
])
def test_initial_include_code_outside_the_table_fails(thresholds, size):
    dac_table = 0.245 + 0.00082 * np.arange(size)
    with pytest.raises((ValueError, IndexError)):
        lane.initial_include(VDD, thresholds, dac_table)


STIMULUS_LEVELS = np.array([0, 1, 2, 3, 3, 2, 1, 0, 2, 0, 3, 1, 1, 3, 0, 2])


def test_stimulus_include_stop_time_and_data_bits():
    text, t_stop = lane.stimulus_include(STIMULUS_LEVELS, VDD)
    lines = parse(text)
    assert t_stop * 1e12 == pytest.approx(500.0 + 16 * 62.5, abs=1e-6)
    assert lines["tstop"] * 1e12 == pytest.approx(1500.0, abs=1e-3)

    # driver bits: two units on the MSB, one on the LSB
    msb, lsb = STIMULUS_LEVELS >> 1, STIMULUS_LEVELS & 1
    start = lane.T0 - UI / 2
    for name, bits in (("dm", msb), ("dl", lsb)):
        for phase in (0, 1):
            times, values = pwl_corners(lines[f"V{name}{phase}"])
            stream = bits[phase::2]
            centres = start + (np.arange(stream.size) + 0.5) * PERIOD
            assert np.interp(centres, times, values) == pytest.approx(VDD * stream,
                                                                      abs=1e-9)
            for j in np.flatnonzero(np.diff(stream)) + 1:
                assert np.interp(start + j * PERIOD, times, values) == \
                    pytest.approx(VDD / 2, abs=1e-6)
            assert lines[f"R{name}{phase}"].split()[1:] == \
                [f"{name}{phase}_s", f"{name}{phase}", "50"]


def test_stimulus_include_tx_clock():
    text, _ = lane.stimulus_include(STIMULUS_LEVELS, VDD)
    lines = parse(text)
    for name, first in (("tclk", 125.0), ("tclkb", 187.5)):
        line = lines[f"V{name}"]
        low, high, delay, rise, fall, width, period = \
            [float(x) for x in line[line.index("PULSE(") + 6:-1].split()]
        assert (low, high) == (0.0, pytest.approx(VDD))
        assert (delay + rise / 2) * 1e12 == pytest.approx(first, abs=1e-3)
        assert (rise / 2 + width + fall / 2) * 1e12 == pytest.approx(62.5, abs=1e-3)
        assert period * 1e12 == pytest.approx(125.0, abs=1e-3)
        assert rise * 0.8 * 1e12 == pytest.approx(15.0, abs=1e-3)


def test_stimulus_include_delay_steps():
    steps = [(5, 1.0e-9), (100, 1.5e-9), (3, 2.0e-9), (127, 2.5e-9)]
    text, _ = lane.stimulus_include(STIMULUS_LEVELS, VDD, steps)
    lines = parse(text)
    bits = [pwl_corners(lines[f"Vdelay{bit}"]) for bit in range(7)]

    def code_at(time):
        levels = [np.interp(time, times, values) for times, values in bits]
        assert all(v == pytest.approx(0.0) or v == pytest.approx(VDD) for v in levels)
        return sum(int(v > VDD / 2) << bit for bit, v in enumerate(levels))

    assert code_at(0.5e-9) == 5
    assert [code_at(start + 0.25e-9) for _, start in steps] == [5, 100, 3, 127]
    assert "Vdelay0" not in lane.stimulus_include(STIMULUS_LEVELS, VDD)[0]


@pytest.mark.parametrize("levels, steps", [
    (np.array([0, 1, 4, 2]), None),
    (np.array([], dtype=int), None),
    (STIMULUS_LEVELS, [(5, 1.0e-9)]),
])
def test_stimulus_include_garbled_fails(levels, steps):
    with pytest.raises((ValueError, IndexError)):
        lane.stimulus_include(levels, VDD, steps)


# ---------------------------------------------------------------------------
# Anchor instants and circular mean
# ---------------------------------------------------------------------------

def test_circular_mean_across_the_wrap():
    assert lane.circular_mean([PERIOD - 2e-12, 6e-12], PERIOD) * 1e12 == \
        pytest.approx(2.0, abs=1e-6)
    assert lane.circular_mean([6e-12, PERIOD - 2e-12], PERIOD) * 1e12 == \
        pytest.approx(2.0, abs=1e-6)
    assert lane.circular_mean([2e-12, PERIOD - 6e-12], PERIOD) * 1e12 == \
        pytest.approx(123.0, abs=1e-6)
    assert lane.circular_mean([10e-12, 10e-12 + PERIOD, 10e-12 - 3 * PERIOD],
                              PERIOD) * 1e12 == pytest.approx(10.0, abs=1e-6)
    assert lane.circular_mean([30e-12], PERIOD) * 1e12 == pytest.approx(30.0, abs=1e-6)


def test_circular_mean_stays_inside_the_period():
    mean = lane.circular_mean([PERIOD - 3e-12, 3e-12], PERIOD)
    assert 0.0 <= mean < PERIOD
    assert min(mean, PERIOD - mean) * 1e12 == pytest.approx(0.0, abs=1e-6)


def test_circular_mean_of_nothing_fails():
    with pytest.raises((ValueError, IndexError)):
        lane.circular_mean([], PERIOD)


# instant of each anchor, in increasing order so the edges never cross
ANCHOR_DELAYS = np.array([0.5, 18, 35, 52, 70, 87, 105, 124.5]) * 1e-12


def front_clock(delays):
    """Clock whose first two edges in each hold keep the previous anchor's
    instant and whose last two take the new one."""
    steps = lane.front_delay_steps()
    t = np.arange(0.0, steps[-1][1] + (lane.HOLD + 2) * PERIOD, STEP)
    rises = []
    for m in range(int(t[-1] / PERIOD) - 1):
        time = m * PERIOD
        k = int((time - steps[0][1]) // (lane.HOLD * PERIOD))
        within = (time - steps[0][1]) / PERIOD - k * lane.HOLD
        if k < 0:
            k = 0
        elif k >= len(delays):
            k = len(delays) - 1
        elif within < 2 and k > 0:
            k -= 1
        rises.append(time + delays[k])
    rises = np.array(rises)
    return t, logic(t, rises, rises + UI), steps


def test_anchor_instants_of_known_delays():
    t, wave, steps = front_clock(ANCHOR_DELAYS)
    found = lane.anchor_instants(t, wave, VDD, steps)
    assert found.shape == (len(lane.ANCHORS),)
    assert found * 1e12 == pytest.approx(ANCHOR_DELAYS * 1e12, abs=0.01)


def test_anchor_instants_in_reverse_order():
    delays = ANCHOR_DELAYS[::-1]
    t, wave, steps = front_clock(delays)
    found = lane.anchor_instants(t, wave, VDD, steps)
    assert found * 1e12 == pytest.approx(delays * 1e12, abs=0.01)


def test_anchor_instants_without_a_clock_fails():
    steps = lane.front_delay_steps()
    t = np.arange(0.0, steps[-1][1] + (lane.HOLD + 2) * PERIOD, STEP)
    with pytest.raises(lane.SpiceError):
        lane.anchor_instants(t, np.zeros_like(t), VDD, steps)


def delay_line(rise_delay, fall_delay, count=None):
    """Bench clock and a line whose edges take the delay of the code in force
    when they enter."""
    steps = lane.delay_steps()[:count]
    hold = lane.DELAY_HOLD * PERIOD
    t = np.arange(0.0, steps[-1][1] + hold + 2 * PERIOD, STEP)
    rises = np.arange(lane.CLOCK_RISE, t[-1] - 3 * PERIOD, PERIOD)
    falls = rises + UI
    starts = np.array([start for _, start in steps])
    codes = np.array([code for code, _ in steps])

    def code_at(times):
        return codes[np.clip(np.searchsorted(starts, times, "right") - 1, 0, None)]

    line_rises = rises + rise_delay(code_at(rises))
    line_falls = falls + fall_delay(code_at(falls))
    return (t, logic(t, rises, falls), logic(t, line_rises, line_falls), steps)


def short_rise(code):
    return 30e-12 + 0.7e-12 * code


def short_fall(code):
    return 36e-12 + 0.6e-12 * code


def test_edge_delays_of_a_known_line():
    t, source, line, steps = delay_line(short_rise, short_fall)
    codes = np.arange(128)
    rise = lane.edge_delays(t, source, line, VDD, steps, "rise")
    fall = lane.edge_delays(t, source, line, VDD, steps, "fall")
    assert rise * 1e12 == pytest.approx(short_rise(codes) * 1e12, abs=0.01)
    assert fall * 1e12 == pytest.approx(short_fall(codes) * 1e12, abs=0.01)


def test_edge_delays_longer_than_a_period():
    # the delay passes one clock period at code 13
    def rise(code):
        return 114.5e-12 + 0.88e-12 * code

    def fall(code):
        return 116.0e-12 + 0.87e-12 * code

    t, source, line, steps = delay_line(rise, fall)
    codes = np.arange(128)
    assert lane.edge_delays(t, source, line, VDD, steps, "rise") * 1e12 == \
        pytest.approx(rise(codes) * 1e12, abs=0.01)
    assert lane.edge_delays(t, source, line, VDD, steps, "fall") * 1e12 == \
        pytest.approx(fall(codes) * 1e12, abs=0.01)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_delays_edge_after_the_next_change_fails(edge):
    t, source, line, steps = delay_line(short_rise, short_fall, count=8)
    # the line holds still through the hold of code 3 and moves 20 ps after it
    start = steps[3][1]
    stop = start + lane.DELAY_HOLD * PERIOD + 20e-12
    held = (t >= start) & (t < stop)
    line = line.copy()
    line[held] = line[np.searchsorted(t, start)]
    with pytest.raises(lane.SpiceError):
        lane.edge_delays(t, source, line, VDD, steps, edge)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_delays_without_source_edges_fails(edge):
    t, _, line, steps = delay_line(short_rise, short_fall, count=8)
    with pytest.raises(lane.SpiceError):
        lane.edge_delays(t, np.zeros_like(t), line, VDD, steps, edge)


def test_anchored_instants_recover_a_known_offset():
    table = 30e-12 + 1.5e-12 * np.arange(128)
    offset = 100e-12
    wanted = np.mod(table + offset, PERIOD)
    found = [wanted[code] for code in lane.ANCHORS]
    instants, spread = lane.anchored_instants(table, lane.ANCHORS, found)
    assert instants * 1e12 == pytest.approx(wanted * 1e12, abs=1e-6)
    assert spread * 1e12 == pytest.approx(0.0, abs=1e-6)
    assert np.all((instants >= 0) & (instants < PERIOD))


@pytest.mark.parametrize("error_ps", [0.8, -0.8])
def test_anchored_instants_report_the_spread(error_ps):
    table = 30e-12 + 1.5e-12 * np.arange(128)
    wanted = np.mod(table + 100e-12, PERIOD)
    found = [wanted[code] for code in lane.ANCHORS]
    found[4] += error_ps * 1e-12
    instants, spread = lane.anchored_instants(table, lane.ANCHORS, found)
    share = error_ps / len(lane.ANCHORS)
    wrapped = np.mod(instants - wanted + PERIOD / 2, PERIOD) - PERIOD / 2
    assert spread * 1e12 == pytest.approx(abs(error_ps) - abs(share), abs=0.002)
    assert wrapped * 1e12 == pytest.approx(np.full(128, share), abs=0.002)


@pytest.mark.parametrize("offset_ps", [0.3, 124.7, -0.3])
def test_anchored_instants_across_the_wrap(offset_ps):
    # anchors alternately 0.4 ps early and late straddle the period's end
    table = 10e-12 + 1.2e-12 * np.arange(128)
    wanted = np.mod(table + offset_ps * 1e-12, PERIOD)
    found = [np.mod(wanted[code] + (0.4e-12 if k % 2 else -0.4e-12), PERIOD)
             for k, code in enumerate(lane.ANCHORS)]
    instants, spread = lane.anchored_instants(table, lane.ANCHORS, found)
    wrapped = np.mod(instants - wanted + PERIOD / 2, PERIOD) - PERIOD / 2
    assert np.max(np.abs(wrapped)) * 1e12 < 0.05
    assert spread * 1e12 == pytest.approx(0.4, abs=0.05)


@pytest.mark.parametrize("anchors, found", [
    ([0, 1, 128], [0.0, 1e-12, 2e-12]),
    ([0, 1, 2], [0.0, 1e-12]),
])
def test_anchored_instants_garbled_fail(anchors, found):
    with pytest.raises(IndexError):
        lane.anchored_instants(np.zeros(128), anchors, found)


# ---------------------------------------------------------------------------
# Compression table, clock path and offset trim
# ---------------------------------------------------------------------------

def test_compression_table_carries_the_end_slopes():
    inputs, outputs = lane.compression_table([-0.1, 0.0, 0.1], [-0.05, 0.0, 0.06])
    assert inputs == pytest.approx([-1.0, -0.1, 0.0, 0.1, 1.0], abs=1e-12)
    # slope 0.5 below and 0.6 above
    assert outputs == pytest.approx([-0.5, -0.05, 0.0, 0.06, 0.6], abs=1e-12)
    assert np.all(np.diff(inputs) > 0) and np.all(np.diff(outputs) > 0)


def test_compression_table_of_a_fitted_curve():
    inputs = np.linspace(0.25, 0.45, 33)
    outputs = 0.35 + (inputs - 0.35) - 8.0 * (inputs - 0.35) ** 3
    table_in, table_out = lane.compression_table(inputs, outputs)
    low = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    high = (outputs[-1] - outputs[-2]) / (inputs[-1] - inputs[-2])
    assert len(table_in) == len(table_out) == 35
    assert table_out[0] == pytest.approx(outputs[0] - 1.25 * low, abs=1e-12)
    assert table_out[-1] == pytest.approx(outputs[-1] + 0.55 * high, abs=1e-12)
    assert np.all(np.diff(table_in) > 0) and np.all(np.diff(table_out) > 0)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.1], [0.05]),
    ([-1.5, 0.0, 0.5], [-0.8, 0.0, 0.4]),
    ([-0.1, 0.0, 1.2], [-0.05, 0.0, 0.7]),
])
def test_compression_table_garbled_fails(inputs, outputs):
    with pytest.raises((ValueError, IndexError)):
        lane.compression_table(inputs, outputs)


@pytest.mark.parametrize("instant_ps, line_ps, wanted_ps", [
    # the estimate 455 + 120 + 40 = 615 ps picks 605 = 105 + 4 periods
    (105.0, 120.0, 150.0),
    # a longer line moves the estimate to 722 ps, one period more
    (105.0, 227.0, 275.0),
    # an instant near the end of the period stays below the estimate
    (120.0, 120.0, 165.0),
])
def test_clock_data_skew_known(instant_ps, line_ps, wanted_ps):
    skew = lane.clock_data_skew(instant_ps * 1e-12, 455e-12, line_ps * 1e-12)
    assert skew * 1e12 == pytest.approx(wanted_ps, abs=0.01)


def linear_table(offset, step=2.5e-3):
    return offset + step * (np.arange(256) - 128)


def test_offset_trim_lands_where_each_table_crosses_zero():
    tables = [linear_table(-8e-3), linear_table(8e-3), linear_table(0.5e-3),
              linear_table(-0.5e-3), linear_table(-30e-3, 1e-3), linear_table(21e-3, 4e-3)]
    mid = [-8e-3, 8e-3, 0.5e-3, -0.5e-3, -30e-3, 21e-3]
    trim = lane.offset_trim(tables, mid)

    assert trim["codes"] == [132, 124, 127, 129, 158, 122]
    assert np.array(trim["trimmed"]) * 1e3 == \
        pytest.approx([2.0, -2.0, -2.0, 2.0, 0.0, -3.0], abs=1e-9)
    assert trim["flags"] == [False] * 6
    assert trim["untrimmed"] == mid


def test_offset_trim_beyond_the_range_is_flagged():
    tables = [linear_table(-0.5), linear_table(0.5)] + [linear_table(1e-3)] * 4
    trim = lane.offset_trim(tables, [0.0] * 6)
    assert trim["codes"][:2] == [255, 0]
    assert trim["flags"] == [True, True, False, False, False, False]


def test_offset_trim_short_table_fails():
    tables = [linear_table(1e-3)] * 5 + [linear_table(1e-3)[:100]]
    with pytest.raises(IndexError):
        lane.offset_trim(tables, [0.0] * 6)


# ---------------------------------------------------------------------------
# Lane figures
# ---------------------------------------------------------------------------

T_FIRST = lane.T0 + 40e-12
SHIFT   = {0: 0.0, 1: 0.004}


def segment(index, levels, clock_errors, power=1e-3):
    """One segment run: a flat-top wave at each slicer input and each clock
    phase its own error from the eye centre."""
    part = lane.segment_symbols(levels, index)
    start, stop = lane.checked_window()
    t = np.arange(start - 2 * UI, stop + 2 * UI, STEP)
    return dict(
        errors=index, compared=lane.PER_SEGMENT, latency=3 + index, first=0,
        split={"errors_phase0": index, "errors_phase1": 1},
        t=t, levels=part,
        inputs={p: flat_top_wave(t, part, VOLTS + SHIFT[p], T_FIRST) for p in (0, 1)},
        clocks={p: clock(t, T_FIRST + p * UI + clock_errors[p]) for p in (0, 1)},
        powers={name: power for name in lane.SUPPLIES})


def trim_of(trimmed):
    return dict(untrimmed=[0.01, -0.02, 0.0, 0.005, -0.001, 0.003], trimmed=trimmed,
                gain=[3.5] * 6, codes=[130, 120, 128, 126, 129, 127])


def ideal_codes():
    """Codes at each eye's middle with tables of 1 mV a code about code 128."""
    return [128 + round((v + SHIFT[p]) * 1e3)
            for p in (0, 1) for v in (-0.06, 0.0, 0.06)]


TABLES = [(np.arange(256) - 128) * 1e-3] * 6


@pytest.fixture(scope="module")
def lane_levels():
    return lane.symbols(lane.CHECKED + lane.WARM + lane.TAIL)


@pytest.mark.parametrize("worst, other", [(1, 4), (4, 1), (0, 5), (5, 0)])
def test_figures_threshold_error_is_the_worst_slicer(lane_levels, worst, other):
    codes = ideal_codes()
    # the worst slicer 7 codes low, the other 3 codes high
    codes[worst] -= 7
    codes[other] += 3
    segments = [segment(k, lane_levels, {0: 0.0, 1: 0.0}) for k in (0, 1)]
    out = lane.figures(segments, lane.Codes(thresholds=codes), TABLES,
                       trim_of([0.0] * 6), {}, T_FIRST, VDD)

    assert out["threshold_error_mv"] == pytest.approx(7.0, abs=0.01)
    assert out[f"threshold_error_mv_{worst}"] == pytest.approx(7.0, abs=0.01)
    assert out[f"threshold_error_mv_{other}"] == pytest.approx(3.0, abs=0.01)
    for index in set(range(6)) - {worst, other}:
        assert out[f"threshold_error_mv_{index}"] == pytest.approx(0.0, abs=0.01)
        assert out[f"threshold_code_{index}"] == ideal_codes()[index]


@pytest.mark.parametrize("errors, phase0, phase1", [
    ({0: (2e-12, -1e-12), 1: (-5e-12, 1e-12)}, 2.0, 5.0),
    ({0: (-5e-12, 1e-12), 1: (2e-12, -1e-12)}, 5.0, 2.0),
    ({0: (1e-12, 2e-12), 1: (-3e-12, -4.5e-12)}, 2.0, 4.5),
    ({0: (-3e-12, -4.5e-12), 1: (1e-12, 2e-12)}, 4.5, 2.0),
])
def test_figures_phase_error_is_the_worst_phase_and_segment(lane_levels, errors,
                                                            phase0, phase1):
    # errors[phase] holds the clock's error in segments 0 and 1
    segments = [segment(k, lane_levels, {p: errors[p][k] for p in (0, 1)})
                for k in (0, 1)]
    out = lane.figures(segments, lane.Codes(thresholds=ideal_codes()), TABLES,
                       trim_of([0.0] * 6), {}, T_FIRST, VDD)
    assert out["phase0_error_ps"] == pytest.approx(phase0, abs=0.1)
    assert out["phase1_error_ps"] == pytest.approx(phase1, abs=0.1)
    assert out["phase_error_ps"] == pytest.approx(max(phase0, phase1), abs=0.1)


def test_figures_sums_segments_and_counts_energy(lane_levels):
    segments = [segment(k, lane_levels, {0: 0.0, 1: 0.0}) for k in (0, 1)]
    codes = lane.Codes(thresholds=ideal_codes(), delay=70, term=(17, 14))
    out = lane.figures(segments, codes, TABLES,
                       trim_of([0.0005, -0.0012, 0.0, 0.0007, -0.0003, 0.0001]),
                       {"offset": True, "fine_delay": False, "outer": True},
                       T_FIRST, VDD)

    assert out["symbols"] == 2 * lane.PER_SEGMENT
    assert out["symbol_errors"] == 1
    assert out["errors_phase0"] == 1 and out["errors_phase1"] == 2
    assert out["latency_symbols"] == 4
    assert out["eye_height_mv"] == pytest.approx(60.0, abs=0.01)
    assert out["eye_phase1_mid_height_mv"] == pytest.approx(60.0, abs=0.01)
    # ramps over 0.3 UI close every eye a quarter of the way in
    assert out["eye_width_ui"] == pytest.approx(0.85, abs=0.005)
    assert out["energy_pj_per_bit"] == pytest.approx(10e-3 / 32e9 * 1e12, rel=1e-9)
    assert out["energy_share16_pj_per_bit"] == \
        pytest.approx((8e-3 + 2e-3 / 16) / 32e9 * 1e12, rel=1e-9)
    assert out["power_ctle_mw"] == pytest.approx(1.0, rel=1e-9)
    assert out["offset_trimmed_worst_mv"] == pytest.approx(1.2, abs=1e-9)
    assert out["offset_untrimmed_worst_mv"] == pytest.approx(20.0, abs=1e-9)
    assert out["offset_code_1"] == 120
    assert out["training_flags"] == 2
    assert (out["flag_offset"], out["flag_fine_delay"], out["flag_outer"]) == (1, 0, 1)
    assert (out["delay_code"], out["term_up_code"], out["term_dn_code"]) == (70, 17, 14)


def test_figures_absorbing_supply_fails(lane_levels):
    segments = [segment(k, lane_levels, {0: 0.0, 1: 0.0}) for k in (0, 1)]
    segments[1]["powers"]["dac"] = -3e-3
    with pytest.raises(lane.SpiceError):
        lane.figures(segments, lane.Codes(thresholds=ideal_codes()), TABLES,
                     trim_of([0.0] * 6), {}, T_FIRST, VDD)


def test_figures_of_no_segments_fail():
    with pytest.raises((IndexError, ValueError)):
        lane.figures([], lane.Codes(), TABLES, trim_of([0.0] * 6), {}, T_FIRST, VDD)


# ---------------------------------------------------------------------------
# Symbols
# ---------------------------------------------------------------------------

def test_segments_overlap_by_their_warm_up(monkeypatch):
    monkeypatch.setattr(lane, "PER_SEGMENT", lane.CHECKED // 2)
    levels = lane.symbols(lane.CHECKED + lane.WARM + lane.TAIL)
    first = lane.segment_symbols(levels, 0)
    second = lane.segment_symbols(levels, 1)
    assert first.size == second.size == lane.WARM + lane.PER_SEGMENT + lane.TAIL
    checked = lane.WARM + lane.PER_SEGMENT
    assert np.array_equal(first[lane.PER_SEGMENT:], second[:first.size - lane.PER_SEGMENT])
    assert np.array_equal(first[lane.WARM:checked], levels[lane.WARM:checked])
    assert np.array_equal(second[lane.WARM:checked],
                          levels[lane.WARM + lane.PER_SEGMENT:checked + lane.PER_SEGMENT])


# ---------------------------------------------------------------------------
# Sampling instants of the lane runs against the table
# ---------------------------------------------------------------------------

def clock_segment(instant0, instant180):
    t = np.arange(0.0, lane.T0 + (lane.WARM + lane.PER_SEGMENT + 4) * UI, STEP)
    clocks = {}
    for p, instant in ((0, instant0), (1, instant180)):
        rises = lane.T0 + instant + PERIOD * np.arange(-3, 200)
        rises = rises[rises > RAMP]
        clocks[p] = logic(t, rises, rises + UI)
    return {"t": t, "clocks": clocks}


def test_instant_errors_known_offsets():
    instants = np.zeros((128, 2))
    instants[40] = [30e-12, 92.5e-12]
    # clk0 runs 1.5 ps late and clk180 2 ps early against the table
    segments = [clock_segment(31.5e-12, 90.5e-12)]
    worst = lane.instant_errors(segments, instants, 40, VDD)
    assert worst[0] * 1e12 == pytest.approx(1.5, abs=0.05)
    assert worst[1] * 1e12 == pytest.approx(-2.0, abs=0.05)


def test_instant_errors_across_the_wrap_and_worst_segment():
    instants = np.zeros((128, 2))
    instants[7] = [124e-12, 1e-12]
    for order in ((0.5e-12, 3e-12), (3e-12, 0.5e-12)):
        segments = [clock_segment((124e-12 + d) % PERIOD, 1e-12 + d) for d in order]
        worst = lane.instant_errors(segments, instants, 7, VDD)
        assert worst[0] * 1e12 == pytest.approx(3.0, abs=0.05)
        assert worst[1] * 1e12 == pytest.approx(3.0, abs=0.05)


def test_instant_errors_without_edges_fail():
    segment = clock_segment(30e-12, 92.5e-12)
    segment["clocks"][1] = np.zeros_like(segment["t"])
    with pytest.raises(lane.SpiceError):
        lane.instant_errors([segment], np.zeros((128, 2)), 0, VDD)


@pytest.mark.parametrize("name, order", [(None, 15), ("PRBS7", 7), ("prbs31", 31)])
def test_pattern_order_from_the_environment(monkeypatch, name, order):
    if name is None:
        monkeypatch.delenv("LANE_PATTERN", raising=False)
    else:
        monkeypatch.setenv("LANE_PATTERN", name)
    assert lane.pattern_order() == order


def test_unknown_pattern_fails(monkeypatch):
    monkeypatch.setenv("LANE_PATTERN", "PRBS23")
    with pytest.raises(lane.SpiceError):
        lane.pattern_order()


# ---------------------------------------------------------------- divided clocks
def square(t, period, delay, vdd=0.7):
    return vdd * (np.mod(t - delay, period) < period / 2)


def test_divided_lag_known_answer():
    t = np.arange(0, 4e-9, 0.1e-12)
    clk0 = square(t, 125e-12, 10e-12)
    clk2 = square(t, 500e-12, 31e-12)
    clk4 = square(t, 250e-12, 27e-12)
    low, high = lane.divided_lag(t, clk0, [clk2, clk4], 0.7, 1e-9, 3.5e-9)
    assert low == pytest.approx(17e-12, abs=0.2e-12)
    assert high == pytest.approx(21e-12, abs=0.2e-12)


def test_divided_lag_order_of_clocks():
    t = np.arange(0, 4e-9, 0.1e-12)
    clk0 = square(t, 125e-12, 10e-12)
    early, late = square(t, 250e-12, 22e-12), square(t, 500e-12, 45e-12)
    assert lane.divided_lag(t, clk0, [early, late], 0.7, 1e-9, 3.5e-9) == \
        pytest.approx(lane.divided_lag(t, clk0, [late, early], 0.7, 1e-9, 3.5e-9))
    low, high = lane.divided_lag(t, clk0, [early, late], 0.7, 1e-9, 3.5e-9)
    assert low == pytest.approx(12e-12, abs=0.2e-12)
    assert high == pytest.approx(35e-12, abs=0.2e-12)


def test_divided_lag_without_edges_fails():
    t = np.arange(0, 4e-9, 0.1e-12)
    clk0 = square(t, 125e-12, 10e-12)
    with pytest.raises(ValueError):
        lane.divided_lag(t, clk0, [np.zeros_like(t)], 0.7, 1e-9, 3.5e-9)


# ---------------------------------------------------------------- demux word window
def test_word_window_known_answer():
    t = np.arange(0, 4e-9, 0.1e-12)
    clk1 = square(t, 1e-9, 0.2e-9)
    early, late = square(t, 1e-9, 0.32e-9), square(t, 2e-9, 0.85e-9)
    low, high = lane.word_window(t, clk1, [early, late], 0.7, 0.5e-9, 3.9e-9)
    assert low == pytest.approx(120e-12, abs=0.2e-12)
    assert high == pytest.approx(150e-12, abs=0.2e-12)


def test_word_window_order_of_words():
    t = np.arange(0, 4e-9, 0.1e-12)
    clk1 = square(t, 1e-9, 0.2e-9)
    early, late = square(t, 1e-9, 0.31e-9), square(t, 1e-9, 0.59e-9)
    assert lane.word_window(t, clk1, [early, late], 0.7, 0.5e-9, 3.9e-9) == \
        pytest.approx(lane.word_window(t, clk1, [late, early], 0.7, 0.5e-9, 3.9e-9))
    low, high = lane.word_window(t, clk1, [early, late], 0.7, 0.5e-9, 3.9e-9)
    assert low == pytest.approx(110e-12, abs=0.2e-12)
    assert high == pytest.approx(390e-12, abs=0.2e-12)


def test_word_window_without_changes_fails():
    t = np.arange(0, 4e-9, 0.1e-12)
    with pytest.raises(ValueError):
        lane.word_window(t, square(t, 1e-9, 0.2e-9), [np.zeros_like(t)], 0.7, 0.5e-9, 3.9e-9)


# ---------------------------------------------------------------- settled start
def test_initial_include_takes_the_settled_state():
    dac_table = np.linspace(0.245, 0.455, 256)
    state = {"xlane.v50": 0.3512, "xlane.xdelay.foot3": 0.2, "clk1": 0.7,
             "xlane.xslice0.vth": 0.1, "xlane.xctle.cm": 0.4}
    text = lane.initial_include(0.7, [100] * 6, dac_table, state)
    assert "v(xlane.v50)=0.35120" in text and "v(xlane.xctle.cm)=0.40000" in text
    assert "xdelay" not in text and "v(clk1)" not in text
    assert f"v(xlane.xslice0.vth)={dac_table[100]:.5f}" in text
    assert "xlane.taps3" not in text


def test_settled_codes_and_supplies_start_at_vdd():
    assert lane.static("boost", 1, 0.7, settled=True) == "Vboost boost 0 0.7000"
    assert "pwl" in lane.static("boost", 1, 0.7)
    text, _ = lane.stimulus_include([0, 1, 2, 3], 0.7, settled=True, save_state=True)
    assert ".param vstart=0.7000" in text and ".param save_state=1" in text
    text, _ = lane.stimulus_include([0, 1, 2, 3], 0.7)
    assert ".param vstart=0.0000" in text and ".param save_state=0" in text


# ---------------------------------------------------------------------------
# Trained phase and thresholds against the eyes
# ---------------------------------------------------------------------------

def trained_segment(shift_ps, t_first, phase_centre):
    t = segment_time()
    clocks = {p: clock(t, t_first + phase_centre + p * UI + shift_ps * 1e-12)
              for p in (0, 1)}
    return {"t": t, "clocks": clocks}


@pytest.mark.parametrize("shifts, worst", [((2.0, -3.0), 3.0), ((-3.0, 2.0), 3.0)])
def test_training_errors_take_the_worst_segment_in_either_order(shifts, worst):
    t_first = 540e-12
    eyes = {p: eye_of([0.0] * 3, [0.5] * 3, (-0.04, 0.0, 0.04)) for p in (0, 1)}
    segments = [trained_segment(s, t_first, 0.0) for s in shifts]
    tables = [np.linspace(-0.1, 0.1, 256)] * 6
    codes = lane.Codes(thresholds=[77, 128, 179, 77, 128, 179])
    out = lane.training_errors(segments, eyes, codes, tables, t_first, VDD)
    assert out["phase0_error_ps"] == pytest.approx(worst, abs=0.01)
    assert out["phase_error_ps"] == pytest.approx(worst, abs=0.01)


def test_training_errors_sign_of_each_threshold():
    # table code k gives -0.1 + 0.2 k / 255 V; code 179 gives 40.39 mV,
    # 0.39 mV above the high eye; code 64 gives -49.8 mV, 9.8 mV below
    t_first = 540e-12
    eyes = {p: eye_of([0.0] * 3, [0.5] * 3, (-0.04, 0.0, 0.04)) for p in (0, 1)}
    segments = [trained_segment(0.0, t_first, 0.0)]
    tables = [np.linspace(-0.1, 0.1, 256)] * 6
    codes = lane.Codes(thresholds=[64, 128, 179, 77, 128, 179])
    out = lane.training_errors(segments, eyes, codes, tables, t_first, VDD)
    assert out["threshold_signed_error_mv_0"] == pytest.approx(-9.80, abs=0.01)
    assert out["threshold_signed_error_mv_2"] == pytest.approx(0.392, abs=0.01)
    assert out["threshold_error_mv_0"] == pytest.approx(9.80, abs=0.01)
    assert out["threshold_error_mv"] == pytest.approx(9.80, abs=0.01)


def test_training_errors_over_a_given_window():
    t_first = 540e-12
    eyes = {p: eye_of([0.0] * 3, [0.5] * 3) for p in (0, 1)}
    segments = [trained_segment(1.5, t_first, 0.0)]
    tables = [np.zeros(256)] * 6
    start = lane.T0 + 4 * UI
    out = lane.training_errors(segments, eyes, lane.Codes(thresholds=[128] * 6),
                               tables, t_first, VDD, (start, start + 16 * UI))
    assert out["phase1_error_ps"] == pytest.approx(1.5, abs=0.01)
    with pytest.raises(lane.SpiceError):
        lane.training_errors(segments, eyes, lane.Codes(thresholds=[128] * 6),
                             tables, t_first, VDD, (start, start + 1e-13))
