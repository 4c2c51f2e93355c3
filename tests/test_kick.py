# ---------------------------------------------------------------------------
# test_kick.py: kick figures from clocked and held runs
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from mocpamrx import deck, kick, lane
from mocpamrx.spice import SpiceError

VDD        = 0.7
LEVELS     = lane.symbols(2 * kick.DECISIONS + kick.PRECURSORS)
STEP       = 0.5e-12
PIN_LAG    = 12e-12          # bench clock to slicer pin
RAMP       = 10e-12
AMPLITUDE  = 0.03            # half a level step (V)
THRESHOLDS = (-0.06, 0.0, 0.06)


# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

def edges(t_end):
    """Slicer-pin rising edges of both phases in time order, with phase and
    the index of the symbol that each samples, at the guessed lag."""
    first = kick.T0 + np.fmod(kick.LAG_GUESS, lane.PERIOD) + PIN_LAG
    rises = np.arange(first, t_end, lane.UI)
    phases = np.arange(rises.size) % 2
    symbols = np.rint((rises - PIN_LAG - kick.sample_time(0)) / lane.UI).astype(int)
    return rises, phases, symbols


def symbol_value(symbols):
    index = np.clip(symbols, 0, LEVELS.size - 1)
    return AMPLITUDE * (2.0 * LEVELS[index] - 3.0)


def square(t, rises, high, low, width=lane.UI):
    """Clock of linear edges centred on the rises, high for width."""
    corners, values = [0.0], [low]
    for rise in rises:
        corners += [rise - RAMP / 2, rise + RAMP / 2,
                    rise + width - RAMP / 2, rise + width + RAMP / 2]
        values += [low, high, high, low]
    return np.interp(t, corners, values)


def steps(t, times, levels, start):
    """Waveform that moves to each level at each time with a 4 ps ramp."""
    corners, values, last = [0.0], [start], start
    for time, level in zip(times, levels):
        corners += [time - 2e-12, time + 2e-12]
        values += [last, level]
        last = level
    return np.interp(t, corners, values)


def held_run(data_shift=0.0):
    t = np.arange(0.0, kick.stop_time() + 5e-12, STEP)
    rises, _, symbols = edges(t[-1])
    centres = rises + data_shift
    signal = np.interp(t, centres, symbol_value(symbols))
    return t, {name: signal.copy() for name in kick.INPUTS}


def clocked_run(held, inject=None):
    """The held run's inputs plus inject(slicer, t, rises, phases, signs), with
    clocks and decisions of six ideal slicers."""
    t, inputs = held
    rises, phases, symbols = edges(t[-1])
    columns = {}
    signs = np.zeros((6, rises.size))
    for s in range(6):
        mine = phases == kick.PHASE_OF[s]
        above = symbol_value(symbols[mine]) > THRESHOLDS[kick.EYE_OF[s]]
        signs[s, mine] = np.where(above, 1.0, -1.0)
        columns[kick.OUTPUTS[s]] = steps(t, rises[mine] + 20e-12, VDD * above, 0.0)
    for phase, name in enumerate(kick.CLOCKS):
        columns[name] = square(t, rises[phases == phase], VDD, 0.0)
    for s, name in enumerate(kick.INPUTS):
        extra = inject(s, t, rises, phases, signs) if inject else 0.0
        columns[name] = inputs[name] + extra
    return t, columns


def pulses(t, starts, stop_after, heights):
    """Rectangles from each start to start + stop_after, of given heights."""
    out = np.zeros_like(t)
    for start, height in zip(starts, np.broadcast_to(heights, starts.shape)):
        out[(t >= start) & (t <= start + stop_after)] += height
    return out


def offset(slicer_mv):
    """A constant offset over the whole aperture of each named slicer."""
    def inject(s, t, rises, phases, signs):
        if s not in slicer_mv:
            return 0.0
        mine = rises[phases == kick.PHASE_OF[s]]
        return pulses(t, mine - 1e-12, kick.APERTURE + 2e-12, slicer_mv[s] * 1e-3)
    return inject


def runs(inject=None, data_shift=0.0):
    held = held_run(data_shift)
    return clocked_run(held, inject), held


def figures(clocked, held):
    return kick.figures(clocked, held, LEVELS, VDD, kick.LAG_GUESS)


