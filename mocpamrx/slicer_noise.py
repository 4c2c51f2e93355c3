# ---------------------------------------------------------------------------
# slicer_noise.py: clocked slicer noise from seeded device currents
# ---------------------------------------------------------------------------
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.special import ndtr

from . import deck
from .spice import (ROOT, SpiceError, check_log, corner_name, corner_table,
                    hand_corner)

DECK          = "blocks/slicer_noise.sp"
TABLE_DECK    = "blocks/slicer_noise_table.sp"
RESISTOR_DECK = "blocks/slicer_noise_resistor.sp"
# a bench runs other decks beside these, so the figure's CPU is read by part
CPU_PARTS     = ("slicer_noise", "slicer_noise_table")
INCLUDE       = "slicer_noise.inc"
CURRENTS      = "slicer_noise_currents.txt"
WAVES         = "slicer_noise.dat"
INSTANCE      = "Xslicer"
SUBCIRCUIT    = "rx_slicer"

BOLTZMANN = 1.380649e-23
PERIOD    = 125e-12

# One noise sample a largest time step of the deck (tran ... 0 1p). A
# shorter sample would be skipped between time points and read as a
# larger density.
STEP       = 1e-12
PHASE_STEP = 0.25e-12

# Data changes in the precharge phase, after the slowest decision
SWITCH_AFTER = 0.65 * PERIOD
DATA_EDGE    = 10e-12
READ_AFTER   = 100e-12
WARM_CYCLES  = 2
BLOCK        = 4           # cycles a data level is held

FIRST_EDGE        = 110e-12   # the bench clock's first rising edge, near enough
EDGE_SLACK        = 30e-12
PROFILE_CYCLES    = 6
PROFILE_OVERDRIVE = 2e-3

# Channel noise of each group. The output buffers and the set-reset latch
# act only after the decision, so they carry no source.
GROUPS = {
    "data": ("Ninp", "Ninn", "Ntaild"),
    "threshold": ("Nthp", "Nthn", "Ntailt"),
    "latch": ("Nlatn1", "Nlatn2", "Nlatp1", "Nlatp2",
              "Npre1", "Npre2", "Npre3", "Npre4"),
}
PARTS = tuple(GROUPS)

# Data offsets in units of an expected sigma. Three levels a side keep the
# fit's information on sigma at 0.3 to 0.42 of a decision's worth from half
# to 1.4 times the expected value, so one set serves every corner.
LEVELS      = (0.6, 1.2, 2.0)
EXPECTED_MV = {"total": 11.0, "data": 4.0, "threshold": 8.5, "latch": 7.5}
DECISIONS   = {"total": 384,  "data": 192, "threshold": 192, "latch": 192}
SEEDS       = {"total": 101,  "data": 202, "threshold": 303, "latch": 404}
WORKERS     = 4
PARTS_LIMIT = 4.0          # standard errors between the parts and the total

PROFILE_VECTORS = ["v(clk)", "v(q)", "v(inp)", "v(inn)", "v(thp)",
                   "v(xslicer.ref)", "v(xslicer.taild)", "v(xslicer.tailt)",
                   "v(xslicer.x1)", "v(xslicer.x2)", "v(xslicer.a1)",
                   "v(xslicer.a2)"]
NOISE_VECTORS = ["v(clk)", "v(q)"]
FLAVOURS = ("nmos_lvt", "nmos_slvt", "pmos_lvt", "pmos_slvt")


# ---------------------------------------------------------------------------
# Slicer netlist
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    nfin: float


