# ---------------------------------------------------------------------------
# calibration.py: offset and termination trim on the calibration slicer
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from . import deck
from .spice import SpiceError

CAL_DECK   = "lane/cal.sp"
MID_CODE   = 128
DAC_CODES  = 256
TRIM_CODES = 32

# rx_calmux selects
MISSION, V50, VCAL_UP, VCAL_DN = 0, 1, 2, 3


@dataclass(frozen=True)
class Step:
    """Code that the sequencer's walk holds, and its time-out flag."""
    code: int
    timed_out: bool


# ---------------------------------------------------------------------------
# Searches on a decision function
# ---------------------------------------------------------------------------

def first_change(decide, count, first_value):
    """Smallest code in 0..count-1 whose decision differs from first_value,
    by bisection, or count when none does. The decision must be monotonic
    in the code; a decision that is neither 0 nor 1 raises ValueError."""
    def read(code):
        value = decide(code)
        if value not in (0, 1):
            raise ValueError(f"decision {value!r} at code {code}")
        return int(value)

    low, high = -1, count
    while high - low > 1:
        middle = (low + high) // 2
        if read(middle) == first_value:
            low = middle
        else:
            high = middle
    return high


def offset_step(decide):
    """Offset code by bisection, as the one-code walk from MID_CODE holds it.

    decide(code) is the slicer's decision with both inputs on v50, 1 below
    its trip code and 0 above it. The walk from MID_CODE steps up while the
    slicer says 1 and holds the first code that says 0, or steps down and
    holds the first code that says 1.
    """
    change = first_change(decide, DAC_CODES, 1)
    if change > MID_CODE:
        return Step(min(change, DAC_CODES - 1), change == DAC_CODES)
    if change == 0:
        return Step(0, True)
    return Step(change - 1, False)


def trim_step(decide, first_value):
    """Trim code that the walk from code 0 holds: the first code whose
    decision differs from first_value. A decision of the other value at
    code 0 sends the walk off the bottom, and no change sends it to the top;
    both end in the time-out flag."""
    if decide(0) != first_value:
        return Step(0, True)
    change = first_change(decide, TRIM_CODES, first_value)
    if change == TRIM_CODES:
        return Step(TRIM_CODES - 1, True)
    return Step(change, False)


# ---------------------------------------------------------------------------
# Transistor runs
# ---------------------------------------------------------------------------

def cal_include(code, select, up, down, vdd):
    for name, value, top in (("code", code, DAC_CODES), ("up", up, TRIM_CODES),
                             ("dn", down, TRIM_CODES), ("sel", select, 4)):
        if isinstance(value, bool) or int(value) != value or not 0 <= value < top:
            raise ValueError(f"{name} {value!r} lies outside 0..{top - 1}")
    lines = [f"Vcode{bit} code{bit} 0 {vdd if (code >> bit) & 1 else 0:.4f}"
             for bit in range(8)]
    lines += [f"V{name}{bit} {name}{bit} 0 {vdd if (value >> bit) & 1 else 0:.4f}"
              for name, value in (("up", up), ("dn", down)) for bit in range(5)]
    lines += [f"Vsel1 sel1 0 {vdd if select & 2 else 0:.4f}",
              f"Vsel0 sel0 0 {vdd if select & 1 else 0:.4f}"]
    return "\n".join(lines)


class Slicer:
    """The calibration slicer of benches/lane/cal.sp at one corner, with
    one set of mismatch values; each decision is one short transistor run."""

    def __init__(self, folder, mismatch_text, vdd):
        self.folder = folder
        self.mismatch_text = mismatch_text
        self.vdd = vdd
        self.runs = 0
        self.decisions = {}

    def decide(self, code, select, up=0, down=0):
        key = (code, select, up, down)
        if key not in self.decisions:
            self.decisions[key] = self.run(*key)
        return self.decisions[key]

    def run(self, code, select, up, down):
        name = f"sel{select}_code{code:03d}_up{up:02d}_dn{down:02d}"
        found = deck.run(CAL_DECK, self.folder / name,
                         {"mismatch.inc": self.mismatch_text,
                          "cal.inc": cal_include(code, select, up, down, self.vdd)},
                         timeout=60 * 60)
        self.runs += 1
        for key in ("q", "inp", "inn"):
            if key not in found:
                raise SpiceError(f"{name}: no measure {key}")
        return int(found["q"] > self.vdd / 2)


def calibrate(folder, mismatch_text, vdd):
    """Offset code of the calibration slicer, then the pull-up code on
    vcal_up and the pull-down code on vcal_dn against v50 at that offset
    code, each from the slicer's own decisions. Returns (offset, up, down,
    runs)."""
    slicer = Slicer(folder, mismatch_text, vdd)
    offset = offset_step(lambda code: slicer.decide(code, V50))

    # vcal_up rises with the pull-up code; vcal_dn falls with the pull-down
    # code against the pull-up copy held at the found code
    up = trim_step(lambda code: slicer.decide(offset.code, VCAL_UP, up=code), 0)
    down = trim_step(lambda code: slicer.decide(offset.code, VCAL_DN,
                                                up=up.code, down=code), 1)
    return offset, up, down, slicer.runs
