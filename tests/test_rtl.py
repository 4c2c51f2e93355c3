# ---------------------------------------------------------------------------
# test_rtl.py: synthesis, Icarus build and directed checks of the RTL
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mocpamrx import logic, training
from mocpamrx.pam4 import PRBS15_PERIOD, prbs15

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))

# Flip-flop cells that Yosys leaves without a set or reset
UNRESET_FLOPS = ("t:$_DFF_P_", "t:$_DFF_N_", "t:$_DFFE_PP_", "t:$_DFFE_PN_",
                 "t:$_DFFE_NP_", "t:$_DFFE_NN_")
LATCHES = ("t:$*latch*", "t:$_DLATCH*", "t:$_SR_*")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def synthesise(files, top, workdir):
    script = (f"read_slang {' '.join(str(f) for f in files)}; synth -top {top}; "
              f"select -assert-none {' '.join(LATCHES)}; "
              f"select -assert-none {' '.join(UNRESET_FLOPS)}; check -assert")
    log = Path(workdir) / "yosys.log"
    return subprocess.run([tool("yosys"), "-q", "-l", str(log), "-p", script],
                          capture_output=True, text=True, timeout=300), log


def run_bench(workdir, text, top, files=RTL, defines=()):
    """stdout of an Icarus testbench written from text."""
    bench = Path(workdir) / f"{top}.sv"
    bench.write_text(text)
    image = Path(workdir) / f"{top}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image),
                               *[f"-D{d}" for d in defines], str(bench),
                               *[str(f) for f in files]],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=120)
    assert ran.returncode == 0, ran.stderr
    return ran.stdout


# ---------------------------------------------------------------------------
# Synthesis and compilation
# ---------------------------------------------------------------------------

def test_lane_logic_synthesises_without_latches(tmp_path):
    assert RTL, "no RTL under rtl/"
    done, log = synthesise(RTL, "lane_logic", tmp_path)
    assert done.returncode == 0, done.stderr[-3000:] + done.stdout[-3000:]
    text = log.read_text()
    assert "lane_logic" in text
    assert not re.search(r"^ERROR", text, re.MULTILINE)


def test_synthesis_check_catches_a_latch(tmp_path):
    latch = tmp_path / "latched.sv"
    latch.write_text("module latched (input logic enable, input logic d, output logic q);\n"
                     "    always_latch if (enable) q = d;\nendmodule\n")
    done, _ = synthesise([latch], "latched", tmp_path)
    assert done.returncode != 0


def test_synthesis_check_catches_a_register_without_reset(tmp_path):
    flop = tmp_path / "bare.sv"
    flop.write_text("module bare (input logic clk, input logic d, output logic q);\n"
                    "    always_ff @(posedge clk) q <= d;\nendmodule\n")
    done, _ = synthesise([flop], "bare", tmp_path)
    assert done.returncode != 0


def test_icarus_compiles_rtl_without_warnings(tmp_path):
    done = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "lane_logic",
                           "-o", str(tmp_path / "lane_logic.vvp"), *[str(f) for f in RTL]],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""


def test_icarus_compiles_the_benches(tmp_path):
    benches = [ROOT / "benches" / "logic" / name for name in ("reset_tb.sv", "logic_tb.sv")]
    for top, bench in zip(("reset_tb", "logic_tb"), benches):
        done = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top,
                               "-o", str(tmp_path / f"{top}.vvp"), str(bench),
                               *[str(f) for f in RTL]],
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        assert done.stderr == ""


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

GENERATOR_BENCH = """
`timescale 1ns / 1ps
module gen_tb;
    logic clk = 0, rst_n = 0, restart = 0;
    logic [31:0] tx_word;
    pam4_gen dut (.*);
    always #0.5 clk = ~clk;
    initial begin
        #2.25 rst_n = 1;
        repeat (WORDS) begin
            @(posedge clk);
            #0.1 $display("word %08h", tx_word);
        end
        restart = 1;
        @(posedge clk);
        #0.1 $display("word %08h", tx_word);
        restart = 0;
        repeat (3) begin
            @(posedge clk);
            #0.1 $display("word %08h", tx_word);
        end
        $finish;
    end
endmodule
"""


