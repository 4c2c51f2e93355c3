# ---------------------------------------------------------------------------
# blocks.py: block figures, model cases and timing margins at one corner
# ---------------------------------------------------------------------------
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import (calibration, clock_spacing, ctle, dac, deck, delay, front_noise, kick,
               lane, logic, model, slicer, slicer_noise, termination)
from . import extract, pam4
from .link import EYE_OF_SLICER, Codes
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
    "ctle": ("ctle_gain", "ctle_gain_boost0", "ctle_boost_8g_db", "ctle_boost0_8g_db",
             "ctle_peak_ghz", "ctle_step_low_mv", "ctle_step_mid_mv", "ctle_step_high_mv",
             "ctle_outer_ratio", "ctle_cm_error_mv", "ctle_power_mw",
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
# first seed's codes set the margin, and the spread of the sampling offsets
# trained with the seeds, wrapped to a UI, is the training's repeatability.
SEEDS = (1, 2, 3)

# The halves of each pulse run are also compared at the front end's design
# noise, where the noise no longer pins every margin.
DESIGN_NOISE = 2.0e-3       # V rms


def train(case, folder, trace, seed):
    trained = logic.train_on_model(case, folder / f"logic_{trace}_seed{seed}", seed=seed)
    codes = Codes(thresholds=[int(c) for c in trained["thresholds"]],
                  delay=int(trained["delay"]),
                  term_up=int(trained["term_up"]),
                  term_dn=int(trained["term_dn"]),
                  boost=1 if trace == "long" else 0)
    return codes, sum(bool(v) for v in trained["flags"].values())


def train_cases(cases, folder, seeds=SEEDS):
    """(codes, flag count) of every trace and seed, trainings side by side."""
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(len(seeds) * len(cases)) as pool:
        jobs = {(trace, seed): pool.submit(train, case, folder, trace, seed)
                for trace, case in cases.items() for seed in seeds}
        return {key: job.result() for key, job in jobs.items()}


class Tables:
    """The corner's tables that every model case of the bench shares."""

    def __init__(self, ctx, instants, thresholds, legs, skew):
        self.ctx, self.instants, self.thresholds = ctx, instants, thresholds
        self.legs, self.skew = legs, skew

    def case(self, trace, fit, noise):
        case = lane.model_case(self.ctx, trace, *fit, self.instants, self.thresholds,
                               self.legs, noise, self.skew)
        case["source"] = (f"blocks bench at {self.ctx.corner}, schematic (pulse run, "
                          f"delay table, DAC table, termination tables, slicer "
                          f"and front-end noise)")
        return case


# ---------------------------------------------------------------------------
# Noise of each slicer
# ---------------------------------------------------------------------------

def outer_codes(codes):
    """(low, high) outer threshold codes of a training, each the mean of
    its eye's two slicers rounded down."""
    eyes = np.asarray(EYE_OF_SLICER)
    chosen = np.asarray(codes.thresholds)
    low, high = (int(chosen[eyes == eye].sum()) // 2 for eye in (0, 2))
    if not low < lane.MID_CODE < high:
        raise SpiceError(f"blocks: outer codes {low} and {high} do not lie either "
                         f"side of mid-code")
    return low, high


def slicer_noise_of(front_v, balance_v, low_v, high_v):
    """Total noise of each slicer (V rms): the front end's and the slicer's
    own at its operating point, in power. The lower eye's slicers sit at
    the lower outer threshold, the middle ones near balance."""
    own = {0: low_v, 1: balance_v, 2: high_v}
    values = [math.hypot(front_v, own[int(eye)]) for eye in EYE_OF_SLICER]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise SpiceError(f"blocks: slicer noise {values} is not positive and finite")
    return values


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

def margins(ctx, pulses, tables, noise, spread):
    """Timing margin of each trace at the codes the RTL trains on its model
    with each slicer's own noise, the clock spacing that mismatch leaves
    (3 sigma, s) outside the bathtub; and each half of its pulse run at the
    same codes, at that noise and at the design noise."""
    out, tubs = {}, {}
    cases = {trace: tables.case(trace, pulse.fit, noise) for trace, pulse in pulses.items()}
    design = {trace: tables.case(trace, pulse.fit, DESIGN_NOISE)
              for trace, pulse in pulses.items()}
    for trace, case in cases.items():
        (ctx.folder / f"case_{trace}.json").write_text(json.dumps(case))
    trained = train_cases(cases, ctx.folder / "train")
    trained_design = train_cases(design, ctx.folder / "train_design", SEEDS[:1])

    spreads = {"noise": [], "design": []}
    for trace, case in cases.items():
        codes, flags = trained[trace, SEEDS[0]]
        repeat = model.repeatability(case, [trained[trace, seed][0].delay for seed in SEEDS])
        margin, budget = model.timing_margin(case, codes, repeatability_s=repeat,
                                             spacing_spread_s=spread)
        out[f"margin_{trace}_ui"] = margin
        for name, value in budget.items():
            out[f"margin_{trace}_{name}"] = value
        out[f"training_flags_{trace}"] = flags
        out[f"training_delays_{trace}"] = float(len({trained[trace, seed][0].delay
                                                     for seed in SEEDS}))
        tubs[trace] = model.bathtub(case, codes)

        # front-end figures at one node, the slicer input, which is the
        # CTLE output through the mission gates while no stage stands between
        design_codes, _ = trained_design[trace, SEEDS[0]]
        eye = model.target_eye_height(case)
        out[f"h1_{trace}_pct"] = 100 * model.first_post_cursor(case, codes)
        out[f"h1_{trace}_design_pct"] = 100 * model.first_post_cursor(design[trace],
                                                                      design_codes)
        out[f"eye_{trace}_free_mv"] = eye * 1e3
        out[f"eye_noise_ratio_{trace}"] = eye / max(noise)

        # halves at the bench's noise and at the design noise
        out[f"margin_{trace}_design_ui"] = model.timing_margin(
            design[trace], design_codes, repeatability_s=0.0, spacing_spread_s=spread)[0]
        for label, level, chosen, repeat_s in (("noise", noise, codes, repeat),
                                               ("design", DESIGN_NOISE, design_codes, 0.0)):
            halves = []
            for index, fit in enumerate(pulses[trace].halves, start=1):
                half = tables.case(trace, fit, level)
                halves.append(model.timing_margin(half, chosen, repeatability_s=repeat_s,
                                                  spacing_spread_s=spread)[0])
                suffix = "" if label == "noise" else "_design"
                out[f"margin_{trace}_half{index}{suffix}_ui"] = halves[-1]
            spreads[label].append(abs(halves[0] - halves[1]))
    out["margin_halves_ui"] = max(spreads["noise"])
    out["margin_halves_design_ui"] = max(spreads["design"])
    model.bathtub_plot(tubs, ctx.folder / "bathtub.png",
                       f"bathtub at the trained codes, {ctx.corner} (model)")
    return out


def main():
    ctx = lane.Context("blocks")
    cpu_start = deck.cpu_seconds()
    deck.signoff_files()

    # independent block runs, side by side; the pulse runs take longest, so
    # they start as soon as the calibration slicer has found the trim codes,
    # beside the front end's noise, the CTLE and the kick bench at those codes
    with ThreadPoolExecutor(10) as pool:
        table_job = pool.submit(slicer_noise.run_table, ctx.folder / "slicer_noise_table",
                                ctx.timeout)
        jobs = {
            "term": pool.submit(term_figures, ctx),
            "dac": pool.submit(dac.measure, ctx.corner, ctx.folder / "dac"),
            "delay": pool.submit(delay_figures, ctx),
            "slicer": pool.submit(slicer.measure, ctx.corner, ctx.folder / "slicer"),
            "clk_rx": pool.submit(ctle.clk_rx_run, ctx.folder / "clk_rx", ctx.vdd,
                                  ctx.timeout),
        }
        noise_table = table_job.result()
        jobs["slicer_noise"] = pool.submit(slicer_noise.measure, ctx.corner,
                                           ctx.folder / "slicer_noise", ctx.timeout,
                                           table=noise_table)
        term, tables = jobs.pop("term").result()
        term_codes = (int(term["term_up_code"]), int(term["term_dn_code"]))
        pulse_job = pool.submit(pulse_run, ctx, term_codes)
        noise_job = pool.submit(front_noise.measure, lane.NOISE_DECK, ctx.folder / "noise",
                                front_noise.include(term_codes, ctx.vdd), ctx.timeout)
        ctle_job = pool.submit(ctle.ctle_run, ctx.folder / "ctle", ctx.vdd,
                               term_codes, ctx.timeout)
        kick_job = pool.submit(kick.measure, ctx.folder / "kick", ctx.vdd, term_codes,
                               timeout=ctx.timeout)
        results = {name: job.result() for name, job in jobs.items()}
        results["ctle"] = ctle_job.result()
        results["ctle"].update(results.pop("clk_rx"))
        pulses, front = pulse_job.result(), noise_job.result()
        results["kick"] = kick_job.result()
    figures_dac, dac_table = results["dac"]
    figures_delay, line = results["delay"]
    results["dac"], results["delay"], results["term"] = figures_dac, figures_delay, term

    # model tables; clk180 rises on the line's falling edge, which enters
    # half a period after the rising one. Without the lane's anchors the
    # skew is estimated from the line's own delay at mid-code, with the
    # receiver and phase splitter less the CTLE.
    instants = np.mod(line + np.array([0.0, lane.UI]), lane.PERIOD)
    skew = line[lane.Codes().delay, 0] + lane.CLOCK_OVERHEAD
    model_tables = Tables(ctx, instants, design_thresholds(dac_table, ctx.vdd),
                          (tables.up_ohm, tables.dn_ohm), skew)

    # The outer slicers' noise is taken at the outer codes that the RTL
    # trains on the long trace's model with the balance noise, and the clock
    # spacing at its delay code; each serves both traces.
    balance_v = results["slicer_noise"]["slicer_noise_mv"] * 1e-3
    first = {"long": model_tables.case("long", pulses["long"].fit,
                                       math.hypot(front.front_noise_v_rms, balance_v))}
    first_codes, _ = train_cases(first, ctx.folder / "train_balance", SEEDS[:1])["long", SEEDS[0]]
    low_code, high_code = outer_codes(first_codes)
    with ThreadPoolExecutor(3) as pool:
        outer_jobs = {
            name: pool.submit(slicer_noise.measure_outer, ctx.corner,
                              ctx.folder / f"slicer_noise_{name}",
                              float(dac_table[code]) - ctx.vdd / 2, ctx.timeout,
                              noise_table)
            for name, code in (("lower", low_code), ("upper", high_code))}
        spacing_job = pool.submit(clock_spacing.measure, ctx.folder / "clock_spacing",
                                  ctx.vdd, first_codes.delay, term_codes,
                                  timeout=ctx.timeout)
        outer = {name: job.result() for name, job in outer_jobs.items()}
        results["clock_spacing"] = spacing_job.result()
    noise = slicer_noise_of(front.front_noise_v_rms, balance_v,
                            outer["lower"]["slicer_noise_outer_mv"] * 1e-3,
                            outer["upper"]["slicer_noise_outer_mv"] * 1e-3)
    spread = results["clock_spacing"]["spacing_spread_ps"] * 1e-12
    out = margins(ctx, pulses, model_tables, noise, spread)
    out["clock_data_skew_ps"] = skew * 1e12
    out["outer_code_low"], out["outer_code_high"] = low_code, high_code
    out["rejected_passes"] = sum(pulse.rejected_passes for pulse in pulses.values())

    for name, keys in PRINTED.items():
        for key in keys:
            if key not in results[name]:
                raise SpiceError(f"blocks: the {name} run gave no {key}")
            print(f"{key} = {float(results[name][key]):.6g}")
    for name in ("slicer_noise", "kick", "clock_spacing"):
        for key, value in results[name].items():
            print(f"{key} = {float(value):.6g}")
    for name, figures in outer.items():
        for key, value in figures.items():
            print(f"{key.replace('outer', name)} = {float(value):.6g}")
    print(f"slicer_noise_outer_mv = "
          f"{max(f['slicer_noise_outer_mv'] for f in outer.values()):.6g}")
    for line_out in front.figures():
        print(line_out)
    for index, value in enumerate(noise):
        print(f"noise_slicer{index}_mv = {value * 1e3:.6g}")
    print(f"noise_mv = {max(noise) * 1e3:.6g}")
    for trace, pulse in pulses.items():
        for key, value in pulse.figures.items():
            print(f"pulse_{trace}_{key} = {float(value):.6g}")
    for key, value in out.items():
        print(f"{key} = {float(value):.6g}")
    print(f"cpu_seconds = {deck.cpu_seconds() - cpu_start:.6g}")
    deck.print_cpu_parts()


if __name__ == "__main__":
    sys.exit(main())
