# ---------------------------------------------------------------------------
# termination.py: termination trim tables and calibration search
# ---------------------------------------------------------------------------
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mocpamrx import spice, training

CODES = 32
POINTS = 63
FIRST_POINT = 29
POINT_DIVISOR = 120
CORNERS = ("tt", "ss_hot", "ff_cold")
DECK = spice.ROOT / "benches" / "blocks" / "term.sp"


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Tables:
    """Per-code tables of one corner, indexed by code."""
    vdd: float
    up_ohm: tuple
    dn_ohm: tuple
    up_ohm_low: tuple
    up_ohm_high: tuple
    dn_ohm_low: tuple
    dn_ohm_high: tuple
    up_ma: tuple
    dn_ma: tuple
    vcal_up: tuple
    vcal_dn: tuple
    zqcal_off_na: float

    @property
    def v50(self):
        return self.vdd / 2


@dataclass(frozen=True)
class Search:
    code: int
    timed_out: bool


# ---------------------------------------------------------------------------
# Table checks
# ---------------------------------------------------------------------------

def column(values, name="table"):
    """The values as a tuple of CODES finite floats, or TableError."""
    if values is None:
        raise TableError(f"{name} is missing")
    try:
        out = tuple(float(v) for v in values)
    except (TypeError, ValueError) as exc:
        raise TableError(f"{name} holds a value that is not a number") from exc
    if len(out) != CODES:
        raise TableError(f"{name} has {len(out)} entries, not {CODES}")
    if not all(math.isfinite(v) for v in out):
        raise TableError(f"{name} holds a value that is not finite")
    return out


def reference_value(reference):
    try:
        value = float(reference)
    except (TypeError, ValueError) as exc:
        raise TableError(f"reference {reference!r} is not a number") from exc
    if not math.isfinite(value):
        raise TableError(f"reference {reference!r} is not finite")
    return value


# ---------------------------------------------------------------------------
# Calibration search
# ---------------------------------------------------------------------------

def search_code(table, reference, rising=True, start=0):
    """Code where table-vs-reference toggles, stepping from start.

    rising says that a higher code raises the table value (vcal_up against
    the pull-up code); vcal_dn falls with the pull-down code. The comparator
    output is table > reference, and the sequencer's step search decides the
    direction from the first comparison, so a reference beyond the range
    ends at the code limit with the time-out flag.
    """
    values = column(table)
    level = reference_value(reference)
    if start not in (0, CODES - 1):
        raise ValueError(f"the search starts at code 0 or {CODES - 1}, "
                         f"not {start!r}")

    def out_at(code):
        return int(values[code] > level)

    code, flag = training.step_search(out_at, start, 0, CODES - 1, CODES - 1,
                                      up=-1 if rising else 1)
    return Search(code, flag)


def search_codes(tables):
    """Pull-up code against the reference, then pull-down against the copy."""
    up = search_code(tables.vcal_up, tables.v50, rising=True)
    dn = search_code(tables.vcal_dn[up.code], tables.v50, rising=False)
    return up, dn


def parallel(first, second):
    return first * second / (first + second)


def term_ohm(tables, up, dn):
    """Thevenin resistance at the pad from the two leg slopes at vdd/2."""
    return parallel(tables.up_ohm[up], tables.dn_ohm[dn])


# ---------------------------------------------------------------------------
# Tables from the deck's measures
# ---------------------------------------------------------------------------

def force_points(vdd):
    return (FIRST_POINT + np.arange(POINTS)) * vdd / POINT_DIVISOR


def crossing(force, source, sink):
    """Voltage where a falling source current meets a rising sink current."""
    force = np.asarray(force, dtype=float)
    excess = np.asarray(source, dtype=float) - np.asarray(sink, dtype=float)
    if excess.shape != force.shape or force.size < 2:
        raise TableError("leg curves and forced voltages differ in length")
    if not np.all(np.isfinite(excess)):
        raise TableError("a leg curve holds a value that is not finite")
    below = np.flatnonzero(excess <= 0)
    if excess[0] <= 0 or below.size == 0:
        raise TableError("the replica legs do not cross inside the sweep")
    k = below[0]
    fraction = excess[k - 1] / (excess[k - 1] - excess[k])
    return float(force[k - 1] + fraction * (force[k] - force[k - 1]))