def gray_streams(words):
    bits = (np.array(words, dtype=np.int64)[:, None] >> np.arange(32)) & 1
    return bits[:, 1::2].reshape(-1), bits[:, 0::2].reshape(-1)


def test_generator_matches_python_prbs15(tmp_path):
    count = 64
    out = run_bench(tmp_path, GENERATOR_BENCH.replace("WORDS", str(count)), "gen_tb",
                    [ROOT / "rtl" / "pam4_gen.sv"])
    words = [int(w, 16) for w in re.findall(r"^word ([0-9a-f]{8})$", out, re.MULTILINE)]
    assert len(words) == count + 4

    msb, lsb = gray_streams(words[:count])
    np.testing.assert_array_equal(msb, prbs15(16 * count, logic.MSB_SEED))
    np.testing.assert_array_equal(lsb, prbs15(16 * count, logic.LSB_SEED))

    # a restart holds one word, then sends the pattern again from the seeds
    assert words[count] == words[count - 1]
    assert words[count + 1:count + 4] == words[:3]


# ---------------------------------------------------------------------------
# Checker
# ---------------------------------------------------------------------------

CHECKER_BENCH = """
`timescale 1ns / 1ps
module check_tb;
    logic clk = 0, rst_n = 0, valid = 0;
    logic [15:0] bits = 0, errors;
    logic [4:0]  count;
    logic        dead;
    logic [15:0] words [WORDS];
    int total = 0, flagged = 0, dead_words = 0;
    prbs15_check dut (.*);
    always #0.5 clk = ~clk;
    initial begin
        $readmemh("FILE", words);
        #2.25 rst_n = 1;
        for (int w = 0; w < WORDS; w++) begin
            bits  = words[w];
            valid = 1;
            @(posedge clk);
            #0.1;
            total      += count;
            flagged    += $countones(errors);
            dead_words += dead;
        end
        $display("errors = %0d", total);
        $display("flags = %0d", flagged);
        $display("dead_words = %0d", dead_words);
        $finish;
    end
endmodule
"""


def check_stream(tmp_path, bits):
    """(errors, dead words) the RTL checker gives for a bit stream, 16 bits a word."""
    bits = np.asarray(bits, dtype=np.int64)
    assert bits.size % 16 == 0
    words = bits.reshape(-1, 16) @ (1 << np.arange(16))
    data = tmp_path / "stream.hex"
    data.write_text("\n".join(f"{int(w):04x}" for w in words) + "\n")
    text = CHECKER_BENCH.replace("WORDS", str(words.size)).replace("FILE", str(data))
    out = run_bench(tmp_path, text, "check_tb", [ROOT / "rtl" / "prbs15_check.sv"])
    errors, flags = logic.figure(out, "errors"), logic.figure(out, "flags")
    assert errors == flags
    return errors, logic.figure(out, "dead_words")


def test_checker_passes_a_whole_clean_period(tmp_path):
    bits = prbs15(16 * 2050, logic.MSB_SEED)
    assert bits.size > PRBS15_PERIOD
    errors, dead = check_stream(tmp_path, bits)
    assert (errors, dead) == (0, 0)
    assert training.prbs_checker_errors(bits) == 0


@pytest.mark.parametrize("position", [500, 16 * 40 + 15])
def test_checker_counts_a_flipped_bit_three_times(tmp_path, position):
    bits = prbs15(16 * 80, logic.LSB_SEED)
    bits[position] ^= 1
    errors, _ = check_stream(tmp_path, bits)
    assert errors == 3 == training.prbs_checker_errors(bits)


def test_checker_counts_an_all_zero_stream(tmp_path):
    bits = np.zeros(16 * 64, dtype=np.int8)
    errors, dead = check_stream(tmp_path, bits)
    assert errors == bits.size - 14 == training.prbs_checker_errors(bits)
    assert dead == 64


def test_checker_counts_an_all_one_stream(tmp_path):
    bits = np.ones(16 * 64, dtype=np.int8)
    errors, dead = check_stream(tmp_path, bits)
    assert errors == bits.size - 15 == training.prbs_checker_errors(bits)
    assert dead == 64


