#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fit_channel.py: package trace models and their SPICE ladders
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls
from skrf.media import DistributedCircuit

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Organic-package stripline
# ---------------------------------------------------------------------------
# Z0 and delay are set at F_REF. The copper is an 8 x 8 um fine line between
# two planes, and RETURN_FACTOR adds the planes' share of the current and the
# foil roughness to the strip's own skin resistance.
#
#   quantity          value        unit
#   Z0                50           ohm
#   delay             6.2          ps/mm     (eps_eff 3.46)
#   tan delta         0.015        at 8 GHz, wideband Debye 1 kHz to 1 THz
#   copper            8 x 8        um        (rho 17.2 nohm m)
#   return factor     1.4
#   R dc              0.269        ohm/mm
#   R at 8 GHz        1.04         ohm/mm
#   L external        0.290        nH/mm     (Z0 at 8 GHz with the skin's own)
#   C                 0.124        pF/mm     (at 8 GHz)
#   pad and ESD       150          fF        each end, on-die, spreads
Z0            = 50.0
DELAY         = 6.2e-9           # s/m
TAN_DELTA     = 0.015
F_REF         = 8e9
DEBYE_LOW     = 1e3
DEBYE_HIGH    = 1e12
RHO_COPPER    = 1.72e-8
MU0           = 4e-7 * np.pi
WIDTH         = 8e-6
THICKNESS     = 8e-6
RETURN_FACTOR = 1.4
PAD           = 150e-15

TRACES = {"chan_long": 7.0, "chan_short": 2.0}   # dB at F_REF, trace alone

# ---------------------------------------------------------------------------
# Ladder
# ---------------------------------------------------------------------------
SECTIONS         = 8
LADDER_DELAY     = 16e-12
SKIN_POLES       = np.geomspace(0.1e9, 100e9, 6)
DIELECTRIC_POLES = np.geomspace(10e6, 100e9, 7)
BALANCE          = 30e6
FIT_PASSES       = 10
F_TOP            = 24e9
FIT_BAND         = np.unique(np.concatenate([np.geomspace(1e6, 0.2e9, 20),
                                             np.linspace(0.1e9, F_TOP, 240)]))

# ---------------------------------------------------------------------------
# Pulse
# ---------------------------------------------------------------------------
UI   = 62.5e-12
EDGE = 15e-12                    # 0-100 %

# ---------------------------------------------------------------------------
# Per-unit-length line
# ---------------------------------------------------------------------------
R_DC = RHO_COPPER / (WIDTH * THICKNESS)
R_SKIN = RETURN_FACTOR * np.sqrt(np.pi * MU0 * RHO_COPPER) \
    / (2 * (WIDTH + THICKNESS))                   # ohm/m/sqrt(Hz)
C_LINE = DELAY / Z0

# External inductance, so that Z0 and DELAY hold at F_REF with the skin's own
L_LINE = Z0 * DELAY \
    - np.sqrt(R_DC**2 + 2j * R_SKIN**2 * F_REF).imag / (2 * np.pi * F_REF)


def debye(f):
    """Wideband Debye shape, ln((f2 + jf)/(f1 + jf)) / ln(f2/f1)."""
    return np.log((DEBYE_HIGH + 1j * f) / (DEBYE_LOW + 1j * f)) \
        / np.log(DEBYE_HIGH / DEBYE_LOW)


# Permittivity normalised to a real part of 1 at F_REF, with tan delta there
EPS_STEP     = TAN_DELTA / -debye(F_REF).imag
EPS_INFINITE = 1.0 - EPS_STEP * debye(F_REF).real


def permittivity(f):
    return EPS_INFINITE + EPS_STEP * debye(f)


