# ---------------------------------------------------------------------------
# delay.py: clk_delay code table and its figures
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

from mocpamrx import spice

CODES = 128
BITS = 7
PERIOD_PS = 125.0
EDGE_PS = 12.0
INSTANCES = 16
TRAN_END_PS = {"ss_hot": 560.0, "tt": 440.0, "ff_cold": 380.0}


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


def table_from_measures(measures, prefix="tr_"):
    """Delays in ps, code 0 to 127, from measures named <prefix><code> in s."""
    table = []
    for code in range(CODES):
        key = f"{prefix}{code}"
        if key not in measures:
            raise ValueError(f"measure {key} missing from the run")
        table.append(measures[key] * 1e12)
    return checked_table(table)


def read_csv(path):
    """Reads a table written by write_csv: one 'code,delay_ps' line a code."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no delay table file {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or line.startswith("code"):
            continue
        fields = line.split(",")
        if len(fields) < 2:
            raise ValueError(f"{path.name}:{number}: expected code,delay_ps")
        try:
            code, delay = int(fields[0]), float(fields[1])
        except ValueError as exc:
            raise ValueError(f"{path.name}:{number}: {exc}") from exc
        if code in rows:
            raise ValueError(f"{path.name}:{number}: code {code} repeated")
        rows[code] = delay
    if sorted(rows) != list(range(CODES)):
        raise ValueError(f"{path.name}: codes 0 to {CODES - 1} expected, "
                         f"read {len(rows)}")
    return checked_table([rows[k] for k in range(CODES)])


def write_csv(path, table, falls=None):
    values = checked_table(table)
    lines = ["code,delay_ps" + (",fall_delay_ps" if falls else "")]
    for code, delay in enumerate(values):
        row = f"{code},{delay:.4f}"
        if falls:
            row += f",{falls[code]:.4f}"
        lines.append(row)
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- table deck

def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def table_deck(vdd, tran_end_ps=900.0):
    """Deck body running all 128 codes in one ngspice process.

    Sixteen lines run side by side, each fed by its own two-inverter buffer
    from one 50 ohm bench pulse, and a control loop steps the codes in eight
    runs. Each line is loaded by an inverter of four fins, which stands in
    for the clk_phase input (its pass gate and first inverter).

    One pulse of half a clock period is sent through lines that start from
    their operating point. Every node of the line settles to the rail within
    a half period, so the first edge sees the same delay as an edge of the
    running clock, and a latency of several periods is read without aliasing.
    """
    half = vdd / 2
    runs = CODES // INSTANCES
    high_ps = PERIOD_PS / 2 - EDGE_PS
    out = []
    w = out.append

    w("* ---------------------------------------------------------------- supply and pulse")
    w(".option klu")
    w("Vdd   vdd  0  {vdd}")
    w(f"Vclk  src  0  pulse(0 {{vdd}} 20p {EDGE_PS:g}p {EDGE_PS:g}p {high_ps:g}p 10n)")
    w("Rsrc  src  clk  50")
    w("Cclk  clk  0    {2f*cspread}")
    w("")
    for k in range(INSTANCES):
        w(f"* ---------------------------------------------------------------- line {k}")
        w(f"Na{k}  b{k}  clk    0    0    nmos_lvt  l=20n  nfin=2")
        w(f"Nb{k}  b{k}  clk    vdd  vdd  pmos_lvt  l=20n  nfin=2")
        w(f"Nc{k}  in{k} b{k}   0    0    nmos_lvt  l=20n  nfin=4")
        w(f"Nd{k}  in{k} b{k}   vdd  vdd  pmos_lvt  l=20n  nfin=4")
        w(f"Ne{k}  l{k}  out{k} 0    0    nmos_lvt  l=20n  nfin=4")
        w(f"Nf{k}  l{k}  out{k} vdd  vdd  pmos_lvt  l=20n  nfin=4")
        w(f"Cb{k}  b{k}  0  {{0.15f*cspread}}")
        w(f"Ci{k}  in{k} 0  {{0.15f*cspread}}")
        w(f"Cl{k}  l{k}  0  {{1f*cspread}}")
        bits = code_bits(k)
        for bit in range(BITS):
            level = "{vdd}" if bits[bit] else "0"
            w(f"Vc{k}_{bit}  c{k}_{bit}  0  {level}")
        codes = " ".join(f"c{k}_{bit}" for bit in range(BITS - 1, -1, -1))
        w(f"Xd{k}  in{k} {codes} out{k} vdd 0 clk_delay")
        w("")

    w(f".tran 1p {tran_end_ps:g}p 0 1p")
    w("")
    w(".control")
    for run in range(runs):
        if run:
            for k in range(INSTANCES):
                bits = code_bits(run * INSTANCES + k)
                for bit in range(BITS):
                    w(f"alter vc{k}_{bit} dc={vdd * bits[bit]:g}")
        w("run")
        for k in range(INSTANCES):
            code = run * INSTANCES + k
            w(f"meas tran tr_{code} trig v(in{k}) val={half:g} rise=1 "
              f"targ v(out{k}) val={half:g} rise=1")
            w(f"meas tran tf_{code} trig v(in{k}) val={half:g} fall=1 "
              f"targ v(out{k}) val={half:g} fall=1")
    w("echo run_done")
    w(".endc")
    return "\n".join(out) + "\n"


def check_solution(workdir, name):
    """A run whose first transient point failed can still print measures."""
    log = Path(workdir) / f"{name}.log"
    text = log.read_text() if log.exists() else ""
    if not text:
        raise spice.SpiceError(f"{name}: no log")
    for line in text.splitlines():
        if "solution failed" in line.lower():
            raise spice.SpiceError(f"{name}: {line.strip()}")


def measure(corner, workdir):
    """Delay table, falling-edge delays and figures of clk_delay at one corner."""
    vdd = float(spice.corners()[corner]["vdd"])
    name = "delay_table"
    deck = table_deck(vdd, TRAN_END_PS.get(corner, max(TRAN_END_PS.values())))
    measures = spice.run(deck, workdir, corner, name)
    check_solution(workdir, name)
    table = table_from_measures(measures, "tr_")
    falls = table_from_measures(measures, "tf_")
    result = figures(table)
    result["delay_duty_shift_ps"] = max(abs(f - r) for r, f in zip(table, falls))
    result["delay_code0_ps"] = table[0]
    write_csv(Path(workdir) / "delay_table.csv", table, falls)
    return table, result


def main(argv):
    """python3 -m mocpamrx.delay [CORNER]: table and figures at one corner."""
    corner = argv[0] if argv else spice.corner_name()
    if corner not in spice.corners():
        raise SystemExit(f"unknown corner {corner}")
    workdir = spice.ROOT / "build" / "dev" / "delay" / corner
    _, result = measure(corner, workdir)
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
