# ---------------------------------------------------------------------------
# trips.py: slicer trip points and threshold tables on transistors
# ---------------------------------------------------------------------------
import numpy as np

from . import deck
from .spice import SpiceError

SLICERS      = 6
TRIP_DECK    = "lane/trip.sp"

# Pad excursion around v50 that each bisection starts from (V), and its steps.
# The CTLE gain from the pad is 0.55 to 0.9, so 0.2 V covers an offset of
# 110 mV at the data input; 10 steps leave 0.4 mV at the pad.
OFFSET_WINDOW = 0.20
OFFSET_STEPS  = 10

MID_CODE      = 128

# The CTLE's differential output saturates near 90 mV, so the second point of
# each table is aimed 50 mV from the first towards zero, where every slicer
# can reach it. G is taken between the two points; a window of 60 mV at the
# pad covers G from 1.5 to 5.5.
SECOND_STEP   = 0.050
SECOND_WINDOW = 0.060
SECOND_STEPS  = 8
G_DESIGN      = 3.5
LINEAR_RANGE  = 0.080

# G grows as the threshold pair moves off balance, so a line through two
# points near zero put the upper slicer's threshold 20 mV low at the upper
# eye. A third point is taken where each slicer works (work_target), 45 mV
# from zero for the outer slicers, inside the CTLE's output range.
WORK_INPUT    = 0.045
THIRD_WINDOW  = 0.060
THIRD_STEPS   = 8
THIRD_TRIES   = 3


def ladder_taps(vdd):
    """Ideal tap voltages of rx_ladder, taps0 to taps16."""
    return [vdd * (0.35 + 0.30 * k / 16) for k in range(17)]


def tree_levels(inputs, select):
    """Voltages of the leaf, middle, upper and root nodes of a 16:1 tree."""
    bits = [(select >> k) & 1 for k in range(4)]
    leaves = [inputs[2 * i + bits[0]] for i in range(8)]
    middles = [leaves[2 * i + bits[1]] for i in range(4)]
    uppers = [middles[2 * i + bits[2]] for i in range(2)]
    nodes = {f"a{i}": v for i, v in enumerate(leaves)}
    nodes.update({f"b{i}": v for i, v in enumerate(middles)})
    nodes.update({f"c{i}": v for i, v in enumerate(uppers)})
    return nodes, uppers[bits[3]]


def selector_levels(code, vdd):
    """DC voltage of every node of rx_thsel at a code, by name inside it.

    Every tree node follows the input that its switch selects, and the fine
    string divides the two selected coarse taps evenly.
    """
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= 255:
        raise ValueError(f"threshold code {code!r} lies outside 0..255")
    taps = ladder_taps(vdd)
    coarse, fine = code >> 4, code & 15
    nodes = {f"code{k}b": 0.0 if (code >> k) & 1 else vdd for k in range(8)}
    low, bottom = tree_levels(taps[0:16], coarse)
    high, top = tree_levels(taps[1:17], coarse)
    string = [bottom + (top - bottom) * j / 16 for j in range(17)]
    inner, out = tree_levels(string[0:16], fine)
    nodes.update({f"xlow.{k}": v for k, v in low.items()})
    nodes.update({f"xhigh.{k}": v for k, v in high.items()})
    nodes.update({f"xfine.{k}": v for k, v in inner.items()})
    nodes.update({f"fine{j}": v for j, v in enumerate(string)})
    nodes["vth"] = out
    return nodes


def code_sources(slicer, code, vdd):
    return "\n".join(f"Vcode{slicer}_{bit} code{slicer}_{bit} 0 "
                     f"{vdd if (code >> bit) & 1 else 0:.4f}"
                     for bit in range(8))


def trip_include(pads, codes, vdd, sel=0):
    lines = [f".param pad{s}={pads[s]:.6f}" for s in range(SLICERS)]
    lines += [code_sources(s, codes[s], vdd) for s in range(SLICERS)]
    lines += [f"Vsel1 sel1 0 {vdd if sel & 2 else 0:.4f}",
              f"Vsel0 sel0 0 {vdd if sel & 1 else 0:.4f}"]
    return "\n".join(lines)