def read_tables(measures):
    """Tables from the measures of benches/blocks/term.sp."""
    def value(name):
        if name not in measures:
            raise TableError(f"measure {name} is missing")
        number = measures[name]
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise TableError(f"measure {name} is not a finite number")
        return float(number)

    def per_code(prefix):
        return column([value(f"{prefix}_{c}") for c in range(CODES)], prefix)

    vdd = value("vdd_v")
    force = force_points(vdd)
    for name, expected in (("force_first_v", force[0]),
                           ("force_last_v", force[-1])):
        if abs(value(name) - expected) > 1e-4:
            raise TableError(f"{name} does not match the sweep of vdd {vdd}")

    copy = [[value(f"copy_ma_{c}_{p}") for p in range(POINTS)]
            for c in range(CODES)]
    pull_down = [[value(f"pd_ma_{c}_{p}") for p in range(POINTS)]
                 for c in range(CODES)]
    vcal_dn = tuple(tuple(crossing(force, copy[up], pull_down[dn])
                          for dn in range(CODES)) for up in range(CODES))

    tables = Tables(vdd=vdd,
                    up_ohm=per_code("up_ohm"), dn_ohm=per_code("dn_ohm"),
                    up_ohm_low=per_code("up_ohm_low"),
                    up_ohm_high=per_code("up_ohm_high"),
                    dn_ohm_low=per_code("dn_ohm_low"),
                    dn_ohm_high=per_code("dn_ohm_high"),
                    up_ma=per_code("up_ma"), dn_ma=per_code("dn_ma"),
                    vcal_up=per_code("vcal_up"), vcal_dn=vcal_dn,
                    zqcal_off_na=value("zqcal_off_na"))
    for name in ("up_ohm", "dn_ohm"):
        if min(getattr(tables, name)) <= 0:
            raise TableError(f"{name} holds a resistance that is not positive")
    if not all(0 < v < vdd for v in tables.vcal_up):
        raise TableError("vcal_up lies outside the supply")

    # A code whose gates did not settle shows up as a step the wrong way.
    for name, values, sign in (("up_ohm", tables.up_ohm, -1),
                               ("dn_ohm", tables.dn_ohm, -1),
                               ("vcal_up", tables.vcal_up, 1)):
        if np.any(sign * np.diff(values) <= 0):
            raise TableError(f"{name} is not monotonic in the code")
    for code in range(CODES):
        if np.any(np.diff(copy[code]) >= 0) or \
                np.any(np.diff(pull_down[code]) <= 0):
            raise TableError(f"replica leg currents of code {code} are not "
                             "monotonic in the forced voltage")
    return tables


def extract(corner=None, workdir=None):
    """Runs the table deck at a corner and returns its Tables."""
    corner = corner or spice.corner_name()
    workdir = Path(workdir or spice.ROOT / "build" / "dev" / "term" / corner)
    measures = spice.run(DECK.read_text(), workdir, corner, "term")
    return read_tables(measures)


# ---------------------------------------------------------------------------
# Check at the found codes
# ---------------------------------------------------------------------------

CHECK_BODY = r"""
* ---------------------------------------------------------------- devices under test
Vpad       pad       0  dc {vdd/2} ac 1
Rref       rref      0  100
Vcal       cal_en    0  {vdd}
Xterm      pad up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 term_vdd 0 rx_term
Xzqcal     rref up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 cal_en vcal_up vcal_dn
+          vdd 0 rx_zqcal
.option rshunt=1e12

* ---------------------------------------------------------------- analysis
* The sweep starts two points early, because its first point can settle
* loosely. Points 3, 23, 43 and 63 are the four matched PAM4 levels, and
* points 32 and 34 lie one step either side of vdd/2. The 8 GHz impedance leaves out
* the pad and ESD capacitance, which sits in the channel subcircuit.
.control
op
let supply = v(vdd)
echo "vdd_v = $&supply"
let value = v(vcal_up)
echo "vcal_up_v = $&value"
let value = v(vcal_dn)
echo "vcal_dn_v = $&value"
let sweep_low = 27*supply/120
let sweep_high = 91.5*supply/120
let sweep_step = supply/120
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
set sweep_step = "$&sweep_step"
dc vpad $sweep_low $sweep_high $sweep_step
let pad_v = v(pad)
let pad_a = -i(vpad)
let value = (pad_v[34] - pad_v[32])/(pad_a[34] - pad_a[32])
echo "term_ohm = $&value"
let value = (pad_v[4] - pad_v[2])/(pad_a[4] - pad_a[2])
echo "term_ohm_low = $&value"
let value = (pad_v[64] - pad_v[62])/(pad_a[64] - pad_a[62])
echo "term_ohm_high = $&value"
let up_a = i(vterm_up)
let supply = mean(v(vdd))
let value = 250*supply*(up_a[3] + up_a[23] + up_a[43] + up_a[63])
echo "term_power_mw = $&value"
ac lin 1 8e9 8e9
let value = 1/mag(i(vpad))
echo "term_ohm_8ghz = $&value"
let value = -180/pi*ph(-i(vpad))
echo "term_phase_8ghz_deg = $&value"
echo run_done
.endc
"""


