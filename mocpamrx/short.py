# ---------------------------------------------------------------------------
# short.py: PRBS bench on transistors, short trace
# ---------------------------------------------------------------------------
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import dac, deck, extract, lane, logic, termination, trips
from .pwl import pwl
from .spice import SpiceError

# ---------------------------------------------------------------- timing
UI          = lane.UI
PERIOD      = lane.PERIOD
EDGE        = lane.EDGE
T0          = lane.T0
SHORT_DECK  = "short/short.sp"
TRIP_DECK   = "short/trip.sp"
NOISE_DECK  = "short/noise.sp"
BOOST_SHORT = 0

# ---------------------------------------------------------------- pattern
# The checked symbols run in SEGMENTS transients, each from the state that
# the front run ended in. Under uic the transistors' internal nodes, which
# .ic can't set, start at zero, and the kick that this gives the CTLE's
# outputs pulls v50 down by about 30 mV through the reference branch; v50
# and the thresholds take 2 ns at tt and about 4 ns at ss_hot to recover
# (doc/notes/short.rst), so WARM covers 4 ns. One segment of 256 checked
# symbols pays that warm-up once, since CI's cores, not its wall time,
# bound the bench. TAIL lets the demux and the 1:2 capture deliver the
# last word.
CHECKED     = 256
SEGMENTS    = 1
PER_SEGMENT = CHECKED // SEGMENTS
WARM        = 64
TAIL        = 24

# ---------------------------------------------------------------- front run
# The delay code visits the anchors HOLD periods each after SETTLE periods,
# and the same run gives the pulse fit of both slicer inputs.
ANCHORS     = [64, 0, 127, 32, 96, 16, 112, 48]
HOLD        = lane.HOLD
SETTLE      = 8
FRONT       = 96
FIT_START   = 24

VECTORS = (["v(xslice0.inp,xslice0.inn)", "v(xslice3.inp,xslice3.inn)",
            "v(ctlep)", "v(clk0)", "v(clk180)", "v(clk1)"]
           + [f"v(dq{s}_{k})" for s in range(6) for k in range(4)])
PHASE_INPUT = {0: "v(xslice0.inp,xslice0.inn)", 1: "v(xslice3.inp,xslice3.inn)"}
PHASE_CLOCK = {0: "v(clk0)", 1: "v(clk180)"}


