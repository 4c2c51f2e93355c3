# ---------------------------------------------------------------------------
# crossed.py: block figures at the crossed corners, outside sign-off
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from . import ctle, dac, lane, slicer, spice, termination
from .delay import edge_figures

BLOCK_DECKS = ("tx", "calmux", "clk_phase")


def corner_files(folder, corner):
    """Corner header and netlist for a run outside sign-off, as signoff
    would hand them to a bench."""
    header, netlist = spice.write_corner_files(folder / "files", corner)
    vdd = spice.corner_table(corner)["vdd"]
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                      SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(vdd),
                      SIGNOFF_DIR=str(folder))
    return vdd


def run(corner, folder):
    """Every block figure at one corner; each block on its own shortest
    deck, the termination codes from the sequencer's search on its tables."""
    folder = Path(folder)
    vdd = corner_files(folder, corner)
    out = {}
    for name in BLOCK_DECKS:
        body = (spice.ROOT / "benches" / "blocks" / f"{name}.sp").read_text()
        found = spice.run(body, folder / name, corner, name)
        out.update({f"{name}.{key}": value for key, value in found.items()})

    out.update({f"dac.{k}": v for k, v in dac.measure(corner, folder / "dac")[0].items()})
    term, _ = termination.figures(corner, folder / "term")
    out.update({f"term.{k}": v for k, v in term.items()})
    codes = (int(term["term_up_code"]), int(term["term_dn_code"]))
    out.update({f"slicer.{k}": v for k, v in
                slicer.measure(corner, folder / "slicer").items()})
    out.update({f"ctle.{k}": v for k, v in
                ctle.ctle_run(folder / "ctle", vdd, codes, 20 * 60).items()})
    out.update({f"ctle.{k}": v for k, v in
                ctle.clk_rx_run(folder / "clk_rx", vdd, 20 * 60).items()})

    table = lane.delay_table(lane.Context("crossed"))
    figures = edge_figures(list(table[:, 0] * 1e12), list(table[:, 1] * 1e12))
    out.update({f"delay.{k}": v for k, v in figures.items()})
    return out


def main(argv):
    """python3 -m mocpamrx.crossed CORNER: block figures at a crossed corner
    of benches/blocks/crossed.toml."""
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m mocpamrx.crossed CORNER")
    corner = argv[0]
    if corner not in spice.crossed_corners():
        raise SystemExit(f"{corner} is not a crossed corner")
    for key, value in run(corner, spice.ROOT / "build" / "crossed" / corner).items():
        print(f"{key} = {float(value):.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
