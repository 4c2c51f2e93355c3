# ---------------------------------------------------------------------------
# spice.py: ngspice runs with the corner header and cell netlist
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pam4_lane.limits.toml"
CONFIG = ROOT / "signoff" / "pam4_lane.toml"
SPICE = ROOT / "spice"
OSDI = "{}/asap7/models/osdi/bsimcmg.osdi"
MODELS = "{}/asap7/models/ngspice/7nm_{}.pm"

MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?=\s|$)")


class SpiceError(RuntimeError):
    pass


# ---------------------------------------------------------------- CPU by part
# Benches run their decks from several threads, so each run's own CPU time
# is read from its wait status rather than from the process totals.
CPU_PARTS = {}
CPU_LOCK = threading.Lock()


def ngspice(path, workdir, timeout, part):
    """Runs ngspice in batch mode on path in workdir and returns its exit
    code and log text; the run's CPU seconds are added to CPU_PARTS[part].
    Standard error follows standard output in the text, as two streams
    written into one file interleave warnings with measure lines."""
    expired = threading.Event()
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        proc = subprocess.Popen(["ngspice", "-b", str(path)], cwd=workdir,
                                stdout=out, stderr=err, text=True)

        def expire():
            expired.set()
            proc.kill()

        timer = threading.Timer(timeout, expire)
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
        with CPU_LOCK:
            CPU_PARTS[part] = CPU_PARTS.get(part, 0.0) + usage.ru_utime + usage.ru_stime
        if expired.is_set():
            raise SpiceError(f"{part}: ngspice ran past {timeout} s")
        out.seek(0)
        err.seek(0)
        return proc.returncode, out.read() + err.read()


def cpu_parts():
    """CPU seconds of every part run so far, by part name."""
    with CPU_LOCK:
        return dict(CPU_PARTS)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise SpiceError("PDK_ROOT does not hold the asap7 kit")
    return root


CROSSED = ROOT / "benches" / "blocks" / "crossed.toml"


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in table["corner"]}


def crossed_corners():
    """Crossings of the specification's ranges that the sign-off corners
    leave out; the development runner takes them by name."""
    return {c["name"]: c for c in tomllib.loads(CROSSED.read_text())["corner"]}


def corner_table(name):
    """A sign-off corner by name, or else a crossed one."""
    table = corners()
    if name not in table:
        table = crossed_corners()
    if name not in table:
        raise SpiceError(f"no corner named {name}")
    return table[name]


def corner_header(name):
    """Header of the same form as the one signoff writes for a corner."""
    c = corner_table(name)
    lines = [f"* {name}",
             ".include " + MODELS.format(pdk_root(), c["process"].upper()),
             ".option seed=1",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def wire_scale():
    """Scale of every 0.15 fF wire load: 1 in sign-off, 2 for the doubled-load
    runs that stand in for a drawn layout ($WIRE_SCALE)."""
    text = os.environ.get("WIRE_SCALE", "1")
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"$WIRE_SCALE is {text!r}, not a number") from None
    if not 0.5 <= value <= 4:
        raise SpiceError(f"$WIRE_SCALE is {value:g}, outside 0.5 to 4")
    return value


def header_text(header):
    """The corner header with the wire-load scale behind it."""
    return f'.include "{header}"\n.param wire_scale={wire_scale():g}\n'


def signoff_files():
    """The corner header and cell netlist that signoff wrote for this run.

    A bench never writes its own: without $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST it has no corner, and the run fails.
    """
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise SpiceError(f"${name} is not set, so the bench has no corner "
                             "or cells; run it through signoff")
        path = Path(value)
        if not path.is_file():
            raise SpiceError(f"${name} names {path}, which does not exist")
        paths.append(path.resolve())
    return paths


def context(workdir, corner=None):
    """Header and netlist paths that signoff wrote for this run."""
    Path(workdir).mkdir(parents=True, exist_ok=True)
    return tuple(signoff_files())


def leaf_cells():
    """The leaf blocks of the sign-off configuration, in its order."""
    table = tomllib.loads(CONFIG.read_text())
    return table["library"]["cells"]


