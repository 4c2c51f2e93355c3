# ---------------------------------------------------------------------------
# delay.py: clk_delay code table and its figures
# ---------------------------------------------------------------------------
import math

CODES = 128


# ---------------------------------------------------------------- figures

def steps(table):
    """Differences between adjacent codes, code k+1 minus code k, in ps."""
    values = checked_table(table)
    return [values[k + 1] - values[k] for k in range(len(values) - 1)]


def checked_table(table):
    """The table as CODES finite floats, or ValueError."""
    if table is None:
        raise ValueError("no delay table")
    try:
        values = [float(v) for v in table]
    except (TypeError, ValueError) as exc:
        raise ValueError(f"delay table is not a list of numbers: {exc}") from exc
    if len(values) != CODES:
        raise ValueError(f"delay table holds {len(values)} codes, {CODES} expected")
    bad = [k for k, v in enumerate(values) if not math.isfinite(v)]
    if bad:
        raise ValueError(f"delay table has no finite value at codes {bad[:8]}")
    return values


def figures(table):
    """Step and range figures of one delay table in ps.

    The largest step is the largest absolute step, so a table that runs
    backwards at some code is never reported as finer than it is. Negative
    steps are counted and the most negative one is returned beside it.
    """
    values = checked_table(table)
    diffs = steps(values)
    worst = max(range(len(diffs)), key=lambda k: abs(diffs[k]))
    negative = [d for d in diffs if d < 0]
    return {
        "delay_step_ps": abs(diffs[worst]),
        "delay_step_code": worst,
        "delay_range_ps": values[-1] - values[0],
        "delay_min_step_ps": min(diffs),
        "delay_negative_steps": len(negative),
        "delay_mean_step_ps": (values[-1] - values[0]) / (CODES - 1),
    }


# ---------------------------------------------------------------- both edges

HALF_PERIOD_PS = 62.5


def edge_figures(rise, fall):
    """Figures of the rising and falling edge tables of one line, in ps.

    clk0 follows the rising edge and clk180 the falling one, which enters
    half a period later, so their spacing at a code is half a period plus
    the fall delay less the rise delay. The high-phase shift is the spread
    of that difference over all codes. The step figures take the worse edge
    and the range the shorter one.
    """
    rise, fall = checked_table(rise), checked_table(fall)
    by_edge = {"rise": figures(rise), "fall": figures(fall)}
    spacing = [HALF_PERIOD_PS + f - r for r, f in zip(rise, fall)]
    ratios = {edge: abs(f["delay_step_ps"]) / f["delay_mean_step_ps"]
              if f["delay_mean_step_ps"] > 0 else math.inf
              for edge, f in by_edge.items()}
    return {
        "delay_step_ps": max(f["delay_step_ps"] for f in by_edge.values()),
        "delay_step_rise_ps": by_edge["rise"]["delay_step_ps"],
        "delay_step_fall_ps": by_edge["fall"]["delay_step_ps"],
        "delay_step_ratio": max(ratios.values()),
        "delay_range_ps": min(f["delay_range_ps"] for f in by_edge.values()),
        "delay_mean_step_ps": min(f["delay_mean_step_ps"] for f in by_edge.values()),
        "delay_negative_steps": sum(f["delay_negative_steps"] for f in by_edge.values()),
        "delay_code0_ps": rise[0],
        "delay_duty_shift_ps": max(spacing) - min(spacing),
        "delay_spacing_min_ps": min(spacing),
        "delay_spacing_max_ps": max(spacing),
    }


def table_text(rise, fall):
    """The step table of both edges as comma-separated text, in ps."""
    rise, fall = checked_table(rise), checked_table(fall)
    lines = ["code,rise_ps,fall_ps,rise_step_ps,fall_step_ps,spacing_ps"]
    for code in range(CODES):
        steps_at = ((rise[code] - rise[code - 1], fall[code] - fall[code - 1])
                    if code else (0.0, 0.0))
        lines.append(f"{code},{rise[code]:.4f},{fall[code]:.4f},{steps_at[0]:.4f},"
                     f"{steps_at[1]:.4f},{HALF_PERIOD_PS + fall[code] - rise[code]:.4f}")
    return "\n".join(lines) + "\n"
