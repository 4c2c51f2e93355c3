# ---------------------------------------------------------------------------
# pulse.py: model eyes from the pulse runs at one corner
# ---------------------------------------------------------------------------
import math
import sys

import numpy as np

from . import blocks, calibration, deck, lane, model
from .spice import SpiceError

# The eye is taken over one whole period of the lane's PRBS15, after WARM
# symbols that only add their ISI. The 512 symbols of the lane's own eye
# leave out patterns that close the long trace's eye by a further 3 mV at
# ss_hot, and by several times that on a trace that is poorly equalised.
PRBS_PERIOD = 2**15 - 1
EYE_FIRST   = lane.WARM
EYE_SYMBOLS = EYE_FIRST + PRBS_PERIOD

# The planted faults run this bench again at every corner, so its pulse runs
# fit 256 symbols of a settled stream (about 200 CPU s a trace) where the
# blocks bench fits 1,024 for its margins. With 128 the CTLE boost fault
# stopped the fit-start search at ss_hot instead of closing the eye.
FITTED = 256


# ---------------------------------------------------------------------------
# Noise-free eye of one fit
# ---------------------------------------------------------------------------

def fit_case(fit):
    """The pulse, mid level and compression curve of one link fit, as the
    model's waveform functions read them."""
    (pulse, mid, _), compression = fit
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 or not np.all(np.isfinite(pulse)):
        raise ValueError("the pulse fit is not a finite table")
    if pulse.max() <= 0:
        raise ValueError("the pulse fit has no positive peak")
    if not math.isfinite(float(mid)):
        raise ValueError("the mid level is not finite")
    case = lane.waveform_fields(fit[0], compression)
    for key in ("pulse_v", "compression_in_v", "compression_out_v"):
        case[key] = np.asarray(case[key])
    return case


def fit_eye(fit, levels, first=EYE_FIRST):
    """Pam4Eye of the model's noise-free waveform for these levels, from
    symbol first on, at the phase of the largest worst-eye height."""
    return model.waveform_eye(fit_case(fit), levels, first)


def eye_figures(fits, levels):
    out = {}
    for trace in ("long", "short"):
        if trace not in fits:
            raise SpiceError(f"pulse: no fit of the {trace} trace")
        eye = fit_eye(fits[trace], levels)
        out[f"eye_{trace}_height_mv"] = eye.worst_height * 1e3
        out[f"eye_{trace}_width_ui"] = eye.worst_width
    return out


def main():
    ctx = lane.Context("pulse")
    cpu_start = deck.cpu_seconds()
    deck.signoff_files()

    # trim codes from the calibration slicer, then both traces
    _, up, down, _ = calibration.calibrate(ctx.folder / "cal", blocks.nominal_mismatch(),
                                           ctx.vdd)
    pulses = blocks.pulse_run(ctx, (up.code, down.code), FITTED, runs=1)

    out = {"term_up_code": up.code, "term_dn_code": down.code,
           "term_up_timeout": int(up.timed_out), "term_dn_timeout": int(down.timed_out)}
    out.update(eye_figures({trace: pulse.fit for trace, pulse in pulses.items()},
                           lane.symbols(EYE_SYMBOLS)))
    for trace, pulse in pulses.items():
        out.update({f"pulse_{trace}_{key}": value for key, value in pulse.figures.items()})
    out["rejected_passes"] = sum(pulse.rejected_passes for pulse in pulses.values())
    out["cpu_seconds"] = deck.cpu_seconds() - cpu_start
    for key, value in out.items():
        print(f"{key} = {float(value):.6g}")
    deck.print_cpu_parts()


if __name__ == "__main__":
    sys.exit(main())
