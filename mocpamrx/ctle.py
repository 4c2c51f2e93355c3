# ---------------------------------------------------------------------------
# ctle.py: CTLE, slicer-input eye and clock receiver figures
# ---------------------------------------------------------------------------
import math
import sys

import numpy as np

from . import deck, lane, measure, termination
from .spice import SpiceError

CTLE_DECK   = "blocks/rx_ctle.sp"
EYE_DECK    = "blocks/ctle_eye.sp"
CLK_RX_DECK = "blocks/clk_rx.sp"

# ---------------------------------------------------------------- eye run
EYE_SYMBOLS = 160
EYE_LATENCY = 0.45e-9          # s, TX, chan_long and CTLE after the symbol start
EYE_SPAN_UI = 16

# ---------------------------------------------------------------- DAC range
SLICER_RATIO     = 3.5         # G, threshold pair over data pair
DAC_SPAN         = 0.15        # of vdd either side of v50
SLICER_SIGMA_MV  = 15.0
CTLE_OFFSET_MV   = 21.0        # assumed CTLE input offset of the budget

# ---------------------------------------------------------------- clock receiver
CLK_PERIOD   = lane.PERIOD
CLK_SETTLED  = 2.0e-9          # s, first edge counted
CLK_PERIODS  = 4

CTLE_PRINTED = ("ctle_gain", "ctle_gain_boost0", "ctle_boost_8g_db",
                "ctle_boost0_8g_db", "ctle_peak_ghz", "ctle_power_mw",
                "ctle_offset_mv", "ctle_noise_in_mv", "ctle_noise_out_mv",
                "ctle_pad_swing_mv", "ctle_outer_threshold_mv",
                "ctle_step_low_mv", "ctle_step_mid_mv", "ctle_step_high_mv")
CM_PRINTED = ("ctle_cm_outp_mv", "ctle_cm_outn_mv", "ctle_cm_outp_boost0_mv",
              "ctle_cm_outn_boost0_mv")


# ---------------------------------------------------------------------------
# Figures from the decks' printed values
# ---------------------------------------------------------------------------

def required(measures, names, run):
    """The named values of a run, or SpiceError when one is missing or not finite."""
    out = {}
    for name in names:
        if name not in measures:
            raise SpiceError(f"{run}: no {name} in its output")
        try:
            value = float(measures[name])
        except (TypeError, ValueError):
            raise SpiceError(f"{run}: {name} is {measures[name]!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{run}: {name} is {value}")
        out[name] = value
    return out


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = [float(v) for v in values]
    if not values:
        raise ValueError("no values to pick the worst from")
    return max(values, key=abs)


def dac_slack_mv(vdd, outer_mv, gain, cm_error_mv, ratio=SLICER_RATIO):
    """Room left in the DAC range at the slicer data input (mV).

    G x 0.15 x VDD against the outer threshold, three sigma of the slicer
    pairs' and the CTLE's offsets, and the common-mode error.
    """
    if vdd <= 0 or gain <= 0 or outer_mv < 0:
        raise ValueError(f"vdd {vdd}, gain {gain} and outer {outer_mv} must be positive")
    room = ratio * DAC_SPAN * vdd * 1e3
    spread = 3 * math.sqrt(SLICER_SIGMA_MV ** 2 * (2 + 2 * ratio ** 2)
                           + (gain * CTLE_OFFSET_MV) ** 2)
    return room - outer_mv - spread - abs(cm_error_mv)


def duty_error_ps(t, v, level, start=CLK_SETTLED, periods=CLK_PERIODS):
    """Mean high time less half the mean period over whole periods (ps).

    The waveform must hold periods + 1 rising edges after start, evenly
    spaced, each followed by one falling edge before the next rise.
    """
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    if rises.size < periods + 1:
        raise SpiceError(f"{rises.size} rising edges after {start:.3e} s, "
                         f"{periods + 1} needed")
    rises = rises[:periods + 1]
    spans = np.diff(rises)
    if np.max(np.abs(spans - np.median(spans))) > 0.05 * np.median(spans):
        raise SpiceError(f"periods from {spans.min():.4e} to {spans.max():.4e} s, "
                         "so an edge is missing")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise SpiceError(f"{inside.size} falling edges in the period from {first:.4e} s")
        highs.append(inside[0] - first)
    period = (rises[-1] - rises[0]) / periods
    return (float(np.mean(highs)) - period / 2) * 1e12


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def codes_include(up, dn):
    """Static termination codes as DC levels, for operating-point runs."""
    lines = []
    for prefix, value in (("up", up), ("dn", dn)):
        if not 0 <= value < termination.CODES:
            raise ValueError(f"{prefix} code {value} outside 0 to {termination.CODES - 1}")
        lines += [f"V{prefix}{k} {prefix}{k} 0 " + ("{vdd}" if (value >> k) & 1 else "0")
                  for k in range(5)]
    return "\n".join(lines)


