# ---------------------------------------------------------------------------
# blocks.py: block figures, model cases and timing margins at one corner
# ---------------------------------------------------------------------------
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import (calibration, ctle, dac, deck, delay, lane, logic, model, slicer,
               termination)
from .link import Codes
from .spice import SpiceError

PULSE_DECK = "blocks/pulse.sp"
PULSE_SYMBOLS = 112

# The lane's later fit start left 62 symbols of this run for 24 cursors, and
# the short trace's margin at tt fell from +0.33 to -0.19 UI on the same
# pulse run, so the pulse run keeps its fit from symbol 24.
FIT_START = 24
TRACES = {"long": "v(inp0_long,inn0_long)", "short": "v(inp0_short,inn0_short)"}

# Figures the sign-off rows read, and the trim codes beside them
PRINTED = {
    "term": ("term_ohm", "term_up_code", "term_dn_code", "term_up_timeout",
             "term_dn_timeout", "term_up_code_table", "term_dn_code_table",
             "term_ohm_8ghz", "term_power_mw", "cal_offset_code",
             "cal_offset_timeout", "cal_runs"),
    "dac": ("dac_low_pct", "dac_high_pct", "dac_min_step_lsb", "dac_lsb_pct"),
    "slicer": ("slicer_memory_mv", "slicer_kickback_mv", "slicer_kickback_residue_mv",
               "slicer_g", "slicer_regen_ps", "slicer_power_uw"),
    "ctle": ("ctle_gain", "ctle_peak_ghz", "ctle_cm_error_mv", "ctle_power_mw",
             "ctle_dac_slack_mv", "clk_rx_duty_error_ps"),
    "delay": ("delay_step_ps", "delay_step_rise_ps", "delay_step_fall_ps",
              "delay_step_ratio", "delay_range_ps", "delay_negative_steps",
              "delay_code0_ps", "delay_duty_shift_ps", "delay_spacing_min_ps",
              "delay_spacing_max_ps"),
}


# ---------------------------------------------------------------------------
# Delay line
# ---------------------------------------------------------------------------

def delay_figures(ctx):
    """Step, range and high-phase figures of clk_delay from its stepped
    table, which is also written to the run folder and returned."""
    table = lane.delay_table(ctx)
    rise, fall = list(table[:, 0] * 1e12), list(table[:, 1] * 1e12)
    (ctx.folder / "delay_table.csv").write_text(delay.table_text(rise, fall))
    return delay.edge_figures(rise, fall), table


# ---------------------------------------------------------------------------
# Termination trim on the calibration slicer
# ---------------------------------------------------------------------------

def nominal_mismatch():
    """The lane's mismatch parameters, every one at zero."""
    return lane.mismatch_include({name: dict.fromkeys(params, 0.0)
                                  for name, params in lane.mismatch().items()})


def term_figures(ctx):
    """Offset code of a slicer without mismatch, the trim codes that it
    finds on the replicas, and the termination at those codes."""
    offset, up, down, runs = calibration.calibrate(ctx.folder / "cal",
                                                   nominal_mismatch(), ctx.vdd)
    figures, tables = termination.figures(
        ctx.corner, ctx.folder / "term",
        found=((up.code, up.timed_out), (down.code, down.timed_out)))
    figures.update(cal_offset_code=offset.code,
                   cal_offset_timeout=int(offset.timed_out), cal_runs=runs)
    return figures, tables


# ---------------------------------------------------------------------------
# Pulse responses of both traces
# ---------------------------------------------------------------------------

def pulse_run(ctx, term_codes):
    levels = lane.symbols(PULSE_SYMBOLS)
    stimulus, t_stop = lane.stimulus_include(levels, ctx.vdd)
    codes = []
    for prefix, value in (("up", term_codes[0]), ("dn", term_codes[1])):
        codes += [lane.static(f"{prefix}{k}", (value >> k) & 1, ctx.vdd)
                  for k in range(5)]
    folder = ctx.folder / "pulse"
    deck.run(PULSE_DECK, folder, {"stimulus.inc": stimulus,
                                  "codes.inc": "\n".join(codes)},
             timeout=ctx.timeout)
    t, columns = deck.read_waveform(folder / "pulse.dat", list(TRACES.values()),
                                    t_stop)
    return {trace: lane.link_fit(t, columns[name], levels, t_stop - lane.UI, FIT_START)
            for trace, name in TRACES.items()}


# ---------------------------------------------------------------------------
# Model and margins
# ---------------------------------------------------------------------------

