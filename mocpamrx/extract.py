# ---------------------------------------------------------------------------
# extract.py: pulse response at the slicer input from a PRBS waveform
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from .pam4 import level_array

MID_LEVEL = 1.5
PER_UI    = 32


class NonMonotonic(ValueError):
    pass


def _waveform(t, v, levels):
    """Time, voltage and levels as float arrays, checked to be one finite
    waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    levels = level_array(levels).astype(float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError("t and v must be one waveform")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds NaN or infinite values")
    return t, v, levels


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
    t, v, levels = _waveform(t, v, levels)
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


def _forward(values, inputs, outputs):
    """The compression curve applied, carried on with its end slopes."""
    low = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    high = (outputs[-1] - outputs[-2]) / (inputs[-1] - inputs[-2])
    out = np.interp(values, inputs, outputs)
    below, above = values < inputs[0], values > inputs[-1]
    out[below] = outputs[0] + (values[below] - inputs[0]) * low
    out[above] = outputs[-1] + (values[above] - inputs[-1]) * high
    return out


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


# ---------------------------------------------------------------------------
# Pulse fit of a settled stream, flagged and split in halves
# ---------------------------------------------------------------------------

# Candidate fit starts are START_STEP symbols apart, each leaving at least
# the fitted rows asked for, and the earliest is kept whose output-domain
# residue no later candidate lowers by more than START_SHARE.
START_STEP   = 8
START_SHARE  = 0.02
CURVE_POINTS = 17
FALL_ERRORS  = 3


@dataclass(frozen=True)
class PulseFit:
    """Link fit of a whole run and of its two halves, each as
    ((pulse, mid, residue), (inputs, outputs)), and the fit's figures."""
    fit: tuple
    halves: tuple
    figures: dict

    @property
    def rejected_passes(self):
        """Rejected compression passes of the whole fit and both halves."""
        keys = ("rejected_passes", "half1_rejected_passes", "half2_rejected_passes")
        missing = [key for key in keys if key not in self.figures]
        if missing:
            raise ValueError(f"the fit's figures lack {', '.join(missing)}")
        return int(sum(self.figures[key] for key in keys))


def _curve(predicted, measured):
    """Compression table through the mean sample of each of CURVE_POINTS
    bins of equal count along the prediction.

    Where the CTLE clips, neighbouring bins can fall by a fraction of a mV.
    A fall within FALL_ERRORS standard errors is taken as a flat stretch and
    the two bins are pooled, and a larger fall is a curve bent backwards,
    which raises NonMonotonic.
    """
    order = np.argsort(predicted, axis=None)
    bins = [(predicted.flat[b], measured.flat[b])
            for b in np.array_split(order, CURVE_POINTS)]
    index = 0
    while index < len(bins) - 1:
        (_, low), (_, high) = bins[index], bins[index + 1]
        if high.mean() > low.mean():
            index += 1
            continue
        spread = np.hypot(low.std() / np.sqrt(low.size), high.std() / np.sqrt(high.size))
        if low.mean() - high.mean() > FALL_ERRORS * spread:
            raise NonMonotonic("the compression curve bends backwards")
        pooled = tuple(np.concatenate(part) for part in zip(*bins[index:index + 2]))
        bins[index:index + 2] = [pooled]
        index = max(index - 1, 0)
    inputs = np.array([x.mean() for x, _ in bins])
    outputs = np.array([y.mean() for _, y in bins])
    if inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise NonMonotonic("the compression curve bends backwards")
    return inputs, outputs


def _line(predicted, measured):
    """Straight compression table of the least-squares line."""
    line = np.polynomial.Polynomial.fit(predicted.ravel(), measured.ravel(), 1)
    inputs = np.linspace(predicted.min(), predicted.max(), CURVE_POINTS)
    return inputs, line(inputs)


def _link(t, v, levels, t0, ui, lead, cursors, first, last, per_ui):
    """Pulse, mid, compression and figures of the rows first..last."""
    return _link_runs([(t, v, levels, first, last)], t0, ui, lead, cursors, per_ui)


