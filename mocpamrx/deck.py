# ---------------------------------------------------------------------------
# deck.py: plain bench decks run in their own folders
# ---------------------------------------------------------------------------
import resource
from pathlib import Path

import numpy as np

from .spice import (ROOT, SpiceError, check_log, cpu_parts, header_text, ngspice,
                    parse_measures, pdk_root, signoff_files)

BENCHES = ROOT / "benches"


def cpu_seconds():
    """CPU time of every finished child process of this bench so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def part_seconds(*parts):
    """CPU seconds of the runs of the named parts so far."""
    found = cpu_parts()
    return sum(found.get(part, 0.0) for part in parts)


def print_cpu_parts():
    """CPU seconds of each part of the bench so far, one figure a part."""
    for part, seconds in sorted(cpu_parts().items()):
        print(f"cpu_{part}_seconds = {seconds:.6g}")


def prepare(folder, includes):
    """A run folder with the header, netlist, start-up file and includes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = signoff_files()
    for name in ("header.spice", "cells.spice"):
        if (folder / name).is_symlink() or (folder / name).exists():
            (folder / name).unlink()
    (folder / "header.spice").write_text(header_text(header))
    (folder / "cells.spice").symlink_to(netlist)
    init = f"set num_threads=1\nosdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi\n"
    (folder / ".spiceinit").write_text(init)
    for name, text in includes.items():
        (folder / name).write_text(text.rstrip("\n") + "\n")
    return folder


def run(deck, folder, includes, timeout=60 * 60, part=None):
    """Runs one bench deck in folder and returns its measures.

    deck is a path under benches/; includes maps file names in the run
    folder to their text. The log must show the end of the analysis, no
    error line and no failed measure, or the run raises SpiceError. Its
    CPU seconds count to part, the deck's name unless given.
    """
    deck = Path(deck)
    if not deck.is_absolute():
        deck = BENCHES / deck
    if not deck.is_file():
        raise SpiceError(f"no bench deck {deck}")
    folder = prepare(folder, includes)
    return checked_run(deck, folder, timeout, part or deck.stem)


def checked_run(deck, folder, timeout, part):
    returncode, text = ngspice(deck, folder, timeout, part)
    (folder / "ngspice.log").write_text(text)
    return checked_measures(text, folder, returncode)


def checked_measures(text, folder, returncode=0):
    check_log(text, folder.name, returncode)
    return parse_measures(text)


def read_waveform(path, names, t_stop):
    """Vectors of an ngspice wrdata file by name, checked to reach t_stop."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no waveform file {path}")
    with open(path) as stream:
        header = stream.readline().split()
    if [h.lower() for h in header[1::2]] != [n.lower() for n in names] or \
            any(h.lower() != "time" for h in header[0::2]):
        raise SpiceError(f"{path.name}: the header names {header[1::2]}, "
                         f"not {list(names)}")
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=1)
    except ValueError as exc:
        raise SpiceError(f"{path.name}: unreadable line ({exc})") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise SpiceError(f"{path.name}: {data.shape[1]} columns for "
                         f"{len(names)} vectors")
    t = data[:, 0]
    if t[-1] < t_stop * (1 - 1e-6):
        raise SpiceError(f"{path.name} ends at {t[-1]:.4e} s, before its "
                         f"stop time {t_stop:.4e} s")
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def read_state(path, t_stop):
    """Every node voltage at the last point of an ngspice binary raw file,
    by node name; the run must have reached t_stop."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no state file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path.name} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    try:
        count = int(header.split("No. Variables:")[1].split()[0])
        points = int(header.split("No. Points:")[1].split()[0])
        rows = header.split("Variables:\n")[1].splitlines()
        names = [row.split("\t")[2] for row in rows if row.strip()]
    except (IndexError, ValueError) as exc:
        raise SpiceError(f"{path.name}: unreadable header") from exc
    values = np.frombuffer(data[marker + 8:], dtype=np.float64)
    if len(names) != count or names[0] != "time" or values.size != count * points:
        raise SpiceError(f"{path.name}: {values.size} values for {count} "
                         f"vectors of {points} points")
    last = values[-count:]
    if last[0] < t_stop * (1 - 1e-6):
        raise SpiceError(f"{path.name} ends at {last[0]:.4e} s, before its "
                         f"stop time {t_stop:.4e} s")
    return {name[2:-1]: float(value) for name, value in zip(names, last)
            if name.startswith("v(") and "#" not in name}


def take_state(folder, t_stop):
    """The saved state of a run in folder, read once and then removed, since
    it holds every node at every time point."""
    path = Path(folder) / "state.raw"
    state = read_state(path, t_stop)
    path.unlink()
    return state
