# ---------------------------------------------------------------------------
# flow.py: stock OpenROAD flow bench of lane_logic
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
BENCH  = ROOT / "benches" / "flow"
CONFIG = BENCH / "config.mk"
SDC    = BENCH / "lane_logic.sdc"

DESIGN    = "lane_logic"
PLATFORM  = "asap7"
NUM_CORES = 2
TOOLS     = ("make", "yosys", "openroad", "sta", "klayout")

# slack figure, OpenSTA corner, library list of the flow
CORNERS = {
    "slow": "SLOW_LIB_FILES",
    "fast": "FAST_LIB_FILES",
}

ROUTE_METRICS = "5_2_route.json"
ROUTE_ERRORS  = "detailedroute__route__drc_errors"
FINAL_METRICS = "6_report.json"
CELL_COUNT    = "finish__design__instance__count__stdcell"
CORE_AREA     = "finish__design__core__area"

UNIT_SECONDS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}


class FlowError(Exception):
    """A flow run or report that could not be made or read."""


def log(text):
    print(f"* {text}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------

def read_metrics(path):
    """Metrics JSON that the flow writes at the end of a stage."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"no metrics file {path}") from None
    except json.JSONDecodeError as exc:
        raise FlowError(f"garbled metrics file {path}: {exc}") from None
    if not isinstance(data, dict):
        raise FlowError(f"metrics file {path} holds no object")
    return data


def metric(data, key):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} missing or not a number: {value!r}")
    return value


def time_unit(text):
    """Seconds per time unit of an OpenSTA report_units listing."""
    found = re.findall(r"^\s*time\s+1\s*([fpnu]s)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one time unit line, found {len(found)}")
    return UNIT_SECONDS[found[0]]


def worst_slacks(text):
    """Worst setup and hold slack in ns from an OpenSTA report.

    Each 'worst slack max|min' line is read, and the smallest of each kind
    is taken, so a report that splits its checks still gives the worst.
    """
    scale = time_unit(text) / 1e-9
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)\s*", line)
        if match is None:
            raise FlowError(f"unparsed slack line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"unparsed slack line: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise FlowError(f"slack without a constrained path: {line!r}")
        slacks.setdefault(match.group(1), []).append(value * scale)
    missing = [kind for kind in ("max", "min") if kind not in slacks]
    if missing:
        raise FlowError(f"no worst slack {' or '.join(missing)} in the report")
    return min(slacks["max"]), min(slacks["min"])


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------

def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow Makefile under {home}")
    return home


def check_tools():
    missing = [name for name in TOOLS if shutil.which(name) is None]
    if missing:
        raise FlowError(f"not on PATH: {', '.join(missing)}")


def make(home, folder, *targets, output=None):
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={NUM_CORES}", *targets]
    environment = dict(os.environ, FLOW_HOME=str(home))
    if output is None:
        done = subprocess.run(command, cwd=folder, env=environment,
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise FlowError(f"make {' '.join(targets)} failed: {done.stderr.strip()[-400:]}")
        return done.stdout
    with open(output, "w") as stream:
        done = subprocess.run(command, cwd=folder, env=environment,
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} failed with {done.returncode}, see {output}")
    return None


def library_files(home, folder, variable):
    text = make(home, folder, f"print-{variable}")
    found = re.findall(rf"^{variable}: (.*)$", text, re.MULTILINE)
    if len(found) != 1 or not found[0].split():
        raise FlowError(f"flow printed no {variable}")
    files = [Path(name) for name in found[0].split()]
    absent = [str(name) for name in files if not name.is_file()]
    if absent:
        raise FlowError(f"missing libraries: {', '.join(absent)}")
    return files


def timing_script(libraries, results):
    lines = [f"read_liberty {path}" for path in libraries]
    lines += [
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_spef {results / '6_final.spef'}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        "report_units",
        "report_parasitic_annotation",
        "report_worst_slack -max -digits 3",
        "report_worst_slack -min -digits 3",
        "report_checks -path_delay max -format full_clock_expanded -digits 3",
        "report_checks -path_delay min -format full_clock_expanded -digits 3",
    ]
    return "\n".join(lines) + "\n"


def corner_timing(home, folder, results, corner, variable):
    """Sign-off timing of the routed netlist, one corner's libraries loaded."""
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    script = folder / f"timing_{corner}.tcl"
    report = folder / f"timing_{corner}.rpt"
    script.write_text(timing_script(library_files(home, folder, variable), results))
    with open(report, "w") as stream:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = report.read_text()
    if done.returncode != 0 or re.search(r"^Error", text, re.MULTILINE):
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {report}")
    return worst_slacks(text)


def commit():
    done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        return "an unknown commit"
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"commit {done.stdout.strip()}" + (" with changes" if dirty else "")


def plot(folder, results):
    """Routed layout rendered by KLayout, titled with the run that made it."""
    gds = results / "6_final.gds"
    if not gds.is_file():
        raise FlowError("the flow wrote no 6_final.gds")
    raw = folder / "layout_raw.png"
    done = subprocess.run(["klayout", "-b", "-r", str(BENCH / "layout_plot.py"),
                           "-rd", f"gds={gds}", "-rd", f"png={raw}"],
                          capture_output=True, text=True)
    if done.returncode != 0 or not raw.is_file():
        raise FlowError(f"KLayout did not render the layout: {done.stderr.strip()[-400:]}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = f"flow bench, {commit()}, routed layout of {DESIGN}, {PLATFORM}"
    image = plt.imread(raw)
    figure, axes = plt.subplots(figsize=(5, 5.3), dpi=100)
    axes.imshow(image)
    axes.set_axis_off()
    axes.set_title(run, fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "layout.png", metadata={"Description": run})
    plt.close(figure)

    # A palette of a few colours keeps the picture small enough to commit.
    from PIL import Image
    from PIL.PngImagePlugin import PngInfo
    info = PngInfo()
    info.add_text("Description", run)
    with Image.open(folder / "layout.png") as picture:
        small = picture.convert("RGB").quantize(colors=16)
    small.save(folder / "layout.png", optimize=True, pnginfo=info)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    try:
        check_tools()
        home = flow_home()
        make(home, folder, output=folder / "flow.log")

        violations = metric(read_metrics(logs / ROUTE_METRICS), ROUTE_ERRORS)
        final = read_metrics(logs / FINAL_METRICS)
        cells = metric(final, CELL_COUNT)
        area = metric(final, CORE_AREA)
        slacks = {corner: corner_timing(home, folder, results, corner, variable)
                  for corner, variable in CORNERS.items()}
        plot(folder, results)
    except FlowError as exc:
        log(f"flow: {exc}")
        return 1

    print(f"route_violations = {int(violations)}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"cell_count = {int(cells)}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
