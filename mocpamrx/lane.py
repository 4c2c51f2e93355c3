# ---------------------------------------------------------------------------
# lane.py: PRBS lane bench on transistors, long trace
# ---------------------------------------------------------------------------
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import (calibration, dac, deck, extract, logic, measure, model, pam4,
               plots, termination, training, trips)
from .netlist import mismatch_params
from .pwl import pwl
from .spice import ROOT, SpiceError, corner_name, corner_table

# ---------------------------------------------------------------- timing
UI          = 62.5e-12
PERIOD      = 2 * UI
BIT_RATE    = 32e9
EDGE        = 15e-12
R_SOURCE    = 50
T0          = 4 * PERIOD
LANE_DECK   = "lane/lane.sp"

# ---------------------------------------------------------------- pattern
# The checked symbols run in SEGMENTS transients side by side. Each has WARM
# symbols before its checked stretch, for the channel's memory and the
# clock path to start, and TAIL after it, for the demux and the 1:2 capture
# to deliver the last word. Each segment starts from the state that the
# front run ended in, but under uic the transistors' internal nodes, which
# .ic can't set, start at zero; the kick that this gives the CTLE's outputs
# pulls v50 down by about 30 mV, and v50 and the thresholds take 2 ns at tt
# and about 4 ns at ss_hot to recover (doc/notes/lane.rst), so WARM covers
# 4 ns. Two segments of 256 checked symbols pay that warm-up twice rather
# than four times, since CI's cores, not its wall time, bound the lane, and
# each still ends well within the hour that a run may take on a loaded
# machine.
CHECKED     = 512
SEGMENTS    = 2
PER_SEGMENT = CHECKED // SEGMENTS
WARM        = 64
TAIL        = 24
MSB_SEED    = 0x1357
LSB_SEED    = 0x52C9
# The pattern of the checked symbols, PRBS7, PRBS15 or PRBS31, comes from the
# environment (make lane PATTERN=PRBS31); the pre-runs always send PRBS15.
PATTERNS    = {"PRBS7": 7, "PRBS15": 15, "PRBS31": 31}

# ---------------------------------------------------------------- mismatch
# One fixed seed for every input device of the lane (CTLE, slicers, clock
# receiver), 15 mV sigma of threshold voltage.
MISMATCH_SEED  = 7
MISMATCH_SIGMA = 0.015

# ---------------------------------------------------------------- registers
BOOST_LONG  = 1
SLICERS     = [(phase, eye) for phase in (0, 1) for eye in range(3)]
MID_CODE    = 128

SUPPLIES = {
    "ser":   "TX data serialisers",
    "sst":   "TX data SST driver",
    "term":  "RX data termination and replicas",
    "csst":  "forwarded-clock serialiser and driver",
    "cterm": "forwarded-clock termination",
    "clk":   "clock receiver, delay, phase split and dividers",
    "ctle":  "CTLE",
    "slc":   "six slicers",
    "dac":   "ladder, selectors and input muxes",
    "dmx":   "six demuxes",
}
CLOCK_WIRE = ("csst", "cterm")

VECTORS = (["v(xlane.xslice0.inp,xlane.xslice0.inn)",
            "v(xlane.xslice3.inp,xlane.xslice3.inn)",
            "v(xlane.ctlep)", "v(xlane.clk0)", "v(xlane.clk180)", "v(clk1)",
            "v(xlane.clk2)", "v(xlane.clk4)"]
           + [f"v(dq{s}_{k})" for s in range(6) for k in range(4)]
           + [f"i(vdd_{n})" for n in SUPPLIES])
PHASE_INPUT = {0: "v(xlane.xslice0.inp,xlane.xslice0.inn)",
               1: "v(xlane.xslice3.inp,xlane.xslice3.inn)"}
PHASE_CLOCK = {0: "v(xlane.clk0)", 1: "v(xlane.clk180)"}