def series_impedance(f):
    """Z'(f) = jw L + sqrt(R_dc^2 + 2j R_s^2 f), ohm/m.

    The square root is R_dc at DC and (1 + j) R_s sqrt(f) above the skin
    corner R_dc^2 / (2 R_s^2), so the internal inductance comes with the loss.
    """
    f = np.asarray(f, dtype=float)
    return 2j * np.pi * f * L_LINE + np.sqrt(R_DC**2 + 2j * R_SKIN**2 * f)


def shunt_admittance(f):
    """Y'(f) = jw C eps(f), siemens/m, so G is near w C tan delta."""
    f = np.asarray(f, dtype=float)
    return 2j * np.pi * f * C_LINE * permittivity(f)


# ---------------------------------------------------------------------------
# Reference S21 from scikit-rf
# ---------------------------------------------------------------------------
def reference_network(f, length, pad=0.0):
    """Trace of the given length between 50 ohm ports, pads optional (f > 0)."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size == 0 or not np.all(f > 0):
        raise ValueError("reference frequencies must be positive")
    omega = 2 * np.pi * f
    z, y = series_impedance(f), shunt_admittance(f)
    media = DistributedCircuit(skrf.Frequency.from_f(f, unit="Hz"),
                               z0_port=Z0, R=z.real, L=z.imag / omega,
                               G=y.real, C=y.imag / omega)
    network = media.line(length, "m")
    if pad > 0:
        end = media.shunt_capacitor(pad)
        network = end ** network ** end
    return network


def reference_s21(f, length, pad=0.0):
    """S21 of the trace, DC included (a series R_dc * length there)."""
    f = np.asarray(f, dtype=float)
    s21 = np.empty(f.shape, dtype=complex)
    dc = f == 0
    s21[dc] = 2 * Z0 / (2 * Z0 + R_DC * length)
    if np.any(~dc):
        s21[~dc] = reference_network(f[~dc], length, pad).s[:, 1, 0]
    return s21


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def trace_length(loss):
    """Length that loses `loss` dB at F_REF, trace alone."""
    def excess(length):
        return loss_db(reference_s21([F_REF], length))[0] - loss
    return brentq(excess, 1e-4, 1.0, xtol=1e-9)


# ---------------------------------------------------------------------------
# Ladder model
# ---------------------------------------------------------------------------
@dataclass
class Ladder:
    """Per-section values of a pi ladder followed by a lossless 50 ohm line.

    Series branch  Z(s) = R + sL + sum_k Rk s / (s + Rk / Lk)
    Shunt branch   Y(s) = sC + sum_k s Ck / (1 + s Rk Ck)
    The two end nodes carry half of the shunt branch each.
    """
    sections:    int
    resistance:  float
    inductance:  float
    skin:        list                # (R, L) parallel pairs in series
    capacitance: float
    dielectric:  list                # (R, C) series pairs in shunt
    delay:       float               # of the lossless line behind

    def branches(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        z = self.resistance + s * self.inductance
        for r, l in self.skin:
            z = z + r * s * l / (r + s * l)
        y = s * self.capacitance
        for r, c in self.dielectric:
            y = y + s * c / (1 + s * r * c)
        return z, y

    def abcd(self, f, pad=0.0):
        z, y = self.branches(f)
        omega = 2 * np.pi * np.asarray(f, dtype=float)
        theta = omega * self.delay + 0j
        section = (1 + z * y / 2, z, y * (1 + z * y / 4), 1 + z * y / 2)
        line = (np.cos(theta), 1j * Z0 * np.sin(theta),
                1j * np.sin(theta) / Z0, np.cos(theta))
        matrix = abcd_shunt(1j * omega * pad)
        for _ in range(self.sections):
            matrix = abcd_product(matrix, section)
        matrix = abcd_product(matrix, line)
        return abcd_product(matrix, abcd_shunt(1j * omega * pad))

    def s21(self, f, pad=0.0):
        a, b, c, d = self.abcd(f, pad)
        return 2 / (a + b / Z0 + c * Z0 + d)


def abcd_shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return one, zero, y, one


def abcd_product(m, n):
    a, b, c, d = m
    e, f, g, h = n
    return a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------
def branch_fit(target, columns):
    """Non-negative weights of fixed-pole columns, relative error weighting."""
    matrix = np.array(columns).T / np.abs(target)[:, None]
    rhs = target / np.abs(target)
    weights, _ = nnls(np.vstack([matrix.real, matrix.imag]),
                      np.concatenate([rhs.real, rhs.imag]))
    return weights


def best_delay(f, ratio):
    """Delay t minimising the phase of ratio * exp(-jwt) in least squares."""
    omega = 2 * np.pi * f
    phase = np.unwrap(np.angle(ratio))
    return np.sum(phase * omega) / np.sum(omega**2)


def ladder_from_weights(series, shunt, delay):
    n = SECTIONS
    skin_poles = 2 * np.pi * SKIN_POLES
    dielectric_poles = 2 * np.pi * DIELECTRIC_POLES
    skin = [(r / n, r / n / p) for r, p in zip(series[2:], skin_poles) if r > 0]
    dielectric = [(n / g, g / n / q) for g, q in zip(shunt[1:], dielectric_poles)
                  if g > 0]
    ladder = Ladder(n, series[0] / n, series[1] / n, skin, shunt[0] / n,
                    dielectric, delay)
    return rounded(ladder)


def rounded(ladder, digits=6):
    def r(x):
        return float(f"{x:.{digits}g}")
    return Ladder(ladder.sections, r(ladder.resistance), r(ladder.inductance),
                  [(r(a), r(b)) for a, b in ladder.skin], r(ladder.capacitance),
                  [(r(a), r(b)) for a, b in ladder.dielectric],
                  float(f"{ladder.delay * 1e12:.3f}") * 1e-12)


def fit_ladder(length, f=FIT_BAND):
    """Ladder whose S21, lossless line included, follows the trace's S21.

    The ladder is a short line (LADDER_DELAY) that carries all of the trace's
    loss and dispersion, and the lossless line takes the rest of the delay.
    R0 = R_dc ell is fixed, so DC is exact. The other branch targets start as

        Z_T = jw Z0 tau_1
        Y_T = jw tau_1 / Z0 + (R0 / Z0^2) jw / (jw + w_b),   w_b = 2 pi BALANCE

    Every pass fits the branches with fixed poles, puts the best delay
    behind, and moves the remaining error d = ln(S21_ladder / S21_trace)
    into both targets,

        Z_T += Z0 d,   Y_T += d / Z0,

    so each section stays matched to 50 ohm while it gains loss d / N.
    The ladder holds the whole trace's loss in 16 ps, so loss put only in
    the series branches (where the skin loss sits on the line) would leave
    it far from 50 ohm and ripple against the pads.
    """
    s = 2j * np.pi * f
    r_dc = R_DC * length
    z_target = s * Z0 * LADDER_DELAY
    y_target = s * LADDER_DELAY / Z0 \
        + r_dc / Z0**2 * s / (s + 2 * np.pi * BALANCE)

    series_columns = [s] + [s / (s + 2 * np.pi * p) for p in SKIN_POLES]
    shunt_columns = [s] + [s / (s + 2 * np.pi * p) for p in DIELECTRIC_POLES]
    reference = reference_s21(f, length)

    for _ in range(FIT_PASSES):
        series = np.concatenate([[r_dc], branch_fit(z_target, series_columns)])
        shunt = branch_fit(y_target, shunt_columns)
        lumped = ladder_from_weights(series, shunt, 0.0)
        ratio = lumped.s21(f) / reference
        delay = best_delay(f, ratio)
        error = np.log(ratio * np.exp(-2j * np.pi * f * delay))
        z_target = z_target + Z0 * error
        y_target = y_target + error / Z0

    return ladder_from_weights(series, shunt, delay)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def s21_error(s21, reference):
    """Worst gain error (dB) and phase error (deg) of s21 against reference.

    Both are signed, positive where s21 leads or has more gain. The phase is
    that of the ratio, so a delay common to both is taken out.
    """
    s21 = np.asarray(s21)
    reference = np.asarray(reference)
    if s21.ndim != 1 or s21.shape != reference.shape or s21.size < 2:
        raise ValueError("S21 arrays must be 1-D, of equal length and not empty")
    if not (np.all(np.isfinite(s21)) and np.all(np.isfinite(reference))):
        raise ValueError("S21 arrays hold NaN or infinite values")
    if np.any(np.abs(s21) == 0) or np.any(np.abs(reference) == 0):
        raise ValueError("S21 arrays hold zeros")
    ratio = s21 / reference
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.angle(ratio))
    return gain[np.argmax(np.abs(gain))], phase[np.argmax(np.abs(phase))]


def pulse_spectrum(f, amplitude=1.0, start=0.0, ui=UI, edge=EDGE):
    """Trapezoid of 50 % width ui, linear edges of `edge`, rising at `start`."""
    f = np.asarray(f, dtype=float)
    centre = start + (ui + edge) / 2
    return amplitude * ui * np.sinc(f * ui) * np.sinc(f * edge) \
        * np.exp(-2j * np.pi * f * centre)


def pulse_response(s21_of, amplitude=1.0, start=0.0, step=0.5e-12,
                   resolution=10e6, f_max=100e9):
    """Output of a 50 ohm source into the two-port and a 50 ohm load, by IFFT.

    s21_of(f) gives S21 on f = 0, resolution, ... f_max. The spectrum is zero
    above f_max, and the record repeats every 1/resolution.
    """
    count = int(round(1 / (resolution * step)))
    f = np.arange(int(f_max / resolution) + 1) * resolution
    s21 = np.asarray(s21_of(f))
    if s21.shape != f.shape or not np.all(np.isfinite(s21)):
        raise ValueError("S21 must be finite on every frequency")
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[:f.size] = pulse_spectrum(f, amplitude, start) * s21 / 2
    t = np.arange(count) * step
    return t, np.fft.irfft(spectrum, n=count) * count * resolution


def cursors(t, v, ui=UI, before=1, after=3):
    """Peak time, then the response at peak + k ui for k = -before .. after."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise ValueError("waveform must be two 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    peak = t[np.argmax(v)]
    times = peak + ui * np.arange(-before, after + 1)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("cursors fall outside the waveform")
    return peak, np.interp(times, t, v)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def netlist(name, length, loss, ladder, alone, padded):
    n = ladder.sections
    half = [(2 * r, c / 2) for r, c in ladder.dielectric]
    lines = [
        "* Generated by channel/fit_channel.py, do not edit by hand",
        "* " + "-" * 64,
        f"* {name}.sp: {loss:g} dB package trace as RLGC ladder and line",
        "* " + "-" * 64,
        f"* trace        {length * 1e3:.3f} mm, {DELAY * 1e9:.1f} ps/mm, "
        f"Z0 {Z0:g} ohm, tan delta {TAN_DELTA:g}",
        f"* loss         {loss:.2f} dB at {F_REF / 1e9:g} GHz, trace alone "
        "between 50 ohm ports",
        f"* ladder       {n} pi sections with skin and dielectric branches, "
        f"then td {ladder.delay * 1e12:.3f} ps",
        f"* fit          {abs(alone[0]):.3f} dB and {abs(alone[1]):.2f} deg "
        f"worst up to {F_TOP / 1e9:g} GHz, trace alone",
        f"*              {abs(padded[0]):.3f} dB and {abs(padded[1]):.2f} deg "
        f"with {PAD * 1e15:g} fF pads at both ends",
        "* The trace is the same at every corner, so only the pads take cspread.",
        f".subckt {name} in out",
        "",
        "* pads and ESD",
        f"{'Cpadin':<10} {'in':<8} {'0':<8} {{{PAD * 1e15:g}f*cspread}}",
        f"{'Cpadout':<10} {'out':<8} {'0':<8} {{{PAD * 1e15:g}f*cspread}}",
    ]

    def node(k):
        return "in" if k == 0 else f"n{k}"

    def row(element, a, b, value):
        return f"{element:<10} {a:<8} {b:<8} {value:.6g}"

    pieces = [[("R", "", ladder.resistance)], [("L", "", ladder.inductance)]]
    pieces += [[("R", f"k{j}", r), ("L", f"k{j}", l)]
               for j, (r, l) in enumerate(ladder.skin, start=1)]
    pieces = [p for p in pieces if all(value > 0 for _, _, value in p)]
    for k in range(1, n + 1):
        lines += ["", f"* section {k}"]
        chain = [node(k - 1)] + [f"n{k}s{j}" for j in range(1, len(pieces))] \
            + [node(k)]
        for j, piece in enumerate(pieces):
            for kind, suffix, value in piece:
                lines.append(row(f"{kind}s{k}{suffix}", chain[j], chain[j + 1],
                                 value))

    for k in range(n + 1):
        end = k in (0, n)
        lines += ["", f"* shunt {k}"]
        if ladder.capacitance > 0:
            lines.append(row(f"Cp{k}", node(k), "0",
                             ladder.capacitance / 2 if end else ladder.capacitance))
        for j, (r, c) in enumerate(half if end else ladder.dielectric, start=1):
            lines.append(row(f"Rp{k}d{j}", node(k), f"n{k}d{j}", r))
            lines.append(row(f"Cp{k}d{j}", f"n{k}d{j}", "0", c))

    lines += ["", "* delay",
              f"{'T1':<10} {node(n):<8} 0 out 0 z0={Z0:g} "
              f"td={ladder.delay * 1e12:.3f}p rel=10",
              "", f".ends {name}", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------
def plot(fits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, F_TOP, 600)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for (name, (length, ladder)), colour in zip(fits.items(), ("C0", "C1")):
        axes.plot(f / 1e9, -loss_db(reference_s21(f, length)), colour,
                  lw=2.4, alpha=0.35, label=f"{name} scikit-rf")
        axes.plot(f / 1e9, -loss_db(ladder.s21(f)), colour + "--", lw=1,
                  label=f"{name} ladder")
        at_ref = -loss_db(ladder.s21([F_REF]))[0]
        axes.plot(F_REF / 1e9, at_ref, colour + "o", ms=4)
        axes.annotate(f"{at_ref:.2f} dB", (F_REF / 1e9, at_ref),
                      textcoords="offset points", xytext=(6, 4), fontsize=7)
    axes.set_xlim(0, F_TOP / 1e9)
    axes.set_xlabel("frequency (GHz)", fontsize=8)
    axes.set_ylabel("|S21| (dB), pads excluded", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def fit_all():
    fits = {}
    for name, loss in TRACES.items():
        length = trace_length(loss)
        fits[name] = (length, fit_ladder(length))
    return fits


def main():
    check = np.linspace(10e6, F_TOP, 1000)
    fits = fit_all()
    for name, (length, ladder) in fits.items():
        alone = s21_error(ladder.s21(check), reference_s21(check, length))
        padded = s21_error(ladder.s21(check, PAD),
                           reference_s21(check, length, PAD))
        text = netlist(name, length, TRACES[name], ladder, alone, padded)
        (ROOT / "spice" / f"{name}.sp").write_text(text)
        print(f"{name}: {length * 1e3:.3f} mm, td {ladder.delay * 1e12:.3f} ps, "
              f"fit {alone[0]:+.3f} dB {alone[1]:+.2f} deg alone, "
              f"{padded[0]:+.3f} dB {padded[1]:+.2f} deg with pads")
    plot(fits, ROOT / "plots" / "channel_loss.png")


if __name__ == "__main__":
    main()
