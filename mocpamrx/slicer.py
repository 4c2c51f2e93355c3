# ---------------------------------------------------------------------------
# slicer.py: slicer memory, kickback, gain and regeneration
# ---------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import deck
from .spice import ROOT, SpiceError, corner_name, corner_table, hand_corner

DECK = "blocks/slicer.sp"
VECTORS = ["v(clk)", "vd", "vt", "v(xslice.decision)", "isl", "idac"]

# Codes four LSB either side of the middle, on fine taps where the
# selector's source resistance equals that of the slicer's reference feed.
# Each ramp is centred on G_CENTRE times the nominal threshold, so any G
# from about 3.3 to 4.7 crosses it.
MID_CODE = 128
CODES = (124, 132)
G_CENTRE = 4.0
LSB_SPAN = 0.30 / 256   # DAC LSB as a share of the supply

MISMATCH = ("dvt_inp", "dvt_inn", "dvt_thp", "dvt_thn")

PERIOD = 125e-12
EVALUATE = 62.5e-12
WARM = 0.35e-9          # first edges settle the demux and the latch state
READ_AFTER = 110e-12    # q is read this long after its clock edge
SKIP_EDGES = 2

# Half span about the expected trip, cycles a leg and legs
RAMP = (2.5e-3, 12, 2)
REGEN_CYCLES = 9
REGEN_OVERDRIVE = 1.0e-3


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def ramp_points(centre, half, cycles, legs=2):
    """Data corners of a ramp from centre-half up to centre+half and, with
    two legs, back; each leg lasts the given number of clock periods."""
    if half <= 0 or cycles < 2 or legs not in (1, 2):
        raise ValueError("a ramp needs a positive span, two cycles a leg "
                         "and one or two legs")
    leg = cycles * PERIOD
    points = [(0.0, centre - half), (WARM, centre - half),
              (WARM + leg, centre + half)]
    if legs == 2:
        points.append((WARM + 2 * leg, centre - half))
    return points


def toggle_points(centres, overdrive, first_edge):
    """Data alternating +-overdrive about each cycle's centre, switching half
    a period after each clock edge."""
    points, level = [(0.0, centres[0] - overdrive)], -1
    for k, centre in enumerate(centres):
        value = centre + level * overdrive
        switch = first_edge + (k - 0.5) * PERIOD
        if k:
            points += [(switch - 6e-12, points[-1][1]), (switch + 6e-12, value)]
        level = -level
    return points


def include(code, vdd, points, t_stop, mismatch=None):
    """slicer.inc: stop time, mismatch, code bits and data sources."""
    if not 0 <= code <= 255:
        raise ValueError(f"threshold code {code} lies outside 0..255")
    mismatch = dict(mismatch or {})
    if set(mismatch) - set(MISMATCH):
        raise ValueError(f"unknown mismatch parameters {sorted(set(mismatch) - set(MISMATCH))}")
    cm = vdd / 2
    lines = [f".param tstop={t_stop:.6e}", f".csparam tstop={t_stop:.6e}"]
    lines += [f".param {name}={mismatch.get(name, 0.0):.6f}" for name in MISMATCH]
    lines += [f"Vcode{bit} code{bit} 0 {vdd if (code >> bit) & 1 else 0:.4f}"
              for bit in range(8)]
    for side, sign in (("p", 0.5), ("n", -0.5)):
        corners_text = " ".join(f"{t:.6e} {cm + sign * v:.7f}" for t, v in points)
        lines.append(f"Vctle{side} ctle{side}_s 0 pwl({corners_text})")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Waveform reading
# ---------------------------------------------------------------------------

def clock_edges(t, clk, vdd):
    """Rising crossings of vdd/2, interpolated."""
    half = vdd / 2
    k = np.where((clk[:-1] < half) & (clk[1:] >= half))[0]
    if k.size < SKIP_EDGES + 2:
        raise SpiceError(f"{k.size} clock edges, too few to read decisions")
    return t[k] + (half - clk[k]) / (clk[k + 1] - clk[k]) * (t[k + 1] - t[k])


def decisions(t, waves, vdd):
    """Per clock edge: time, data, threshold pair and decision; edges too
    late for their decision to be read are left out."""
    edges = clock_edges(t, waves["v(clk)"], vdd)
    edges = edges[edges + READ_AFTER <= t[-1]]
    vd = np.interp(edges, t, waves["vd"])
    vt = np.interp(edges, t, waves["vt"])
    q = np.interp(edges + READ_AFTER, t, waves["v(xslice.decision)"])
    if np.any(np.abs(q - vdd / 2) < 0.25 * vdd):
        raise SpiceError("q sits mid-supply at a read instant, so a decision "
                         "is not settled")
    return edges, vd, vt, (q > vdd / 2).astype(int)


