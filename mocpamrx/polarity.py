# ---------------------------------------------------------------------------
# polarity.py: threshold sense of the calibration slicer
# ---------------------------------------------------------------------------
import sys

from . import blocks, calibration, crossed, spice

# 64 codes either side of mid-code put the threshold about 50 mV from v50
# at the threshold pair, several times any offset the trim must cancel.
LOW_CODE  = calibration.MID_CODE - 64
HIGH_CODE = calibration.MID_CODE + 64


def sense(decide):
    """'ok', 'reversed' or 'stuck' from the decisions with both inputs on
    v50 at a low and a high DAC code. A threshold below the inputs must
    read 1 and one above them 0."""
    below, above = decide(LOW_CODE), decide(HIGH_CODE)
    for value, code in ((below, LOW_CODE), (above, HIGH_CODE)):
        if value not in (0, 1):
            raise ValueError(f"decision {value!r} at code {code}")
    if (below, above) == (1, 0):
        return "ok"
    if (below, above) == (0, 1):
        return "reversed"
    return "stuck"


def main(argv):
    """python3 -m mocpamrx.polarity [CORNER]: exits 1 unless the sense is ok."""
    corner = argv[0] if argv else "tt"
    folder = spice.ROOT / "build" / "polarity" / corner
    vdd = float(crossed.corner_files(folder, corner))

    slicer = calibration.Slicer(folder, blocks.nominal_mismatch(), vdd)
    found = sense(lambda code: slicer.decide(code, calibration.V50))
    print(f"calibration slicer at {corner}, codes {LOW_CODE} and {HIGH_CODE} "
          f"on v50: {found}")
    if found == "reversed":
        print("threshold polarity reversed")
    elif found == "stuck":
        print("threshold sense stuck")
    return 0 if found == "ok" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