def write_corner_files(folder, corner):
    """A header and cell netlist of the same form as signoff's, for the
    generators that run outside sign-off; returns their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f'.include "{SPICE / cell}.sp"\n'
                               for cell in leaf_cells()))
    return header, netlist


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def run(deck, workdir, corner=None, name="run", timeout=3600, part=None):
    """Runs one deck body (no title, no includes) and returns its measures.

    The deck is written with a title line, the header and the netlist in front.
    A log without the end of its analysis, an error line or a failed measure
    raises SpiceError, so a run that can't finish never reads as a figure.
    """
    workdir = Path(workdir)
    header, netlist = context(workdir, corner)
    # Runs side by side share a folder, so the file is replaced whole and
    # never seen half written.
    init = f"set num_threads=1\nosdi {OSDI.format(pdk_root())}\n"
    target = workdir / ".spiceinit"
    if not target.exists() or target.read_text() != init:
        temporary = workdir / f".spiceinit.{os.getpid()}.{name}"
        temporary.write_text(init)
        os.replace(temporary, target)
    path = workdir / f"{name}.sp"
    path.write_text(f"{name}\n{header_text(header)}.include \"{netlist}\"\n"
                    + deck + "\n.end\n")
    log = workdir / f"{name}.log"
    returncode, text = ngspice(path.name, workdir, timeout, part or name)
    log.write_text(text)
    check_log(text, name, returncode)
    return parse_measures(text)


def check_log(text, name, returncode=0):
    if returncode != 0:
        raise SpiceError(f"{name}: ngspice exit {returncode}")
    for line in text.splitlines():
        low = line.strip().lower()

        # Source stepping runs only after gmin stepping has failed, so its
        # failure means both did; ngspice then falls back to the transient
        # operating point and can go on from absurd node voltages.
        if "source stepping failed" in low or low.startswith("note: transient op"):
            raise SpiceError(f"{name}: fallback operating point: {line.strip()}")
        if low.startswith("error") or "timestep too small" in low \
                or "simulation(s) aborted" in low \
                or "transient solution failed" in low:
            raise SpiceError(f"{name}: {line.strip()}")
        if re.match(r"^\s*[\w.]+\s*=\s*failed", line) or \
                re.search(r"measure .* failed", low):
            raise SpiceError(f"{name}: failed measure: {line.strip()}")
    if "run_done" not in text:
        raise SpiceError(f"{name}: the analysis did not reach its end")


def parse_measures(text):
    out = {}
    for line in text.splitlines():
        m = MEASURE.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def read_wrdata(path, columns):
    """Reads an ngspice wrdata file of `columns` vectors: (time, [values])."""
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no waveform file {path.name}")
    with open(path) as stream:
        first = stream.readline().split()
    header = bool(first) and not first[0].lstrip("-+").replace(".", "", 1) \
        .replace("e", "", 1).replace("-", "").replace("+", "").isdigit()
    data = np.loadtxt(path, ndmin=2, skiprows=1 if header else 0)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SpiceError(f"{path.name}: expected {columns} vectors, "
                         f"read {data.shape[1] // 2}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def main(argv):
    """python3 -m mocpamrx.spice DECK [CORNER]: one deck body at one corner."""
    deck = Path(argv[0])
    corner = argv[1] if len(argv) > 1 else "tt"
    workdir = ROOT / "build" / "dev" / deck.stem / corner
    header, netlist = write_corner_files(workdir, corner)
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = str(header), str(netlist)
    for key, value in run(deck.read_text(), workdir, corner, deck.stem).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])


def hand_corner(argv, bench):
    """(corner, run folder) of a block bench run outside sign-off. A corner
    named on the command line gets a header and netlist of the sign-off's
    form under build/dev/BENCH/CORNER; otherwise the sign-off's own are used."""
    corner = argv[0] if argv else corner_name()
    folder = ROOT / "build" / "dev" / bench / corner
    if argv:
        header, netlist = write_corner_files(folder / "corner", corner)
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = \
            str(header), str(netlist)
    return corner, folder