def logical_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def included_text(path, seen=None):
    """A netlist with every .include expanded in place."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())
    if not path.is_file():
        raise SpiceError(f"the netlist includes {path}, which does not exist")
    out = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1))
            if not target.is_absolute():
                target = path.parent / target
            out.append(included_text(target, seen))
        else:
            out.append(line)
    return "\n".join(out)


def subcircuit(text, name=SUBCIRCUIT):
    """Ports and device lines of one subcircuit."""
    lines = logical_lines(text)
    start = [k for k, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise SpiceError(f"the netlist defines {name} {len(start)} times")
    header = lines[start[0]].split()[2:]
    ports = [token for token in header if "=" not in token]
    body = []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        body.append(line)
    raise SpiceError(f"{name} has no .ends")


def devices(text):
    """Every transistor of the slicer by name."""
    out = {}
    for line in subcircuit(text)[1]:
        tokens = line.split()
        if not tokens[0].upper().startswith("N"):
            continue
        if len(tokens) < 6:
            raise SpiceError(f"unreadable device line: {line}")
        params = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
        try:
            nfin = float(params["nfin"])
        except (KeyError, ValueError):
            raise SpiceError(f"{tokens[0]} has no plain nfin") from None
        if nfin <= 0:
            raise SpiceError(f"{tokens[0]} has {nfin:g} fins")
        out[tokens[0]] = Device(tokens[0], tokens[1], tokens[2], tokens[3],
                                tokens[5].lower(), nfin)
    return out


def instance_nodes(deck_text, ports):
    """Top-level names of the slicer's nodes in the bench deck, internal
    nodes by their flattened name."""
    for line in logical_lines(deck_text):
        tokens = line.split()
        if tokens[0] == INSTANCE:
            nodes = [t for t in tokens[1:-1] if "=" not in t]
            if tokens[-1].lower() != SUBCIRCUIT or len(nodes) != len(ports):
                raise SpiceError(f"{INSTANCE} does not match the ports of {SUBCIRCUIT}")
            return dict(zip(ports, nodes))
    raise SpiceError(f"the bench deck has no {INSTANCE}")


def top_name(node, ports):
    return ports.get(node, f"{INSTANCE.lower()}.{node}")


# ---------------------------------------------------------------------------
# Drain noise of the kit's devices
# ---------------------------------------------------------------------------

@dataclass
class Table:
    """Drain noise density (A^2/Hz) and gm of one fin over vgs and vds,
    magnitudes for pmos."""
    gate: np.ndarray
    drain: np.ndarray
    density: dict
    gm: dict

    def lookup(self, model, vgs, vds, what="density"):
        if model not in self.density:
            raise SpiceError(f"no noise table for {model}")
        grid = (self.density if what == "density" else self.gm)[model]
        interpolate = RegularGridInterpolator((self.gate, self.drain), grid)
        vgs = np.clip(vgs, self.gate[0], self.gate[-1])
        vds = np.clip(vds, self.drain[0], self.drain[-1])
        return interpolate(np.column_stack([np.ravel(vgs), np.ravel(vds)])) \
            .reshape(np.shape(vgs))


def parse_table(text):
    """The table deck's point lines as a Table."""
    rows = []
    for line in text.splitlines():
        if line.startswith("point"):
            try:
                values = [float(v) for v in line.split()[1:]]
            except ValueError:
                raise SpiceError(f"unreadable table line: {line}") from None
            if len(values) != 2 + 2 * len(FLAVOURS) or not all(map(math.isfinite, values)):
                raise SpiceError(f"unreadable table line: {line}")
            rows.append(values)
    if not rows:
        raise SpiceError("the table run printed no points")
    rows = np.array(rows)
    gate, drain = np.unique(rows[:, 0]), np.unique(rows[:, 1])
    if len(rows) != gate.size * drain.size or gate.size < 4 or drain.size < 4:
        raise SpiceError(f"the table has {len(rows)} points, not a "
                         f"{gate.size} x {drain.size} grid")
    order = np.lexsort((rows[:, 1], rows[:, 0]))
    rows = rows[order].reshape(gate.size, drain.size, -1)
    count = len(FLAVOURS)
    density = {f: rows[:, :, 2 + k] ** 2 for k, f in enumerate(FLAVOURS)}
    gm = {f: np.abs(rows[:, :, 2 + count + k]) for k, f in enumerate(FLAVOURS)}
    return Table(gate, drain, density, gm)


def run_table(folder, timeout=3600, part="slicer_noise_table"):
    folder = Path(folder)
    deck.run(TABLE_DECK, folder, {}, timeout=timeout, part=part)
    return parse_table(checked_log(folder))


def bias(device, volts):
    """Gate and drain bias magnitudes of a device from its node voltages;
    a device whose drain sits below its source is read the other way."""
    v_d, v_g, v_s = (np.asarray(volts[n]) for n in (device.drain, device.gate, device.source))
    sign = -1.0 if device.model.startswith("pmos") else 1.0
    vgs, vds = sign * (v_g - v_s), sign * (v_d - v_s)
    swapped = vds < 0
    vgs = np.where(swapped, vgs - vds, vgs)
    return vgs, np.abs(vds)


# ---------------------------------------------------------------------------
# Noise currents
# ---------------------------------------------------------------------------

def noise_samples(density, step, rng):
    """Piecewise-constant samples of white noise of one-sided density
    (A^2/Hz) at each sample, flat to 1/(2 step)."""
    density = np.asarray(density, dtype=float)
    if step <= 0 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise needs a positive step and finite densities "
                         "of at least zero")
    return np.sqrt(density / (2.0 * step)) * rng.standard_normal(density.shape)