def log(text):
    print(f"* {text}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# Include files of the lane deck
# ---------------------------------------------------------------------------

def mismatch():
    """Fixed-seed delvtrand values by instance and parameter, in a set order."""
    rng = np.random.default_rng(MISMATCH_SEED)
    values = {}
    for name, block in [("ctle", "rx_ctle"), ("crx", "clk_rx")] + \
            [(f"slice{s}", "rx_slicer") for s in range(6)]:
        values[name] = {p: float(rng.normal(0.0, MISMATCH_SIGMA))
                        for p in mismatch_params(block)}
    return values


def mismatch_include(values):
    return "\n".join(f".param mm_{name}_{param.removeprefix('dvt_')}={value:.6f}"
                     for name, params in values.items()
                     for param, value in params.items())


def source(name, node, text):
    """Bench source with real edges behind its source impedance."""
    return f"V{name} {node}_s 0 {text}\nR{name} {node}_s {node} {R_SOURCE}"


def tx_clock(vdd):
    """8 GHz bench clock and its complement, rising at k * PERIOD from k = 1."""
    ramp = EDGE / 0.8
    high = UI - ramp
    lines = []
    for name, delay in (("tclk", PERIOD), ("tclkb", PERIOD + UI)):
        text = (f"PULSE(0 {vdd:.4f} {delay - ramp / 2:.5e} {ramp:.5e} "
                f"{ramp:.5e} {high:.5e} {PERIOD:.5e})")
        lines.append(source(name, name, text))
    return "\n".join(lines)


def tx_data(levels, vdd):
    """Four 8 Gb/s streams: even and odd symbols of the two driver bits."""
    msb, lsb = pam4.driver_bits(levels)
    t0 = T0 - UI / 2
    lines = []
    for name, bits in (("dm", msb), ("dl", lsb)):
        for phase in (0, 1):
            lines.append(source(f"{name}{phase}", f"{name}{phase}",
                                pwl(bits[phase::2], PERIOD, EDGE, t0,
                                    lambda bit: bit * vdd)))
    return "\n".join(lines)


def stimulus_include(levels, vdd, delay_steps=None, settled=False, save_state=False):
    """TX data and clock of the given symbols, the stop time, and the delay
    code stepped through (code, start) pairs where given. A settled run
    starts its supplies at vdd, and save_state has the deck write every
    node at its end."""
    t_stop = T0 + len(levels) * UI
    parts = [f".param tstop={t_stop:.6e}",
             f".param vstart={vdd if settled else 0:.4f}",
             f".param save_state={int(save_state)}",
             tx_clock(vdd), tx_data(levels, vdd)]
    if delay_steps:
        codes = [code for code, _ in delay_steps]
        window = delay_steps[1][1] - delay_steps[0][1]
        for bit in range(7):
            stream = [(code >> bit) & 1 for code in codes]
            parts.append(f"Vdelay{bit} delay{bit} 0 " +
                         pwl(stream, window, EDGE, delay_steps[0][1],
                             lambda b: b * vdd))
    return "\n".join(parts), t_stop


# The lane deck ramps its supplies over RAMP from zero.
RAMP = 50e-12


def static(net, bit, vdd, settled=False):
    """Register bit from the logic, ramped with the supplies unless the run
    starts settled."""
    if settled:
        return f"V{net} {net} 0 {vdd if bit else 0:.4f}"
    level = f"pwl(0 0 {RAMP:.3e} {vdd:.4f})" if bit else "0"
    return f"V{net} {net} 0 {level}"


class Codes:
    """Register values that the lane applies."""

    def __init__(self, term=(16, 16), delay=64, thresholds=None, sel=0,
                 cal_en=0, boost=BOOST_LONG):
        self.term = tuple(term)
        self.delay = int(delay)
        self.thresholds = list(thresholds or [MID_CODE] * 6)
        self.sel = sel
        self.cal_en = cal_en
        self.boost = boost


def check_code(value, top, name):
    if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
        raise ValueError(f"{name} code {value!r} lies outside 0..{top}")
    return int(value)


def codes_include(codes, vdd, with_delay=True, settled=False):
    check_code(codes.term[0], 31, "pull-up")
    check_code(codes.term[1], 31, "pull-down")
    check_code(codes.delay, 127, "delay")
    check_code(codes.sel, 3, "mux select")
    if len(codes.thresholds) != 6:
        raise ValueError("six threshold codes are needed")
    for code in codes.thresholds:
        check_code(code, 255, "threshold")
    def bit(net, value):
        return static(net, value, vdd, settled)

    lines = []
    for prefix, value in (("up", codes.term[0]), ("dn", codes.term[1])):
        lines += [bit(f"{prefix}{k}", (value >> k) & 1) for k in range(5)]
    lines += [bit("cal_en", codes.cal_en), bit("boost", codes.boost)]
    if with_delay:
        lines += [bit(f"delay{k}", (codes.delay >> k) & 1) for k in range(7)]
    for s in range(6):
        lines += [bit(f"sel{s}_{k}", (codes.sel >> k) & 1) for k in range(2)]
        lines += [bit(f"code{s}_{k}", (codes.thresholds[s] >> k) & 1)
                  for k in range(8)]
    return "\n".join(lines)


# Nodes of the lane that a settled run takes from the state that the front
# run ends in. The delay line's feet settle over nanoseconds to the code in
# force, and the front run ends at another code, so its nodes start at zero
# as in the front run itself.
STATE_PREFIX  = "xlane."
STATE_EXCLUDE = ("xlane.xdelay.",)


def settled_nodes(state):
    """The lane's own nodes of a saved state, without the delay line."""
    return {name: value for name, value in state.items()
            if name.startswith(STATE_PREFIX)
            and not name.startswith(STATE_EXCLUDE)}


def initial_include(vdd, thresholds, dac_table, state=None):
    """Initial node voltages of a lane run: the settled state that the front
    run ended in where given, or else the ideal ladder, v50 and clock
    receiver bias, and in both the DAC selectors and outputs at their codes.
    Every selector node is given, because a tree node that started at zero
    would take its charge from the 200 fF output and move the threshold by a
    few LSB for tens of ns."""
    if state:
        values = settled_nodes(state)
    else:
        values = {f"xlane.taps{k}": vdd * (0.35 + 0.30 * k / 16) for k in range(17)}
        values["xlane.v50"] = vdd / 2
        values.update({"xlane.xclk_rx.x": vdd / 2, "xlane.xclk_rx.y1": vdd / 2})
        values.update({f"xlane.xslice{s}.xslicer.ref": vdd / 2 for s in range(6)})
    for s, code in enumerate(thresholds):
        nodes = trips.selector_levels(check_code(code, 255, "threshold"), vdd)
        nodes.pop("vth")
        values.update({f"xlane.xslice{s}.xth.{n}": v for n, v in nodes.items()})
        values[f"xlane.xslice{s}.vth"] = dac_table[code]
    return ".ic " + " ".join(f"v({n})={v:.5f}" for n, v in values.items())


def run_lane(ctx, name, levels, codes, dac_table, delay_steps=None, state=None,
             save_state=False):
    """One transient of the lane deck; returns time and vectors by name, and
    with save_state also every node at the end of the run. A run given a
    state starts from it with its supplies at vdd."""
    settled = state is not None
    stimulus, t_stop = stimulus_include(levels, ctx.vdd, delay_steps, settled,
                                        save_state)
    includes = {
        "mismatch.inc": mismatch_include(ctx.values),
        "stimulus.inc": stimulus,
        "codes.inc": codes_include(codes, ctx.vdd, not delay_steps, settled),
        "initial.inc": initial_include(ctx.vdd, codes.thresholds, dac_table, state),
    }
    folder = ctx.folder / name
    deck.run(LANE_DECK, folder, includes, timeout=ctx.timeout,
             part="front" if save_state else "segments")
    t, columns = deck.read_waveform(folder / "lane.dat", VECTORS, t_stop)
    if save_state:
        return t, columns, deck.take_state(folder, t_stop)
    return t, columns


# ---------------------------------------------------------------------------
# Front run: data at the slicer inputs, clock instants at anchor codes
# ---------------------------------------------------------------------------

# The delay code steps through these codes, HOLD clock periods each, after
# SETTLE periods for the clock receiver's bias and duty cycle to settle.
ANCHORS     = [64, 0, 127, 32, 96, 16, 112, 48]
HOLD        = 4
SETTLE      = 20
FRONT       = 112

# The front run starts from zero, and v50 and the CTLE's common mode settle
# over about 3 ns at ss_hot. A fit from symbol 24 took that settling into the
# pulse and made the model's middle and upper eyes 20% smaller than the
# transistor eyes there, so the fit starts at symbol 48.
FIT_START   = 48


def front_delay_steps():
    start = SETTLE * PERIOD
    return [(code, start + k * HOLD * PERIOD) for k, code in enumerate(ANCHORS)]


def circular_mean(times, period):
    """Mean of times taken modulo period, in [0, period)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("no finite times to average")
    angle = 2 * np.pi * times / period
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return float(np.mod(mean, 2 * np.pi) / (2 * np.pi) * period)


def anchor_instants(t, clock, vdd, steps):
    """Rising edge of a clock phase modulo one period at each anchor code.

    The edges of the last 1.1 periods of each hold entered the delay line
    after the code changed, at the slowest corner and the largest code.
    """
    edges = measure.crossings(t, clock, vdd / 2, "rise")
    out = []
    for code, start in steps:
        first = start + (HOLD - 1.1) * PERIOD
        inside = edges[(edges > first) & (edges < first + 1.1 * PERIOD)]
        if inside.size == 0:
            raise SpiceError(f"front run: no clock edge at delay code {code}")
        out.append(circular_mean(inside - T0, PERIOD))
    return np.array(out)


# ---------------------------------------------------------------------------
# Delay table: one line stepped through every code
# ---------------------------------------------------------------------------

DELAY_DECK   = "lane/delay.sp"
# Each code holds five periods. The edges measured enter one period after the
# change, because the loads switched at a carry disturb the line for most of
# a period, and at ss_hot the falling edge then takes up to 310 ps through.
DELAY_HOLD   = 5
DELAY_SKIP   = 1
DELAY_SETTLE = 4
# The bench clock of delay.sp rises through half supply at 20 ps, and each
# code change is centred LEAD before a rising edge.
CLOCK_RISE   = 20e-12
LEAD         = 30e-12


def delay_steps():
    first = CLOCK_RISE + DELAY_SETTLE * PERIOD - LEAD
    return [(code, first + code * DELAY_HOLD * PERIOD) for code in range(128)]


def edge_delays(t, source, line, vdd, steps, edge):
    """Delay of the first source edge of one polarity that enters DELAY_SKIP
    periods after each code change to the matching line edge, which must
    arrive before the next change.

    The line can hold more than a period of delay, so the matching edge is
    the line edge nearest the entering edge plus the delay of the code
    before, which differs by far less than half a period. The first code's
    delay is that of the first source edge, which enters an idle line.
    """
    into = measure.crossings(t, source, vdd / 2, edge)
    out = measure.crossings(t, line, vdd / 2, edge)
    if into.size == 0 or out.size == 0:
        raise SpiceError(f"delay run: no {edge} edge at the line's input or output")
    hold = DELAY_HOLD * PERIOD
    expected = out[out > into[0]][0] - into[0] if np.any(out > into[0]) else None
    if expected is None:
        raise SpiceError(f"delay run: the first {edge} edge never leaves the line")
    delays = []
    for code, start in steps:
        skip = start + DELAY_SKIP * PERIOD
        entering = into[(into > skip + EDGE) & (into < skip + PERIOD + EDGE)]
        if entering.size == 0:
            raise SpiceError(f"delay run: no {edge} edge enters at code {code}")
        nearest = out[np.argmin(np.abs(out - entering[0] - expected))]
        delay = nearest - entering[0]
        if abs(delay - expected) > PERIOD / 2 - EDGE or nearest > start + hold:
            raise SpiceError(f"delay run: the {edge} edge of code {code} does "
                             f"not leave the line within its hold")
        delays.append(delay)
        expected = delay
    return np.array(delays)


def delay_table(ctx):
    """Rising and falling delay of clk_delay at every code (s)."""
    steps = delay_steps()
    t_stop = steps[-1][1] + DELAY_HOLD * PERIOD
    lines = [f".param tstop={t_stop:.6e}"]
    window = steps[1][1] - steps[0][1]
    for bit in range(7):
        stream = [(code >> bit) & 1 for code, _ in steps]
        lines.append(f"Vdelay{bit} delay{bit} 0 " +
                     pwl(stream, window, EDGE, steps[0][1], lambda b: b * ctx.vdd))
    folder = ctx.folder / "delay"
    deck.run(DELAY_DECK, folder, {"delay.inc": "\n".join(lines)},
             timeout=ctx.timeout)
    t, columns = deck.read_waveform(folder / "delay.dat", ["v(clock)", "v(line)"],
                                    t_stop)
    return np.stack([edge_delays(t, columns["v(clock)"], columns["v(line)"],
                                 ctx.vdd, steps, edge)
                     for edge in ("rise", "fall")], axis=1)


def anchored_instants(table, anchors, found):
    """Sampling instant of every code for one clock phase, modulo one period.

    The line's own delay at each anchor code is taken from the instant that
    the front run measured there, on the circle of one period; the mean of
    those differences places the whole table, and their spread is returned.
    """
    differences = np.array([found[k] - table[code] for k, code in enumerate(anchors)])
    offset = circular_mean(differences, PERIOD)
    spread = np.mod(differences - offset + PERIOD / 2, PERIOD) - PERIOD / 2
    return np.mod(table + offset, PERIOD), float(np.max(np.abs(spread)))


NAMES = ("low", "mid", "high")


# ---------------------------------------------------------------------------
# Decode
# ---------------------------------------------------------------------------

def decode(t, columns, vdd, t_from):
    """Decisions of each slicer from the demux words, sampled on both edges
    of clk1 as the logic captures them."""
    clk1 = columns["v(clk1)"]
    edges = np.sort(np.concatenate([
        measure.crossings(t, clk1, vdd / 2, "rise"),
        measure.crossings(t, clk1, vdd / 2, "fall")]))
    edges = edges[(edges > t_from) & (edges < t[-1] - 10e-12)]
    if edges.size < 8:
        raise SpiceError("clk1 shows too few edges to sample the demux")

    streams = {}
    for index in range(6):
        words = [measure.sample_digital(t, columns[f"v(dq{index}_{k})"],
                                        edges, vdd / 2) for k in range(4)]
        streams[index] = np.stack(words, axis=1).reshape(-1)
    return streams


def phase_levels(streams):
    group = {}
    for phase in (0, 1):
        low, mid, high = (streams[SLICERS.index((phase, e))] for e in range(3))
        group[phase], _ = pam4.levels_from_slicers(low, mid, high)
    return group


def interleave(group, first):
    stream = np.empty(2 * group[0].size, dtype=np.int8)
    stream[0::2] = group[first]
    stream[1::2] = group[1 - first]
    return stream


def compare(sent, streams):
    """(errors, compared, latency, first phase) in the better of the two
    phase orders."""
    group = phase_levels(streams)
    best = None
    for first in (0, 1):
        stream = interleave(group, first)
        result = measure.compare_symbols(sent, stream, stream.size - sent.size)
        if best is None or result[0] < best[0]:
            best = result + (first,)
    return best


def error_split(sent, streams, latency, first):
    """Symbol errors by the phase that decided them, and each slicer's own
    wrong decisions by the level sent.

    Symbol n sits at position latency + n of the interleaved stream, so it
    was decided by phase first on even positions and by the other phase on
    odd ones, at decision (latency + n) // 2 of that phase.
    """
    group = phase_levels(streams)
    stream = interleave(group, first)
    got = stream[latency:latency + sent.size]
    sent = np.asarray(sent)[:got.size]
    position = latency + np.arange(got.size)
    phase_of = np.where(position % 2 == 0, first, 1 - first)
    split = {f"errors_phase{p}": int(np.count_nonzero((got != sent) & (phase_of == p)))
             for p in (0, 1)}
    for index, (phase, eye) in enumerate(SLICERS):
        own = np.flatnonzero(phase_of == phase)
        decided = streams[index][position[own] // 2]
        wanted = (sent[own] > eye).astype(int)
        for level in range(4):
            wrong = (decided != wanted) & (sent[own] == level)
            split[f"errors_slicer{index}_level{level}"] = int(np.count_nonzero(wrong))
    return split


# ---------------------------------------------------------------------------
# Lane run and its figures
# ---------------------------------------------------------------------------

class Context:
    """Corner, supply, run folder and mismatch values of one bench run."""

    def __init__(self, bench="lane"):
        self.corner = corner_name()
        self.vdd = float(os.environ.get("SIGNOFF_VDD")
                         or corner_table(self.corner)["vdd"])
        self.folder = Path(os.environ.get("SIGNOFF_DIR")
                           or ROOT / "build" / bench / self.corner)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = mismatch()
        self.timeout = 60 * 60


def symbols(count, order=15):
    return pam4.lane_symbols(count, MSB_SEED, LSB_SEED, order)


def pattern_order():
    name = os.environ.get("LANE_PATTERN", "PRBS15").upper()
    if name not in PATTERNS:
        raise SpiceError(f"LANE_PATTERN is {name}, not one of {sorted(PATTERNS)}")
    return PATTERNS[name]


def segment_symbols(levels, segment):
    start = segment * PER_SEGMENT
    return levels[start:start + WARM + PER_SEGMENT + TAIL]


def checked_window():
    start = T0 + WARM * UI
    return start, start + PER_SEGMENT * UI


def joined_eye(segments, phase, t_first):
    waves = [(s["t"], s["inputs"][phase], s["levels"]) for s in segments]
    return measure.eye_pam4_joined(waves, UI, t_first)


def common_centre(eye):
    """Middle of the phase interval that all three eyes hold open (s)."""
    low = max(e.phase - e.width * UI / 2 for e in eye.eyes)
    high = min(e.phase + e.width * UI / 2 for e in eye.eyes)
    if high < low:
        raise ValueError("the three eyes share no open phase")
    return (low + high) / 2


def phase_error(t, clock, t_first, centre, vdd, window=None):
    """Mean distance of a clock phase's rising edges from its eye centre (s),
    over the checked window (start, stop) given, the lane's by default."""
    start, stop = window or checked_window()
    edges = measure.crossings(t, clock, vdd / 2, "rise")
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size == 0:
        raise SpiceError("no clock edge inside the checked window")
    offset = (edges - t_first - centre) / UI
    offset = (offset - np.round(offset)) * UI
    return float(np.mean(offset))


def mean_between(t, y, start, stop):
    inside = (t >= start) & (t <= stop)
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def segment_figures(ctx, t, columns, levels):
    """Symbols, errors, waveforms at the slicers and supply powers of one
    segment run."""
    start, stop = checked_window()
    streams = decode(t, columns, ctx.vdd, start + 8 * UI)
    sent = levels[WARM:WARM + PER_SEGMENT]
    errors, compared, shift, first = compare(sent, streams)
    keep = (t >= start - 2 * UI) & (t <= stop + 2 * UI)
    powers = {n: -ctx.vdd * mean_between(t, columns[f"i(vdd_{n})"], start, stop)
              for n in SUPPLIES}
    return dict(errors=errors, compared=compared, latency=shift, first=first,
                split=error_split(sent, streams, shift, first),
                t=t[keep], levels=levels,
                inputs={p: columns[PHASE_INPUT[p]][keep] for p in (0, 1)},
                clocks={p: columns[PHASE_CLOCK[p]][keep] for p in (0, 1)},
                lag=divided_lag(t, columns["v(xlane.clk0)"],
                                [columns["v(xlane.clk2)"], columns["v(xlane.clk4)"]],
                                ctx.vdd, start, stop),
                window=word_window(t, columns["v(clk1)"],
                                   [columns[f"v(dq{i}_{k})"] for i in range(6) for k in range(4)],
                                   ctx.vdd, start, stop),
                powers=powers)


def delays_after(t, references, waves, vdd, start, stop, what):
    """Delay of each edge of the waves inside the window after the latest of
    references before it (s): (smallest, largest). A window without such an
    edge raises ValueError naming what was looked for."""
    delays = []
    for wave in waves:
        for edge in ("rise", "fall"):
            for time in measure.crossings(t, wave, vdd / 2, edge):
                before = references[references <= time]
                if start <= time <= stop and before.size:
                    delays.append(time - before[-1])
    if not delays:
        raise ValueError(f"no {what} in the window")
    return min(delays), max(delays)


def divided_lag(t, clk0, divided, vdd, start, stop):
    """Delay of each edge of the divided clocks after the clk0 rising edge
    that it follows, inside the window."""
    rises = measure.crossings(t, clk0, vdd / 2, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    return delays_after(t, rises, divided, vdd, start, stop,
                        "divided clock edge after a clk0 edge")


def word_window(t, clk1, words, vdd, start, stop):
    """Delay of each demux word bit's change after the clk1 edge, rising or
    falling, that it follows. The logic captures on both edges, so these
    become its input delays."""
    edges = np.sort(np.concatenate([measure.crossings(t, clk1, vdd / 2, "rise"),
                                    measure.crossings(t, clk1, vdd / 2, "fall")]))
    return delays_after(t, edges, words, vdd, start, stop,
                        "demux word change after a clk1 edge")


def instant_errors(segments, instants, delay, vdd):
    """Sampling instant of each phase in the lane runs against the model's
    table at the trained code (s), worst segment."""
    worst = {}
    for p in (0, 1):
        errors = []
        for s in segments:
            start, stop = checked_window()
            edges = measure.crossings(s["t"], s["clocks"][p], vdd / 2, "rise")
            edges = edges[(edges > start) & (edges < stop)]
            if edges.size == 0:
                raise SpiceError("no clock edge inside the checked window")
            found = circular_mean(edges - T0, PERIOD)
            errors.append(np.mod(found - instants[delay][p] + PERIOD / 2, PERIOD)
                          - PERIOD / 2)
        worst[p] = max(errors, key=abs)
    return worst


def eye_figures(eyes):
    """Height and width of each phase's eye and of its three eyes, and the
    worst of both phases."""
    out = {}
    for p, eye in eyes.items():
        out[f"eye_phase{p}_height_mv"] = eye.worst_height * 1e3
        out[f"eye_phase{p}_width_ui"] = eye.worst_width
        for k in range(3):
            out[f"eye_phase{p}_{NAMES[k]}_height_mv"] = eye.eyes[k].height * 1e3
            out[f"eye_phase{p}_{NAMES[k]}_width_ui"] = eye.eyes[k].width
    out["eye_height_mv"] = min(e.worst_height for e in eyes.values()) * 1e3
    out["eye_width_ui"] = min(e.worst_width for e in eyes.values())
    return out


def training_errors(segments, eyes, codes, tables, t_first, vdd, window=None):
    """Trained phase and thresholds against each phase's own eye: the
    phase error of each phase (ps, worst segment) and the threshold error
    of each slicer (mV), the applied threshold read from its trip table at
    the trained code, against the centre of its eye."""
    out = {}
    for p in (0, 1):
        centre = common_centre(eyes[p])
        errors = [phase_error(s["t"], s["clocks"][p], t_first, centre, vdd, window)
                  for s in segments]
        out[f"phase{p}_error_ps"] = max(abs(e) for e in errors) * 1e12
    out["phase_error_ps"] = max(out["phase0_error_ps"], out["phase1_error_ps"])
    worst = 0.0
    for index, (phase, eye) in enumerate(SLICERS):
        applied = tables[index][codes.thresholds[index]]
        error = applied - eyes[phase].eyes[eye].voltage
        out[f"threshold_error_mv_{index}"] = abs(error) * 1e3
        out[f"threshold_signed_error_mv_{index}"] = error * 1e3
        worst = max(worst, abs(error))
    out["threshold_error_mv"] = worst * 1e3
    return out


def figures(segments, codes, tables, trim, flags, t_first, vdd):
    out = {}

    # symbols over every segment
    out["symbols"] = sum(s["compared"] for s in segments)
    out["symbol_errors"] = sum(s["errors"] for s in segments)
    for key in segments[0]["split"]:
        out[key] = sum(s["split"][key] for s in segments)
    out["latency_symbols"] = max(s["latency"] for s in segments)

    # eye of each phase at the slicer input, over every segment
    eyes = {p: joined_eye(segments, p, t_first) for p in (0, 1)}
    out.update(eye_figures(eyes))

    out.update(training_errors(segments, eyes, codes, tables, t_first, vdd))

    # energy, the whole clock wire counted
    powers = {n: float(np.mean([s["powers"][n] for s in segments]))
              for n in SUPPLIES}
    for n, p in powers.items():
        if p <= 0:
            raise SpiceError(f"supply {n} absorbs {-p:.3g} W on average")
        out[f"power_{n}_mw"] = p * 1e3
    total = sum(powers.values())
    wire = sum(powers[n] for n in CLOCK_WIRE)
    out["energy_pj_per_bit"] = total / BIT_RATE * 1e12
    out["energy_share16_pj_per_bit"] = (total - wire + wire / 16) / BIT_RATE * 1e12

    # offsets before and after trim, from each slicer's trip table
    for index in range(6):
        out[f"offset_untrimmed_mv_{index}"] = trim["untrimmed"][index] * 1e3
        out[f"offset_trimmed_mv_{index}"] = trim["trimmed"][index] * 1e3
        out[f"slicer_gain_{index}"] = trim["gain"][index]
        out[f"offset_code_{index}"] = trim["codes"][index]
        out[f"threshold_code_{index}"] = codes.thresholds[index]
    out["offset_trimmed_worst_mv"] = max(abs(x) for x in trim["trimmed"]) * 1e3
    out["offset_untrimmed_worst_mv"] = max(abs(x) for x in trim["untrimmed"]) * 1e3
    out["delay_code"] = codes.delay
    out["term_up_code"], out["term_dn_code"] = codes.term
    for name, flag in flags.items():
        out[f"flag_{name}"] = int(bool(flag))
    out["training_flags"] = sum(bool(f) for f in flags.values())
    return out


def offset_trim(tables, trips_mid):
    """Code at which each slicer's table crosses zero, found by the
    sequencer's one-code walk from mid-code, and the offsets on each side."""
    codes, flags, trimmed = [], [], []
    for table in tables:
        out_at = lambda code, table=table: int(table[code] < 0)
        code, flag = training.step_search(out_at, MID_CODE, 0, 255, 255, up=1)
        codes.append(int(code))
        flags.append(bool(flag))
        trimmed.append(float(table[code]))
    return dict(codes=codes, flags=flags, untrimmed=list(trips_mid),
                trimmed=trimmed)


# ---------------------------------------------------------------------------
# Model case from the pre-runs
# ---------------------------------------------------------------------------

# Clock jitter the model assumes: the random part is the architecture's
# budget per edge, and the correlated part a supply-borne jitter of the TX
# clock that the forwarded clock carries to both wires.
JITTER_RANDOM     = 0.3e-12
JITTER_CORRELATED = 1.0e-12
COMPRESSION_SPAN  = 1.0


def compression_table(inputs, outputs):
    """The fitted curve, carried on with its end slopes out to the span
    the model may ask for."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 2 or inputs.shape != outputs.shape:
        raise ValueError("the compression curve needs matching inputs and outputs")
    if inputs[0] <= -COMPRESSION_SPAN or inputs[-1] >= COMPRESSION_SPAN:
        raise ValueError("the compression curve already reaches the span's ends")
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
        raise ValueError("the compression curve is not monotonic")
    low = outputs[0] - (inputs[0] + COMPRESSION_SPAN) * \
        (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    high = outputs[-1] + (COMPRESSION_SPAN - inputs[-1]) * \
        (outputs[-1] - outputs[-2]) / (inputs[-1] - inputs[-2])
    return ([-COMPRESSION_SPAN] + list(inputs) + [COMPRESSION_SPAN],
            [low] + list(outputs) + [high])


def clock_data_skew(instant, latency, line_delay):
    """Time between the TX clock edge that clocks a sample and the launch of
    the symbol it samples (s).

    Both wires cross the same TX and trace, so the clock path exceeds the
    data path by about the receiver, the delay line and the phase splitter
    less the CTLE (CLOCK_OVERHEAD beside the line's own delay). That estimate
    only picks the whole number of periods; the instant, which the front run
    measured modulo one period, gives the rest.
    """
    estimate = latency + line_delay + CLOCK_OVERHEAD
    path = instant + PERIOD * np.round((estimate - instant) / PERIOD)
    return float(path - latency)


CLOCK_OVERHEAD = 40e-12
NOISE_DECK     = "lane/noise.sp"


def front_noise(ctx, codes):
    """Noise at the slicer input from the termination, CTLE and muxes over the
    slicer's aperture (V rms)."""
    # the module's name is this function's, so it is imported here
    from .front_noise import include, measure
    found = measure(NOISE_DECK, ctx.folder / "noise", include(codes.term, ctx.vdd),
                    ctx.timeout)
    for line in found.figures():
        log(line)
    return found.front_noise_v_rms


def waveform_fields(fit, compression):
    """The model case's waveform keys from a pulse fit and its compression fit."""
    pulse, mid, _ = fit
    inputs, outputs = compression_table(*compression)
    return {
        "ui_s": UI,
        "pulse_dt_s": UI / extract.PER_UI,
        "pulse_v": [float(x) for x in pulse],
        "mid_v": float(mid),
        "compression_in_v": [float(x) for x in inputs],
        "compression_out_v": [float(x) for x in outputs],
    }


def model_case(ctx, trace, fit, compression, instants, tables, legs, noise,
               skew):
    return {
        "name": f"{ctx.corner}_{trace}",
        "corner": ctx.corner,
        "trace": trace,
        "source": f"lane bench pre-runs at {ctx.corner}, schematic "
                  f"(front run, trip runs, termination tables)",
        "vdd_v": ctx.vdd,
        **waveform_fields(fit, compression),
        "instants_s": np.asarray(instants).tolist(),
        "thresholds_v": np.asarray(tables).tolist(),
        "leg_up_ohm": [float(x) for x in legs[0]],
        "leg_dn_ohm": [float(x) for x in legs[1]],
        "rref_ohm": 100.0,
        "noise_v_rms": float(noise) if np.ndim(noise) == 0 else [float(x) for x in noise],
        "jitter_random_s_rms": JITTER_RANDOM,
        "jitter_correlated_s_rms": JITTER_CORRELATED,
        "clock_data_skew_s": float(skew),
        "decision_memory_v": 0.0,
        "cal_slicer": 1,
    }


# A first fit over SPAN_CURSORS finds where the pulse starts after the trace's
# delay; the final fit then takes PULSE_CURSORS from two UI before the peak
# on, because a cursor that the trace's delay leaves at zero only adds the
# fit's noise to the model's ISI.
SPAN_CURSORS  = 24
PULSE_CURSORS = 14


def link_fit(t, v, levels, stop, fit_start=FIT_START):
    """((pulse, mid, rms residual), compression curve) of one slicer input,
    fitted from symbol fit_start to stop."""
    start = T0 + fit_start * UI
    first, _, _ = extract.fit_pulse(t, v, levels, T0, UI, SPAN_CURSORS, start, stop)
    lead = extract.trace_lead(first, UI)
    return extract.fit_link(t, v, levels, T0, UI, lead, PULSE_CURSORS, start, stop)


def front_model(t, front, levels):
    """Pulse fit and compression curve of each phase's slicer input over the
    front run."""
    stop = T0 + (FRONT - 1) * UI
    return {p: link_fit(t, front[PHASE_INPUT[p]], levels, stop) for p in (0, 1)}


class Prerun:
    """Tables, model case and mid-code state of the lane at one corner."""


def prerun(ctx):
    """Termination and DAC tables, trip tables, the delay table and the front
    run, and the model case built from them."""
    pre = Prerun()
    # trim codes from the calibration slicer's own decisions, beside the
    # leg and DAC tables
    with ThreadPoolExecutor(3) as pool:
        cal_job = pool.submit(calibration.calibrate, ctx.folder / "cal",
                              mismatch_include(ctx.values), ctx.vdd)
        term_job = pool.submit(termination.extract, ctx.corner, ctx.folder / "term")
        dac_job = pool.submit(dac.table, ctx.corner, ctx.folder / "dac")
        pre.cal = cal_job.result()
        term_tables = term_job.result()
        pre.dac_table = dac_job.result()
    legs = (term_tables.up_ohm, term_tables.dn_ohm)
    offset, up, dn, _ = pre.cal
    pre.term_codes = (up.code, dn.code)
    log(f"calibration slicer: offset code {offset.code}, termination codes "
        f"{up.code}/{dn.code}, flags {int(offset.timed_out)}{int(up.timed_out)}"
        f"{int(dn.timed_out)}")
    codes = Codes(term=pre.term_codes)

    # trip tables and the delay line's own table beside the front run
    front_levels = symbols(FRONT)
    with ThreadPoolExecutor(3) as pool:
        trip_job = pool.submit(trips.measure, ctx.folder / "trips",
                               mismatch_include(ctx.values), pre.dac_table, ctx.vdd)
        delay_job = pool.submit(delay_table, ctx)
        front_job = pool.submit(run_lane, ctx, "front", front_levels, codes,
                                pre.dac_table, front_delay_steps(),
                                save_state=True)
        pre.tables, gains, trips_mid = trip_job.result()
        line = delay_job.result()
        t_front, front, pre.state = front_job.result()
    pre.trim = offset_trim(pre.tables, trips_mid)
    pre.trim["gain"] = gains

    # sampling instants of every delay code, placed by the front run's anchors
    instants = np.zeros((128, 2))
    pre.anchor_fit = 0.0
    for p in (0, 1):
        found = anchor_instants(t_front, front[PHASE_CLOCK[p]], ctx.vdd,
                                front_delay_steps())
        instants[:, p], spread = anchored_instants(line[:, p], ANCHORS, found)
        pre.anchor_fit = max(pre.anchor_fit, spread)
        log(f"phase {p}: anchors within {spread * 1e12:.2f} ps of the line table")

    # pulse response at the slicer inputs
    fits = front_model(t_front, front, front_levels)
    for p, ((pulse, mid, rms), _) in fits.items():
        log(f"phase {p}: pulse peak {pulse.max() * 1e3:.1f} mV at "
            f"{extract.peak_time(pulse, UI) * 1e12:.1f} ps, mid "
            f"{mid * 1e3:.2f} mV, fit residual {rms * 1e3:.2f} mV rms")
    pre.pulse_fit = max(fit[2] for fit, _ in fits.values())
    pre.latency = extract.peak_time(fits[0][0][0], UI)

    # The skew is taken at mid-code, between the clock edge that the forwarded
    # clock carries to clk0 and the data symbol whose eye it samples.
    skew = clock_data_skew(instants[codes.delay, 0], pre.latency,
                           line[codes.delay, 0])
    noise = front_noise(ctx, codes)
    pre.case = model_case(ctx, "long", fits[0][0], fits[0][1], instants,
                          pre.tables, legs, noise, skew)
    (ctx.folder / "case_long.json").write_text(json.dumps(pre.case))
    return pre


def model_agreement(case, levels, segments, t_first):
    """Noise-free model eye of the lane's own symbols against the transistor
    eye of phase 0, in percent of the transistor figure."""
    # the segments check one contiguous stretch of the sequence
    model_eye = model.noise_free_eye(case, levels[:WARM + CHECKED], first=WARM)
    return model.eye_errors_pct(model_eye, joined_eye(segments, 0, t_first))


def main():
    ctx = Context()
    cpu_start = deck.cpu_seconds()
    deck.signoff_files()
    order = pattern_order()
    log(f"lane at {ctx.corner}, mismatch seed {MISMATCH_SEED}, "
        f"{MISMATCH_SIGMA * 1e3:.0f} mV sigma")
    pre = prerun(ctx)

    # training by the sequencer RTL on the model
    trained = logic.train_on_model(pre.case, ctx.folder / "logic")
    codes = Codes(term=(int(trained["term_up"]), int(trained["term_dn"])),
                  delay=int(trained["delay"]),
                  thresholds=[int(c) for c in trained["thresholds"]])
    flags = {name: bool(value) for name, value in trained["flags"].items()}
    log(f"trained: delay {codes.delay}, thresholds {codes.thresholds}, "
        f"termination {codes.term}, flags {[k for k, v in flags.items() if v]}")

    # lane on transistors, in segments side by side
    levels = symbols(CHECKED + WARM + TAIL, order)

    def segment(index):
        part = segment_symbols(levels, index)
        t, columns = run_lane(ctx, f"segment{index}", part, codes, pre.dac_table,
                              state=pre.state)
        return segment_figures(ctx, t, columns, part)

    with ThreadPoolExecutor(SEGMENTS) as pool:
        segments = list(pool.map(segment, range(SEGMENTS)))
    t_first = T0 + pre.latency
    out = figures(segments, codes, pre.tables, pre.trim, flags, t_first, ctx.vdd)
    out.update(model_agreement(pre.case, levels, segments, t_first))
    for p, error in instant_errors(segments, pre.case["instants_s"], codes.delay,
                                   ctx.vdd).items():
        out[f"instant_error_phase{p}_ps"] = error * 1e12
    start, stop = checked_window()
    first = segments[0]
    for p, clock in enumerate(("clk0", "clk180")):
        plots.eye_plot(first["t"], first["inputs"][p], UI, t_first, start, stop,
                       f"{clock} slicer input, long trace, {ctx.corner}, lane bench "
                       f"(schematic)", ctx.folder / f"eye_phase{p}.png")
    plots.training_plot(trained["trace"], trained["cycles"],
                        f"sequencer RTL on the lane's model, {ctx.corner}",
                        ctx.folder / "training.png")
    out["divided_lag_min_ps"] = min(s["lag"][0] for s in segments) * 1e12
    out["divided_lag_max_ps"] = max(s["lag"][1] for s in segments) * 1e12
    out["word_change_early_ps"] = min(s["window"][0] for s in segments) * 1e12
    out["word_change_late_ps"] = max(s["window"][1] for s in segments) * 1e12
    offset, up, dn, _ = pre.cal
    out["cal_offset_code"] = offset.code
    out["cal_term_up_code"], out["cal_term_dn_code"] = up.code, dn.code
    out["cal_flags"] = int(offset.timed_out) + int(up.timed_out) + int(dn.timed_out)
    out["pattern_order"] = order
    out["noise_mv"] = pre.case["noise_v_rms"] * 1e3
    out["clock_data_skew_ps"] = pre.case["clock_data_skew_s"] * 1e12
    out["anchor_fit_ps"] = pre.anchor_fit * 1e12
    out["pulse_fit_mv"] = pre.pulse_fit * 1e3
    out["cpu_seconds"] = deck.cpu_seconds() - cpu_start
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    deck.print_cpu_parts()


if __name__ == "__main__":
    main()