def write_waves(path, t, columns, names=kick.VECTORS):
    header = " ".join(f"time {name}" for name in names)
    rows = np.column_stack([c for name in names for c in (t, columns[name])])
    np.savetxt(path, rows, header=header, comments=" ", fmt="%.9e")
    return path


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_equal_runs_give_no_kick():
    out = figures(*runs())
    assert out["kick_mv"] == pytest.approx(0.0, abs=1e-9)
    assert out["kick_signal_pct"] == pytest.approx(0.0, abs=1e-6)
    assert out["kick_symbols"] == 2 * kick.DECISIONS
    assert out["kick_decisions"] == kick.DECISIONS
    assert abs(out["kick_clock_offset_ps"]) < 0.5


@pytest.mark.parametrize("slicer", [1, 4])
def test_offset_in_one_aperture_gives_its_size(slicer):
    out = figures(*runs(offset({slicer: 1.0})))
    assert out[f"kick_slicer{slicer}_mv"] == pytest.approx(1.0, rel=0.01)
    for other in set(range(6)) - {slicer}:
        assert out[f"kick_slicer{other}_mv"] == pytest.approx(0.0, abs=1e-9)
    assert out["kick_mv"] == pytest.approx(1.0, rel=0.01)
    assert out["kick_worst_slicer"] == slicer


@pytest.mark.parametrize("sizes, worst", [({1: 1.0, 4: 0.5}, 1), ({1: 0.5, 4: 1.0}, 4),
                                          ({2: 0.7, 3: 0.3}, 2), ({2: 0.3, 3: 0.7}, 3)])
def test_worst_slicer_in_either_order(sizes, worst):
    out = figures(*runs(offset(sizes)))
    assert out["kick_worst_slicer"] == worst
    assert out["kick_mv"] == pytest.approx(max(sizes.values()), rel=0.01)


def test_negative_offset_counts_as_rms():
    out = figures(*runs(offset({0: -2.0})))
    assert out["kick_slicer0_mv"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("start, length", [(-30e-12, 25e-12), (14e-12, 40e-12)])
def test_offset_outside_the_aperture_is_not_seen(start, length):
    def inject(s, t, rises, phases, signs):
        return pulses(t, rises + start, length, 1e-3)
    out = figures(*runs(inject))
    assert out["kick_mv"] == pytest.approx(0.0, abs=1e-6)


def test_offset_over_half_the_aperture_gives_half():
    def inject(s, t, rises, phases, signs):
        return pulses(t, rises + kick.APERTURE / 2, 30e-12, 1e-3)
    out = figures(*runs(inject))
    assert out["kick_mv"] == pytest.approx(0.5, rel=0.03)


@pytest.mark.parametrize("ratio", [0.03, -0.03])
def test_signal_proportional_part_with_its_sign(ratio):
    def inject(s, t, rises, phases, signs):
        return ratio * held[1][kick.INPUTS[s]]
    held = held_run()
    out = figures(clocked_run(held, inject), held)
    assert out["kick_signal_signed_pct"] == pytest.approx(100 * ratio, rel=0.01)
    assert out["kick_signal_pct"] == pytest.approx(3.0, rel=0.01)
    assert out["kick_gain_pct"] == pytest.approx(100 * ratio, rel=0.01)
    assert out["kick_decision_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("ratios, signed", [((0.03, -0.05), -5.0), ((-0.05, 0.03), -5.0),
                                            ((0.05, -0.03), 5.0), ((-0.03, 0.05), 5.0)])
def test_worst_signal_part_in_either_order(ratios, signed):
    def inject(s, t, rises, phases, signs):
        return ratios[kick.PHASE_OF[s]] * held[1][kick.INPUTS[s]]
    held = held_run()
    out = figures(clocked_run(held, inject), held)
    assert out["kick_signal_signed_pct"] == pytest.approx(signed, rel=0.01)
    assert out["kick_gain_pct"] == pytest.approx(100 * sum(ratios) / 2, rel=0.01)


@pytest.mark.parametrize("slicer, neighbour, previous", [(1, 3, True), (4, 0, True),
                                                         (1, 2, False), (5, 3, False)])
