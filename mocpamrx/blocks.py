# ---------------------------------------------------------------------------
# blocks.py: block figures, model cases and timing margins at one corner
# ---------------------------------------------------------------------------
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import (calibration, ctle, dac, deck, delay, front_noise, lane, logic, model,
               slicer, slicer_noise, termination)
from . import extract, pam4
from .link import Codes
from .pwl import pwl
from .spice import SpiceError

# Each trace has its own pulse deck, and the two run side by side. A run
# starts from its operating point, so its first symbol is sent one clock
# period in and every symbol with a whole history can be fitted.
PULSE_DECKS   = {"long": "blocks/pulse_long.sp", "short": "blocks/pulse_short.sp"}
PULSE_VECTOR  = "v(inp0,inn0)"
PULSE_T0      = lane.PERIOD

# The halves of 512 fitted symbols gave short-trace margins up to 0.3 UI
# apart at tt, and those of 1,024 agreed within 0.01 UI. The 1,024 symbols
# are sent as two runs a trace side by side, which halves the bench's wall
# time and gives the two halves.
PULSE_FITTED  = 1024
PULSE_RUNS    = 2
PULSE_LEAD    = 40          # symbols before the last fit start
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.M)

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

def pulse_stimulus(levels, vdd):
    """TX clock and data of the pulse decks and their stop time. tclkb
    starts high, the complement of tclk, so that the serialisers' latches
    have an operating point."""
    t_stop = PULSE_T0 + len(levels) * lane.UI
    ramp = lane.EDGE / 0.8
    lines = [f".param tstop={t_stop:.6e}"]
    for name, low, high in (("tclk", 0.0, vdd), ("tclkb", vdd, 0.0)):
        lines.append(lane.source(name, name,
                                 f"PULSE({low:.4f} {high:.4f} {lane.PERIOD - ramp / 2:.5e} "
                                 f"{ramp:.5e} {ramp:.5e} {lane.UI - ramp:.5e} "
                                 f"{lane.PERIOD:.5e})"))
    msb, lsb = pam4.driver_bits(levels)
    for name, bits in (("dm", msb), ("dl", lsb)):
        for phase in (0, 1):
            lines.append(lane.source(f"{name}{phase}", f"{name}{phase}",
                                     pwl(bits[phase::2], lane.PERIOD, lane.EDGE,
                                         PULSE_T0 - lane.UI / 2, lambda bit: bit * vdd)))
    return "\n".join(lines), t_stop


def pulse_seconds(log, name):
    """ngspice's analysis time of one pulse run from its log, in elapsed
    seconds, which exceed its CPU seconds on a loaded machine."""
    found = ANALYSIS_TIME.search(log)
    if found is None:
        raise SpiceError(f"{name}: the log gives no analysis time")
    return float(found.group(1))