@pytest.mark.parametrize("value, extra", [(0, 15), (1, 16), (0, 40), (1, 40)])
def test_checker_agrees_with_the_reference_on_long_runs(tmp_path, value, extra):
    bits = np.concatenate((prbs15(16 * 20, logic.MSB_SEED), np.full(extra, value),
                           prbs15(16 * 21 - extra, logic.MSB_SEED)))
    errors, _ = check_stream(tmp_path, bits)
    assert errors == training.prbs_checker_errors(bits) > 0


# ---------------------------------------------------------------------------
# Scan and sweep trackers against the reference steps
# ---------------------------------------------------------------------------

SCAN_BENCH = """
`timescale 1ns / 1ps
module scan_tb;
    logic clk = 0, rst_n = 0, clear = 0, update = 0, first_point = 0, final_point = 0;
    logic prefer_inner = PREFER;
    logic [6:0] code;
    logic [17:0] errors;
    logic [6:0] result;
    logic flag, touched, seen;
    logic [24:0] points [POINTS];
    scan_track dut (.*);
    always #0.5 clk = ~clk;
    initial begin
        $readmemh("FILE", points);
        code = 0;
        errors = 0;
        #2.25 rst_n = 1;
        clear = 1;
        @(posedge clk);
        #0.1 clear = 0;
        for (int p = 0; p < POINTS; p++) begin
            {code, errors} = points[p];
            first_point = p == 0;
            final_point = p == POINTS - 1;
            update = 1;
            @(posedge clk);
            #0.1 update = 0;
        end
        $display("result = %0d", result);
        $display("flag = %0d", flag);
        $display("touched = %0d", touched);
        $finish;
    end
endmodule
"""


def scan_rtl(tmp_path, codes, errors, prefer_inner=True):
    data = tmp_path / "scan.hex"
    data.write_text("\n".join(f"{(c << 18) | e:07x}" for c, e in zip(codes, errors)) + "\n")
    text = (SCAN_BENCH.replace("POINTS", str(len(codes))).replace("FILE", str(data))
            .replace("PREFER", str(int(prefer_inner))))
    out = run_bench(tmp_path, text, "scan_tb", [ROOT / "rtl" / "scan_track.sv"])
    return (logic.figure(out, "result"), bool(logic.figure(out, "flag")),
            bool(logic.figure(out, "touched")))


def clean_runs(codes, runs):
    errors = np.full(len(codes), 7)
    for first, last in runs:
        errors[(np.asarray(codes) >= first) & (np.asarray(codes) <= last)] = 0
    return errors.tolist()


@pytest.mark.parametrize("codes, runs, expected", [
    (list(range(64)), [(10, 20), (40, 44)], 15),
    (list(range(64)), [(10, 14), (30, 50)], 40),
    (list(range(64)), [(0, 30), (40, 48)], 44),
    (list(range(64)), [(5, 9), (50, 63)], 7),
    (list(range(64)), [(0, 9), (50, 63)], 56),
    (list(range(0, 128, 4)), [(8, 40), (60, 72)], 24),
])
def test_scan_tracker_matches_the_reference(tmp_path, codes, runs, expected):
    errors = clean_runs(codes, runs)
    reference = training.widest_run(errors, np.asarray(codes))
    assert reference[0] == expected
    assert scan_rtl(tmp_path, codes, errors) == reference


@pytest.mark.parametrize("codes, runs, expected", [
    (list(range(64)), [(0, 30), (40, 48)], 15),
    (list(range(64)), [(0, 9), (50, 63)], 56),
    (list(range(64)), [(0, 8), (12, 14), (30, 63)], 46),
    (list(range(64)), [(10, 20), (40, 44)], 15),
    (list(range(128)), [(0, 61), (74, 76), (78, 127)], 30),
])
def test_fine_scan_tracker_matches_the_reference(tmp_path, codes, runs, expected):
    errors = clean_runs(codes, runs)
    reference = training.widest_run(errors, np.asarray(codes), prefer_inner=False)
    assert reference[0] == expected
    assert scan_rtl(tmp_path, codes, errors, prefer_inner=False) == reference


@pytest.mark.parametrize("errors", [[5, 3, 9, 3, 8], [9, 8, 4, 6, 4]])
def test_scan_tracker_flags_no_clean_code(tmp_path, errors):
    codes = [0, 1, 2, 3, 4]
    reference = training.widest_run(errors, np.asarray(codes))
    assert reference[1]
    assert scan_rtl(tmp_path, codes, errors) == reference