def test_neighbour_decision(slicer, neighbour, previous):
    # 2 mV times the neighbour's decision, of the other phase's last cycle or
    # of this cycle
    def inject(s, t, rises, phases, signs):
        if s != slicer:
            return 0.0
        mine = np.flatnonzero(phases == kick.PHASE_OF[s])
        mine = mine[mine >= 1]
        heights = 2e-3 * signs[neighbour, mine - 1 if previous else mine]
        return pulses(t, rises[mine] - 1e-12, kick.APERTURE + 2e-12, heights)
    out = figures(*runs(inject))
    assert out["kick_decision_mv"] == pytest.approx(2.0, rel=0.01)
    assert out["kick_neighbour_mv"] == pytest.approx(2.0 / 30, rel=0.02)
    assert out[f"kick_slicer{slicer}_signal_pct"] == pytest.approx(0.0, abs=1e-6)
    assert out[f"kick_slicer{slicer}_residue_mv"] == pytest.approx(0.0, abs=1e-6)


def test_outer_codes_sit_one_level_step_out():
    # 45 mV over G = 3.5 and the 0.820 mV LSB of 0.7 V is 16 codes
    assert kick.outer_codes(0.7) == (112, 144)
    assert kick.outer_codes(0.735) == (113, 143)
    assert kick.slicer_codes(0.7) == [112, 128, 144, 112, 128, 144]
    assert kick.slicer_codes(0.7, (100, 160))[3:] == [100, 128, 160]


@pytest.mark.parametrize("outer", [(144, 112), (128, 150), (100, 256)])
def test_bad_outer_codes_fail(outer):
    with pytest.raises(ValueError):
        kick.slicer_codes(0.7, outer)


def test_include_clocks_one_run_and_holds_the_other():
    codes = kick.slicer_codes(VDD)
    clocked, t_stop = kick.include(LEVELS, VDD, (26, 5), codes, 450e-12)
    held, _ = kick.include(LEVELS, VDD, (26, 5), codes)
    assert t_stop == pytest.approx(kick.stop_time())
    # 450 ps is 75 ps past three periods, so clk0 rises from T0 + 75 ps
    # and clk180 one UI later, each at the middle of an 18.75 ps ramp
    assert "Vclock0 clock0_s 0 PULSE(0 0.7000 1.90625e-10 " in clocked
    assert "Vclock180 clock180_s 0 PULSE(0 0.7000 2.53125e-10 " in clocked
    assert "Vclock0 clock0_s 0 0\n" in held and "Vclock180 clock180_s 0 0\n" in held
    assert "Vup1 up1 0 0.7000" in held and "Vup0 up0 0 0.0000" in held
    assert "Vdn2 dn2 0 0.7000" in held and "Vdn1 dn1 0 0.0000" in held
    assert f".param run_stop={t_stop:.6e}" in clocked


# ---------------------------------------------------------------------------
# Runs that can't be read
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [-30e-12, 0.0, 15e-12])
def test_clock_lag_from_the_held_eye(shift):
    # the eye centres sit PIN_LAG + shift after the guessed bench clock
    lag = kick.clock_lag(held_run(shift), LEVELS)
    assert lag == pytest.approx(kick.LAG_GUESS + PIN_LAG + shift - kick.DRIVER_DELAY,
                                abs=0.3e-12)


def test_eye_beyond_half_a_ui_of_the_guess_fails():
    with pytest.raises(SpiceError, match="half a UI"):
        kick.clock_lag(held_run(40e-12), LEVELS)


def test_clock_away_from_the_eye_fails():
    with pytest.raises(SpiceError, match="middle eye"):
        figures(*runs(data_shift=-20e-12))


def test_too_few_decisions_fail():
    clocked, held = runs()
    keep = clocked[0] < kick.sample_time(kick.DECISIONS)
    short = (clocked[0][keep], {k: v[keep] for k, v in clocked[1].items()})
    with pytest.raises(SpiceError):
        figures(short, held)
    with pytest.raises(SpiceError, match="too few"):
        kick.regression(np.zeros(10), np.arange(10.0), [np.ones(10)] * 5)


@pytest.mark.parametrize("ones", [0, 3])
def test_outer_slicer_that_seldom_toggles_fails(ones):
    clocked, held = runs()
    t = clocked[0]
    rises, phases, _ = edges(t[-1])
    compared = rises[(phases == 0) & (rises > kick.sample_time(0))][:kick.DECISIONS]
    q = np.zeros_like(t)
    for rise in compared[:ones]:
        q[(t > rise + 20e-12) & (t < rise + 120e-12)] = VDD
    clocked[1]["v(q2)"][:] = q
    with pytest.raises(SpiceError, match="undecided"):
        figures(clocked, held)