def trip_points(vd, prev, dec, previous=(0, 1)):
    """Trip point after a previous 0 and after a previous 1.

    Each trip lies between the highest data decided 0 and the lowest decided
    1 among the cycles that followed that previous decision. The ramp must
    have crossed both, and a pair out of order by more than the widest step
    means the decisions were not decided by the data alone.
    """
    vd, prev, dec = (np.asarray(a) for a in (vd, prev, dec))
    if not (vd.shape == prev.shape == dec.shape):
        raise SpiceError("data, previous and decision lengths differ")
    step = np.max(np.abs(np.diff(vd))) if vd.size > 1 else 0.0
    out = {}
    for p in previous:
        zeros = vd[(prev == p) & (dec == 0)]
        ones = vd[(prev == p) & (dec == 1)]
        if zeros.size == 0 or ones.size == 0:
            raise SpiceError(f"after a previous {p} the ramp never crossed "
                             "the trip point")
        low, high = zeros.max(), ones.min()
        if low - high > 2 * step:
            raise SpiceError(f"after a previous {p} the decisions overlap by "
                             f"{(low - high) * 1e3:.3f} mV")
        out[p] = ((low + high) / 2, abs(high - low))
    return out


def referred(vd, vt, gain):
    """Data referred to the mean threshold of the run, so a slow drift of
    thp - thn does not read as a trip shift."""
    return np.asarray(vd) - gain * (np.asarray(vt) - np.mean(vt))


def ramp_trips(t, waves, vdd, gain, previous=(0, 1)):
    edges, vd, vt, dec = decisions(t, waves, vdd)
    vd, vt, dec = vd[SKIP_EDGES:], vt[SKIP_EDGES:], dec[SKIP_EDGES:]
    data = referred(vd, vt, gain)
    trips_ = trip_points(data[1:], dec[:-1], dec[1:], previous)
    return trips_, float(np.mean(vt))


def regeneration(t, waves, vdd, edges, dec):
    """Clock to q of every decision that changes q, worst of rising and
    falling q averaged over the run."""
    clk, q = waves["v(clk)"], waves["v(xslice.decision)"]
    half = vdd / 2
    rise, fall = [], []
    for k in range(1, len(edges)):
        if dec[k] == dec[k - 1]:
            continue
        window = (t > edges[k]) & (t < edges[k] + PERIOD)
        idx = np.where(window)[0]
        qw, tw = q[idx], t[idx]
        cross = np.where((qw[:-1] - half) * (qw[1:] - half) <= 0)[0]
        if cross.size == 0:
            raise SpiceError(f"q did not cross mid-supply after edge {k}")
        j = cross[0]
        tq = tw[j] + (half - qw[j]) / (qw[j + 1] - qw[j]) * (tw[j + 1] - tw[j])
        (rise if dec[k] else fall).append(tq - edges[k])
    if not rise or not fall:
        raise SpiceError("the regeneration run has no rising or no falling q")
    return max(np.mean(rise), np.mean(fall)), min(np.mean(rise), np.mean(fall))


def kickback(t, vt, edges):
    """Peak of thp - thn about its value at each edge within the evaluation
    phase, and the part of the change from one edge to the next that does
    not belong to the run's slow drift."""
    peaks, steps = [], []
    for k in range(len(edges) - 1):
        base = np.interp(edges[k], t, vt)
        window = (t >= edges[k]) & (t <= edges[k] + EVALUATE)
        peaks.append(np.max(np.abs(vt[window] - base)))
        steps.append(np.interp(edges[k + 1], t, vt) - base)
    if len(steps) < 2:
        raise SpiceError("too few edges to read the kickback")
    steps = np.asarray(steps)
    return float(np.max(peaks)), float(np.max(np.abs(steps - steps.mean())))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def expected_threshold(code, vdd):
    return (code - MID_CODE) * LSB_SPAN * vdd


def run_wave(folder, code, vdd, points, timeout, mismatch=None):
    t_stop = float(f"{points[-1][0] + 0.1e-9:.4e}")   # as the deck reads it
    deck.run(DECK, folder,
             {"slicer.inc": include(code, vdd, points, t_stop, mismatch)},
             timeout=timeout)
    return deck.read_waveform(Path(folder) / "slicer.dat", VECTORS, t_stop)