def write_currents(path, times, columns):
    """The current file that the filesource element reads, one row a
    sample: time, then one column a source."""
    times = np.asarray(times, dtype=float)
    columns = np.atleast_2d(np.asarray(columns, dtype=float))
    if columns.shape[1] != times.size or times.size < 2 or \
            np.any(np.diff(times) <= 0):
        raise ValueError("current columns must match rising sample times")
    if not np.all(np.isfinite(columns)):
        raise ValueError("a current sample is not finite")
    # filesource reads at most 511 characters a line and drops the rest
    if 14 * (columns.shape[0] + 1) > 511:
        raise ValueError(f"{columns.shape[0]} columns do not fit a filesource line")
    np.savetxt(path, np.column_stack([times, columns.T]), fmt="%.6e")


def source_lines(pairs, name="noise", file=CURRENTS):
    """A filesource element driving one current between each node pair."""
    if not pairs:
        raise ValueError("no node pairs for the current source")
    ports = " ".join(f"%id({a} {b})" for a, b in pairs)
    count = len(pairs)
    return (f"A{name} [{ports}] {name}_file\n"
            f".model {name}_file filesource (file=\"{file}\" "
            f"amploffset=[{' '.join(['0'] * count)}] "
            f"amplscale=[{' '.join(['1'] * count)}] "
            f"timeoffset=0 timescale=1 timerelative=false amplstep=true)")


# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------

def rising_edges(t, clk, vdd):
    half = vdd / 2
    k = np.where((clk[:-1] < half) & (clk[1:] >= half))[0]
    return t[k] + (half - clk[k]) / (clk[k + 1] - clk[k]) * (t[k + 1] - t[k])


def read_decisions(t, clk, q, vdd, count):
    """q READ_AFTER each rising clock edge, for the first count edges."""
    if not (np.all(np.isfinite(clk)) and np.all(np.isfinite(q))):
        raise SpiceError("the clock or q waveform holds a value that is not finite")
    edges = rising_edges(t, clk, vdd)
    if edges.size < count or edges[count - 1] + READ_AFTER > t[-1]:
        raise SpiceError(f"{edges.size} clock edges in the run, {count} needed")
    edges = edges[:count]
    if np.any(np.abs(np.diff(edges) - PERIOD) > 2e-12):
        raise SpiceError("the clock edges are not one period apart")
    level = np.interp(edges + READ_AFTER, t, q)
    if np.any(np.abs(level - vdd / 2) < 0.25 * vdd):
        raise SpiceError("q sits mid-supply at a read instant, so a decision "
                         "is not settled")
    return edges, (level > vdd / 2).astype(int)


def probit_fit(offsets, decisions):
    """Maximum-likelihood fit of P(1) = Phi((x - mu) / sigma).

    Returns mu and sigma with their standard errors from the inverse of the
    expected information at the fit.
    """
    x = np.asarray(offsets, dtype=float)
    d = np.asarray(decisions)
    if x.ndim != 1 or x.shape != d.shape:
        raise SpiceError("offsets and decisions differ in shape")
    if x.size < 20:
        raise SpiceError(f"{x.size} decisions are too few for a fit")
    if not np.all(np.isfinite(x)) or not np.all(np.isin(d, (0, 1))):
        raise SpiceError("offsets must be finite and decisions 0 or 1")
    if np.unique(x).size < 2:
        raise SpiceError("the decisions need at least two input offsets")
    d = d.astype(float)
    if d.min() == d.max():
        raise SpiceError("every decision is the same, so the input never "
                         "reached the trip point")

    # fit in a unit scale of x for conditioning
    centre, spread = x.mean(), x.std()
    u = (x - centre) / spread
    a, b = 0.0, 1.0
    design = np.column_stack([np.ones_like(u), u])

    def loglike(a, b):
        p = np.clip(ndtr(a + b * u), 1e-300, 1 - 1e-16)
        return np.sum(d * np.log(p) + (1 - d) * np.log1p(-p))

    for _ in range(200):
        z = a + b * u
        p = np.clip(ndtr(z), 1e-15, 1 - 1e-15)
        pdf = np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)
        score = design.T @ ((d - p) * pdf / (p * (1 - p)))
        weight = pdf ** 2 / (p * (1 - p))
        info = design.T @ (design * weight[:, None])
        step = np.linalg.solve(info, score)
        old, scale = loglike(a, b), 1.0
        while loglike(a + scale * step[0], b + scale * step[1]) < old - 1e-12 \
                and scale > 1e-6:
            scale /= 2
        a, b = a + scale * step[0], b + scale * step[1]
        if abs(b) > 1e3:
            raise SpiceError("the decisions separate at one offset, so they "
                             "show no spread to fit")
        if np.max(np.abs(scale * step)) < 1e-10:
            break
    else:
        raise SpiceError("the probit fit did not converge")
    if b <= 0:
        raise SpiceError("the decisions fall as the input rises")

    z = a + b * u
    p = np.clip(ndtr(z), 1e-15, 1 - 1e-15)
    pdf = np.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)
    weight = pdf ** 2 / (p * (1 - p))
    covariance = np.linalg.inv(design.T @ (design * weight[:, None]))
    sigma = spread / b
    mu = centre - a * spread / b
    # delta method for sigma = s/b and mu = c - a s/b
    grad_sigma = np.array([0.0, -spread / b ** 2])
    grad_mu = np.array([-spread / b, a * spread / b ** 2])
    return {"mu": mu, "sigma": sigma,
            "mu_error": math.sqrt(grad_mu @ covariance @ grad_mu),
            "sigma_error": math.sqrt(grad_sigma @ covariance @ grad_sigma)}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def checked_log(folder):
    """The run's log, passed by the project's log check."""
    path = Path(folder) / "ngspice.log"
    if not path.is_file():
        raise SpiceError(f"no log in {folder}")
    text = path.read_text()
    check_log(text, Path(folder).name)
    return text


