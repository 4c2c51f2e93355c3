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