def log(text):
    print(f"* {text}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# Include files of the short deck
# ---------------------------------------------------------------------------

def data_source(levels, vdd):
    """PAM4 symbols at the trace's input behind 50 ohm. The open-circuit
    levels are those of the SST driver, vdd x level / 3, so a matched
    termination gives the lane's pad levels."""
    levels = np.asarray(levels)
    if levels.size == 0 or np.any((levels < 0) | (levels > 3)):
        raise ValueError("the symbols must be PAM4 levels 0 to 3")
    return lane.source("data", "pad_tx",
                       pwl(levels, UI, EDGE, T0, lambda level: vdd * level / 3))


def clock_source(vdd):
    """8 GHz bench clock into the delay line, rising at k * PERIOD."""
    ramp = EDGE / 0.8
    text = (f"PULSE(0 {vdd:.4f} {PERIOD - ramp / 2:.5e} {ramp:.5e} {ramp:.5e} "
            f"{UI - ramp:.5e} {PERIOD:.5e})")
    return lane.source("clock", "clock", text)


def stimulus_include(levels, vdd, delay_steps=None, settled=False, save_state=False):
    """Data, clock and stop time, and the delay code stepped through
    (code, start) pairs where given. A settled run starts its supplies at
    vdd, and save_state has the deck write every node at its end."""
    t_stop = T0 + len(levels) * UI
    parts = [f".param tstop={t_stop:.6e}",
             f".param vstart={vdd if settled else 0:.4f}",
             f".param save_state={int(save_state)}",
             clock_source(vdd), data_source(levels, vdd)]
    if delay_steps:
        codes = [lane.check_code(code, 127, "delay") for code, _ in delay_steps]
        window = delay_steps[1][1] - delay_steps[0][1]
        for bit in range(7):
            stream = [(code >> bit) & 1 for code in codes]
            parts.append(f"Vdelay{bit} delay{bit} 0 " +
                         pwl(stream, window, EDGE, delay_steps[0][1],
                             lambda b: b * vdd))
    return "\n".join(parts), t_stop


# Nodes that a settled run takes from the state that the front run ends in:
# the nets between blocks and every node inside them, but not the delay
# line, whose feet settle over nanoseconds to the code in force.
STATE_NETS = tuple([f"taps{k}" for k in range(17)] +
                   ["v50", "pad_rx", "ctlep", "ctlen", "vcal_up", "vcal_dn"])


def settled_nodes(state):
    return {name: value for name, value in state.items()
            if (name.startswith("x") and not name.startswith("xdelay."))
            or name in STATE_NETS}


def initial_include(vdd, thresholds, dac_table, state=None):
    """Initial node voltages: the front run's final state where given, or
    else the ideal ladder, v50 and slicer reference holds, and in both the
    selector nodes and DAC outputs at their codes."""
    if state:
        values = settled_nodes(state)
    else:
        values = {f"taps{k}": v for k, v in enumerate(trips.ladder_taps(vdd))}
        values["v50"] = vdd / 2
        values.update({f"xslice{s}.xslicer.ref": vdd / 2 for s in range(6)})
    for s, code in enumerate(thresholds):
        nodes = trips.selector_levels(lane.check_code(code, 255, "threshold"), vdd)
        nodes.pop("vth")
        values.update({f"xslice{s}.xth.{n}": v for n, v in nodes.items()})
        values[f"xslice{s}.vth"] = float(dac_table[code])
    return ".ic " + " ".join(f"v({n})={v:.5f}" for n, v in values.items())


def run_short(ctx, name, levels, codes, dac_table, delay_steps=None, state=None,
              save_state=False):
    """One transient of the short deck; returns time and vectors by name,
    and with save_state also every node at the end of the run."""
    settled = state is not None
    stimulus, t_stop = stimulus_include(levels, ctx.vdd, delay_steps, settled,
                                        save_state)
    includes = {
        "mismatch.inc": lane.mismatch_include(ctx.values),
        "stimulus.inc": stimulus,
        "codes.inc": lane.codes_include(codes, ctx.vdd, not delay_steps, settled),
        "initial.inc": initial_include(ctx.vdd, codes.thresholds, dac_table, state),
    }
    folder = ctx.folder / name
    deck.run(SHORT_DECK, folder, includes, timeout=ctx.timeout,
             part="front" if save_state else "segments")
    t, columns = deck.read_waveform(folder / "short.dat", VECTORS, t_stop)
    if save_state:
        return t, columns, deck.take_state(folder, t_stop)
    return t, columns


# ---------------------------------------------------------------------------
# Pre-runs and model case
# ---------------------------------------------------------------------------

def front_steps():
    start = SETTLE * PERIOD
    return [(code, start + k * HOLD * PERIOD) for k, code in enumerate(ANCHORS)]


def front_noise(ctx, codes):
    """Noise at the slicer input over the slicer's aperture, with the CTLE's
    boost off (V rms)."""
    # the module's name is this function's, so it is imported here
    from .front_noise import include, measure
    found = measure(NOISE_DECK, ctx.folder / "noise", include(codes.term, ctx.vdd),
                    ctx.timeout)
    for line in found.figures():
        log(line)
    return found.front_noise_v_rms


class Prerun:
    """Tables, codes and model case of the short trace at one corner."""


def prerun(ctx):
    pre = Prerun()

    # termination and DAC tables
    with ThreadPoolExecutor(2) as pool:
        term_job = pool.submit(termination.extract, ctx.corner, ctx.folder / "term")
        dac_job = pool.submit(dac.table, ctx.corner, ctx.folder / "dac")
        term_tables, pre.dac_table = term_job.result(), dac_job.result()
    legs = (term_tables.up_ohm, term_tables.dn_ohm)
    up, dn = termination.search_codes(term_tables)
    codes = lane.Codes(term=(up.code, dn.code), boost=BOOST_SHORT)

    # trip tables beside the front run, then the line table and the noise
    levels = lane.symbols(FRONT)
    with ThreadPoolExecutor(2) as pool:
        trip_job = pool.submit(trips.measure, ctx.folder / "trips",
                               lane.mismatch_include(ctx.values), pre.dac_table,
                               ctx.vdd, TRIP_DECK)
        front_job = pool.submit(run_short, ctx, "front", levels, codes,
                                pre.dac_table, front_steps(), save_state=True)
        delay_job = pool.submit(lane.delay_table, ctx)
        noise_job = pool.submit(front_noise, ctx, codes)
        pre.tables, gains, trips_mid = trip_job.result()
        t_front, front, pre.state = front_job.result()
        line = delay_job.result()
        noise = noise_job.result()
    pre.trim = lane.offset_trim(pre.tables, trips_mid)
    pre.trim["gain"] = gains

    # sampling instants of every delay code, placed by the anchors
    instants = np.zeros((128, 2))
    pre.anchor_fit = 0.0
    for p in (0, 1):
        found = lane.anchor_instants(t_front, front[PHASE_CLOCK[p]], ctx.vdd,
                                     front_steps())
        instants[:, p], spread = lane.anchored_instants(line[:, p], ANCHORS, found)
        pre.anchor_fit = max(pre.anchor_fit, spread)

    # pulse response at the slicer inputs
    stop = T0 + (FRONT - 1) * UI
    fits = {p: lane.link_fit(t_front, front[PHASE_INPUT[p]], levels, stop, FIT_START)
            for p in (0, 1)}
    for p, ((pulse, mid, rms), _) in fits.items():
        log(f"phase {p}: pulse peak {pulse.max() * 1e3:.1f} mV at "
            f"{extract.peak_time(pulse, UI) * 1e12:.1f} ps, mid "
            f"{mid * 1e3:.2f} mV, fit residual {rms * 1e3:.2f} mV rms")
    pre.pulse_fit = max(fit[2] for fit, _ in fits.values())
    pre.latency = extract.peak_time(fits[0][0][0], UI)

    skew = lane.clock_data_skew(instants[codes.delay, 0], pre.latency,
                                line[codes.delay, 0])
    pre.case = lane.model_case(ctx, "short", fits[0][0], fits[0][1], instants,
                               pre.tables, legs, noise, skew)
    pre.case["source"] = (f"short bench pre-runs at {ctx.corner}, schematic "
                          f"(front run, trip runs, delay, DAC and termination tables)")
    (ctx.folder / "case_short.json").write_text(json.dumps(pre.case))
    return pre


# ---------------------------------------------------------------------------
# Segments and figures
# ---------------------------------------------------------------------------

def segment_symbols(levels, segment):
    start = segment * PER_SEGMENT
    return levels[start:start + WARM + PER_SEGMENT + TAIL]


def checked_window():
    start = T0 + WARM * UI
    return start, start + PER_SEGMENT * UI


def segment_figures(t, columns, part, vdd):
    """Errors, their split and the slicer-input waves of one segment."""
    start, stop = checked_window()
    streams = lane.decode(t, columns, vdd, start + 8 * UI)
    sent = part[WARM:WARM + PER_SEGMENT]
    errors, compared, shift, first = lane.compare(sent, streams)
    keep = (t >= start - 2 * UI) & (t <= stop + 2 * UI)
    return dict(errors=errors, compared=compared, latency=shift, first=first,
                split=lane.error_split(sent, streams, shift, first),
                t=t[keep], levels=part,
                inputs={p: columns[PHASE_INPUT[p]][keep] for p in (0, 1)},
                clocks={p: columns[PHASE_CLOCK[p]][keep] for p in (0, 1)})


def figures(segments, codes, flags):
    """Symbols and errors summed over the segments, the split as the lane
    prints it, and the trained codes and flags."""
    if not segments:
        raise ValueError("no segment to sum")
    keys = set(segments[0]["split"])
    if any(set(s["split"]) != keys for s in segments):
        raise ValueError("the segments split their errors differently")
    out = {"symbols": sum(s["compared"] for s in segments),
           "symbol_errors": sum(s["errors"] for s in segments)}
    for key in sorted(keys):
        out[key] = sum(s["split"][key] for s in segments)
    out["latency_symbols"] = max(s["latency"] for s in segments)
    for index, code in enumerate(codes.thresholds):
        out[f"threshold_code_{index}"] = code
    out["delay_code"] = codes.delay
    out["term_up_code"], out["term_dn_code"] = codes.term
    for name, flag in flags.items():
        out[f"flag_{name}"] = int(bool(flag))
    out["training_flags"] = sum(bool(f) for f in flags.values())
    return out


def main():
    ctx = lane.Context("short")
    cpu_start = deck.cpu_seconds()
    deck.signoff_files()
    log(f"short trace at {ctx.corner}, mismatch seed {lane.MISMATCH_SEED}")
    pre = prerun(ctx)
    cpu_prerun = deck.cpu_seconds() - cpu_start

    # training by the sequencer RTL on the model
    trained = logic.train_on_model(pre.case, ctx.folder / "logic")
    codes = lane.Codes(term=(int(trained["term_up"]), int(trained["term_dn"])),
                       delay=int(trained["delay"]),
                       thresholds=[int(c) for c in trained["thresholds"]],
                       boost=BOOST_SHORT)
    flags = {name: bool(value) for name, value in trained["flags"].items()}
    log(f"trained: delay {codes.delay}, thresholds {codes.thresholds}, "
        f"termination {codes.term}, flags {[k for k, v in flags.items() if v]}")

    # checked symbols on transistors, in segments side by side
    levels = lane.symbols(CHECKED + WARM + TAIL)

    def segment(index):
        part = segment_symbols(levels, index)
        t, columns = run_short(ctx, f"segment{index}", part, codes, pre.dac_table,
                               state=pre.state)
        return segment_figures(t, columns, part, ctx.vdd)

    cpu_symbols = deck.cpu_seconds()
    with ThreadPoolExecutor(SEGMENTS) as pool:
        segments = list(pool.map(segment, range(SEGMENTS)))
    cpu_symbols = deck.cpu_seconds() - cpu_symbols

    out = figures(segments, codes, flags)
    t_first = T0 + pre.latency
    eyes = {p: lane.joined_eye(segments, p, t_first) for p in (0, 1)}
    out.update(lane.eye_figures(eyes))
    out.update(lane.training_errors(segments, eyes, codes, pre.tables, t_first,
                                    ctx.vdd, checked_window()))
    for index in range(6):
        out[f"offset_untrimmed_mv_{index}"] = pre.trim["untrimmed"][index] * 1e3
        out[f"offset_trimmed_mv_{index}"] = pre.trim["trimmed"][index] * 1e3
    out["noise_mv"] = pre.case["noise_v_rms"] * 1e3
    out["anchor_fit_ps"] = pre.anchor_fit * 1e12
    out["pulse_fit_mv"] = pre.pulse_fit * 1e3
    out["cpu_prerun_seconds"] = cpu_prerun
    out["cpu_symbol_seconds"] = cpu_symbols
    out["cpu_seconds"] = deck.cpu_seconds() - cpu_start
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    deck.print_cpu_parts()


if __name__ == "__main__":
    main()
