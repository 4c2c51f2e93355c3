# ---------------------------------------------------------------------------
# dac.py: threshold DAC table and its figures
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

from mocpamrx import spice

CODES = 256
SPAN = 0.30
DECK = spice.ROOT / "benches" / "blocks" / "dac.sp"

# Settling windows of the deck, in ns after each code step
SETTLE_WINDOWS = {"dac_settle_full_ns": 200.0,
                  "dac_settle_lsb_ns": 80.0}


class TableError(ValueError):
    pass


def ideal_lsb(vdd):
    return SPAN * vdd / CODES


def check_supply(vdd):
    if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) \
            or vdd <= 0:
        raise TableError(f"supply {vdd!r} is not a positive number")
    return float(vdd)


def check_table(table):
    try:
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError) as exc:
        raise TableError(f"table is not numeric: {exc}") from exc
    if table.ndim != 1 or table.size != CODES:
        raise TableError(f"table holds {table.size} values, "
                         f"expected {CODES}")
    if not np.all(np.isfinite(table)):
        raise TableError("table holds a value that is not finite")
    return table


def read_table(measures):
    """Supply and vth per code from the measures of one dac.sp run."""
    if "dac_vdd" not in measures:
        raise TableError("run printed no dac_vdd")
    vdd = check_supply(measures["dac_vdd"])
    missing = [code for code in range(CODES)
               if f"dac_vth_{code}" not in measures]
    if missing:
        raise TableError(f"run printed no vth for {len(missing)} codes, "
                         f"first {missing[0]}")
    table = check_table([measures[f"dac_vth_{code}"]
                         for code in range(CODES)])
    return vdd, table


def figures(table, vdd):
    """Range, smallest step and mean step of one table of vth per code."""
    vdd = check_supply(vdd)
    table = check_table(table)
    steps = np.diff(table)
    lsb = ideal_lsb(vdd)
    return {"dac_low_pct": 100.0 * float(table[0]) / vdd,
            "dac_high_pct": 100.0 * float(table[-1]) / vdd,
            "dac_min_step_lsb": float(steps.min()) / lsb,
            "dac_max_step_lsb": float(steps.max()) / lsb,
            "dac_min_step_code": int(np.argmin(steps)),
            "dac_lsb_pct": 100.0 * float(steps.mean()) / vdd}


def settling(measures):
    """Settling times after the two code steps of the deck, in ns.

    A time at the end of its window means vth never came within half an
    LSB of its table value, so it raises rather than reading as a figure.
    """
    out = {}
    for name, window in SETTLE_WINDOWS.items():
        if name not in measures:
            raise TableError(f"run printed no {name}")
        value = measures[name]
        if not math.isfinite(value):
            raise TableError(f"{name} is not finite")
        if value >= window - 0.1:
            raise TableError(f"{name}: vth did not settle within {window} ns")
        out[name] = max(value, 0.0)
    return out


def measure(corner=None, workdir=None):
    """Runs dac.sp at one corner and returns (figures, table)."""
    corner = corner or spice.corner_name()
    workdir = Path(workdir or spice.ROOT / "build" / "dev" / "dac" / corner)
    measures = spice.run(one_selector(DECK.read_text()), workdir, corner, "dac")
    vdd, table = read_table(measures)
    result = figures(table, vdd)
    result.update(settling(measures))
    return result, table


def one_selector(deck):
    """The deck with the selector under test alone on the ladder.

    Each of the other five fine strings draws under 0.1% of a coarse
    segment's current, so leaving them out moves vth by well under an LSB
    and cuts the table run about sixfold.
    """
    lines, skipping = [], False
    for line in deck.splitlines():
        word = line.split()[0] if line.split() else ""
        if word in {f"X{k}" for k in range(2, 7)} | \
                {f"Cload{k}" for k in range(2, 7)}:
            skipping = word.startswith("X")
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        lines.append(line)
    return "\n".join(lines) + "\n"


def table(corner=None, workdir=None):
    """vth per code of one selector, without the settling transient."""
    corner = corner or spice.corner_name()
    workdir = Path(workdir or spice.ROOT / "build" / "dev" / "dac" / corner)
    deck = DECK.read_text()
    if "* settling" not in deck:
        raise TableError("dac.sp has no settling section to leave out")
    deck = one_selector(deck.split("* settling")[0] + "echo run_done\n.endc\n")
    measures = spice.run(deck, workdir, corner, "dac_table")
    return read_table(measures)[1]


def main(argv):
    """python3 -m mocpamrx.dac [CORNER]: DAC figures at one corner."""
    corner = argv[0] if argv else None
    result, _ = measure(corner)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
