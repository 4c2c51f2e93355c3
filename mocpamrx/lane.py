# ---------------------------------------------------------------------------
# lane.py: PRBS15 lane bench on transistors, long trace
# ---------------------------------------------------------------------------
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import dac, measure, pam4, plots, termination, training
from .netlist import code_nets, instance, mismatch_params, wire_loads
from .pwl import pwl
from .spice import ROOT, SpiceError, corner_name, corners, read_wrdata, run

# ---------------------------------------------------------------- timing
UI          = 62.5e-12
PERIOD      = 2 * UI
BIT_RATE    = 32e9
EDGE        = 15e-12
R_SOURCE    = 50
T0          = 4 * PERIOD
STEP        = "2p"
TRIP_STEP   = "1p"

# ---------------------------------------------------------------- pattern
WARM        = 64
CHECKED     = 512
TAIL        = 32
# The threshold steps count ones over the short pre-run, so the seeds are
# chosen to give each level within 2% of a quarter on both clock phases there.
MSB_SEED    = 0x1357
LSB_SEED    = 0x52C9

# ---------------------------------------------------------------- mismatch
# One fixed seed for every input device of the lane (CTLE, slicers, clock
# receiver), 15 mV sigma of threshold voltage.
MISMATCH_SEED  = 7
MISMATCH_SIGMA = 0.015

# ---------------------------------------------------------------- registers
BOOST_LONG  = 1
SLICERS     = [(phase, eye) for phase in (0, 1) for eye in range(3)]
RREF        = 100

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