def pulse_run(ctx, term_codes, fitted=PULSE_FITTED, runs=PULSE_RUNS):
    """PulseFit of each trace from its own settled PRBS runs, which fit at
    least `fitted` symbols together and are its halves when there are two,
    with the runs' analysis time among its figures."""
    each = -(-fitted // runs) + PULSE_LEAD
    sequence = lane.symbols(runs * each)
    codes = [lane.static(f"{prefix}{k}", (value >> k) & 1, ctx.vdd, settled=True)
             for prefix, value in (("up", term_codes[0]), ("dn", term_codes[1]))
             for k in range(5)]
    jobs = [(trace, index) for trace in PULSE_DECKS for index in range(runs)]

    def run(job):
        trace, index = job
        levels = sequence[index * each:(index + 1) * each]
        stimulus, t_stop = pulse_stimulus(levels, ctx.vdd)
        folder = ctx.folder / (f"pulse_{trace}" if runs == 1 else f"pulse_{trace}{index + 1}")
        deck.run(PULSE_DECKS[trace], folder,
                 {"stimulus.inc": stimulus, "codes.inc": "\n".join(codes)},
                 timeout=ctx.timeout)
        seconds = pulse_seconds((folder / "ngspice.log").read_text(), folder.name)
        t, columns = deck.read_waveform(folder / "pulse.dat", [PULSE_VECTOR], t_stop)
        return (t, columns[PULSE_VECTOR], levels, t_stop - lane.UI), seconds

    with ThreadPoolExecutor(len(jobs)) as pool:
        done = dict(zip(jobs, pool.map(run, jobs)))
    out = {}
    for trace in PULSE_DECKS:
        streams = [done[trace, index][0] for index in range(runs)]
        try:
            fit = extract.fit_runs(streams, PULSE_T0, lane.UI, lane.PULSE_CURSORS, fitted,
                                   span=lane.SPAN_CURSORS)
        except ValueError as exc:
            raise SpiceError(f"pulse_{trace}: {exc}") from exc
        fit.figures["analysis_seconds"] = sum(done[trace, index][1] for index in range(runs))
        out[trace] = fit
    return out


# ---------------------------------------------------------------------------
# Model and margins
# ---------------------------------------------------------------------------

# The blocks bench has no mismatch and no trip runs, so each slicer's table
# is the DAC voltage against v50 through the design ratio G of its pairs.
G_DESIGN = 3.5


def design_thresholds(dac_table, vdd):
    return np.tile(G_DESIGN * (np.asarray(dac_table) - vdd / 2), (6, 1))


# The RTL trains on each trace's model once a seed of its noise draws; the
# first seed's codes set the margin, and the spread of the trained instants
# over the seeds is the training's repeatability.
SEEDS = (1, 2, 3)


def train(case, folder, trace, seed):
    trained = logic.train_on_model(case, folder / f"logic_{trace}_seed{seed}", seed=seed)
    codes = Codes(thresholds=[int(c) for c in trained["thresholds"]],
                  delay=int(trained["delay"]),
                  term_up=int(trained["term_up"]),
                  term_dn=int(trained["term_dn"]),
                  boost=1 if trace == "long" else 0)
    return codes, sum(bool(v) for v in trained["flags"].values())


def repeatability(case, delays):
    """Largest move of either phase's trained instant from the first seed's (s)."""
    instants = np.unwrap(np.asarray(case["instants_s"]), period=2 * case["ui_s"], axis=0)
    chosen = instants[list(delays)]
    return float(np.abs(chosen - chosen[0]).max())


def margins(ctx, pulses, instants, thresholds, legs, noise, skew):
    """Timing margin of each trace at the codes the RTL trains on its model,
    and of each half of its pulse run at the same codes."""
    out, tubs, cases = {}, {}, {}
    for trace, pulse in pulses.items():
        case = lane.model_case(ctx, trace, *pulse.fit, instants, thresholds, legs,
                               noise, skew)
        case["source"] = (f"blocks bench at {ctx.corner}, schematic (pulse run, "
                          f"delay table, DAC table, termination tables, slicer "
                          f"and front-end noise)")
        (ctx.folder / f"case_{trace}.json").write_text(json.dumps(case))
        cases[trace] = case

    with ThreadPoolExecutor(len(SEEDS) * len(cases)) as pool:
        jobs = {(trace, seed): pool.submit(train, case, ctx.folder, trace, seed)
                for trace, case in cases.items() for seed in SEEDS}
        trained = {key: job.result() for key, job in jobs.items()}

    spread = []
    for trace, case in cases.items():
        codes, flags = trained[trace, SEEDS[0]]
        repeat = repeatability(case, [trained[trace, seed][0].delay for seed in SEEDS])
        margin, budget = model.timing_margin(case, codes, repeatability_s=repeat)
        out[f"margin_{trace}_ui"] = margin
        for name, value in budget.items():
            out[f"margin_{trace}_{name}"] = value
        out[f"training_flags_{trace}"] = flags
        out[f"training_delays_{trace}"] = float(len({trained[trace, seed][0].delay
                                                     for seed in SEEDS}))
        halves = []
        for index, fit in enumerate(pulses[trace].halves, start=1):
            half = lane.model_case(ctx, trace, *fit, instants, thresholds, legs,
                                   noise, skew)
            halves.append(model.timing_margin(half, codes, repeatability_s=repeat)[0])
            out[f"margin_{trace}_half{index}_ui"] = halves[-1]
        spread.append(abs(halves[0] - halves[1]))
        tubs[trace] = model.bathtub(case, codes)
    out["margin_halves_ui"] = max(spread)
    model.bathtub_plot(tubs, ctx.folder / "bathtub.png",
                       f"bathtub at the trained codes, {ctx.corner} (model)")
    return out


def main():
    ctx = lane.Context("blocks")
    cpu_start = deck.cpu_seconds()
    deck.signoff_files()

    # independent block runs, side by side; the pulse runs take longest, so
    # they start as soon as the calibration slicer has found the trim codes,
    # beside the front end's noise and the CTLE at those codes
    with ThreadPoolExecutor(9) as pool:
        jobs = {
            "term": pool.submit(term_figures, ctx),
            "dac": pool.submit(dac.measure, ctx.corner, ctx.folder / "dac"),
            "delay": pool.submit(delay_figures, ctx),
            "slicer": pool.submit(slicer.measure, ctx.corner, ctx.folder / "slicer"),
            "slicer_noise": pool.submit(slicer_noise.measure, ctx.corner,
                                        ctx.folder / "slicer_noise", ctx.timeout),
            "clk_rx": pool.submit(ctle.clk_rx_run, ctx.folder / "clk_rx", ctx.vdd,
                                  ctx.timeout),
        }
        term, tables = jobs.pop("term").result()
        term_codes = (int(term["term_up_code"]), int(term["term_dn_code"]))
        pulse_job = pool.submit(pulse_run, ctx, term_codes)
        noise_job = pool.submit(front_noise.measure, lane.NOISE_DECK, ctx.folder / "noise",
                                front_noise.include(term_codes, ctx.vdd), ctx.timeout)
        ctle_job = pool.submit(ctle.ctle_run, ctx.folder / "ctle", ctx.vdd,
                               term_codes, ctx.timeout)
        results = {name: job.result() for name, job in jobs.items()}
        results["ctle"] = ctle_job.result()
        results["ctle"].update(results.pop("clk_rx"))
        pulses, front = pulse_job.result(), noise_job.result()
    figures_dac, dac_table = results["dac"]
    figures_delay, line = results["delay"]
    results["dac"], results["delay"], results["term"] = figures_dac, figures_delay, term

    # model cases and margins; clk180 rises on the line's falling edge, which
    # enters half a period after the rising one
    instants = np.mod(line + np.array([0.0, lane.UI]), lane.PERIOD)
    # Without the lane's anchors the skew is estimated from the line's own
    # delay at mid-code, with the receiver and phase splitter less the CTLE.
    skew = line[lane.Codes().delay, 0] + lane.CLOCK_OVERHEAD
    slicer_v = results["slicer_noise"]["slicer_noise_mv"] * 1e-3
    noise = math.hypot(front.front_noise_v_rms, slicer_v)
    out = margins(ctx, pulses, instants, design_thresholds(dac_table, ctx.vdd),
                  (tables.up_ohm, tables.dn_ohm), noise, skew)
    out["clock_data_skew_ps"] = skew * 1e12

    for name, keys in PRINTED.items():
        for key in keys:
            if key not in results[name]:
                raise SpiceError(f"blocks: the {name} run gave no {key}")
            print(f"{key} = {float(results[name][key]):.6g}")
    for key, value in results["slicer_noise"].items():
        print(f"{key} = {float(value):.6g}")
    for line_out in front.figures():
        print(line_out)
    print(f"noise_mv = {noise * 1e3:.6g}")
    for trace, pulse in pulses.items():
        for key, value in pulse.figures.items():
            print(f"pulse_{trace}_{key} = {float(value):.6g}")
    for key, value in out.items():
        print(f"{key} = {float(value):.6g}")
    print(f"cpu_seconds = {deck.cpu_seconds() - cpu_start:.6g}")
    deck.print_cpu_parts()


if __name__ == "__main__":
    sys.exit(main())
