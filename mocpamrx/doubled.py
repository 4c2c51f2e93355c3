# ---------------------------------------------------------------------------
# doubled.py: eyes and margins with every wire load doubled
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

from .spice import SpiceError, parse_measures

CORNERS = ("tt", "ss_hot", "ff_cold")

# column, bench, figure, format
COLUMNS = (
    ("Eye height (mV)",        "lane",   "eye_height_mv",    "{:.1f}"),
    ("Eye width (UI)",         "lane",   "eye_width_ui",     "{:.3f}"),
    ("Long-trace errors",      "lane",   "symbol_errors",    "{:.0f}"),
    ("Short-trace eye (mV)",   "short",  "eye_height_mv",    "{:.1f}"),
    ("Short-trace errors",     "short",  "symbol_errors",    "{:.0f}"),
    ("Margin long (UI)",       "blocks", "margin_long_ui",   "{:.3f}"),
    ("Margin short (UI)",      "blocks", "margin_short_ui",  "{:.3f}"),
)


def figures(folder, bench, corner):
    """Figures that one bench printed at one corner of a signoff run folder.

    A bench that printed no cpu_seconds did not finish, and its log counts
    as missing.
    """
    log = Path(folder) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise SpiceError(f"{bench} at {corner}: no log {log}")
    found = parse_measures(log.read_text(errors="replace"))
    if "cpu_seconds" not in found:
        raise SpiceError(f"{bench} at {corner}: the bench did not finish ({log})")
    return found


def row(folder, corner):
    """Cells of one table row; a bench that failed gives 'failed'."""
    cells, failures = [], []
    for _, bench, name, form in COLUMNS:
        try:
            value = figures(folder, bench, corner)[name]
            cells.append(form.format(value))
        except (SpiceError, KeyError) as exc:
            cells.append("failed")
            failures.append(str(exc))
    return cells, failures


def table(runs):
    """An RST grid of every corner at each wire scale; runs maps a scale to
    its run folder."""
    head = ["Corner", "Wire scale"] + [c[0] for c in COLUMNS]
    rows, failures = [], []
    for corner in CORNERS:
        for scale, folder in runs.items():
            cells, missed = row(folder, corner)
            rows.append([corner, f"{scale:g}"] + cells)
            failures += missed
    widths = [max(len(r[k]) for r in [head] + rows) for k in range(len(head))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(head, widths)), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(r, widths)) for r in rows]
    lines.append(rule)
    return "\n".join(lines), failures


def main(argv):
    """python3 -m mocpamrx.doubled DOUBLED [SIGNOFF]: the table of the runs
    at wire scale 2, beside a sign-off run at scale 1 where one is given."""
    if not 1 <= len(argv) <= 2:
        raise SystemExit("usage: python3 -m mocpamrx.doubled DOUBLED [SIGNOFF]")
    runs = {2.0: Path(argv[0])}
    if len(argv) == 2:
        runs = {1.0: Path(argv[1]), **runs}
    text, failures = table(runs)
    print(text)
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