def test_constant_signal_fails():
    with pytest.raises(SpiceError, match="undecided"):
        signs = [np.resize([1.0, -1.0], 20), np.resize([1.0, 1.0, -1.0, -1.0], 20)]
        kick.regression(np.zeros(20), np.zeros(20), signs)


def test_unsettled_decision_fails():
    clocked, held = runs()
    clocked[1]["v(q0)"][:] = VDD / 2
    with pytest.raises(SpiceError, match="settled"):
        figures(clocked, held)


def test_missing_vector_or_value_fails():
    clocked, held = runs()
    del held[1]["v(inp3,inn3)"]
    with pytest.raises(SpiceError, match="inp3"):
        figures(clocked, held)
    clocked, held = runs()
    clocked[1]["v(inp2,inn2)"][100] = np.nan
    with pytest.raises(SpiceError, match="finite"):
        figures(clocked, held)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="no waveform"):
        kick.read_run(tmp_path, kick.stop_time())


def test_garbled_waveform_file_fails(tmp_path):
    t, columns = runs()[0]
    path = write_waves(tmp_path / kick.WAVES, t, columns)
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:40] + " x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceError):
        kick.read_run(tmp_path, kick.stop_time())


def test_waveform_file_with_other_vectors_fails(tmp_path):
    t, columns = runs()[0]
    names = kick.VECTORS[:-1] + ["v(qb5)"]
    columns["v(qb5)"] = columns["v(q5)"]
    write_waves(tmp_path / kick.WAVES, t, columns, names)
    with pytest.raises(SpiceError, match="header"):
        kick.read_run(tmp_path, kick.stop_time())


# ---------------------------------------------------------------------------
# measure with a stand-in for ngspice
# ---------------------------------------------------------------------------

def stand_in(write, seen=None):
    def run(name, folder, includes, timeout=None, part=None):
        assert name == kick.DECK and set(includes) == {kick.INCLUDE}
        folder.mkdir(parents=True, exist_ok=True)
        if seen is not None:
            seen.append((folder.name, includes[kick.INCLUDE]))
        write(folder, "Vclock0 clock0_s 0 PULSE" in includes[kick.INCLUDE])
        return {}
    return run


def test_measure_reads_both_runs(tmp_path, monkeypatch):
    clocked, held = runs(offset({3: 0.8}))

    def write(folder, is_clocked):
        t, columns = clocked if is_clocked else held
        full = dict(clocked[1], **columns)
        write_waves(folder / kick.WAVES, t, full)
    seen = []
    monkeypatch.setattr(deck, "run", stand_in(write, seen))
    out = kick.measure(tmp_path, VDD, (20, 21))
    assert [name for name, _ in seen] == ["held", "clocked"]
    assert "Vclock0 clock0_s 0 0\n" in seen[0][1]

    # the held eye puts the clocks 0.5 ps before the guess
    lag = kick.LAG_GUESS + PIN_LAG - kick.DRIVER_DELAY
    assert out["kick_clock_lag_ps"] == pytest.approx(lag * 1e12, abs=0.3)
    delay = kick.T0 + np.fmod(lag, lane.PERIOD) - lane.EDGE / 0.8 / 2
    assert f"Vclock0 clock0_s 0 PULSE(0 0.7000 {delay:.5e} " in seen[1][1]
    assert out["kick_mv"] == pytest.approx(0.8, rel=0.01)
    assert out["kick_worst_slicer"] == 3
    assert out["kick_low_code"] == 112 and out["kick_high_code"] == 144
    assert out["kick_cpu_seconds"] == 0.0


def test_measure_fails_on_a_short_run(tmp_path, monkeypatch):
    clocked, held = runs()

    def write(folder, is_clocked):
        t, columns = clocked
        keep = t < kick.stop_time() / 2
        write_waves(folder / kick.WAVES, t[keep], {k: v[keep] for k, v in columns.items()})
    monkeypatch.setattr(deck, "run", stand_in(write))
    with pytest.raises(SpiceError, match="before its stop time"):
        kick.measure(tmp_path, VDD, (20, 21))


def test_measure_never_reads_an_earlier_waveform(tmp_path, monkeypatch):
    clocked, _ = runs()
    for name in ("held", "clocked"):
        (tmp_path / name).mkdir()
        write_waves(tmp_path / name / kick.WAVES, *clocked)
    monkeypatch.setattr(deck, "run", stand_in(lambda folder, is_clocked: None))
    with pytest.raises(SpiceError, match="no waveform"):
        kick.measure(tmp_path, VDD, (20, 21))