def _link_runs(segments, t0, ui, lead, cursors, per_ui):
    """Pulse, mid, compression and figures of the rows first..last of each
    run (t, v, levels, first, last), fitted together.

    The pulse and mid come from the linear least-squares fit of each offset,
    with the pulse zero for the first lead UI, and the compression is the
    table from that fit's prediction to the waveform. A table bent
    backwards is a rejected pass: it is counted, and the link is kept
    linear with a straight table.
    """
    measured, design = [], []
    for t, v, levels, first, last in segments:
        count = last - first + 1
        times = t0 + (first + np.arange(count))[:, None] * ui + np.arange(per_ui) * ui / per_ui
        measured.append(np.interp(times, t, v))
        design.append(_design(levels, first, count, cursors, lead))
    measured, design = np.vstack(measured), np.vstack(design)
    rows = measured.shape[0]
    solution, *_ = np.linalg.lstsq(design, measured, rcond=None)
    predicted = design @ solution
    variance = np.sum((measured - predicted) ** 2, axis=0) / (rows - cursors - 1)
    unscaled = np.diag(np.linalg.inv(design.T @ design))[:-1]
    stderr = float(np.sqrt(unscaled.max() * variance.max()))

    rejected = 0
    try:
        curve = _curve(predicted, measured)
    except NonMonotonic:
        curve, rejected = _line(predicted, measured), 1
    errors = measured - _forward(predicted.ravel(), *curve).reshape(measured.shape)
    residue = float(np.sqrt(np.mean(errors ** 2)))
    pulse = np.concatenate([np.zeros(lead * per_ui), solution[:-1].ravel()])
    mid = float(solution[-1].mean())
    return ((pulse, mid, residue), curve), {
        "residue_mv": residue * 1e3,
        "cursor_stderr_mv": stderr * 1e3,
        "rejected_passes": rejected,
    }


def fit_stream(t, v, levels, t0, ui, cursors, stop, fitted, per_ui=PER_UI, span=24):
    """Pulse response, mid level and compression of a settled PRBS stream,
    on the whole run and on each half, as a PulseFit.

    A first linear fit of span cursors finds the trace's delay, and the
    pulse then takes cursors from two UI before its peak. The fit start is
    chosen among candidates that each leave at least `fitted` whole-history
    rows up to stop, by residue alone, and a residue still falling at the
    last candidate raises. The halves are the rows before and after the
    middle of the fitted rows, each fitted on its own.
    """
    return fit_runs([(t, v, levels, stop)], t0, ui, cursors, fitted, per_ui, span)


def fit_runs(runs, t0, ui, cursors, fitted, per_ui=PER_UI, span=24):
    """PulseFit of one or two settled PRBS runs (t, v, levels, stop), each
    started from its operating point with its first symbol at t0, fitted
    together.

    The fit start, chosen as in fit_stream, is the same symbol of every
    run, and together the runs leave at least `fitted` rows. The halves are
    the two runs, or the two halves of a single run's rows, each fitted on
    its own.
    """
    if len(runs) not in (1, 2):
        raise ValueError("the fit takes one run or two")
    checked = []
    for t, v, levels, stop in runs:
        t, v, levels = _waveform(t, v, levels)
        if np.any(np.diff(t) <= 0):
            raise ValueError("the waveform's time does not rise")
        if not t[0] <= t0 < stop <= t[-1]:
            raise ValueError("the fit window must lie inside the waveform")
        last = min(int(np.floor((stop - t0) / ui)) - 1, levels.size - 1)
        checked.append((t, v, levels, stop, last))
    if cursors < 2 or per_ui < 1 or span < cursors:
        raise ValueError("at least two cursors, one offset a UI and a span no "
                         "shorter than the pulse")

    # the trace's delay, from the first run
    t, v, levels, stop, _ = checked[0]
    first, _, _ = fit_pulse(t, v, levels, t0, ui, span, t0, stop, per_ui)
    lead = trace_lead(first, ui, per_ui=per_ui)
    earliest = lead + cursors - 1
    shortest = min(last for *_, last in checked)
    latest = shortest - -(-fitted // len(checked)) + 1
    if latest < earliest or fitted < 4 * (lead + cursors + 1):
        raise ValueError(f"{shortest - earliest + 1} whole-history rows a run "
                         f"for {fitted} fitted symbols")

    def fit(parts):
        return _link_runs(parts, t0, ui, lead, cursors, per_ui)

    def from_start(start):
        return [(t, v, levels, start, last) for t, v, levels, _, last in checked]

    # fit start by residue alone
    starts = np.arange(earliest, latest + 1, START_STEP)
    residues = np.array([fit(from_start(start))[1]["residue_mv"] for start in starts])
    later = np.minimum.accumulate(residues[::-1])[::-1]
    settled = int(np.flatnonzero(residues <= (1 + START_SHARE) * later)[0])
    if settled == starts.size - 1 and starts.size > 1:
        raise ValueError("the residue still falls at the last fit start")
    start = int(starts[settled])

    parts = from_start(start)
    whole, figures = fit(parts)
    if len(parts) == 1:
        t, v, levels, _, last = parts[0]
        split = (start + last + 1) // 2
        parts = [(t, v, levels, start, split - 1), (t, v, levels, split, last)]
    halves = []
    for index, part in enumerate(parts, start=1):
        half, half_figures = fit([part])
        halves.append(half)
        for key in ("residue_mv", "rejected_passes"):
            figures[f"half{index}_{key}"] = half_figures[key]
    for key in ("residue_mv", "cursor_stderr_mv"):
        if not np.isfinite(figures[key]):
            raise ValueError(f"the fit gave no finite {key}")
    fitted_rows = sum(last - start + 1 for *_, last in checked)
    figures.update(fit_start_symbol=start, fitted_symbols=fitted_rows, lead_ui=lead)
    return PulseFit(whole, tuple(halves), figures)