def check_deck(up, dn):
    """Deck body for rx_term and rx_zqcal held at one pair of codes."""
    for code in (up, dn):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
            raise ValueError(f"code {code!r} lies outside 0..{CODES - 1}")
    lines = ["* ---------------------------------------------------------------- supplies",
             "Vdd        vdd       0         {vdd}",
             "Vterm_up   vdd       term_vdd  0",
             "",
             "* ---------------------------------------------------------------- codes"]
    for name, code in (("up", up), ("dn", dn)):
        for bit in range(4, -1, -1):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            lines.append(f"{'V' + name + str(bit):<10} {name + str(bit):<9} 0  {level}")
    return "\n".join(lines) + "\n" + CHECK_BODY


def check(up, dn, corner=None, workdir=None):
    """Direct DC figures of rx_term and rx_zqcal at the found codes."""
    corner = corner or spice.corner_name()
    workdir = Path(workdir or spice.ROOT / "build" / "dev" / "term_check" / corner)
    return spice.run(check_deck(up, dn), workdir, corner, "term_check")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def calibrate(corner=None, workdir=None):
    """((up, dn), flag) as the sequencer finds them on this corner's tables."""
    up, dn = search_codes(extract(corner, workdir))
    return (up.code, dn.code), up.timed_out or dn.timed_out


def figures(corner=None, workdir=None, found=None):
    """Trim codes, flags and the termination at those codes for one corner,
    with the tables. found gives the codes and flags of a search elsewhere
    (the calibration slicer's) as ((up, flag), (dn, flag)); without it the
    sequencer's search runs on the tables."""
    corner = corner or spice.corner_name()
    workdir = Path(workdir or spice.ROOT / "build" / "dev" / "term" / corner)
    tables = extract(corner, workdir / "tables")
    if found is None:
        up, dn = search_codes(tables)
    else:
        up, dn = (Search(int(code), bool(flag)) for code, flag in found)
    direct = check(up.code, dn.code, corner, workdir / "check")
    for name in ("term_ohm", "term_ohm_low", "term_ohm_high", "term_power_mw",
                 "term_ohm_8ghz", "vcal_up_v", "vcal_dn_v"):
        if name not in direct:
            raise spice.SpiceError(f"the check run printed no {name}")
    table_up, table_dn = search_codes(tables)
    return {
        "term_ohm": direct["term_ohm"],
        "term_ohm_table": term_ohm(tables, up.code, dn.code),
        "term_ohm_low": direct["term_ohm_low"],
        "term_ohm_high": direct["term_ohm_high"],
        "term_ohm_8ghz": direct["term_ohm_8ghz"],
        "term_up_code": up.code,
        "term_dn_code": dn.code,
        "term_up_timeout": int(up.timed_out),
        "term_dn_timeout": int(dn.timed_out),
        "term_up_code_table": table_up.code,
        "term_dn_code_table": table_dn.code,
        "term_up_ohm": tables.up_ohm[up.code],
        "term_dn_ohm": tables.dn_ohm[dn.code],
        "term_range_low_ohm": parallel(tables.up_ohm[CODES - 1],
                                       tables.dn_ohm[CODES - 1]),
        "term_range_high_ohm": parallel(tables.up_ohm[0], tables.dn_ohm[0]),
        "term_power_mw": direct["term_power_mw"],
        "vcal_dn_error_mv": 1e3 * (direct["vcal_dn_v"]
                                   - tables.vcal_dn[up.code][dn.code]),
        "vcal_up_error_mv": 1e3 * (direct["vcal_up_v"]
                                   - tables.vcal_up[up.code]),
        "zqcal_off_na": tables.zqcal_off_na,
    }, tables


def main(argv):
    """python3 -m mocpamrx.termination [CORNER ...]: figures per corner."""
    for corner in argv or CORNERS:
        print(f"# {corner}")
        files = spice.ROOT / "build" / "dev" / "term" / corner / "files"
        header, netlist = spice.write_corner_files(files, corner)
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = \
            str(header), str(netlist)
        for key, value in figures(corner)[0].items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