def outer_ratio(low_mv, mid_mv, high_mv):
    """Smaller outer DC step over the middle one; a compressing CTLE gives
    under 1 and a step that does not rise fails."""
    steps = (low_mv, mid_mv, high_mv)
    if not all(math.isfinite(step) and step > 0 for step in steps):
        raise SpiceError(f"CTLE DC steps {steps} mV do not all rise")
    return min(low_mv, high_mv) / mid_mv


def ctle_run(folder, vdd, codes, timeout):
    measures = deck.run(CTLE_DECK, folder, {"codes.inc": codes_include(*codes)},
                        timeout=timeout)
    out = required(measures, CTLE_PRINTED, "rx_ctle")
    cm = required(measures, CM_PRINTED, "rx_ctle")
    out["ctle_cm_error_mv"] = worst_signed(cm.values())
    out["ctle_outer_ratio"] = outer_ratio(out["ctle_step_low_mv"], out["ctle_step_mid_mv"],
                                          out["ctle_step_high_mv"])
    out["ctle_dac_slack_mv"] = dac_slack_mv(vdd, out["ctle_outer_threshold_mv"],
                                            out["ctle_gain"], out["ctle_cm_error_mv"])
    return out


def eye_run(folder, vdd, codes, timeout):
    """Noise-free eye of one slicer input, long trace, boost on."""
    levels = lane.symbols(EYE_SYMBOLS)
    stimulus, t_stop = lane.stimulus_include(levels, vdd)
    deck.run(EYE_DECK, folder, {"stimulus.inc": stimulus,
                                "codes.inc": codes_include(*codes)},
             timeout=timeout)
    name = "v(inp0,inn0)"
    t, columns = deck.read_waveform(folder / "ctle_eye.dat", [name, "v(pad_rx)"], t_stop)
    first = measure.align_eye(t, columns[name], levels, lane.UI,
                              lane.T0 + EYE_LATENCY, EYE_SPAN_UI)
    eye = measure.eye_pam4(t, columns[name], levels, lane.UI, first)
    return {"ctle_eye_height_mv": eye.worst_height * 1e3,
            "ctle_eye_width_ui": eye.worst_width,
            "ctle_eye_middle_mv": eye.eyes[1].height * 1e3}


def clk_rx_run(folder, vdd, timeout):
    deck.run(CLK_RX_DECK, folder, {}, timeout=timeout)
    t_stop = CLK_SETTLED + (CLK_PERIODS + 1.5) * CLK_PERIOD
    t, columns = deck.read_waveform(folder / "clk_rx.dat", ["v(out)"], t_stop)
    return {"clk_rx_duty_error_ps": duty_error_ps(t, columns["v(out)"], vdd / 2)}


def figures(folder, vdd, codes, timeout=60 * 60):
    """Every figure of this module at one corner; codes are the trimmed
    (pull-up, pull-down) termination codes."""
    out = ctle_run(folder / "ctle", vdd, codes, timeout)
    out.update(eye_run(folder / "ctle_eye", vdd, codes, timeout))
    out.update(clk_rx_run(folder / "clk_rx", vdd, timeout))
    return out


def main():
    ctx = lane.Context("ctle")
    cpu_start = deck.cpu_seconds()
    deck.signoff_files()
    term, _ = termination.figures(ctx.corner, ctx.folder / "term")
    codes = (int(term["term_up_code"]), int(term["term_dn_code"]))
    for key, value in figures(ctx.folder, ctx.vdd, codes, ctx.timeout).items():
        print(f"{key} = {value:.6g}")
    print(f"cpu_seconds = {deck.cpu_seconds() - cpu_start:.6g}")


if __name__ == "__main__":
    sys.exit(main())