def log(text):
    print(f"* {text}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def mismatch():
    """Fixed-seed delvtrand values by instance and parameter, in a set order."""
    rng = np.random.default_rng(MISMATCH_SEED)
    values = {}
    for name, block in [("ctle", "rx_ctle"), ("crx", "clk_rx")] + \
            [(f"sl{p}{e}", "rx_slicer") for p, e in SLICERS]:
        values[name] = {p: float(rng.normal(0.0, MISMATCH_SIGMA))
                        for p in mismatch_params(block)}
    return values


def params_text(values):
    return {k: f"{v:.5f}" for k, v in values.items()}


# ---------------------------------------------------------------------------
# Deck sections
# ---------------------------------------------------------------------------

# The lane has dynamic flops with no DC path, so every transient starts from
# zero with the supplies ramped up, and the slow nodes are given their
# settled values as initial conditions.
RAMP = 50e-12


def supplies(names, ramp=True):
    ramp = f"PWL(0 0 {RAMP:.3e} {{vdd}})" if ramp else "{vdd}"
    lines = [f"V{n} vdd_{n} 0 {ramp}" for n in names]
    lines.append(f"Vhi hi 0 {ramp}")
    return "\n".join(lines)


def initial(vdd, thresholds=(), clock=False, dac_table=None):
    """Settled values of the ladder, the selectors and the clock receiver;
    the selectors' from the DAC's own table where it is given."""
    values = {f"tap{k}": vdd * (0.35 + 0.30 * k / 16) for k in range(17)}
    values["v50"] = vdd / 2
    if clock:
        values.update({"xcrx.x": vdd / 2, "xcrx.y1": vdd / 2})
    for index, code in enumerate(thresholds):
        values[f"vth{index}"] = (dac_table[code] if dac_table is not None
                                 else vdd * (0.35 + 0.30 * code / 256))
    return ".ic " + " ".join(f"v({n})={v:.4f}" for n, v in values.items())


def source(name, node, text):
    """Bench source with real edges behind its source impedance."""
    return f"V{name} {node}_s 0 {text}\nR{name} {node}_s {node} {R_SOURCE}"


def tx_clock(vdd):
    """8 GHz bench clock and its complement, rising at k * PERIOD from k = 1."""
    ramp = EDGE / 0.8
    high = UI - ramp
    lines = []
    for name, delay in (("txclk", PERIOD), ("txclkb", PERIOD + UI)):
        text = (f"PULSE(0 {vdd:.4f} {delay - ramp / 2:.5e} {ramp:.5e} "
                f"{ramp:.5e} {high:.5e} {PERIOD:.5e})")
        lines.append(source(name, "t" + name[2:], text))
    return "\n".join(lines)


def tx_data(levels, vdd):
    """Four 8 Gb/s streams: even and odd symbols of the two driver bits."""
    msb = np.asarray(levels) >> 1
    lsb = np.asarray(levels) & 1
    v_of = lambda bit: bit * vdd
    t0 = T0 - UI / 2
    lines = []
    for name, bits in (("m", msb), ("l", lsb)):
        for phase in (0, 1):
            stream = bits[phase::2]
            lines.append(source(f"d{name}{phase}", f"d{name}{phase}",
                                pwl(stream, PERIOD, EDGE, t0, v_of)))
    return "\n".join(lines)


def tx_lane():
    return "\n".join([
        instance("tx_ser2", "ser_m", dict(d0="dm0", d1="dm1", clk="tclk",
                 clkb="tclkb", out="ser_m", vdd="vdd_ser", vss="0")),
        instance("tx_ser2", "ser_l", dict(d0="dl0", d1="dl1", clk="tclk",
                 clkb="tclkb", out="ser_l", vdd="vdd_ser", vss="0")),
        instance("tx_sst", "sst", dict(msb="ser_m", lsb="ser_l", pad="pad_tx",
                 vdd="vdd_sst", vss="0")),
        instance("chan_long", "chan", dict(**{"in": "pad_tx"}, out="pad_d")),
        wire_loads(["ser_m", "ser_l"]),
    ])


def tx_clock_wire():
    return "\n".join([
        instance("tx_ser2", "ser_c", dict(d0="hi", d1="0", clk="tclk",
                 clkb="tclkb", out="ser_c", vdd="vdd_csst", vss="0")),
        instance("tx_sst", "sstc", dict(msb="ser_c", lsb="ser_c",
                 pad="padc_tx", vdd="vdd_csst", vss="0")),
        instance("chan_long", "chanc", dict(**{"in": "padc_tx"}, out="pad_c")),
        wire_loads(["ser_c"]),
    ])


def term_nets(codes):
    up = code_nets(codes[0], 5, "hi", "0")
    dn = code_nets(codes[1], 5, "hi", "0")
    nets = {f"up{k}": up[k] for k in range(5)}
    nets.update({f"dn{k}": dn[k] for k in range(5)})
    return nets


def rx_front(term_codes, values):
    """Termination, zqcal replicas (open), ladder and CTLE."""
    return "\n".join([
        instance("rx_term", "term", dict(pad="pad_d", vdd="vdd_term", vss="0",
                 **term_nets(term_codes))),
        instance("rx_zqcal", "zq", dict(rref="rref", cal_en="0",
                 vcal_up="vcal_up", vcal_dn="vcal_dn", vdd="vdd_term", vss="0",
                 **term_nets(term_codes))),
        f"Rref rref 0 {RREF}",
        instance("rx_ladder", "ladder", dict(vdd="vdd_dac", vss="0", v50="v50",
                 **{f"taps{k}": f"tap{k}" for k in range(17)})),
        instance("rx_ctle", "ctle", dict(**{"in": "pad_d"}, ref="v50",
                 boost="hi" if BOOST_LONG else "0", outp="ctlep", outn="ctlen",
                 vdd="vdd_ctle", vss="0"), params_text(values["ctle"])),
        wire_loads(["ctlep", "ctlen", "vcal_up", "vcal_dn", "v50"]),
    ])


def calmux(index, sel, inputs=("ctlep", "ctlen")):
    s1, s0 = (sel >> 1) & 1, sel & 1
    return instance("rx_calmux", f"mux{index}", dict(
        ctlep=inputs[0], ctlen=inputs[1], v50="v50", vcal_up="vcal_up",
        vcal_dn="vcal_dn", sel1="hi" if s1 else "0", sel0="hi" if s0 else "0",
        inp=f"inp{index}", inn=f"inn{index}", vdd="vdd_dac", vss="0"))


def thsel(index, code):
    bits = code_nets(code, 8, "hi", "0")
    nets = {f"taps{k}": f"tap{k}" for k in range(17)}
    nets.update({f"code{k}": bits[k] for k in range(8)})
    return instance("rx_thsel", f"th{index}", dict(vth=f"vth{index}",
                    vdd="vdd_dac", vss="0", **nets))


def slicer(index, phase, values):
    clock = "clk0" if phase == 0 else "clk180"
    return instance("rx_slicer", f"sl{index}", dict(
        inp=f"inp{index}", inn=f"inn{index}", thp=f"vth{index}", thn="v50",
        clk=clock, q=f"q{index}", qb=f"qb{index}", vdd="vdd_slc", vss="0"),
        params_text(values))


def demux(index, phase):
    clock = "clk0" if phase == 0 else "clk180"
    nets = {f"q{k}": f"dq{index}_{k}" for k in range(4)}
    return instance("rx_demux", f"dm{index}", dict(d=f"q{index}", clk=clock,
                    clk4="clk4", clk2="clk2", vdd="vdd_dmx", vss="0", **nets))


def demux_loads(index):
    # stand-in for the input of a logic flop of the final 1:2
    return "\n".join(f"Cl_{index}_{k} dq{index}_{k} 0 {{0.5f*cspread}}"
                     for k in range(4))


def clock_path(term_codes, delay, values):
    """Clock receiver chain; delay is a code or a list of seven bit nets."""
    bits = delay if isinstance(delay, list) else code_nets(delay, 7, "hi", "0")
    return "\n".join([
        instance("rx_term", "termc", dict(pad="pad_c", vdd="vdd_cterm",
                 vss="0", **term_nets(term_codes))),
        instance("clk_rx", "crx", dict(pad="pad_c", out="crx", vdd="vdd_clk",
                 vss="0"), params_text(values["crx"])),
        instance("clk_delay", "cdel", dict(**{"in": "crx"}, out="cdel",
                 vdd="vdd_clk", vss="0",
                 **{f"code{k}": bits[k] for k in range(7)})),
        instance("clk_phase", "cph", dict(**{"in": "cdel"}, clk0="clk0",
                 clk180="clk180", clk4="clk4", clk2="clk2", clk1="clk1",
                 vdd="vdd_clk", vss="0")),
        "Cl_clk1 clk1 0 {2f*cspread}",
        wire_loads(["crx", "cdel", "clk0", "clk180", "clk4", "clk2", "clk1"]),
    ])


def control(t_stop, vectors, name):
    return "\n".join([
        f".tran {STEP} {t_stop:.4e} 0 {STEP} uic",
        ".control",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.dat " + " ".join(vectors),
        "echo run_done",
        ".endc",
    ])


# ---------------------------------------------------------------------------
# Lane deck
# ---------------------------------------------------------------------------

class Codes:
    """Register values that the lane applies."""

    def __init__(self, term=(16, 16), delay=64, thresholds=None):
        self.term = tuple(term)
        self.delay = int(delay)
        self.thresholds = list(thresholds or [128] * 6)


def symbols(count=WARM + CHECKED + TAIL):
    return pam4.lane_symbols(count, MSB_SEED, LSB_SEED)


def samplers(codes, values, mux_sel=0, thresholds=True, demuxes=True):
    parts = []
    for index, (phase, eye) in enumerate(SLICERS):
        parts.append(calmux(index, mux_sel))
        if thresholds:
            parts.append(thsel(index, codes.thresholds[index]))
        else:
            parts.append(f"Rth{index} vth{index} v50 1")
        parts.append(slicer(index, phase, values[f"sl{phase}{eye}"]))
        if demuxes:
            parts += [demux(index, phase), demux_loads(index)]
        else:
            # stand-ins for a demux's data and clock pins
            clock = "clk0" if phase == 0 else "clk180"
            parts += [f"Cq{index} q{index} 0 {{1f*cspread}}",
                      f"Cdc{index} {clock} 0 {{1f*cspread}}"]
        parts.append(wire_loads([f"inp{index}", f"inn{index}", f"vth{index}",
                                 f"q{index}"]))
    return parts


def lane_deck(levels, codes, values, vdd, t_stop, dac_table=None):
    parts = [supplies(SUPPLIES), tx_clock(vdd), tx_data(levels, vdd),
             tx_lane(), tx_clock_wire(), rx_front(codes.term, values),
             clock_path(codes.term, codes.delay, values)]
    parts += samplers(codes, values)
    parts.append(initial(vdd, codes.thresholds, clock=True,
                         dac_table=dac_table))
    vectors = ["v(inp0,inn0)", "v(inp3,inn3)", "v(clk0)", "v(clk180)",
               "v(clk1)"]
    vectors += [f"v(dq{i}_{k})" for i in range(6) for k in range(4)]
    vectors += [f"i(V{n})" for n in SUPPLIES]
    return "\n".join(parts), vectors


def simulate(body, vectors, t_stop, folder, name, corner):
    """One transient; returns time and the vectors by name."""
    body += "\n" + control(t_stop, vectors, name)
    run(body, folder, corner, name, timeout=40 * 60)
    t, columns = read_wrdata(folder / f"{name}.dat", len(vectors))
    return t, dict(zip(vectors, columns))


# ---------------------------------------------------------------------------
# Pre-runs: data eye, clock instants, slicer trips
# ---------------------------------------------------------------------------

FRONT_SYMBOLS = WARM + 320


def front_run(codes, values, vdd, folder, corner):
    """Data at the slicer inputs, slicers idle, for the training reference."""
    levels = symbols(FRONT_SYMBOLS)
    t_stop = T0 + levels.size * UI
    parts = [supplies(SUPPLIES), tx_clock(vdd), tx_data(levels, vdd),
             tx_lane(), rx_front(codes.term, values),
             "Vclk0 clk0 0 0", "Vclk180 clk180 0 0", initial(vdd)]
    parts += samplers(codes, values, thresholds=False, demuxes=False)
    t, cols = simulate("\n".join(parts), ["v(inp0,inn0)"], t_stop, folder,
                       "front", corner)
    return levels, t, cols["v(inp0,inn0)"]


HOLD = 4


def circular_mean(times, period):
    """Mean of times taken modulo period, in [0, period)."""
    angle = 2 * np.pi * np.asarray(times) / period
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return float(np.mod(mean, 2 * np.pi) / (2 * np.pi) * period)


def clock_run(codes, values, vdd, folder, corner):
    """clk0 and clk180 rising edges at the slicers for every delay code.

    The delay register steps one code every HOLD clock periods, and the
    edges of the last 1.1 periods of each step give the sampling instant of
    that code. Those edges entered the delay line after the code changed,
    at the slowest corner and the largest code.
    """
    settle = 24 * PERIOD
    window = HOLD * PERIOD
    t_stop = settle + 128 * window
    parts = [supplies(SUPPLIES), tx_clock(vdd), tx_clock_wire(),
             instance("rx_ladder", "ladder", dict(vdd="vdd_dac", vss="0",
                      v50="v50", **{f"taps{k}": f"tap{k}" for k in range(17)}))]
    bits = np.array([[(c >> k) & 1 for k in range(7)] for c in range(128)])
    for k in range(7):
        stream = np.concatenate([[bits[0, k]], bits[:, k]])
        parts.append(source(f"dc{k}", f"dcode{k}",
                            pwl(stream, window, EDGE, settle - window,
                                lambda b: b * vdd)))
    parts.append(initial(vdd, clock=True))
    path = clock_path(codes.term, [f"dcode{k}" for k in range(7)], values)
    parts.append(path)
    for index in range(6):
        parts += [f"Rin{index} inp{index} v50 1", f"Rinn{index} inn{index} v50 1"]
    parts += [p for p in samplers(codes, values, thresholds=False,
                                  demuxes=False)
              if not p.startswith("Xmux")]
    t, cols = simulate("\n".join(parts), ["v(clk0)", "v(clk180)"], t_stop,
                       folder, "clock", corner)

    table = np.zeros((128, 2))
    for phase, name in enumerate(("v(clk0)", "v(clk180)")):
        edges = measure.crossings(t, cols[name], vdd / 2, "rise")
        for code in range(128):
            start = settle + code * window + (HOLD - 1.1) * PERIOD
            inside = edges[(edges > start) & (edges < start + 1.1 * PERIOD)]
            if inside.size == 0:
                raise SpiceError(f"clock run: no edge of {name} at code {code}")
            table[code, phase] = circular_mean(inside, PERIOD)
    return table



TRIP_PERIODS = 6


def trip_run(ctx, thresholds, inputs, name, sel=0):
    """Decisions of the six slicers with static data and threshold inputs.

    thresholds are thp - v50 and inputs the differential data around v50
    (used with sel 0); each decision is the majority of the last three clock
    periods.
    """
    t_stop = TRIP_PERIODS * PERIOD
    parts = [supplies(SUPPLIES, ramp=False), tx_clock(ctx.vdd),
             instance("clk_phase", "cph", dict(**{"in": "tclk"}, clk0="clk0",
                      clk180="clk180", clk4="clk4", clk2="clk2", clk1="clk1",
                      vdd="vdd_clk", vss="0")),
             "Cl_clk1 clk1 0 {2f*cspread}",
             instance("rx_ladder", "ladder", dict(vdd="vdd_dac", vss="0",
                      v50="v50", **{f"taps{k}": f"tap{k}" for k in range(17)})),
             "Rvcu vcal_up v50 1", "Rvcd vcal_dn v50 1"]
    for index, (phase, eye) in enumerate(SLICERS):
        x, th = inputs[index], thresholds[index]
        parts += [f"Bp{index} ctp{index} 0 V=v(v50)+{x / 2:.6e}",
                  f"Bn{index} ctn{index} 0 V=v(v50)-{x / 2:.6e}",
                  f"Bt{index} vth{index}_s 0 V=v(v50)+{th:.6e}",
                  f"Rt{index} vth{index}_s vth{index} 10k",
                  f"Ct{index} vth{index} 0 {{200f*cspread}}",
                  calmux(index, sel, (f"ctp{index}", f"ctn{index}")),
                  slicer(index, phase, ctx.values[f"sl{phase}{eye}"]),
                  f"Cq{index} q{index} 0 {{1f*cspread}}"]
        for m in range(3):
            at = t_stop - (m + 0.5) * PERIOD
            parts.append(f".meas tran q{index}_{m} find v(q{index}) at={at:.4e}")
    parts += [f".tran {TRIP_STEP} {t_stop:.4e} 0 {TRIP_STEP}",
              ".control", "run", "echo run_done", ".endc"]
    found = run("\n".join(parts), ctx.folder / "trips", ctx.corner, name,
                timeout=10 * 60)
    decisions = []
    for index in range(6):
        votes = [found[f"q{index}_{m}"] > ctx.vdd / 2 for m in range(3)]
        decisions.append(int(sum(votes) >= 2))
    return decisions


def input_trip(ctx, thresholds, tag, span=0.25, steps=11):
    """Differential data input at which each slicer turns to 1 (V)."""
    low, high = [-span] * 6, [span] * 6
    for step in range(steps):
        mid = [(a + b) / 2 for a, b in zip(low, high)]
        decisions = trip_run(ctx, thresholds, mid, f"{tag}{step}")
        for k in range(6):
            if decisions[k]:
                high[k] = mid[k]
            else:
                low[k] = mid[k]
    return [(a + b) / 2 for a, b in zip(low, high)]


GAIN_CODES = 20


def code_boundary(ctx, dac_table):
    """Smallest code at which each slicer decides 0 with its inputs on v50.

    Each probe puts the DAC's own transistor voltage for that code on the
    threshold pair, and the mux ties both data inputs to v50.
    """
    v50 = dac_table[128]
    low, high = [-1] * 6, [256] * 6
    for step in range(9):
        mid = [(a + b) // 2 for a, b in zip(low, high)]
        probe = [dac_table[min(max(m, 0), 255)] - v50 for m in mid]
        decisions = trip_run(ctx, probe, [0.0] * 6, f"search{step}", sel=1)
        for k in range(6):
            if decisions[k]:
                low[k] = mid[k]
            else:
                high[k] = mid[k]
    return high


def offset_trim(ctx, dac_table):
    """The offset search on the six slicers, with their offsets measured.

    The DAC boundary of each slicer is found by bisection on transistor
    decisions, and the sequencer's one-code search from mid-code runs on it;
    for a comparator that is monotonic in the code both give the same code.
    The trip point at the data input is then measured with the threshold
    pair at mid-code (offset before trim), at the trimmed code (offset after
    trim) and GAIN_CODES either side of it, which gives each slicer's
    threshold per code at its data input.
    """
    v50 = dac_table[128]
    with ThreadPoolExecutor(2) as pool:
        search = pool.submit(code_boundary, ctx, dac_table)
        untrim = pool.submit(input_trip, ctx, [0.0] * 6, "untrimmed")
        boundary, untrimmed = search.result(), untrim.result()

    codes, flags = [], []
    for k in range(6):
        out_at = lambda code, b=boundary[k]: int(code < b)
        code, flag = training.step_search(out_at, 128, 0, 255, 255, up=1)
        codes.append(int(code))
        flags.append(bool(flag))

    points = [[min(max(c + step, 0), 255) for c in codes]
              for step in (-GAIN_CODES, 0, GAIN_CODES)]
    with ThreadPoolExecutor(3) as pool:
        trips = list(pool.map(
            lambda item: input_trip(ctx, [dac_table[c] - v50 for c in item[1]],
                                    f"points{item[0]}"),
            enumerate(points)))
    gain = [(trips[2][k] - trips[0][k]) /
            (dac_table[points[2][k]] - dac_table[points[0][k]]) for k in range(6)]
    return dict(codes=codes, flags=flags, untrimmed=untrimmed,
                trimmed=trips[1], gain=gain, points=points, trips=trips)


def threshold_tables(trim, dac_table):
    """Threshold per code of each slicer at its data input (V), piecewise
    linear in the DAC voltage through the measured trip points."""
    dac_table = np.asarray(dac_table)
    tables = []
    for k in range(6):
        codes = [trim["points"][n][k] for n in range(3)]
        volts = dac_table[codes]
        trips = [trim["trips"][n][k] for n in range(3)]
        table = np.interp(dac_table, volts, trips)
        low = dac_table < volts[0]
        high = dac_table > volts[2]
        table[low] = trips[0] + (dac_table[low] - volts[0]) * \
            (trips[1] - trips[0]) / (volts[1] - volts[0])
        table[high] = trips[2] + (dac_table[high] - volts[2]) * \
            (trips[2] - trips[1]) / (volts[2] - volts[1])
        tables.append(table)
    return tables


# ---------------------------------------------------------------------------
# Training reference on the pre-run tables
# ---------------------------------------------------------------------------

NAMES = ("low", "mid", "high")


class WaveformLink:
    """Link of one clock phase, read off the pre-run waveform and tables."""

    def __init__(self, t, v, levels, t_first, instants, tables, phase,
                 start, stop):
        self.t, self.v, self.levels = t, v, np.asarray(levels)
        self.t_first = t_first
        self.instants = instants[:, phase]
        self.tables = [tables[SLICERS.index((phase, e))] for e in range(3)]
        self.start, self.stop = start, stop

    def _samples(self, delay):
        first = math.ceil((self.start - self.instants[delay]) / PERIOD)
        last = math.floor((self.stop - self.instants[delay]) / PERIOD)
        times = self.instants[delay] + PERIOD * np.arange(first, last + 1)
        index = np.rint((times - self.t_first) / UI).astype(int)
        keep = (index >= 0) & (index < self.levels.size)
        return np.interp(times[keep], self.t, self.v), self.levels[index[keep]]

    def ones_fraction(self, slicer, delay, code):
        values, _ = self._samples(delay)
        return float(np.mean(values > self.tables[NAMES.index(slicer)][code]))

    def decide(self, delay, thresholds):
        values, sent = self._samples(delay)
        got = sum((values > self.tables[e][thresholds[e]]).astype(int)
                  for e in range(3))
        return got, sent

    def errors(self, delay, thresholds, msb_only):
        """Symbol errors, or MSB errors of the middle slicer alone, since
        the Gray-coded MSB is that slicer's decision."""
        if msb_only:
            values, sent = self._samples(delay)
            got = values > self.tables[1][thresholds[1]]
            return int(np.count_nonzero(got != (sent >= 2)))
        got, sent = self.decide(delay, thresholds)
        return int(np.count_nonzero(got != sent))


def phase_thresholds(link, delay, flags, tag):
    """Low, mid and high codes of one phase at a delay code."""
    codes = np.arange(256)
    sweep = lambda name: [link.ones_fraction(name, delay, c) for c in codes]
    mid, flags[f"{tag}_mid"] = training.middle_threshold(sweep("mid"))
    low, flags[f"{tag}_low"] = training.plateau_threshold(
        sweep("low"), training.LOW_SLICER_ONES)
    high, flags[f"{tag}_high"] = training.plateau_threshold(
        sweep("high"), training.HIGH_SLICER_ONES)
    return [int(low), int(mid), int(high)]


FINE_PASSES = 2


def train_lane(links):
    """Both phases on one delay code.

    Phase 0 trains the delay first. Fine scans then count the symbol errors
    of both phases, because one delay code places both and their spacing
    moves with the clock's duty cycle; the thresholds of both phases are
    trained again after each scan, so that thresholds trained off-centre
    do not narrow the next scan.
    """
    first = training.train(links[0])
    flags = dict(first.flags)
    delay = first.delay
    thresholds = [list(first.thresholds),
                  phase_thresholds(links[1], delay, flags, "phase1")]

    for attempt in range(FINE_PASSES):
        errors = [sum(links[p].errors(d, thresholds[p], False) for p in (0, 1))
                  for d in range(128)]
        delay, flags[f"both_fine_delay{attempt}"], _ = training.widest_run(
            errors, np.arange(128))
        thresholds = [phase_thresholds(links[p], delay, flags,
                                       f"final{attempt}_{p}") for p in (0, 1)]
    return delay, thresholds[0] + thresholds[1], flags


# ---------------------------------------------------------------------------
# Decode
# ---------------------------------------------------------------------------

def decode(t, columns, vdd, t_from):
    """Levels of each clock phase from the demux words, sampled on both
    edges of clk1 as the logic captures them."""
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
    group = {}
    for phase in (0, 1):
        low, mid, high = (streams[SLICERS.index((phase, e))] for e in range(3))
        group[phase], _ = pam4.levels_from_slicers(low, mid, high)
    return group


def compare(sent, group):
    """Errors over the interleaved phases, in the better of the two orders."""
    best = None
    for first in (0, 1):
        stream = np.empty(2 * group[0].size, dtype=np.int8)
        stream[0::2] = group[first]
        stream[1::2] = group[1 - first]
        result = measure.compare_symbols(sent, stream, stream.size - sent.size)
        if best is None or result[0] < best[0]:
            best = result
    return best


# ---------------------------------------------------------------------------
# Lane run and its figures
# ---------------------------------------------------------------------------

class Context:
    def __init__(self):
        self.corner = corner_name()
        self.vdd = float(os.environ.get("SIGNOFF_VDD")
                         or corners()[self.corner]["vdd"])
        self.folder = Path(os.environ.get("SIGNOFF_DIR")
                           or ROOT / "build" / "lane" / self.corner)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = mismatch()


# The checked symbols run in SEGMENTS transients side by side, each with its
# own warm-up taken from the symbols before it, so together they check one
# contiguous stretch of the sequence.
SEGMENTS = 2
PER_SEGMENT = CHECKED // SEGMENTS


def segment_symbols(levels, segment):
    start = segment * PER_SEGMENT
    return levels[start:start + WARM + PER_SEGMENT + TAIL]


def checked_window():
    start = T0 + WARM * UI
    return start, start + PER_SEGMENT * UI


def eye_at_slicer(t, v, levels, t_guess):
    start, stop = checked_window()
    keep = (t >= start - 2 * UI) & (t <= stop + 8 * UI)
    t_first = measure.align_eye(t[keep], v[keep], levels, UI, t_guess, 4)
    return measure.eye_pam4(t[keep], v[keep], levels, UI, t_first), t_first


def common_centre(eye):
    """Middle of the phase interval that all three eyes hold open (s)."""
    low = max(e.phase - e.width * UI / 2 for e in eye.eyes)
    high = min(e.phase + e.width * UI / 2 for e in eye.eyes)
    return (low + high) / 2


def phase_errors(t, columns, t_first, centre, vdd):
    start, stop = checked_window()
    worst = 0.0
    for name in ("v(clk0)", "v(clk180)"):
        edges = measure.crossings(t, columns[name], vdd / 2, "rise")
        edges = edges[(edges > start) & (edges < stop)]
        offset = (edges - t_first - centre) / UI
        offset = (offset - np.round(offset)) * UI
        worst = max(worst, abs(float(np.mean(offset))))
    return worst


def segment_figures(ctx, t, columns, levels, t_guess):
    """Symbols, eye, phase error and supply powers of one segment run."""
    start, stop = checked_window()
    group = decode(t, columns, ctx.vdd, start + 8 * UI)
    errors, compared, _ = compare(levels[WARM:WARM + PER_SEGMENT], group)
    eye, t_first = eye_at_slicer(t, columns["v(inp0,inn0)"], levels, t_guess)
    phase = phase_errors(t, columns, t_first, common_centre(eye), ctx.vdd)
    powers = {n: -ctx.vdd * mean_between(t, columns[f"i(V{n})"], start, stop)
              for n in SUPPLIES}
    return dict(errors=errors, compared=compared, eye=eye, phase=phase,
                powers=powers, t_first=t_first)


def figures(segments, codes, trim, tables, training_flags):
    out = {}

    # symbols over every segment
    out["symbols"] = sum(s["compared"] for s in segments)
    out["symbol_errors"] = sum(s["errors"] for s in segments)

    # eye at the slicer input, worst segment
    worst = min(segments, key=lambda s: s["eye"].worst_height)["eye"]
    out["eye_height_mv"] = min(s["eye"].worst_height for s in segments) * 1e3
    out["eye_width_ui"] = min(s["eye"].worst_width for s in segments)
    for k, e in enumerate(worst.eyes):
        out[f"eye{k}_height_mv"] = e.height * 1e3
        out[f"eye{k}_width_ui"] = e.width

    # trained phase and thresholds against the eye
    out["phase_error_ps"] = max(s["phase"] for s in segments) * 1e12
    error = 0.0
    for index, (phase, e) in enumerate(SLICERS):
        applied = tables[index][codes.thresholds[index]]
        error = max(error, max(abs(applied - s["eye"].eyes[e].voltage)
                               for s in segments))
    out["threshold_error_mv"] = error * 1e3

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

    # offsets before and after trim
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
    out["training_flags"] = sum(bool(f) for f in training_flags.values()) + \
        sum(trim["flags"])
    return out


def mean_between(t, y, start, stop):
    inside = (t >= start) & (t <= stop)
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def main():
    ctx = Context()
    log(f"lane at {ctx.corner}, mismatch seed {MISMATCH_SEED}, "
        f"{MISMATCH_SIGMA * 1e3:.0f} mV sigma")
    for name, params in ctx.values.items():
        log(name + ": " + ", ".join(f"{p} {v * 1e3:+.2f} mV"
                                    for p, v in params.items()))

    # termination codes
    term_codes, term_flags = termination.calibrate(ctx.corner,
                                                   ctx.folder / "term")
    codes = Codes(term=term_codes)

    # DAC table, then offset search and slicer gain beside the data eye
    # and clock instant pre-runs
    dac_table = dac.table(ctx.corner, ctx.folder / "dac")
    with ThreadPoolExecutor(3) as pool:
        trim = pool.submit(offset_trim, ctx, dac_table)
        front = pool.submit(front_run, codes, ctx.values, ctx.vdd,
                            ctx.folder, ctx.corner)
        clock = pool.submit(clock_run, codes, ctx.values, ctx.vdd,
                            ctx.folder, ctx.corner)
        trim, instants = trim.result(), clock.result()
        front_levels, t_front, v_front = front.result()
    tables = threshold_tables(trim, dac_table)

    # training reference
    start = T0 + WARM * UI
    stop = T0 + (front_levels.size - 8) * UI
    t_guess = T0 + 8 * UI
    t_first = measure.align_eye(t_front, v_front, front_levels, UI,
                                t_guess, 16)
    links = [WaveformLink(t_front, v_front, front_levels, t_first, instants,
                          tables, phase, start, stop) for phase in (0, 1)]
    delay, thresholds, flags = train_lane(links)
    codes.delay, codes.thresholds = delay, thresholds
    np.savez(ctx.folder / "training.npz", instants=instants,
             tables=np.array(tables), dac=np.asarray(dac_table),
             t_first=t_first, delay=delay, thresholds=thresholds)
    log(f"trained: delay {delay}, thresholds {thresholds}, "
        f"flags {[k for k, v in flags.items() if v]}")

    # lane on transistors, in segments side by side
    levels = symbols()

    def segment(index):
        part = segment_symbols(levels, index)
        t_stop = T0 + part.size * UI
        body, vectors = lane_deck(part, codes, ctx.values, ctx.vdd, t_stop,
                                  dac_table)
        t, columns = simulate(body, vectors, t_stop, ctx.folder,
                              f"lane{index}", ctx.corner)
        result = segment_figures(ctx, t, columns, part, t_first)
        if index == 0:
            start, stop = checked_window()
            plots.eye_plot(t, columns["v(inp0,inn0)"], UI, result["t_first"],
                           start, stop, f"slicer input, long trace, "
                           f"{ctx.corner}, lane bench (schematic)",
                           ctx.folder / "eye.png")
        return result

    with ThreadPoolExecutor(SEGMENTS) as pool:
        segments = list(pool.map(segment, range(SEGMENTS)))
    out = figures(segments, codes, trim, tables, flags | {"term": term_flags})
    for key, value in out.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
