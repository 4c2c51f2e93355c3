# ---------------------------------------------------------------------------
# logic.py: logic bench, RTL training on the model and reset test
# ---------------------------------------------------------------------------
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import logic_cases, training
from .link import BOOST_OF_TRACE, Codes, LinkModel
from .pam4 import PRBS15_PERIOD, lane_symbols

ROOT  = Path(__file__).resolve().parent.parent
RTL   = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
CASES = logic_cases.CASES

TOP         = "lane_logic"
TESTBENCH   = "logic_tb"
TEST_MODULE = "logic_bench"
TIMESCALE   = ("1ns", "1ps")
WORKERS     = 2

# PRBS15 seeds of the RTL generator (pam4_gen parameters)
MSB_SEED = 0x1357
LSB_SEED = 0x52C9

# ---------------------------------------------------------------- register map
ADDRESS = {
    "control":          0x00,
    "status":           0x01,
    "dwell":            0x02,
    "count_window":     0x03,
    "error_window":     0x04,
    "offset_limit":     0x05,
    "term_limit":       0x06,
    "step_timeout":     0x07,
    "middle_span":      0x08,
    "outer_span":       0x09,
    "threshold":        0x10,
    "delay":            0x16,
    "term":             0x17,
    "mux_sel":          0x18,
    "manual_threshold": 0x20,
    "manual_delay":     0x26,
    "manual_term":      0x27,
    "manual_mux_sel":   0x28,
    "msb_errors":       0x30,
    "symbol_errors":    0x31,
    "bits_checked":     0x32,
    "rx_word":          0x33,
}

CONTROL_START    = 0x1
CONTROL_BOOST    = 0x2
CONTROL_OVERRIDE = 0x4
CONTROL_CLEAR    = 0x8

STEP_NAMES = logic_cases.STEP_NAMES

# ---------------------------------------------------------------- pass limits
DELAY_TOLERANCE     = 2
RUN_TOLERANCE       = 2
THRESHOLD_TOLERANCE = 3
TERM_TOLERANCE      = 1

# fine scan codes
FINE_CODES = range(128)

# settling cycles of every point ahead of the dwell (train_seq.sv)
PIPELINE = 6

CODE_FIELDS = ("thresholds", "delay", "mux_sel", "term_up", "term_dn", "cal_en", "boost")


class LogicError(RuntimeError):
    """A run that could not be made or read."""


class ModelMissing(LogicError):
    """A case whose model file is not there yet."""