SWEEP_BENCH = """
`timescale 1ns / 1ps
module sweep_tb;
    logic clk = 0, rst_n = 0, clear = 0, update = 0, middle = MIDDLE;
    logic [3:0] target = TARGET;
    logic [7:0] code;
    logic [14:0] ones, total = TOTAL;
    logic [7:0] result;
    logic flag, seen;
    logic [22:0] points [POINTS];
    sweep_track dut (.*);
    always #0.5 clk = ~clk;
    initial begin
        $readmemh("FILE", points);
        code = 0;
        ones = 0;
        #2.25 rst_n = 1;
        clear = 1;
        @(posedge clk);
        #0.1 clear = 0;
        for (int p = 0; p < POINTS; p++) begin
            {code, ones} = points[p];
            update = 1;
            @(posedge clk);
            #0.1 update = 0;
        end
        $display("result = %0d", result);
        $display("flag = %0d", flag);
        $finish;
    end
endmodule
"""


def sweep_rtl(tmp_path, codes, ones, total, sixteenths, middle):
    data = tmp_path / "sweep.hex"
    data.write_text("\n".join(f"{(c << 15) | n:06x}" for c, n in zip(codes, ones)) + "\n")
    text = (SWEEP_BENCH.replace("POINTS", str(len(codes))).replace("FILE", str(data))
            .replace("TOTAL", str(total)).replace("TARGET", str(sixteenths))
            .replace("MIDDLE", str(int(middle))))
    out = run_bench(tmp_path, text, "sweep_tb", [ROOT / "rtl" / "sweep_track.sv"])
    return logic.figure(out, "result"), bool(logic.figure(out, "flag"))


def plateau_curve(codes, plateaus, target, total):
    """Ones per code: target on the given plateaus, well away from it elsewhere."""
    fraction = np.where(np.arange(len(codes)) % 2, target + 0.3, target - 0.3).clip(0, 1)
    for first, last in plateaus:
        fraction[(np.asarray(codes) >= first) & (np.asarray(codes) <= last)] = target
    return np.rint(fraction * total).astype(int)


@pytest.mark.parametrize("plateaus", [[(90, 100), (110, 113)], [(90, 93), (105, 115)]])
@pytest.mark.parametrize("target, sixteenths", [(0.75, 12), (0.25, 4)])
def test_sweep_tracker_takes_the_widest_plateau(tmp_path, plateaus, target, sixteenths):
    codes, total = list(range(80, 130)), 256
    ones = plateau_curve(codes, plateaus, target, total)
    index, flag = training.plateau_threshold(ones / total, target)
    assert not flag
    assert sweep_rtl(tmp_path, codes, ones, total, sixteenths, False) == (codes[index], flag)


def test_sweep_tracker_flags_a_missing_plateau(tmp_path):
    codes, total = list(range(100, 140)), 256
    fraction = np.clip(1.2 - 0.08 * np.arange(len(codes)), 0, 1)
    ones = np.rint(fraction * total).astype(int)
    index, flag = training.plateau_threshold(ones / total, 0.75)
    assert flag
    assert sweep_rtl(tmp_path, codes, ones, total, 12, False) == (codes[index], flag)


@pytest.mark.parametrize("direction", [1, -1])
def test_sweep_tracker_middle_plateau(tmp_path, direction):
    codes, total = list(range(100, 160)), 256
    fraction = np.clip(0.5 + direction * 0.04 * (np.arange(len(codes)) - 30.0), 0, 1)
    fraction[22:36] = 0.5
    ones = np.rint(fraction * total).astype(int)
    index, flag = training.middle_threshold(ones / total)
    assert not flag
    assert sweep_rtl(tmp_path, codes, ones, total, 8, True) == (codes[index], flag)


def test_sweep_tracker_flags_a_middle_that_never_crosses(tmp_path):
    codes, total = list(range(100, 120)), 256
    ones = np.full(len(codes), 200)
    _, flag = training.middle_threshold(ones / total)
    assert flag
    assert sweep_rtl(tmp_path, codes, ones, total, 8, True)[1]
