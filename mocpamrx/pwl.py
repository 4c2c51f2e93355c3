# ---------------------------------------------------------------------------
# pwl.py: PWL source text for symbol streams with real edges
# ---------------------------------------------------------------------------
import math

import numpy as np

LINE_LENGTH = 80

# A linear ramp of edge / 0.8 has a 10-90% time of exactly edge
RAMP_PER_EDGE = 1.0 / 0.8


def _voltage(v_of, level):
    return float(v_of(level) if callable(v_of) else v_of[level])


def pwl_points(symbols, period, edge, t0, v_of):
    """(t, v) corners: symbol k spans t0 + k*period, ramps centred on boundaries."""
    symbols = list(np.asarray(symbols).ravel())
    ramp = edge * RAMP_PER_EDGE
    if not symbols:
        raise ValueError("no symbols to write")
    if not all(math.isfinite(x) for x in (period, edge, t0)):
        raise ValueError("period, edge and t0 must be finite")
    if period <= 0 or edge <= 0 or t0 < 0:
        raise ValueError("period and edge must be positive and t0 not negative")
    if ramp >= period:
        raise ValueError(f"a ramp of {ramp:.3g} s does not fit in a {period:.3g} s symbol")

    volts = [_voltage(v_of, s) for s in symbols]
    if not all(math.isfinite(v) for v in volts):
        raise ValueError("v_of gave a value that is not finite")

    times, values = [0.0], [volts[0]]
    for k in range(1, len(volts)):
        if volts[k] == volts[k - 1]:
            continue
        boundary = t0 + k * period
        times += [boundary - ramp / 2, boundary + ramp / 2]
        values += [volts[k - 1], volts[k]]
    times.append(t0 + len(volts) * period)
    values.append(volts[-1])
    return np.array(times), np.array(values)


def _time_text(t):
    text = f"{t * 1e12:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("0", "-0") else text + "p"


def pwl(symbols, period, edge, t0, v_of):
    """Text of PWL(...) with + continuation lines for an ngspice source."""
    times, values = pwl_points(symbols, period, edge, t0, v_of)
    pairs = [f"{_time_text(t)} {v:.6g}" for t, v in zip(times, values)]

    lines, line = [], "+"
    for pair in pairs:
        if len(line) + 1 + len(pair) > LINE_LENGTH - 1:
            lines.append(line)
            line = "+"
        line += " " + pair
    lines.append(line + ")")
    return "PWL(\n" + "\n".join(lines)
