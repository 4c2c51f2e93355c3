# ---------------------------------------------------------------------------
# extract.py: pulse response at the slicer input from a PRBS waveform
# ---------------------------------------------------------------------------
import numpy as np

from .pam4 import level_array

MID_LEVEL = 1.5
PER_UI    = 32


class NonMonotonic(ValueError):
    pass


def _design(levels, first, rows, cursors, lead=0):
    """Rows k of (a[k - j] - 1.5) for j = lead..lead+cursors-1, and a column
    of ones."""
    index = first + np.arange(rows)[:, None] - lead - np.arange(cursors)[None, :]
    return np.hstack([levels[index] - MID_LEVEL, np.ones((rows, 1))])


def fit_pulse(t, v, levels, t0, ui, cursors, start, stop, per_ui=PER_UI, lead=0):
    """Pulse response per level unit and the mid-level voltage.

    The waveform is taken as v(t) = mid + sum_n (a_n - 1.5) p(t - t0 - n ui)
    with symbol n sent from t0 + n ui. For each of per_ui offsets within a
    UI, the samples at t0 + offset + k ui between start and stop give a
    least-squares problem in p(offset + j ui), j = lead..lead+cursors-1, and
    mid; p is zero for the first lead UI, the trace's delay. Returns (p on a
    grid of ui / per_ui from 0, mid, rms residual).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    levels = level_array(levels).astype(float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError("t and v must be one waveform")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds NaN or infinite values")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the fit window must lie inside the waveform")
    if cursors < 2 or per_ui < 1 or lead < 0:
        raise ValueError("at least two cursors, one offset a UI and no negative lead")

    first = max(int(np.ceil((start - t0) / ui)), lead + cursors - 1)
    last = min(int(np.floor((stop - t0) / ui)) - 1, levels.size - 1)
    rows = last - first + 1
    if rows < 2 * (cursors + 1):
        raise ValueError(f"{rows} symbols in the window for {cursors} cursors")

    matrix = _design(levels, first, rows, cursors, lead)
    pulse = np.zeros((lead + cursors) * per_ui)
    mids, residuals = [], []
    for offset in range(per_ui):
        times = t0 + (first + np.arange(rows)) * ui + offset * ui / per_ui
        samples = np.interp(times, t, v)
        solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
        pulse[lead * per_ui + offset::per_ui] = solution[:cursors]
        mids.append(solution[-1])
        residuals.append(samples - matrix @ solution)
    rms = float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))
    return pulse, float(np.mean(mids)), rms


def fit_compression(t, v, levels, t0, ui, pulse, mid, start, stop, per_ui=PER_UI,
                    order=3):
    """Static curve from the linear prediction to the waveform, as a table.

    The CTLE compresses the outer levels, which a linear pulse response
    cannot show. A polynomial of the given order is fitted from predicted to
    measured samples over the window, and returned as (inputs, outputs) on
    the predicted range, checked to be monotonic.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    levels = level_array(levels).astype(float)
    pulse = np.asarray(pulse, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError("t and v must be one waveform")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))
            and np.all(np.isfinite(pulse)) and np.isfinite(mid)):
        raise ValueError("the waveform or pulse holds NaN or infinite values")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the fit window must lie inside the waveform")
    if pulse.size < 2 * per_ui or pulse.size % per_ui:
        raise ValueError("the pulse must hold whole UI of per_ui points")
    cursors = pulse.size // per_ui
    first = max(int(np.ceil((start - t0) / ui)), cursors - 1)
    last = min(int(np.floor((stop - t0) / ui)) - 1, levels.size - 1)
    rows = last - first + 1
    matrix = _design(levels, first, rows, cursors)[:, :-1]
    predicted, measured = [], []
    for offset in range(per_ui):
        times = t0 + (first + np.arange(rows)) * ui + offset * ui / per_ui
        predicted.append(mid + matrix @ pulse[offset::per_ui])
        measured.append(np.interp(times, t, v))
    predicted = np.concatenate(predicted)
    measured = np.concatenate(measured)
    curve = np.polynomial.Polynomial.fit(predicted, measured, order)
    inputs = np.linspace(predicted.min(), predicted.max(), 33)
    outputs = curve(inputs)
    if np.any(np.diff(outputs) <= 0):
        raise NonMonotonic("the compression curve is not monotonic")
    return inputs, outputs


def peak_time(pulse, ui, per_ui=PER_UI):
    """Time of the pulse response's largest value after the symbol start (s)."""
    return float(np.argmax(pulse)) * ui / per_ui


def _inverse(values, inputs, outputs):
    """The compression curve undone, carried on with its end slopes."""
    low = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    high = (outputs[-1] - outputs[-2]) / (inputs[-1] - inputs[-2])
    out = np.interp(values, outputs, inputs)
    below, above = values < outputs[0], values > outputs[-1]
    out[below] = inputs[0] + (values[below] - outputs[0]) / low
    out[above] = inputs[-1] + (values[above] - outputs[-1]) / high
    return out


def fit_link(t, v, levels, t0, ui, lead, cursors, start, stop, passes=3,
             per_ui=PER_UI):
    """Pulse response, mid-level voltage and compression curve together.

    The waveform is taken as a compression curve applied to the linear sum
    of pulses. Each pass fits the curve to the last pulse response, then the
    pulse response to the waveform with the curve undone. A pass whose curve
    comes out bent backwards, as where a short trace's swing drives the CTLE
    hard into compression, ends the passes, and the last pair that held is
    kept. A first curve already bent backwards leaves the link linear.
    Returns ((pulse, mid, rms residual of the last linear fit), (inputs,
    outputs)).
    """
    if passes < 1:
        raise ValueError("at least one pass")
    v = np.asarray(v, dtype=float)
    fit = fit_pulse(t, v, levels, t0, ui, cursors, start, stop, per_ui, lead)
    try:
        curve = fit_compression(t, v, levels, t0, ui, fit[0], fit[1], start, stop,
                                per_ui)
    except NonMonotonic:
        # Driven so hard that no cubic from the linear fit stays monotonic,
        # the link is kept linear: a straight curve, the linear pulse fit.
        return fit, fit_compression(t, v, levels, t0, ui, fit[0], fit[1], start,
                                    stop, per_ui, order=1)
    for _ in range(passes):
        better = fit_pulse(t, _inverse(v, *curve), levels, t0, ui, cursors, start,
                           stop, per_ui, lead)
        try:
            bent = fit_compression(t, v, levels, t0, ui, better[0], better[1],
                                   start, stop, per_ui)
        except NonMonotonic:
            break
        fit, curve = better, bent
    return fit, curve


def trace_lead(pulse, ui, before=2, per_ui=PER_UI):
    """Whole UI of pulse response before its peak, less `before`, which the
    trace's delay leaves at zero."""
    return max(int(np.argmax(pulse)) // per_ui - before, 0)