def trip_run(folder, mismatch_text, pads, codes, vdd, trip_deck=TRIP_DECK):
    """Decisions and differential data inputs of the six slicers (V)."""
    found = deck.run(trip_deck, folder, {"mismatch.inc": mismatch_text,
                                         "trip.inc": trip_include(pads, codes, vdd)},
                     timeout=60 * 60)
    decisions, inputs = [], []
    for s in range(SLICERS):
        for key in (f"q{s}", f"inp{s}", f"inn{s}"):
            if key not in found:
                raise SpiceError(f"{folder.name}: no measure {key}")
        decisions.append(int(found[f"q{s}"] > vdd / 2))
        inputs.append(found[f"inp{s}"] - found[f"inn{s}"])
    return decisions, inputs


def _bisect(folder, mismatch_text, codes, vdd, centre, window, steps,
            trip_deck=TRIP_DECK):
    """Pad bisection of every slicer: the data inputs last decided 0 and 1
    (None where a slicer never changed), the final pad bracket and the
    probes (pad, data input) of each slicer."""
    v50 = vdd / 2
    low = [c - window for c in centre]
    high = [c + window for c in centre]
    below = [None] * SLICERS
    above = [None] * SLICERS
    probes = [[] for _ in range(SLICERS)]
    for step in range(steps):
        pads = [(a + b) / 2 for a, b in zip(low, high)]
        decisions, inputs = trip_run(folder / f"step{step:02d}", mismatch_text,
                                     [v50 + u for u in pads], codes, vdd, trip_deck)
        for s in range(SLICERS):
            probes[s].append((pads[s], inputs[s]))
            if decisions[s]:
                high[s], above[s] = pads[s], inputs[s]
            else:
                low[s], below[s] = pads[s], inputs[s]
    trips = [None if a is None or b is None else (a + b) / 2
             for a, b in zip(below, above)]
    pads = [(a + b) / 2 for a, b in zip(low, high)]
    return trips, pads, probes


def bisect_trips(folder, mismatch_text, codes, vdd, centre, window, steps,
                 trip_deck=TRIP_DECK):
    """Trip of each slicer at its code: (data input, pad excursion, CTLE gain).

    The pad level of each slicer is bisected around v50 + centre[s]. The trip
    is the middle of the data inputs at the last pad levels decided 0 and 1,
    and the CTLE gain is the slope of data input against pad over the probes
    in its linear range. A slicer that never changes its decision inside the
    window raises SpiceError.
    """
    trips, pads, probes = _bisect(folder, mismatch_text, codes, vdd, centre,
                                  window, steps, trip_deck)
    missing = [s for s in range(SLICERS) if trips[s] is None]
    if missing:
        raise SpiceError(f"{folder.name}: slicers {missing} never changed "
                         f"decision within {window * 1e3:.0f} mV of the pad")
    return trips, pads, [ctle_gain(p) for p in probes]


def ctle_gain(probes, linear=LINEAR_RANGE):
    """Slope of data input against pad over probes inside the linear range."""
    points = np.array([p for p in probes if abs(p[1]) < linear])
    if len(points) < 2 or np.ptp(points[:, 0]) < 1e-3:
        raise SpiceError("too few probes in the CTLE's linear range to take its gain")
    return float(np.polyfit(points[:, 0], points[:, 1], 1)[0])


def second_target(trip_mid):
    """Data input aimed at for the second table point: SECOND_STEP towards
    and through zero, inside the CTLE's output range."""
    return trip_mid - SECOND_STEP if trip_mid > 0 else trip_mid + SECOND_STEP