def data_points(levels, first_edge, cm):
    """PWL corners of each side: level k holds from the precharge phase
    before edge k to the one after it."""
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        start = first_edge + (k - 1) * PERIOD + SWITCH_AFTER
        times += [start, start + DATA_EDGE]
        values += [levels[k - 1], levels[k]]
    sides = {}
    for side, sign in (("p", 0.5), ("n", -0.5)):
        sides[side] = " ".join(f"{t:.6e} {cm + sign * v:.7f}"
                               for t, v in zip(times, values))
    return sides


def include(levels, first_edge, t_stop, vdd, scale, profile, sources="",
            threshold=0.0):
    if not math.isfinite(threshold):
        raise ValueError("the threshold offset is not finite")
    sides = data_points(levels, first_edge, vdd / 2)
    lines = [f".param tstop={t_stop:.6e}", f".csparam tstop={t_stop:.6e}",
             f".csparam profile={1 if profile else 0}", f".param scale={scale:g}",
             f".param vth_offset={threshold:.6e}"]
    lines += [f"Vctle{side} ctle{side}_s 0 pwl({text})" for side, text in sides.items()]
    if sources:
        lines.append(sources)
    return "\n".join(lines)


def check_profile(levels, decided, centre):
    """The profile's decisions after its warm cycles must follow its data
    about the centre."""
    expected = np.asarray(levels) > centre
    decided = np.asarray(decided)
    if decided.shape != expected.shape or \
            np.any(decided[WARM_CYCLES:] != expected[WARM_CYCLES:]):
        raise SpiceError(f"the profile's decisions {decided.tolist()} do not "
                         f"follow its data of +-{PROFILE_OVERDRIVE * 1e3:g} mV "
                         f"about {centre * 1e3:.2f} mV")


@dataclass
class Setup:
    """Everything a noise run of one slicer at one corner needs."""
    corner: str
    vdd: float
    kelvin: float
    scale: float
    first_edge: float
    devices: dict
    nodes: dict
    phase: np.ndarray
    density: dict
    gm_data: float
    gamma_data: float
    centre: float = 0.0
    threshold: float = 0.0
    part: str = None


