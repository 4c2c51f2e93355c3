# ---------------------------------------------------------------------------
# front_noise.py: front-end noise at the slicer input, by part
# ---------------------------------------------------------------------------
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import deck
from .spice import ROOT, SpiceError, corner_name, corner_table, write_corner_files

SPECTRUM = "spectrum.dat"
SCALE    = "frequency"
PREFIX   = "onoise_"
TOTAL    = "onoise_spectrum"

# The StrongARM's input pair integrates for about 12 ps before the latch takes
# over, so the slicer reads its input through a 12 ps boxcar (42 GHz noise
# bandwidth).
APERTURE = 12e-12

# The decks sweep 10 MHz to 1 THz, to the window's twelfth null.
F_START  = 10e6
F_STOP   = 1e12

FINE_PER_DECADE = 2000     # 1 GHz steps at 1 THz, under the 83 GHz lobes
AGREEMENT       = 0.01     # parts against the deck's own total, in rms

PARTS = ("term", "ctle_data", "ctle_reference", "mux", "other")

# Instance path prefixes of each part. The longest prefix that matches wins,
# and every device left over is other. The CTLE's common-mode loop goes with
# the reference branch, because it senses that branch's output against ref,
# so the two CTLE parts together hold the whole CTLE.
GROUPS = {
    ("rpad",):           "term",
    ("xterm",):          "term",
    ("xctle",):          "ctle_reference",
    ("xctle", "xdata"):  "ctle_data",
    ("xctle", "xref"):   "ctle_reference",
    **{(f"xmux{k}",): "mux" for k in range(6)},
}


@dataclass
class FrontNoise:
    """Noise at the slicer data input over the slicer's aperture."""
    front_noise_v_rms: float
    parts: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0

    def figures(self):
        lines = [f"front_noise_mv = {self.front_noise_v_rms * 1e3:.6g}"]
        lines += [f"front_noise_{name}_mv = {value * 1e3:.6g}"
                  for name, value in self.parts.items()]
        return lines


# ---------------------------------------------------------------------------
# Include and spectrum file
# ---------------------------------------------------------------------------

def include(term, vdd):
    """noise.inc: the termination codes as static levels."""
    lines = []
    for prefix, value in zip(("up", "dn"), term):
        if not 0 <= int(value) <= 31:
            raise ValueError(f"termination code {value} lies outside 0..31")
        lines += [f"V{prefix}{k} {prefix}{k} 0 {vdd if (int(value) >> k) & 1 else 0:.4f}"
                  for k in range(5)]
    if len(lines) != 10:
        raise ValueError(f"two termination codes needed, got {term!r}")
    return "\n".join(lines)