def log(text):
    print(f"* {text}", file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise LogicError(f"no {TOP}.sv under {RTL}")
    return files


def figure(text, name):
    """Whole-number figure printed once as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ---------------------------------------------------------------------------
# Words and codes
# ---------------------------------------------------------------------------

def _half_word_levels():
    bits = (np.arange(1 << 16)[:, None] >> np.arange(16)) & 1
    msb, lsb = bits[:, 1::2], bits[:, 0::2]
    return (2 * msb + (msb ^ lsb)).astype(np.int8)


# levels of every 16-bit half of a Gray word, looked up once a cycle
HALF_WORD_LEVELS = _half_word_levels()


def word_levels(word):
    """PAM4 levels of a 32-bit Gray word, symbol k in bits 2k+1 (msb) and 2k (lsb)."""
    word = int(word)
    if not 0 <= word < 1 << 32:
        raise ValueError(f"{word!r} is not a 32-bit word")
    return np.concatenate((HALF_WORD_LEVELS[word & 0xFFFF], HALF_WORD_LEVELS[word >> 16]))


# Bit weight of each decision in the testbench's 48-bit input: decision k of
# slicer s goes to demux word k // 4, bit 4 s + k % 4, and the older word
# fills bits 23..0.
DECISION_WEIGHTS = np.array([1 << (24 * (k // 4) + 4 * s + k % 4)
                             for s in range(6) for k in range(8)], dtype=np.int64)


def pack_decisions(rows):
    """48-bit testbench input of eight 0/1 decisions of each slicer, q[0] the oldest."""
    rows = np.asarray(rows)
    if rows.shape != (6, 8):
        raise ValueError(f"decisions must be 6 x 8, got shape {rows.shape}")
    return int(rows.reshape(-1) @ DECISION_WEIGHTS)


def codes_from_observed(value):
    """Codes in the testbench's observed vector, TX word shifted out."""
    fields = []
    for width in (48, 7, 12, 5, 5, 1, 1):
        fields.append(value & ((1 << width) - 1))
        value >>= width
    thresholds, delay, mux_sel, term_up, term_dn, cal_en, boost = fields
    return Codes(thresholds=[(thresholds >> (8 * s)) & 0xFF for s in range(6)],
                 delay=delay,
                 mux_sel=[(mux_sel >> (2 * s)) & 0x3 for s in range(6)],
                 term_up=term_up, term_dn=term_dn, cal_en=bool(cal_en), boost=boost)


def flags_from_status(status):
    return {name: bool((status >> (8 + bit)) & 1) for bit, name in enumerate(STEP_NAMES)}


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

def reset_test(workdir, defines=()):
    """Output bits of lane_logic that Icarus holds unknown after reset."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "reset.vvp"

    # the testbench goes first so that its timescale covers the RTL
    compile_line = [tool("iverilog"), "-g2012", "-s", "reset_tb", "-o", str(image)]
    compile_line += [f"-D{name}" for name in defines]
    compile_line += [str(BENCH / "reset_tb.sv")] + [str(path) for path in sources()]
    done = subprocess.run(compile_line, capture_output=True, text=True)
    if done.returncode != 0:
        raise LogicError("iverilog failed on the reset test:\n" + done.stderr[-2000:])

    done = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                          timeout=120)
    (workdir / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError("vvp failed on the reset test:\n" + done.stderr[-2000:])
    if figure(done.stdout, "reset_output_bits") <= 0:
        raise LogicError("the reset test looked at no output bit")
    return figure(done.stdout, "reset_unknown_outputs")


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def read_case(path):
    """Logic case from its JSON file; LogicError when it cannot be read."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise LogicError(f"cannot read logic case {path}: {exc}") from None
    need = ("generator", "name", "model", "knobs", "registers", "cycle_limit", "expect")
    missing = [key for key in need if not isinstance(data, dict) or key not in data]
    if missing:
        raise LogicError(f"logic case {path} lacks {', '.join(missing)}")
    unknown_flags = set(data["expect"].get("flags", [])) | \
        set(data["expect"].get("flags_optional", []))
    if not unknown_flags <= set(STEP_NAMES):
        raise LogicError(f"logic case {path} names unknown steps "
                         f"{sorted(unknown_flags - set(STEP_NAMES))}")
    unknown_registers = set(data["registers"]) - set(ADDRESS)
    if unknown_registers:
        raise LogicError(f"logic case {path} sets unknown registers {sorted(unknown_registers)}")
    return data


def read_cases(folder=None):
    folder = Path(folder or CASES)
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise LogicError(f"no logic cases under {folder}")
    return [read_case(path) for path in paths]


def shift_instants(model, skew_ui):
    """Sampling instants moved skew_ui later, kept within one clock period."""
    ui = float(model["ui_s"])
    instants = np.asarray(model["instants_s"], dtype=float) + skew_ui * ui
    return np.mod(instants, 2 * ui).tolist()


def model_of(data):
    """Model case of a logic case, its knobs applied."""
    spec = data["model"]
    if isinstance(spec, str):
        path = ROOT / spec
        if not path.is_file():
            raise ModelMissing(f"model case {spec} is missing; it is written by the "
                               f"project's generator from the transistor pre-runs")
        try:
            model = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
            raise ModelMissing(f"cannot read model case {spec}: {exc}") from None
    elif isinstance(spec, dict) and set(spec) == {"synthetic"}:
        model = logic_cases.synthetic_model(**spec["synthetic"])
    else:
        raise LogicError(f"case {data['name']}: model must be a path or a synthetic set")

    knobs = data["knobs"]
    if knobs.get("skew_ui", 0.0):
        model["instants_s"] = shift_instants(model, float(knobs["skew_ui"]))
    model["rref_ohm"] = float(knobs.get("rref_ohm", model.get("rref_ohm", 100.0)))
    return model


# ---------------------------------------------------------------------------
# Python reference on the same model
# ---------------------------------------------------------------------------

class ReferenceLink:
    """The link model driven as the bench drives it: 16 symbols a call, and
    the RTL generator's PRBS sent again from its seeds at every point."""

    def __init__(self, model, seed, registers):
        self.model = LinkModel(model, seed)
        self.pattern = lane_symbols(PRBS15_PERIOD, MSB_SEED, LSB_SEED)
        dwell = int(registers["dwell"])
        self.count_lead = PIPELINE + dwell - 4
        self.error_lead = PIPELINE + dwell - 5
        self.count_cycles = max(int(registers["count_window"]), 1)
        self.error_cycles = max(int(registers["error_window"]), 1)

    def run(self, codes, lead, cycles):
        """Decisions (slicer, pair) returned for cycles lead.. of the restarted
        pattern, the model's latency behind the symbols of those cycles."""
        rows = [self.model.decide(self.pattern[16 * cycle:16 * cycle + 16], codes)
                for cycle in range(lead + cycles)]
        return np.concatenate(rows[lead:], axis=1)

    def ones(self, codes):
        """Ones fraction of each slicer over the count window."""
        return self.run(codes, self.count_lead, self.count_cycles).mean(axis=1)

    def majority(self, codes, slicer):
        rows = self.run(codes, self.count_lead, self.count_cycles)
        return int(2 * int(rows[slicer].sum()) > rows.shape[1])

    def errors(self, codes, symbol_errors):
        """Checker errors over the error window, the word before it as history."""
        rows = self.run(codes, self.error_lead - 1, self.error_cycles + 1)
        return scan_errors(rows, symbol_errors)


def interleave(phase0, phase1):
    out = np.empty(phase0.size + phase1.size, dtype=np.int8)
    out[0::2], out[1::2] = phase0, phase1
    return out


def scan_errors(rows, symbol_errors):
    """Checker errors of the MSB stream, and of the LSB stream for symbol errors."""
    msb = interleave(rows[1], rows[4])
    errors = training.prbs_checker_errors(msb)
    if symbol_errors:
        levels = interleave(rows[0] + rows[1] + rows[2], rows[3] + rows[4] + rows[5])
        errors += training.prbs_checker_errors(msb ^ (levels & 1))
    return errors


def sweep_codes(slicer, offset, registers):
    """Codes a slicer sweeps, upwards, as the sequencer sweeps them."""
    middle, outer = int(registers["middle_span"]), int(registers["outer_span"])
    if slicer % 3 == 1:
        first, last = offset - middle, offset + middle
    elif slicer % 3 == 0:
        first, last = offset - outer, offset
    else:
        first, last = offset, offset + outer
    return list(range(max(first, 0), min(last, 255) + 1))


def sweep(link, codes, slicers, offsets, registers):
    """Codes and ones fractions of each slicer, swept together in lockstep."""
    lists = {s: sweep_codes(s, offsets[s], registers) for s in slicers}
    found = {s: ([], []) for s in slicers}
    for step in range(max(len(codes_of) for codes_of in lists.values())):
        valid = [s for s in slicers if step < len(lists[s])]
        for s in valid:
            codes.thresholds[s] = lists[s][step]
        fractions = link.ones(codes)
        for s in valid:
            found[s][0].append(codes.thresholds[s])
            found[s][1].append(float(fractions[s]))
    return found


def settle_sweep(link, codes, slicers, offsets, registers):
    """Threshold of each slicer by the middle or plateau rule, and any flag."""
    flag = False
    for s, (swept, fractions) in sweep(link, codes, slicers, offsets, registers).items():
        if s % 3 == 1:
            index, missed = training.middle_threshold(fractions)
        else:
            target = training.LOW_SLICER_ONES if s % 3 == 0 else training.HIGH_SLICER_ONES
            index, missed = training.plateau_threshold(fractions, target)
        codes.thresholds[s] = swept[index]
        flag |= bool(missed)
    return flag


def delay_scan(link, codes, delays, symbol_errors):
    """Flag, touched and the scan itself as {codes, errors}."""
    delays = [int(delay) for delay in delays]
    errors = []
    for delay in delays:
        codes.delay = delay
        errors.append(int(link.errors(codes, symbol_errors)))
    code, flag, touched = training.widest_run(errors, np.asarray(delays),
                                              prefer_inner=not symbol_errors)
    codes.delay = int(code)
    return bool(flag), bool(touched), {"codes": delays, "errors": errors}


def fine_candidates(delays, errors):
    """Centres of the fine runs the delay may take, the scan rule's own first.

    Error-free runs count when they are within RUN_TOLERANCE codes as wide
    as the widest. The delay line spans nearly two UI, so the same eye
    appears twice and noise decides between two near-equal runs.
    """
    own, flag, _ = training.widest_run(errors, np.asarray(delays), prefer_inner=False)
    if flag:
        return [own]
    delays = np.asarray(delays)
    pool = training.runs(np.asarray(errors) == 0)
    widths = [int(delays[last] - delays[first]) for first, last in pool]
    centres = [int(delays[first] + delays[last]) // 2 for first, last in pool]
    return [own] + [centre for centre, width in zip(centres, widths)
                    if width >= max(widths) - RUN_TOLERANCE and centre != own]


def reference_training(model, registers, seed=1):
    """The RTL's steps in the RTL's order, each made by mocpamrx.training."""
    link = ReferenceLink(model, seed, registers)
    codes = Codes(boost=BOOST_OF_TRACE[model["trace"]])
    flags = {}

    # offset, both inputs on v50
    codes.mux_sel = [1] * 6
    flags["offset"] = False
    for s in range(6):
        def out_at(code, s=s):
            codes.thresholds[s] = code
            return link.majority(codes, s)
        code, flag = training.step_search(out_at, 128, 0, 255,
                                          int(registers["offset_limit"]), up=1)
        codes.thresholds[s] = code
        flags["offset"] |= bool(flag)
    offsets = list(codes.thresholds)

    # termination on the calibration slicer
    codes.cal_en = True
    for name, select, up in (("term_up", 2, -1), ("term_dn", 3, 1)):
        codes.mux_sel[1] = select

        def out_at(code, name=name):
            setattr(codes, name, code)
            return link.majority(codes, 1)
        code, flag = training.step_search(out_at, 16, 0, 31, int(registers["term_limit"]),
                                          up=up)
        setattr(codes, name, code)
        flags[name] = bool(flag)
    codes.cal_en = False
    codes.mux_sel = [0] * 6

    # thresholds and delay
    flags["middle"] = settle_sweep(link, codes, (1, 4), offsets, registers)
    flags["coarse"], _, _ = delay_scan(link, codes, range(0, 128, 4), symbol_errors=False)
    flags["outer"] = settle_sweep(link, codes, (0, 2, 3, 5), offsets, registers)
    flags["fine"], touched, scan = delay_scan(link, codes, FINE_CODES, symbol_errors=True)
    outer = list(codes.thresholds)
    flags["final"] = settle_sweep(link, codes, range(6), offsets, registers)

    # Final thresholds again at every other near-widest fine run, after the
    # reference's own, so that its own result keeps the noise draws it had.
    runs = [{"delay": codes.delay, "thresholds": list(codes.thresholds),
             "final": flags["final"]}]
    for centre in fine_candidates(scan["codes"], scan["errors"])[1:]:
        other = replace(codes, delay=centre, thresholds=list(outer),
                        mux_sel=list(codes.mux_sel))
        final = settle_sweep(link, other, range(6), offsets, registers)
        runs.append({"delay": centre, "thresholds": list(other.thresholds), "final": final})

    return {"thresholds": list(codes.thresholds), "delay": codes.delay,
            "term_up": codes.term_up, "term_dn": codes.term_dn, "offsets": offsets,
            "flags": flags, "touched": touched, "fine_scan": scan, "runs": runs}


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def build(workdir):
    """Icarus image of lane_logic for the cocotb bench."""
    from cocotb_tools.runner import get_runner

    tool("iverilog")
    tool("vvp")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[BENCH / f"{TESTBENCH}.sv"] + sources(), hdl_toplevel=TESTBENCH,
                     build_dir=workdir,
                     timescale=TIMESCALE, always=True, log_file=workdir / "build.log")
    except (RuntimeError, SystemExit) as exc:
        raise LogicError(f"Icarus build of {TOP} failed ({exc}); see {workdir / 'build.log'}")
    return workdir


def simulate(job, image, workdir):
    """Result of one bench run; LogicError when the simulation does not run."""
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    result = workdir / "result.json"
    result.unlink(missing_ok=True)
    job = dict(job, result=str(result))
    (workdir / "job.json").write_text(json.dumps(job))

    # The runner passes its own sys.path on as PYTHONPATH.
    for folder in (str(ROOT), str(BENCH)):
        if folder not in sys.path:
            sys.path.insert(0, folder)

    runner = get_runner("icarus")
    try:
        runner.test(hdl_toplevel=TESTBENCH, hdl_toplevel_lang="verilog",
                    test_module=TEST_MODULE, build_dir=image,
                    test_dir=workdir, results_xml=str(workdir / "results.xml"),
                    extra_env={"LOGIC_JOB": str(workdir / "job.json")},
                    log_file=workdir / "sim.log", timescale=TIMESCALE)
    except (RuntimeError, SystemExit) as exc:
        raise LogicError(f"simulation failed ({exc}); see {workdir / 'sim.log'}")
    try:
        return json.loads(result.read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise LogicError(f"the bench wrote no readable result ({exc}); "
                         f"see {workdir / 'sim.log'}") from None


def job_of(data, model):
    expect = data["expect"]
    knobs = data["knobs"]
    return {
        "model": model,
        "seed": int(knobs.get("seed", 1)),
        "stuck": knobs.get("stuck", []),
        "boost": BOOST_OF_TRACE[model["trace"]],
        "registers": data["registers"],
        "cycle_limit": int(data["cycle_limit"]),
        "clean_cycles": int(expect.get("clean_cycles", 0)),
        "delay_move": expect.get("delay_move"),
    }


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def judge(data, result, reference):
    """Reasons the case fails; empty when it passes."""
    expect = data["expect"]
    if result.get("error"):
        return [f"bench error: {result['error']}"]
    if not result.get("done"):
        return [f"training not done within {data['cycle_limit']} cycles"]
    misses = []

    # flags
    required = set(expect.get("flags", []))
    optional = set(expect.get("flags_optional", []))
    raised = {name for name, value in result["flags"].items() if value}
    if required - raised:
        misses.append(f"flags not raised: {', '.join(sorted(required - raised))}")
    if raised - required - optional:
        misses.append(f"unexpected flags: {', '.join(sorted(raised - required - optional))}")

    # trained codes in the registers against those on the ports
    trained = result.get("trained")
    codes = result["codes"]
    if trained and (trained["thresholds"] != codes["thresholds"]
                    or trained["delay"] != codes["delay"]):
        misses.append(f"registers hold {trained}, the ports drive other codes")

    # delay moves
    if result["delay_jumps"]:
        misses.append(f"delay moved more than one code in a cycle {result['delay_jumps']} times")

    # codes against the reference
    if expect.get("reference"):
        misses += reference_misses(codes, result["flags"], reference, optional)

    # PRBS after training
    clean = result.get("clean")
    if expect.get("clean_cycles"):
        if clean is None:
            misses.append("no PRBS check after training")
        elif expect.get("clean"):
            if clean["msb_errors"] or clean["symbol_errors"]:
                misses.append(f"PRBS errors after training: {clean['msb_errors']} MSB, "
                              f"{clean['symbol_errors']} symbol")
            wanted = 16 * (expect["clean_cycles"] - 2)
            if clean["bits_checked"] < wanted:
                misses.append(f"{clean['bits_checked']} bits checked, "
                              f"{wanted} expected")
        elif not clean["msb_errors"]:
            misses.append("a dead stream passed the checker")

    # manual delay change
    if expect.get("delay_move"):
        misses += delay_move_misses(result.get("delay_move"))
    return misses


def whole_numbers(values):
    return isinstance(values, list) and all(
        isinstance(value, int) and not isinstance(value, bool) for value in values)


def fine_runs(reference):
    """{centre: (thresholds, final flag)} of every fine run the delay may take.

    LogicError when the reference's fine scan or its kept runs are missing,
    garbled or at odds with its own delay.
    """
    scan = reference.get("fine_scan")
    if not isinstance(scan, dict) or set(scan) != {"codes", "errors"}:
        raise LogicError("the reference holds no fine scan")
    delays, errors = scan["codes"], scan["errors"]
    if not (whole_numbers(delays) and whole_numbers(errors) and delays
            and len(delays) == len(errors)
            and FINE_CODES[0] <= min(delays) and max(delays) <= FINE_CODES[-1]):
        raise LogicError("the reference's fine scan is garbled")
    try:
        centres = fine_candidates(delays, errors)
    except ValueError as exc:
        raise LogicError(f"the reference's fine scan is garbled: {exc}") from None
    if centres[0] != reference["delay"]:
        raise LogicError(f"the reference's fine scan gives delay {centres[0]}, "
                         f"its result {reference['delay']}")

    kept = {}
    for run in reference.get("runs") or []:
        thresholds = run.get("thresholds") if isinstance(run, dict) else None
        if not whole_numbers(thresholds) or len(thresholds) != 6 \
                or not isinstance(run.get("final"), bool):
            raise LogicError(f"the reference holds a garbled fine run {run!r}")
        kept[run.get("delay")] = (thresholds, run["final"])
    if set(kept) != set(centres):
        raise LogicError(f"the reference holds final thresholds at delays {sorted(kept)}, "
                         f"its fine scan gives runs at {sorted(centres)}")
    if kept[centres[0]][0] != reference["thresholds"]:
        raise LogicError("the reference's own run holds other thresholds than its result")
    return {centre: kept[centre] for centre in centres}


def reference_misses(codes, flags, reference, optional):
    """The delay must lie near the centre of a fine run that the reference
    could have taken, and the thresholds near the reference's at that run."""
    misses = []
    try:
        runs = fine_runs(reference)
    except LogicError as exc:
        misses.append(str(exc))
        runs = {reference["delay"]: (reference["thresholds"], reference["flags"]["final"])}

    def apart(centre):
        return max(abs(a - b) for a, b in zip(codes["thresholds"], runs[centre][0]))

    # delay, then the thresholds at the nearest run or the reference's own
    near = [centre for centre in runs if abs(codes["delay"] - centre) <= DELAY_TOLERANCE]
    if not near:
        misses.append(f"delay {codes['delay']} against "
                      f"{' or '.join(str(centre) for centre in sorted(runs))}")
        near = [reference["delay"]]
    chosen = min(near, key=lambda centre: (apart(centre), abs(codes["delay"] - centre)))
    if apart(chosen) > THRESHOLD_TOLERANCE:
        misses.append(f"thresholds {codes['thresholds']} against {runs[chosen][0]} "
                      f"at delay {chosen}")

    for name in ("term_up", "term_dn"):
        if abs(codes[name] - reference[name]) > TERM_TOLERANCE:
            misses.append(f"{name} {codes[name]} against {reference[name]}")
    expected = dict(reference["flags"], final=runs[chosen][1])
    differ = sorted(name for name in STEP_NAMES if name not in optional
                    and flags[name] != expected[name])
    if differ:
        misses.append(f"flags differ from the reference: {', '.join(differ)}")
    return misses


def delay_move_misses(move):
    if not move:
        return ["no delay move recorded"]
    path, target = move["path"], move["target"]
    if target not in path:
        return [f"delay never reached {target} (path ends at {path[-1]})"]
    steps = np.diff(path[:path.index(target) + 1])
    moving = steps[np.flatnonzero(steps)[0]:] if np.any(steps) else steps
    if abs(target - move["start"]) < 1 or not np.all(np.abs(moving) == 1) \
            or len(set(np.sign(moving))) != 1:
        return [f"delay path {move['start']} to {target} is not one code a cycle"]
    return []


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def training_key(data):
    """Cases with one key differ only in their checks after training."""
    return json.dumps([data["model"], data["knobs"], data["registers"], data["cycle_limit"]],
                      sort_keys=True)


def group_cases(cases):
    groups = {}
    for data in cases:
        groups.setdefault(training_key(data), []).append(data)
    return list(groups.values())


def run_group(group, image, folder):
    """{name: (passed, text)} of cases that share one training run.

    LogicError when the simulation does not run.
    """
    first = group[0]
    try:
        model = model_of(first)
    except ModelMissing as exc:
        return {data["name"]: (False, str(exc)) for data in group}

    # one run with every check that the group asks for
    job = job_of(first, model)
    job["clean_cycles"] = max(int(data["expect"].get("clean_cycles", 0)) for data in group)
    moves = [data["expect"]["delay_move"] for data in group if data["expect"].get("delay_move")]
    job["delay_move"] = moves[0] if moves else None
    result = simulate(job, image, folder / first["name"])

    reference = None
    if any(data["expect"].get("reference") for data in group) and not result.get("error"):
        reference = reference_training(model, first["registers"], int(first["knobs"]["seed"]))

    summary = (f"delay {result['codes']['delay']}, thresholds {result['codes']['thresholds']}"
               if result.get("codes") else "")
    outcomes = {}
    for data in group:
        misses = judge(data, result, reference)
        outcomes[data["name"]] = (not misses, "; ".join(misses) if misses else summary)
    return outcomes


def train_on_model(case, workdir, rref_ohm=100.0, seed=1, registers=None):
    """Codes that lane_logic drives after training on a model case, and its flags."""
    model = dict(case)
    model["rref_ohm"] = float(rref_ohm)
    workdir = Path(workdir)
    data = {"knobs": {"seed": seed, "stuck": []}, "cycle_limit": logic_cases.CYCLE_LIMIT,
            "registers": dict(registers or logic_cases.REGISTERS),
            "expect": {"clean_cycles": 0, "delay_move": None}}
    result = simulate(job_of(data, model), build(workdir / "image"), workdir / "train")
    if result.get("error"):
        raise LogicError(f"bench error: {result['error']}")
    if not result.get("done"):
        raise LogicError(f"training not done within {logic_cases.CYCLE_LIMIT} cycles")
    return dict(result["codes"], flags=result["flags"], trace=result["trace"],
                cycles=result["cycles"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown = reset_test(folder / "reset")
        cases = read_cases()
        image = build(folder / "image")
    except (LogicError, subprocess.TimeoutExpired) as exc:
        log(f"logic: {exc}")
        return 1

    broken = []

    def one(group):
        try:
            return run_group(group, image, folder)
        except LogicError as exc:
            broken.extend(data["name"] for data in group)
            return {data["name"]: (False, str(exc)) for data in group}

    outcomes = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for found in pool.map(one, group_cases(cases)):
            outcomes.update(found)

    for data in cases:
        passed, text = outcomes[data["name"]]
        print(f"case {data['name']}: {'pass' if passed else 'fail'}"
              + (f" ({text})" if text else ""))
    print(f"failures = {sum(not passed for passed, _ in outcomes.values())}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    if broken:
        log(f"logic: simulations that did not run: {', '.join(broken)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