# The blocks bench has no mismatch and no trip runs, so each slicer's table
# is the DAC voltage against v50 through the design ratio G of its pairs.
G_DESIGN = 3.5


def design_thresholds(dac_table, vdd):
    return np.tile(G_DESIGN * (np.asarray(dac_table) - vdd / 2), (6, 1))


def margins(ctx, fits, instants, thresholds, legs, noise, skew):
    """Timing margin of each trace at the codes the RTL trains on its model."""
    out, tubs = {}, {}
    for trace, (fit, compression) in fits.items():
        case = lane.model_case(ctx, trace, fit, compression, instants,
                               thresholds, legs, noise, skew)
        case["source"] = (f"blocks bench at {ctx.corner}, schematic (pulse run, "
                          f"delay table, DAC table, termination tables)")
        (ctx.folder / f"case_{trace}.json").write_text(json.dumps(case))
        trained = logic.train_on_model(case, ctx.folder / f"logic_{trace}")
        codes = Codes(thresholds=[int(c) for c in trained["thresholds"]],
                      delay=int(trained["delay"]),
                      term_up=int(trained["term_up"]),
                      term_dn=int(trained["term_dn"]),
                      boost=1 if trace == "long" else 0)
        margin, budget = model.timing_margin(case, codes)
        out[f"margin_{trace}_ui"] = margin
        for name, value in budget.items():
            out[f"margin_{trace}_{name}"] = value
        out[f"training_flags_{trace}"] = sum(bool(v) for v in trained["flags"].values())
        tubs[trace] = model.bathtub(case, codes)
    model.bathtub_plot(tubs, ctx.folder / "bathtub.png",
                       f"bathtub at the trained codes, {ctx.corner} (model)")
    return out


def main():
    ctx = lane.Context("blocks")
    cpu_start = deck.cpu_seconds()
    deck.signoff_files()

    # independent block runs, side by side
    with ThreadPoolExecutor(4) as pool:
        jobs = {
            "term": pool.submit(term_figures, ctx),
            "dac": pool.submit(dac.measure, ctx.corner, ctx.folder / "dac"),
            "delay": pool.submit(delay_figures, ctx),
            "slicer": pool.submit(slicer.measure, ctx.corner, ctx.folder / "slicer"),
        }
        results = {name: job.result() for name, job in jobs.items()}
    figures_dac, dac_table = results["dac"]
    figures_delay, line = results["delay"]
    term, tables = results["term"]
    results["dac"], results["delay"], results["term"] = figures_dac, figures_delay, term
    term_codes = (int(term["term_up_code"]), int(term["term_dn_code"]))

    # pulse responses of both traces, the noise at the slicer input, and the
    # CTLE and clock receiver on their own decks, side by side
    with ThreadPoolExecutor(4) as pool:
        pulse_job = pool.submit(pulse_run, ctx, term_codes)
        noise_job = pool.submit(lane.front_noise, ctx, lane.Codes(term=term_codes))
        ctle_job = pool.submit(ctle.ctle_run, ctx.folder / "ctle", ctx.vdd,
                               term_codes, ctx.timeout)
        clk_rx_job = pool.submit(ctle.clk_rx_run, ctx.folder / "clk_rx", ctx.vdd,
                                 ctx.timeout)
        fits, noise = pulse_job.result(), noise_job.result()
        results["ctle"] = ctle_job.result()
        results["ctle"].update(clk_rx_job.result())

    # model cases and margins; clk180 rises on the line's falling edge, which
    # enters half a period after the rising one
    instants = np.mod(line + np.array([0.0, lane.UI]), lane.PERIOD)
    # Without the lane's anchors the skew is estimated from the line's own
    # delay at mid-code, with the receiver and phase splitter less the CTLE.
    skew = line[lane.Codes().delay, 0] + lane.CLOCK_OVERHEAD
    out = margins(ctx, fits, instants, design_thresholds(dac_table, ctx.vdd),
                  (tables.up_ohm, tables.dn_ohm), noise, skew)
    out["clock_data_skew_ps"] = skew * 1e12

    for name, keys in PRINTED.items():
        for key in keys:
            if key not in results[name]:
                raise SpiceError(f"blocks: the {name} run gave no {key}")
            print(f"{key} = {float(results[name][key]):.6g}")
    print(f"noise_mv = {noise * 1e3:.6g}")
    for key, value in out.items():
        print(f"{key} = {float(value):.6g}")
    print(f"cpu_seconds = {deck.cpu_seconds() - cpu_start:.6g}")


if __name__ == "__main__":
    sys.exit(main())