def threshold_table(dac_table, codes, trips):
    """Threshold of every code at the data input, piecewise linear in the DAC
    voltage through the measured points and carried on with the end slopes.

    Returns (table, slope of each segment in the order of the points).
    """
    dac_table = np.asarray(dac_table, dtype=float)
    if dac_table.shape != (256,) or not np.all(np.isfinite(dac_table)):
        raise ValueError("the DAC table must hold 256 finite voltages")
    points = {}
    for code, trip in zip(codes, trips):
        points.setdefault(int(code), []).append(float(trip))
    if len(points) < 2:
        raise ValueError("the table needs points at two codes at least")
    volts = np.array([dac_table[c] for c in sorted(points)])
    values = np.array([np.mean(points[c]) for c in sorted(points)])
    if np.any(np.diff(volts) <= 0):
        raise ValueError("the table codes must differ in DAC voltage")
    slopes = np.diff(values) / np.diff(volts)
    table = np.interp(dac_table, volts, values)
    low, high = dac_table < volts[0], dac_table > volts[-1]
    table[low] = values[0] + (dac_table[low] - volts[0]) * slopes[0]
    table[high] = values[-1] + (dac_table[high] - volts[-1]) * slopes[-1]
    return table, slopes


def work_target(slicer):
    """Data input at which a slicer works: the outer eyes' centres for the
    low and high slicers, and zero, its trim point, for the middle one."""
    return (-WORK_INPUT, 0.0, WORK_INPUT)[slicer % 3]


def measure(folder, mismatch_text, dac_table, vdd, trip_deck=TRIP_DECK):
    """Each slicer's trip at mid-code, at a second code aimed SECOND_STEP
    away at the data input, and at a third where it works. Returns (tables,
    G over the span of each slicer's points, trips at mid-code)."""
    dac_table = np.asarray(dac_table, dtype=float)
    lsb = (dac_table[-1] - dac_table[0]) / 255
    mid = [MID_CODE] * SLICERS
    trips_mid, pads_mid, gains_ctle = bisect_trips(
        folder / "mid", mismatch_text, mid, vdd, [0.0] * SLICERS,
        OFFSET_WINDOW, OFFSET_STEPS, trip_deck)

    targets = [second_target(x) for x in trips_mid]
    second = [int(np.clip(round(MID_CODE + (x - x0) / (G_DESIGN * lsb)), 0, 255))
              for x, x0 in zip(targets, trips_mid)]
    centre = [u + (x - x0) / a for u, x, x0, a in
              zip(pads_mid, targets, trips_mid, gains_ctle)]
    trips_second, _, _ = bisect_trips(folder / "second", mismatch_text, second,
                                      vdd, centre, SECOND_WINDOW, SECOND_STEPS,
                                      trip_deck)

    # third point where each slicer works, placed by the first two; where G
    # has grown so far that the trip lies past the CTLE's reach, the code is
    # moved halfway back to the second one and tried again
    lines = [threshold_table(dac_table, [MID_CODE, second[s]],
                             [trips_mid[s], trips_second[s]])[0] for s in range(SLICERS)]
    third = [int(np.argmin(np.abs(lines[s] - work_target(s)))) for s in range(SLICERS)]
    trips_third = [None] * SLICERS
    for attempt in range(THIRD_TRIES):
        centre = [pads_mid[s] + (lines[s][third[s]] - trips_mid[s]) / gains_ctle[s]
                  for s in range(SLICERS)]
        found, _, _ = _bisect(folder / f"third{attempt}", mismatch_text, third, vdd,
                              centre, THIRD_WINDOW, THIRD_STEPS, trip_deck)
        missing = []
        for s in range(SLICERS):
            if trips_third[s] is None and found[s] is not None:
                trips_third[s] = found[s]
            elif trips_third[s] is None:
                missing.append(s)
        if not missing:
            break
        for s in missing:
            third[s] = (third[s] + second[s]) // 2
    else:
        raise SpiceError(f"third trip point: slicers {missing} never changed decision "
                         f"in {THIRD_TRIES} tries")

    tables, gains = [], []
    for s in range(SLICERS):
        codes = [MID_CODE, second[s], third[s]]
        table, slopes = threshold_table(dac_table, codes,
                                        [trips_mid[s], trips_second[s], trips_third[s]])
        tables.append(table)
        # G over the span of the three points
        span = [min(codes), max(codes)]
        gains.append(float((table[span[1]] - table[span[0]]) /
                           (dac_table[span[1]] - dac_table[span[0]])))
    return np.array(tables), gains, trips_mid