def measure(corner=None, folder=None, timeout=3600):
    """Slicer figures at one corner, from three runs in their own folders
    under folder; needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""
    corner = corner or corner_name()
    folder = Path(folder or ROOT / "build" / "dev" / "slicer" / corner)
    vdd = float(corner_table(corner)["vdd"])
    cpu_start = deck.cpu_seconds()
    deck.signoff_files()

    # trips after a 0 and after a 1 at two codes, side by side
    with ThreadPoolExecutor(2) as pool:
        futures = [pool.submit(run_wave, folder / f"code{code}", code, vdd,
                               ramp_points(G_CENTRE * expected_threshold(code, vdd), *RAMP),
                               timeout) for code in CODES]
        waves = [f.result() for f in futures]
    found = [ramp_trips(*wave, vdd, G_CENTRE) for wave in waves]
    means = [(t[0][0] + t[1][0]) / 2 for t, _ in found]
    gain = (means[1] - means[0]) / (found[1][1] - found[0][1])
    if not 1.0 < gain < 10.0:
        raise SpiceError(f"G of {gain:.3f} is not a slicer's")

    # each code again with the measured G for the threshold drift
    found = [ramp_trips(*wave, vdd, gain) for wave in waves]
    memories = [t[1][0] - t[0][0] for t, _ in found]
    worst = int(np.argmax(np.abs(memories)))
    memory = memories[worst]
    step = max(max(t[0][1], t[1][1]) for t, _ in found)
    trips_, vt_mean = found[1]
    centre = (trips_[0][0] + trips_[1][0]) / 2

    # regeneration from 1 mV about the upper trip point, following its
    # ramp run's threshold drift
    t_mem, w_mem = waves[1]
    edges_mem = clock_edges(t_mem, w_mem["v(clk)"], vdd)
    vt_edges = np.interp(edges_mem[:REGEN_CYCLES], t_mem, w_mem["vt"])
    centres = centre + gain * (vt_edges - vt_mean)
    points = toggle_points(list(centres), REGEN_OVERDRIVE, edges_mem[0])
    points.append((edges_mem[0] + REGEN_CYCLES * PERIOD, points[-1][1]))
    t, w = run_wave(folder / "regen", CODES[1], vdd, points, timeout)
    edges, vd, vt, dec = decisions(t, w, vdd)
    edges, vd, vt, dec = (a[SKIP_EDGES:] for a in (edges, vd, vt, dec))
    overdrive = np.abs(vd - centre - gain * (vt - vt_mean))
    if overdrive.min() < 0.5 * REGEN_OVERDRIVE or overdrive.max() > 1.5 * REGEN_OVERDRIVE:
        raise SpiceError(f"the regeneration run's overdrive spans "
                         f"{overdrive.min() * 1e3:.2f} to {overdrive.max() * 1e3:.2f} mV, "
                         f"not {REGEN_OVERDRIVE * 1e3:.1f} mV")
    slow, fast = regeneration(t, w, vdd, edges, dec)
    peak, residue = kickback(t, w["vt"], edges)

    late = t > edges[0]
    return {
        "slicer_memory_mv": abs(memory) * 1e3,
        "slicer_memory_signed_mv": memory * 1e3,
        "slicer_memory_step_mv": step * 1e3,
        "slicer_memory_code": CODES[worst],
        "slicer_offset_mv": (centre - gain * vt_mean) * 1e3,
        "slicer_g": gain,
        "slicer_regen_ps": slow * 1e12,
        "slicer_regen_fast_ps": fast * 1e12,
        "slicer_regen_overdrive_mv": float(np.min(overdrive)) * 1e3,
        "slicer_kickback_mv": gain * peak * 1e3,
        "slicer_kickback_residue_mv": gain * residue * 1e3,
        "slicer_power_uw": -float(np.mean(w["isl"][late])) * vdd * 1e6,
        "dac_power_uw": -float(np.mean(w["idac"][late])) * vdd * 1e6,
        "cpu_seconds": deck.cpu_seconds() - cpu_start,
    }


def mismatch_gain(corner, folder, mismatch, timeout=3600):
    """G of one slicer with delvtrand on its input devices.

    A rising ramp over +-50 mV finds the trip at the upper code about the
    offset that the pairs' shifts predict, then two-way ramps of +-14 mV at
    both codes read the trips to 0.7 mV, so G to about 5%.
    """
    folder = Path(folder)
    vdd = float(corner_table(corner)["vdd"])
    m = {name: mismatch.get(name, 0.0) for name in MISMATCH}
    # a positive delvtrand strengthens the device here
    offset = G_CENTRE * (m["dvt_thp"] - m["dvt_thn"]) - (m["dvt_inp"] - m["dvt_inn"])
    upper = G_CENTRE * expected_threshold(CODES[1], vdd) + offset
    wave = run_wave(folder / "coarse", CODES[1], vdd,
                    ramp_points(upper, 50e-3, 20, legs=1), timeout, m)
    coarse = ramp_trips(*wave, vdd, G_CENTRE, previous=(0,))[0][0][0]
    shift = G_CENTRE * (expected_threshold(CODES[0], vdd) - expected_threshold(CODES[1], vdd))
    with ThreadPoolExecutor(2) as pool:
        futures = [pool.submit(run_wave, folder / f"code{code}", code, vdd,
                               ramp_points(coarse + (shift if code == CODES[0] else 0.0),
                                           14e-3, 20), timeout, m)
                   for code in CODES]
        found = [ramp_trips(*f.result(), vdd, G_CENTRE) for f in futures]
    means = [(t[0][0] + t[1][0]) / 2 for t, _ in found]
    return (means[1] - means[0]) / (found[1][1] - found[0][1]), means[1]


def main(argv):
    """python -m mocpamrx.slicer [CORNER]: the slicer figures at one corner.

    Under signoff the corner comes from its header and netlist. A corner
    named on the command line gets files of the same form written under
    build/dev/slicer/CORNER for a run outside sign-off.
    """
    corner, folder = hand_corner(argv, "slicer")
    for name, value in measure(corner, folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