def prepare(corner, folder, timeout=3600, scale=1, workers=2, table=None,
            centre=0.0, threshold=0.0, part=None):
    """Kit table and a noise-free profile run about the data offset centre,
    side by side; each noisy device's density over one clock period from
    the profile. A table given is used in place of a run."""
    folder = Path(folder)
    table_c = corner_table(corner)
    vdd = float(table_c["vdd"])
    kelvin = float(table_c["temp"]) + 273.15
    _, netlist = deck.signoff_files()
    text = included_text(netlist)
    slicer_devices = devices(text)
    ports, _ = subcircuit(text)
    nodes = instance_nodes((deck.BENCHES / DECK).read_text(), ports)
    noisy = [name for group in GROUPS.values() for name in group]
    missing = [name for name in noisy if name not in slicer_devices]
    if missing:
        raise SpiceError(f"{SUBCIRCUIT} has no {', '.join(missing)}")

    levels = [centre + PROFILE_OVERDRIVE * (1 if k % 2 else -1)
              for k in range(PROFILE_CYCLES)]
    t_stop = float(f"{FIRST_EDGE + (PROFILE_CYCLES + 0.5) * PERIOD:.4e}")
    stimulus = include(levels, FIRST_EDGE, t_stop, vdd, scale, profile=True,
                       threshold=threshold)
    with ThreadPoolExecutor(workers) as pool:
        table_job = None
        if table is None:
            table_job = pool.submit(run_table, folder / "table", timeout,
                                    part or "slicer_noise_table")
        profile_job = pool.submit(deck.run, DECK, folder / "profile",
                                  {INCLUDE: stimulus}, timeout, part)
        if table_job is not None:
            table = table_job.result()
        profile_job.result()
    checked_log(folder / "profile")
    t, waves = deck.read_waveform(folder / "profile" / WAVES, PROFILE_VECTORS, t_stop)
    edges = rising_edges(t, waves["v(clk)"], vdd)
    if edges.size < PROFILE_CYCLES or abs(edges[0] - FIRST_EDGE) > EDGE_SLACK:
        raise SpiceError(f"the profile run has {edges.size} clock edges, the "
                         f"first at {edges[0] * 1e12 if edges.size else 0:.1f} ps")

    # the densities hold two periods of each decision only if the offsets
    # about the centre are decided both ways
    _, decided = read_decisions(t, waves["v(clk)"], waves["v(q)"], vdd, PROFILE_CYCLES)
    check_profile(levels, decided, centre)

    # node voltages over each period after the warm cycles
    phase = np.arange(0.0, PERIOD, PHASE_STEP)
    cycles = [edges[0] + k * PERIOD + phase
              for k in range(WARM_CYCLES, PROFILE_CYCLES)]
    volts = {"vdd": vdd, "vss": 0.0}
    for node in {n for d in slicer_devices.values() for n in (d.drain, d.gate, d.source)}:
        name = top_name(node, nodes)
        vector = f"v({name})"
        if vector in waves:
            volts[node] = np.array([np.interp(c, t, waves[vector]) for c in cycles])

    # decisions go both ways, so each density is the mean over both
    density = {}
    for name in noisy:
        device = slicer_devices[name]
        for node in (device.drain, device.gate, device.source):
            if node not in volts:
                raise SpiceError(f"the profile run does not write the node "
                                 f"{node} of {name}")
        vgs, vds = bias(device, volts)
        per_fin = table.lookup(device.model, vgs, vds)
        density[name] = device.nfin * per_fin.mean(axis=0)

    # transconductance of the data pair at its peak in the evaluate phase
    data = slicer_devices["Ninp"]
    vgs, vds = bias(data, volts)
    gm = data.nfin * table.lookup(data.model, vgs, vds, "gm").mean(axis=0)
    evaluate = phase < PERIOD / 2
    peak = int(np.argmax(np.where(evaluate, gm, 0.0)))
    gamma = density["Ninp"][peak] / (4 * BOLTZMANN * kelvin * gm[peak])
    return Setup(corner, vdd, kelvin, scale, float(edges[0]), slicer_devices,
                 nodes, phase, density, float(gm[peak]), float(gamma),
                 centre, threshold, part)


