# ---------------------------------------------------------------------------
# link.py: model cases and slicer decisions for the logic bench
# ---------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass, field

import numpy as np

# ---------------------------------------------------------------------------
# Lane registers
# ---------------------------------------------------------------------------
SLICERS         = 6
THRESHOLD_CODES = 256
DELAY_CODES     = 128
TRIM_CODES      = 32
MUX_SELECTS     = 4

MUX_MISSION     = 0
MUX_OFFSET      = 1
MUX_VCAL_UP     = 2
MUX_VCAL_DN     = 3

UI              = 62.5e-12
BOOST_OF_TRACE  = {"long": 1, "short": 0}
PHASE_OF_SLICER = np.array([0, 0, 0, 1, 1, 1])
EYE_OF_SLICER   = np.array([0, 1, 2, 0, 1, 2])
SYMBOL_VALUE    = np.array([-1.5, -0.5, 0.5, 1.5])      # level less 1.5
FILL_LEVEL      = 0                                     # every symbol before the stream

CASE_KEYS = (
    "name", "corner", "trace", "source", "vdd_v", "ui_s", "pulse_dt_s",
    "pulse_v", "mid_v", "compression_in_v", "compression_out_v",
    "instants_s", "thresholds_v", "leg_up_ohm", "leg_dn_ohm", "rref_ohm",
    "noise_v_rms", "jitter_random_s_rms", "jitter_correlated_s_rms",
    "clock_data_skew_s", "decision_memory_v", "cal_slicer",
)


@dataclass
class Codes:
    thresholds: list = field(default_factory=lambda: [128] * SLICERS)
    delay:      int  = 0
    mux_sel:    list = field(default_factory=lambda: [MUX_MISSION] * SLICERS)
    term_up:    int  = 16
    term_dn:    int  = 16
    cal_en:     bool = False
    boost:      int  = 1


# ---------------------------------------------------------------------------
# Case checks
# ---------------------------------------------------------------------------