def read_spectrum(path, f_stop=F_STOP):
    """Frequency, vector names and densities (V/rtHz, one column a name) of
    a wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no spectrum file {path}")
    with open(path) as stream:
        names = stream.readline().split()
        first = stream.readline()
    if not first.strip():
        raise SpiceError(f"{path.name} holds no data")
    if len(names) < 2 or names[0] != SCALE:
        raise SpiceError(f"{path.name}: the header does not start with {SCALE}")
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=1)
    except ValueError as exc:
        raise SpiceError(f"{path.name}: unreadable line ({exc})") from exc
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SpiceError(f"{path.name}: {data.shape[1]} columns under "
                         f"{len(names)} names")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name}: a value is not finite")

    # scale checks
    frequency, densities = data[:, 0], data[:, 1:]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SpiceError(f"{path.name}: the frequencies do not rise from above zero")
    if frequency[0] > F_START * (1 + 1e-6) or frequency[-1] < f_stop * (1 - 1e-6):
        raise SpiceError(f"{path.name} spans {frequency[0]:.4e} to {frequency[-1]:.4e} Hz, "
                         f"not {F_START:.4e} to {f_stop:.4e} Hz")
    names = names[1:]
    for k, name in enumerate(names):
        if name == SCALE and np.any(np.abs(densities[:, k] / frequency - 1) > 1e-6):
            raise SpiceError(f"{path.name}: a second {SCALE} column differs from the scale")
        if name != SCALE and np.any(densities[:, k] < 0):
            raise SpiceError(f"{path.name}: {name} has a negative density")
    return frequency, names, densities


def device_vectors(names):
    """Names of the noise vectors that each hold one device's whole density.

    ngspice follows every device's vector with one vector a generator, named
    after the device with a suffix. Any other output vector is unexpected.
    """
    outputs = {n for n in names if n.startswith(PREFIX) and n != TOTAL}
    owners = {}
    for name in outputs:
        owners[name] = {name[:k] for k, c in enumerate(name) if c == "_"} & outputs
    devices = set().union(*owners.values())
    for name in outputs - devices:
        if not owners[name]:
            raise SpiceError(f"noise vector {name} belongs to no device")
    if not devices:
        raise SpiceError("the spectrum holds no device's noise")
    return sorted(devices)


# ---------------------------------------------------------------------------
# Grouping
# ---------------------------------------------------------------------------

def instance_path(name):
    """Instance path of a device's noise vector: onoise_n.xctle.xdata.nin
    gives (xctle, xdata, nin), onoise_rpad gives (rpad,)."""
    if not name.startswith(PREFIX):
        raise SpiceError(f"{name} is not an output noise vector")
    parts = name[len(PREFIX):].lower().split(".")
    # ngspice puts the device letter ahead of a path inside subcircuits
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if not all(parts):
        raise SpiceError(f"{name} holds an empty instance name")
    return tuple(parts)


def part_of(path, groups=GROUPS):
    """The part whose longest prefix matches the instance path."""
    best, part = -1, "other"
    for prefix, name in groups.items():
        if len(prefix) > best and tuple(path[:len(prefix)]) == tuple(prefix):
            best, part = len(prefix), name
    return part


# ---------------------------------------------------------------------------
# Aperture integration
# ---------------------------------------------------------------------------

def window_tail(f_from, aperture=APERTURE):
    """Integral of sinc^2(f T) from f_from to infinity (Hz)."""
    start = f_from * aperture
    stop = np.ceil(start) + 400.0
    x = np.linspace(start, stop, int((stop - start) * 200) + 1)
    inside = np.trapezoid(np.sinc(x) ** 2, x)
    # Past a whole number of periods sin^2 averages to 1/2.
    return (inside + 1.0 / (2 * np.pi ** 2 * stop)) / aperture


def aperture_power(frequency, density, aperture=APERTURE):
    """Noise power (V^2) of a one-sided density (V/rtHz) read through the
    slicer's window, whose |H(f)|^2 is sinc^2(f T).

    The density is interpolated in power against log frequency on a fine
    grid. Below the first point it is held flat under a window of one, and
    past the last point it is held at its last value, which bounds the
    little that the window passes there.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    log_f = np.log(frequency)
    count = int(np.ceil((log_f[-1] - log_f[0]) / np.log(10) * FINE_PER_DECADE)) + 1
    fine_log = np.linspace(log_f[0], log_f[-1], count)
    fine = np.exp(fine_log)
    weighted = np.interp(fine_log, log_f, power) * np.sinc(fine * aperture) ** 2 * fine
    inside = np.trapezoid(weighted, fine_log)
    below = power[0] * frequency[0]
    above = power[-1] * window_tail(frequency[-1], aperture)
    return float(below + inside + above)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def parts_from_spectrum(frequency, names, densities, aperture=APERTURE):
    """Total and parts (V rms) from a read spectrum, checked against each
    other."""
    columns = {}
    for k, name in enumerate(names):
        columns.setdefault(name, []).append(k)
    if TOTAL not in columns:
        raise SpiceError(f"the spectrum holds no {TOTAL}")
    devices = device_vectors(names)
    repeated = [n for n in devices + [TOTAL] if len(columns[n]) > 1]
    if repeated:
        raise SpiceError(f"the spectrum repeats {repeated[0]}")

    # power spectrum of each part
    spectra = {part: np.zeros_like(frequency) for part in PARTS}
    for name in devices:
        spectra[part_of(instance_path(name))] += densities[:, columns[name][0]] ** 2
    empty = [part for part in PARTS if part != "other" and not spectra[part].any()]
    if empty:
        raise SpiceError(f"the deck holds no noisy device of part {empty[0]}")

    parts = {part: np.sqrt(aperture_power(frequency, np.sqrt(spectra[part]), aperture))
             for part in PARTS}
    total = np.sqrt(aperture_power(frequency, densities[:, columns[TOTAL][0]], aperture))
    summed = np.sqrt(sum(v ** 2 for v in parts.values()))
    if not total > 0 or abs(summed / total - 1) > AGREEMENT:
        raise SpiceError(f"the parts add to {summed * 1e3:.4g} mV rms against a total "
                         f"of {total * 1e3:.4g} mV rms")
    return float(total), {k: float(v) for k, v in parts.items()}


def measure(deck_name, folder, noise_include, timeout=60 * 60):
    """Noise at the slicer data input by part, from one .noise deck run in
    folder with noise_include as its noise.inc."""
    cpu_start = deck.cpu_seconds()
    folder = Path(folder)
    # a spectrum left by an earlier run must never read as this one's
    if (folder / SPECTRUM).exists():
        (folder / SPECTRUM).unlink()
    deck.run(deck_name, folder, {"noise.inc": noise_include}, timeout=timeout)
    total, parts = parts_from_spectrum(*read_spectrum(folder / SPECTRUM))
    return FrontNoise(total, parts, deck.cpu_seconds() - cpu_start)


def main(argv):
    """python -m mocpamrx.front_noise [CORNER [lane|short]]: the noise deck
    at one corner outside sign-off, termination codes 16/16."""
    corner = argv[0] if argv else corner_name()
    bench = argv[1] if len(argv) > 1 else "lane"
    folder = ROOT / "build" / "front_noise" / bench / corner
    header, netlist = write_corner_files(folder / "corner", corner)
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = str(header), str(netlist)
    vdd = float(corner_table(corner)["vdd"])
    found = measure(f"{bench}/noise.sp", folder / "noise", include((16, 16), vdd))
    for line in found.figures():
        print(line)
    print(f"cpu_seconds = {found.cpu_seconds:.3g}")


if __name__ == "__main__":
    main(sys.argv[1:])