def design(expected, decisions, rng):
    """Data offsets of each cycle: equal blocks of every level, shuffled,
    behind the warm cycles."""
    offsets = np.array([s * level * expected for level in LEVELS for s in (-1, 1)])
    blocks = -(-decisions // BLOCK)
    picks = np.resize(np.arange(offsets.size), blocks)
    rng.shuffle(picks)
    levels = np.repeat(offsets[picks], BLOCK)[:decisions]
    warm = np.array([offsets[-1] if k % 2 else offsets[-2] for k in range(WARM_CYCLES)])
    return np.concatenate([warm, levels])


def noise_run(setup, folder, group, decisions, seed, expected, timeout=3600):
    """One run with the sources of a group (or all of them for total),
    its data offsets about the setup's centre; the input-referred sigma
    from the probit fit of its decisions."""
    folder = Path(folder)
    names = [n for g in (PARTS if group == "total" else (group,)) for n in GROUPS[g]]
    rng = np.random.default_rng(seed)
    levels = setup.centre + design(expected, decisions, rng)
    cycles = levels.size
    t_stop = float(f"{setup.first_edge + (cycles - 1) * PERIOD + READ_AFTER + 5e-12:.4e}")

    # samples hold from each row to the next, density at mid-sample
    times = np.arange(0.0, t_stop + 3 * STEP, STEP)
    phase = np.mod(times + STEP / 2 - setup.first_edge, PERIOD)
    columns, pairs = [], []
    for name in names:
        device = setup.devices[name]
        density = np.interp(phase, setup.phase, setup.density[name], period=PERIOD)
        columns.append(noise_samples(density, STEP, rng))
        pairs.append((top_name(device.drain, setup.nodes),
                      top_name(device.source, setup.nodes)))
    folder.mkdir(parents=True, exist_ok=True)
    write_currents(folder / CURRENTS, times, columns)

    text = include(list(levels), setup.first_edge, t_stop, setup.vdd,
                   setup.scale, profile=False, sources=source_lines(pairs),
                   threshold=setup.threshold)
    deck.run(DECK, folder, {INCLUDE: text}, timeout=timeout, part=setup.part)
    decided = read_run(folder, t_stop, setup.vdd, cycles)
    fit = probit_fit(levels[WARM_CYCLES:], decided[WARM_CYCLES:])
    fit["decisions"] = decisions
    return fit


def read_run(folder, t_stop, vdd, count):
    """Decisions of a noise run from its log and waveform file."""
    checked_log(folder)
    t, waves = deck.read_waveform(Path(folder) / WAVES, NOISE_VECTORS, t_stop)
    return read_decisions(t, waves["v(clk)"], waves["v(q)"], vdd, count)[1]


def parts_check(total, parts):
    """Sum of the parts' powers less the total's, in standard errors."""
    power = total["sigma"] ** 2
    power_error = 2 * total["sigma"] * total["sigma_error"]
    parts_power = sum(p["sigma"] ** 2 for p in parts)
    parts_error = math.sqrt(sum((2 * p["sigma"] * p["sigma_error"]) ** 2 for p in parts))
    return parts_power, (parts_power - power) / math.hypot(power_error, parts_error)


def measure(corner=None, folder=None, timeout=3600, workers=WORKERS, table=None):
    """Input-referred noise of the slicer at balance at one corner, total
    and by group; needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST. A kit table
    given is used in place of a run, and its CPU is not counted here."""
    corner = corner or corner_name()
    folder = Path(folder or ROOT / "build" / "dev" / "slicer_noise" / corner)
    cpu_start = deck.part_seconds(*CPU_PARTS)
    setup = prepare(corner, folder, timeout, workers=min(workers, 2), table=table)

    runs = ("total",) + PARTS
    with ThreadPoolExecutor(workers) as pool:
        jobs = {name: pool.submit(noise_run, setup, folder / name, name,
                                  DECISIONS[name], SEEDS[name],
                                  EXPECTED_MV[name] * 1e-3, timeout)
                for name in runs}
        fits = {name: job.result() for name, job in jobs.items()}

    # independent sources add in power
    parts_power, parts_z = parts_check(fits["total"], [fits[p] for p in PARTS])
    if abs(parts_z) > PARTS_LIMIT:
        raise SpiceError(f"the parts' powers differ from the total's by "
                         f"{parts_z:.1f} standard errors")
    return {
        "slicer_noise_mv": fits["total"]["sigma"] * 1e3,
        "slicer_noise_data_mv": fits["data"]["sigma"] * 1e3,
        "slicer_noise_threshold_mv": fits["threshold"]["sigma"] * 1e3,
        "slicer_noise_latch_mv": fits["latch"]["sigma"] * 1e3,
        "slicer_noise_error_mv": fits["total"]["sigma_error"] * 1e3,
        "slicer_noise_data_error_mv": fits["data"]["sigma_error"] * 1e3,
        "slicer_noise_threshold_error_mv": fits["threshold"]["sigma_error"] * 1e3,
        "slicer_noise_latch_error_mv": fits["latch"]["sigma_error"] * 1e3,
        "slicer_noise_decisions": float(fits["total"]["decisions"]),
        "slicer_noise_parts_mv": math.sqrt(parts_power) * 1e3,
        "slicer_noise_parts_z": parts_z,
        "slicer_noise_offset_mv": fits["total"]["mu"] * 1e3,
        "slicer_noise_gm_data_us": setup.gm_data * 1e6,
        "slicer_noise_gamma_data": setup.gamma_data,
        "slicer_noise_cpu_seconds": deck.part_seconds(*CPU_PARTS) - cpu_start,
    }


# ---------------------------------------------------------------------------
# Outer threshold
# ---------------------------------------------------------------------------

# The trip at an outer threshold is first found without noise, by a coarse
# staircase of data offsets over this range of G times the threshold offset
# and then a fine one about its trip. Each level is held for HOLD cycles and
# only the last is read, so that its decision follows one at the same level.
TRIP_GAINS         = (2.5, 9.0)
COARSE_LEVELS      = 28
FINE_LEVELS        = 16
FINE_SPAN          = 1.5       # coarse steps across the fine staircase
HOLD               = 2
MISPLACED          = 2         # staircase decisions allowed on the wrong side
SMALLEST_THRESHOLD = 2e-3
BALANCE_GAIN       = 4.0
OUTER_SEEDS        = {1: 505, -1: 606}


def trip_of(levels, decisions):
    """Trip point and step of a rising staircase from its noise-free
    decisions. The trip lies as many steps up as there are 0s, so a stray
    decision beside it moves it by one step at most."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 3:
        raise SpiceError("the staircase's levels and decisions differ in shape")
    if not np.all(np.isfinite(levels)) or not np.all(np.isin(decisions, (0, 1))):
        raise SpiceError("staircase levels must be finite and decisions 0 or 1")
    steps = np.diff(levels)
    step = float(steps.mean())
    if step <= 0 or np.any(np.abs(steps - step) > 1e-6 * step):
        raise SpiceError("the staircase does not rise in equal steps")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise SpiceError(f"the trip lies outside the staircase from "
                         f"{levels[0] * 1e3:.2f} to {levels[-1] * 1e3:.2f} mV")
    trip = levels[0] + (np.count_nonzero(decisions == 0) - 0.5) * step
    misplaced = np.count_nonzero(decisions != (levels > trip))
    if misplaced > MISPLACED:
        raise SpiceError(f"{misplaced} staircase decisions fall on the wrong "
                         "side of the trip")
    return float(trip), step


def find_trip(decide, threshold):
    """Trip at the data input and its resolution for a threshold offset;
    decide(stage, levels) gives the noise-free decisions of a staircase."""
    if not math.isfinite(threshold) or abs(threshold) < SMALLEST_THRESHOLD:
        raise ValueError(f"an outer threshold of {threshold * 1e3:g} mV is too "
                         "close to balance for the staircase")
    low, high = sorted(gain * threshold for gain in TRIP_GAINS)
    coarse = np.linspace(low, high, COARSE_LEVELS)
    trip, step = trip_of(coarse, decide("coarse", coarse))
    span = FINE_SPAN * step / 2
    fine = np.linspace(trip - span, trip + span, FINE_LEVELS)
    return trip_of(fine, decide("fine", fine))


def staircase_cycles(levels):
    """Data offsets of each cycle of a staircase run, warm cycles first."""
    levels = np.asarray(levels, dtype=float)
    warm = [levels[-1] if k % 2 else levels[0] for k in range(WARM_CYCLES)]
    return np.concatenate([warm, np.repeat(levels, HOLD)])


def staircase_stop(count):
    return float(f"{FIRST_EDGE + (count - 1) * PERIOD + READ_AFTER + EDGE_SLACK:.4e}")


def read_staircase(folder, levels, vdd):
    """Decisions of a staircase run, the last of each level's cycles."""
    count = staircase_cycles(levels).size
    decided = read_run(folder, staircase_stop(count), vdd, count)
    return decided[WARM_CYCLES + HOLD - 1::HOLD]


def staircase_decisions(folder, levels, vdd, threshold, timeout, part, scale=1):
    """Noise-free decisions of one staircase run, one for each level."""
    cycles = staircase_cycles(levels)
    text = include(list(cycles), FIRST_EDGE, staircase_stop(cycles.size), vdd,
                   scale, profile=False, threshold=threshold)
    deck.run(DECK, folder, {INCLUDE: text}, timeout=timeout, part=part)
    return read_staircase(folder, levels, vdd)


def side(threshold):
    return "upper" if threshold > 0 else "lower"


def measure_outer(corner, folder, threshold_v, timeout=3600, table=None):
    """Input-referred noise of the slicer with thp threshold_v from v50, at
    its trip there. A kit table given (the balance run's) is used in place
    of a run. The CPU counts to the part slicer_noise_upper or
    slicer_noise_lower, so two runs of one side must not run side by side."""
    corner = corner or corner_name()
    folder = Path(folder)
    vdd = float(corner_table(corner)["vdd"])
    part = f"slicer_noise_{side(threshold_v)}"
    cpu_start = deck.part_seconds(part)

    def decide(stage, levels):
        return staircase_decisions(folder / stage, levels, vdd, threshold_v,
                                   timeout, part)

    # trip without noise, beside the kit table
    with ThreadPoolExecutor(2) as pool:
        table_job = None
        if table is None:
            table_job = pool.submit(run_table, folder / "table", timeout, part)
        trip, resolution = find_trip(decide, threshold_v)
        if table_job is not None:
            table = table_job.result()

    # profile and total noise at the trip
    setup = prepare(corner, folder, timeout, workers=1, table=table,
                    centre=trip, threshold=threshold_v, part=part)
    gain = trip / threshold_v

    # expected sigma in proportion to G
    expected = EXPECTED_MV["total"] * 1e-3 * gain / BALANCE_GAIN
    fit = noise_run(setup, folder / "total", "total", DECISIONS["total"],
                    OUTER_SEEDS[1 if threshold_v > 0 else -1], expected, timeout)
    return {
        "slicer_noise_outer_mv": fit["sigma"] * 1e3,
        "slicer_noise_outer_error_mv": fit["sigma_error"] * 1e3,
        "slicer_noise_outer_trip_mv": trip * 1e3,
        "slicer_noise_outer_threshold_mv": threshold_v * 1e3,
        "slicer_noise_outer_gain": gain,
        "slicer_noise_outer_resolution_mv": resolution * 1e3,
        "slicer_noise_outer_offset_mv": (fit["mu"] - trip) * 1e3,
        "slicer_noise_outer_decisions": float(fit["decisions"]),
        "slicer_noise_outer_gm_data_us": setup.gm_data * 1e6,
        "slicer_noise_outer_cpu_seconds": deck.part_seconds(part) - cpu_start,
    }


# ---------------------------------------------------------------------------
# Resistor check
# ---------------------------------------------------------------------------

def resistor_check(folder, resistance, capacitance, samples, seed=7,
                   steady=1e-6, timeout=600, kelvin=None):
    """Thermal noise of a resistor from the same writer: the rms of its
    capacitor's voltage, read every five time constants, with its standard
    error, and the voltage of a cell on a steady current."""
    folder = Path(folder)
    header, _ = deck.signoff_files()
    if kelvin is None:
        temps = re.findall(r"^\s*\.temp\s+(\S+)", header.read_text(),
                           re.IGNORECASE | re.MULTILINE)
        if len(temps) != 1:
            raise SpiceError("the corner header gives no single temperature")
        kelvin = float(temps[0]) + 273.15
    tau = resistance * capacitance
    spacing = 5 * tau
    t_stop = float(f"{(samples + 2) * spacing:.4e}")
    times = np.arange(0.0, t_stop + 3 * STEP, STEP)
    rng = np.random.default_rng(seed)
    density = np.full(times.size, 4 * BOLTZMANN * kelvin / resistance)
    folder.mkdir(parents=True, exist_ok=True)
    write_currents(folder / CURRENTS, times,
                   [noise_samples(density, STEP, rng), np.full(times.size, steady)])
    text = "\n".join([f".param tstop={t_stop:.6e}", f".csparam tstop={t_stop:.6e}",
                      f".param resistance={resistance:.6e}",
                      f".param capacitance={capacitance:.6e}",
                      source_lines([("xnoisy.hold", "0"), ("xsteady.hold", "0")])])
    deck.run(RESISTOR_DECK, folder, {"slicer_noise_resistor.inc": text}, timeout=timeout)
    checked_log(folder)
    t, waves = deck.read_waveform(folder / "slicer_noise_resistor.dat",
                                  ["v(xnoisy.hold)", "v(xsteady.hold)"], t_stop)
    instants = spacing * np.arange(2, samples + 2)
    values = np.interp(instants, t, waves["v(xnoisy.hold)"])
    rms = float(np.sqrt(np.mean(values ** 2)))
    return {"rms": rms, "rms_error": rms / math.sqrt(2 * samples),
            "expected": math.sqrt(BOLTZMANN * kelvin / capacitance),
            "steady": float(np.interp(t_stop, t, waves["v(xsteady.hold)"])),
            "steady_expected": -steady * resistance}


def main(argv):
    """python -m mocpamrx.slicer_noise [CORNER [THRESHOLD_MV]]: slicer
    noise at one corner, at balance and with thp THRESHOLD_MV from v50.

    Under signoff the corner comes from its header and netlist. A corner
    named on the command line gets files of the same form written under
    build/dev/slicer_noise/CORNER for a run outside sign-off.
    """
    if len(argv) > 2:
        raise SystemExit("usage: python -m mocpamrx.slicer_noise [CORNER [THRESHOLD_MV]]")
    corner, folder = hand_corner(argv[:1], "slicer_noise")
    if len(argv) < 2:
        figures = measure(corner, folder)
    else:
        threshold = float(argv[1]) * 1e-3
        table_start = deck.part_seconds("slicer_noise_table")
        table = run_table(folder / "table", part="slicer_noise_table")
        figures = {"slicer_noise_table_cpu_seconds":
                   deck.part_seconds("slicer_noise_table") - table_start}
        figures.update(measure(corner, folder, table=table))
        figures.update(measure_outer(corner, folder / side(threshold), threshold,
                                     table=table))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