def _number(case, key, minimum=None, positive=False):
    value = case[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{key} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{key} is not finite")
    if positive and value <= 0:
        raise ValueError(f"{key} must be positive, got {value!r}")
    if minimum is not None and value < minimum:
        raise ValueError(f"{key} must be at least {minimum}, got {value!r}")
    return value


def _text(case, key):
    value = case[key]
    if not isinstance(value, str) or not value.strip():
        raise ValueError(f"{key} must be a non-empty string")
    return value


def _table(case, key, shape):
    """Float array of the given shape, None standing for any length of at least 2."""
    try:
        array = np.array(case[key], dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{key} is not a table of numbers ({exc})") from None
    fits = array.ndim == len(shape) and all(
        size >= 2 if want is None else size == want
        for size, want in zip(array.shape, shape))
    if not fits:
        wanted = " x ".join("n" if s is None else str(s) for s in shape)
        raise ValueError(f"{key} has shape {array.shape}, {wanted} expected")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{key} holds NaN or infinite values")
    return array


def _noise(case):
    """Input noise of each slicer (V rms), from one number or a list of six."""
    value = case["noise_v_rms"]
    listed = isinstance(value, (list, tuple)) or getattr(value, "ndim", 0) > 0
    if not listed:
        return np.full(SLICERS, _number(case, "noise_v_rms", minimum=0.0))
    if len(value) != SLICERS:
        raise ValueError(f"noise_v_rms must be one number or a list of {SLICERS}, "
                         f"got {value!r}")
    names = [f"noise_v_rms[{slicer}]" for slicer in range(SLICERS)]
    entries = dict(zip(names, value))
    return np.array([_number(entries, name, minimum=0.0) for name in names])


def check_case(case):
    """A checked copy of a model case, tables as float arrays; ValueError names the key.

    noise_v_rms may be one number for every slicer or a list of six in
    slicer order, and the checked copy holds six.
    """
    if not isinstance(case, dict):
        raise ValueError("a model case must be a JSON object")
    missing = [key for key in CASE_KEYS if key not in case]
    if missing:
        raise ValueError(f"model case lacks {', '.join(missing)}")
    unknown = sorted(set(case) - set(CASE_KEYS))
    if unknown:
        raise ValueError(f"model case holds unknown keys {', '.join(unknown)}")

    out = {key: _text(case, key) for key in ("name", "corner", "source")}
    out["trace"] = case["trace"]
    if out["trace"] not in BOOST_OF_TRACE:
        raise ValueError(f"trace must be 'long' or 'short', got {case['trace']!r}")

    # scalars
    for key in ("vdd_v", "ui_s", "pulse_dt_s", "rref_ohm"):
        out[key] = _number(case, key, positive=True)
    for key in ("jitter_random_s_rms", "jitter_correlated_s_rms", "decision_memory_v"):
        out[key] = _number(case, key, minimum=0.0)
    out["noise_v_rms"] = _noise(case)
    out["mid_v"] = _number(case, "mid_v")
    out["clock_data_skew_s"] = _number(case, "clock_data_skew_s")
    if abs(out["ui_s"] / UI - 1) > 1e-6:
        raise ValueError(f"ui_s is {out['ui_s']!r}, the lane's UI is {UI}")
    if out["pulse_dt_s"] > out["ui_s"] / 4:
        raise ValueError("pulse_dt_s must be at most a quarter of a UI")
    slicer = case["cal_slicer"]
    if isinstance(slicer, bool) or not isinstance(slicer, (int, np.integer)) \
            or not 0 <= slicer < SLICERS:
        raise ValueError(f"cal_slicer must be a slicer index 0..5, got {slicer!r}")
    out["cal_slicer"] = int(slicer)

    # pulse response
    out["pulse_v"] = _table(case, "pulse_v", (None,))
    peak = int(np.argmax(out["pulse_v"]))
    if out["pulse_v"][peak] <= 0:
        raise ValueError("pulse_v has no positive peak")
    if (out["pulse_v"].size - 1 - peak) * out["pulse_dt_s"] < out["ui_s"]:
        raise ValueError("pulse_v ends less than one UI after its peak")

    # compression
    out["compression_in_v"] = _table(case, "compression_in_v", (None,))
    out["compression_out_v"] = _table(case, "compression_out_v", (None,))
    if out["compression_in_v"].size != out["compression_out_v"].size:
        raise ValueError("compression_in_v and compression_out_v differ in length")
    if np.any(np.diff(out["compression_in_v"]) <= 0):
        raise ValueError("compression_in_v is not strictly increasing")
    if np.any(np.diff(out["compression_out_v"]) < 0):
        raise ValueError("compression_out_v is not monotonic")

    # clock, threshold and leg tables
    out["instants_s"] = _table(case, "instants_s", (DELAY_CODES, 2))
    period = 2 * out["ui_s"]
    if out["instants_s"].min() < 0 or out["instants_s"].max() > period:
        raise ValueError("instants_s must lie within one clock period, 0 to 2 UI")
    out["thresholds_v"] = _table(case, "thresholds_v", (SLICERS, THRESHOLD_CODES))
    for key in ("leg_up_ohm", "leg_dn_ohm"):
        out[key] = _table(case, key, (TRIM_CODES,))
        if out[key].min() <= 0:
            raise ValueError(f"{key} holds a resistance that is not positive")
        if np.any(np.diff(out[key]) >= 0):
            raise ValueError(f"{key} must fall monotonically from code 0")
    return out


def load_case(path):
    """Model case read from a JSON file and checked."""
    try:
        with open(path, encoding="utf-8") as stream:
            case = json.load(stream)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise ValueError(f"cannot read model case {path}: {exc}") from None
    return check_case(case)


def check_codes(codes):
    def whole(value, name, top):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
                or not 0 <= value <= top:
            raise ValueError(f"{name} must be a whole number in 0..{top}, got {value!r}")

    for name, top in (("thresholds", THRESHOLD_CODES - 1), ("mux_sel", MUX_SELECTS - 1)):
        values = getattr(codes, name, None)
        if not isinstance(values, (list, tuple, np.ndarray)) or len(values) != SLICERS:
            raise ValueError(f"{name} must list {SLICERS} codes, got {values!r}")
        for index, value in enumerate(values):
            whole(value, f"{name}[{index}]", top)
    whole(getattr(codes, "delay", None), "delay", DELAY_CODES - 1)
    whole(getattr(codes, "term_up", None), "term_up", TRIM_CODES - 1)
    whole(getattr(codes, "term_dn", None), "term_dn", TRIM_CODES - 1)
    whole(getattr(codes, "boost", None), "boost", 1)
    cal_en = getattr(codes, "cal_en", None)
    if not isinstance(cal_en, (bool, np.bool_)) and cal_en not in (0, 1):
        raise ValueError(f"cal_en must be a bool, got {cal_en!r}")


# ---------------------------------------------------------------------------
# Pulse response and sampling instants
# ---------------------------------------------------------------------------

def pulse_times(case):
    return case["pulse_dt_s"] * np.arange(case["pulse_v"].size)


def pulse_at(case, times):
    """Pulse response at the slicer input, zero outside the record."""
    return np.interp(times, pulse_times(case), case["pulse_v"], left=0.0, right=0.0)


def peak_time(case):
    return float(np.argmax(case["pulse_v"]) * case["pulse_dt_s"])


def sampling_offsets(case):
    """Sample time of each delay code and phase after the start of the symbol it decides.

    Phase 0 decides even symbols: its sample is given to the even symbol
    whose peak lies within one UI of it, which puts its offset in
    [peak - ui, peak + ui). Phase 1 decides the odd symbol after it, with the
    clk180 edge that follows the clk0 edge, so the two phases never swap
    order where their instants wrap at different codes.
    """
    ui = case["ui_s"]
    peak = peak_time(case)
    instants = case["instants_s"]
    first = peak - ui + np.mod(instants[:, 0] - peak + ui, 2 * ui)
    spacing = np.mod(instants[:, 1] - instants[:, 0], 2 * ui)
    return np.stack([first, first + spacing - ui], axis=1)


def compress(case, x):
    return np.interp(x, case["compression_in_v"], case["compression_out_v"])


def vcal(case, term_up, term_dn):
    """(vcal_up, vcal_dn) in V from the leg tables at the given trim codes."""
    vdd, rref = case["vdd_v"], case["rref_ohm"]
    up, dn = case["leg_up_ohm"][term_up], case["leg_dn_ohm"][term_dn]
    return vdd * rref / (rref + up), vdd * dn / (up + dn)


# ---------------------------------------------------------------------------
# Link model
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class _Setting:
    matrix:  np.ndarray      # phase, cursor (oldest symbol first), value and slope
    upper:   np.ndarray      # slicer, 1: threshold plus decision memory (V)
    lower:   np.ndarray      # slicer, 1: threshold less decision memory (V)
    mission: np.ndarray      # slicer on the CTLE outputs
    fixed:   np.ndarray      # slicer, 1: input in the calibration modes (V)
    only_mission: bool


def _symbols(levels):
    """Levels less 1.5, the decide() input checked on the way."""
    array = np.asarray(levels)
    if array.ndim != 1 or array.size == 0 or array.size % 2:
        raise ValueError("levels must be a 1-D sequence of even, nonzero length")
    if array.dtype.kind != "i":
        if array.dtype.kind not in "uf" or not np.all(array == np.round(array)):
            raise ValueError("levels must hold whole numbers")
        if array.min() < 0 or array.max() > 3:
            raise ValueError("levels hold values outside 0..3")
        array = array.astype(np.int64)

    # every bit above the lowest two is zero exactly for 0..3, negatives included
    if np.count_nonzero(array & -4):
        raise ValueError("levels hold values outside 0..3")
    return SYMBOL_VALUE[array]


def _on_grid(table):
    """Table rounded to a power-of-two step at which any sum of its rows,
    weighted by symbol values, is exact in float64."""
    bound = 1.5 * np.abs(table).sum(axis=-1).max()
    if bound == 0:
        return table
    step = 2.0 ** (math.ceil(math.log2(bound)) - 51)
    return np.round(table / step) * step


class LinkModel:
    """Slicer decisions of the lane for the levels sent and the codes applied.

    Decisions come out `latency` symbol pairs after their levels go in (see
    decide). The latency is half the number of pre-cursors, rounded up, where
    the pre-cursors are the symbols after the decided one whose pulse or its
    slope is nonzero at the sample of any delay code and phase.
    """

    def __init__(self, case, seed=1):
        self.case = check_case(case)
        self.rng = np.random.default_rng(seed)
        case = self.case
        ui = case["ui_s"]

        # cursors of every delay code, oldest symbol first
        offsets = sampling_offsets(case)
        record = pulse_times(case)[-1]
        first = min(0, int(math.ceil(-offsets.max() / ui)))
        last = max(0, int(math.floor((record - offsets.min()) / ui)))
        times = offsets[:, :, None] + ui * np.arange(first, last + 1)[::-1]
        slope = np.gradient(case["pulse_v"], case["pulse_dt_s"])
        cursors = pulse_at(case, times)
        slopes = np.interp(times, pulse_times(case), slope, left=0.0, right=0.0)

        # pre-cursors that are zero at every code add no latency
        used = np.flatnonzero(np.any((cursors != 0) | (slopes != 0), axis=(0, 1)))
        self.width = max(last, used.max(initial=0)) + 1
        self.precursors = self.width - 1 - last
        self.latency = (self.precursors + 1) // 2

        # The cursors go onto a binary grid fine enough that every partial
        # sum is exact. The matrix product then gives the same bits in any
        # order of summation, so the split of a stream into calls cannot
        # flip a decision that lies on its threshold.
        self.cursors = _on_grid(cursors[..., :self.width])
        self.slopes = _on_grid(slopes[..., :self.width])

        # ISI history and held-back symbols carried between calls
        self.history = np.full(last + 2 * self.latency, SYMBOL_VALUE[FILL_LEVEL])
        self.last = np.zeros(SLICERS, dtype=bool)
        self.windows = {}

        self.identity = np.array_equal(case["compression_in_v"], case["compression_out_v"])
        self.scale = np.concatenate(([case["jitter_random_s_rms"]] * 2,
                                     case["noise_v_rms"]))[:, None]
        self._key = None
        self._setting = None

    def _setting_for(self, codes):
        try:
            key = (tuple(codes.thresholds), codes.delay, tuple(codes.mux_sel),
                   codes.term_up, codes.term_dn, codes.cal_en, codes.boost)
            hash(key)
        except (AttributeError, TypeError):
            key = None
        if key is not None and key == self._key:
            return self._setting

        check_codes(codes)
        case = self.case
        mux = np.array(codes.mux_sel)
        mission = mux == MUX_MISSION
        if mission.any() and codes.boost != BOOST_OF_TRACE[case["trace"]]:
            raise ValueError(f"boost {codes.boost} on the CTLE path, but the case holds "
                             f"the pulse of the {case['trace']} trace")
        if np.any(mux >= MUX_VCAL_UP) and not codes.cal_en:
            raise ValueError("vcal_up and vcal_dn float while cal_en is low")
        up, dn = vcal(case, codes.term_up, codes.term_dn)
        v50 = case["vdd_v"] / 2
        fixed = np.select([mux == MUX_VCAL_UP, mux == MUX_VCAL_DN],
                          [up - v50, dn - v50], 0.0)
        thresholds = case["thresholds_v"][np.arange(SLICERS), np.array(codes.thresholds)]
        memory = case["decision_memory_v"]
        matrix = np.stack([self.cursors[codes.delay], self.slopes[codes.delay]], axis=-1)

        self._setting = _Setting(matrix, (thresholds + memory)[:, None],
                                 (thresholds - memory)[:, None], mission, fixed[:, None],
                                 bool(mission.all()))
        self._key = key
        return self._setting

    def _windows(self, count):
        """Stream indices of each phase's symbols, (phase, pair, cursor)."""
        if count not in self.windows:
            pairs = np.arange(count // 2)[None, :, None] * 2 + np.arange(2)[:, None, None]
            self.windows[count] = pairs + np.arange(self.width)
        return self.windows[count]

    def _held(self, high, sure):
        """Undecided entries keep the slicer's previous decision."""
        index = np.where(sure, np.arange(high.shape[1]), -1)
        np.maximum.accumulate(index, axis=1, out=index)
        held = np.take_along_axis(high, np.maximum(index, 0), axis=1)
        return np.where(index >= 0, held, self.last[:, None])

    def decide(self, levels, codes):
        """int8 decisions (slicer, symbol pair), `latency` pairs behind the levels.

        Column p holds the decisions of the pair sent `latency` pairs before
        the pair levels[2p:2p + 2], phase 0 deciding its even symbol and
        phase 1 its odd one. The last `latency` pairs of a call are held back
        until the next call brings the symbols whose pulses reach their
        samples, so a stream split into calls of any even size gives exactly
        the decisions of one call with the same seed. The first call returns
        `latency` pairs of level 0 ahead of the stream, and the ISI before
        the stream is that of level 0 too. The codes of a call apply to every
        decision it returns, the held-back ones included.
        """
        symbols = _symbols(levels)
        setting = self._setting_for(codes)
        case = self.case
        count = symbols.size

        # sum of pulses and its slope at each phase's instants
        stream = np.concatenate((self.history, symbols))
        summed = stream[self._windows(count)] @ setting.matrix

        # Draws are taken one symbol pair at a time, so they follow the
        # stream and not the call sizes.
        draws = self.rng.standard_normal((count // 2, 2 + SLICERS)).T * self.scale

        # random jitter on each clock edge, then compression
        x = case["mid_v"] + summed[:, :, 0] + summed[:, :, 1] * draws[:2]
        if not self.identity:
            x = compress(case, x)

        # slicer inputs through the calibration mux, noise, decision memory
        inputs = x.take(PHASE_OF_SLICER, axis=0)
        if not setting.only_mission:
            inputs = np.where(setting.mission[:, None], inputs, setting.fixed)
        inputs += draws[2:]
        decisions = inputs > setting.upper
        if case["decision_memory_v"] > 0:
            possible = inputs > setting.lower
            if np.count_nonzero(possible) != np.count_nonzero(decisions):
                decisions = self._held(decisions, decisions | ~possible)

        self.history = stream[count:]
        self.last = decisions[:, -1].copy()
        return decisions.view(np.int8)
