# ---------------------------------------------------------------------------
# blocks.py: block figures at one corner
# ---------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import dac, delay, termination
from .spice import ROOT, corner_name

# Figures the sign-off rows read, and the trim codes beside them
PRINTED = {
    "term": ("term_ohm", "term_up_code", "term_dn_code", "term_up_timeout",
             "term_dn_timeout", "term_ohm_8ghz", "term_power_mw"),
    "dac": ("dac_low_pct", "dac_high_pct", "dac_min_step_lsb", "dac_lsb_pct"),
    "delay": ("delay_step_ps", "delay_range_ps", "delay_code0_ps",
              "delay_duty_shift_ps"),
}


def main():
    corner = corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR")
                  or ROOT / "build" / "blocks" / corner)

    # three independent block runs, side by side
    with ThreadPoolExecutor(3) as pool:
        jobs = {
            "term": pool.submit(termination.figures, corner, folder / "term"),
            "dac": pool.submit(lambda: dac.measure(corner, folder / "dac")[0]),
            "delay": pool.submit(lambda: delay.measure(corner,
                                                       folder / "delay")[1]),
        }
        results = {name: job.result() for name, job in jobs.items()}

    for name, keys in PRINTED.items():
        for key in keys:
            if key not in results[name]:
                raise SystemExit(f"blocks: the {name} run gave no {key}")
            print(f"{key} = {float(results[name][key]):.6g}")


if __name__ == "__main__":
    sys.exit(main())
