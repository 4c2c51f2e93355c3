# ---------------------------------------------------------------------------
# gain.py: gain stage figures from its block deck
# ---------------------------------------------------------------------------
import sys

from . import ctle, deck, spice
from .spice import SpiceError

DECK = "blocks/rx_gain.sp"
NETLIST = spice.SPICE / "rx_gain.sp"

PRINTED = ("gain_dc", "gain_bw_ghz", "gain_peak_db", "gain_ratio_50mv",
           "gain_ratio_100mv", "gain_ratio_150mv", "gain_split_100mv",
           "gain_fast_ratio_100mv", "gain_fast_ratio_150mv", "gain_fast_split_100mv",
           "gain_cm_error_mv", "gain_power_mw", "gain_offset_mv",
           "gain_noise_out_mv", "gain_noise_in_mv")


def figures(measures, run="rx_gain"):
    """The printed figures of one run, or SpiceError when one is missing or
    is not a finite number."""
    return ctle.required(measures, PRINTED, run)


def read_log(text, run="rx_gain"):
    """Figures from the text of a run's log."""
    try:
        measures = spice.parse_measures(text)
    except ValueError as exc:
        raise SpiceError(f"{run}: unreadable figure ({exc})") from None
    return figures(measures, run)


def measure(corner, folder=None, timeout=30 * 60):
    """Every figure of the block deck at one corner. The corner files go
    under build/dev/gain/CORNER, and so does the run unless folder is given."""
    _, default = spice.hand_corner([corner], "gain")
    folder = default if folder is None else folder
    includes = {"gain.inc": f'.include "{NETLIST}"'}
    try:
        measures = deck.run(DECK, folder, includes, timeout=timeout)
    except ValueError as exc:
        raise SpiceError(f"rx_gain: unreadable figure ({exc})") from None
    return figures(measures)


def main(argv):
    """python -m mocpamrx.gain CORNER: the block figures at one corner."""
    corner = argv[0] if argv else "tt"
    for key, value in measure(corner).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
