# ---------------------------------------------------------------------------
# logic_bench.py: lane_logic trained through the link model
# ---------------------------------------------------------------------------
import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from mocpamrx import logic
from mocpamrx.link import LinkModel

RESET_CYCLES = 4
MOVE_CYCLES  = 200


class Lane:
    """Port-level driver of lane_logic with the link model in the loop."""

    def __init__(self, dut, model, stuck):
        self.dut = dut
        self.model = model
        self.stuck = [(int(s), int(v)) for s, v in stuck]
        self.cycle = 0
        self.delay = None
        self.delay_jumps = 0
        self.trace = []
        self.key = None
        self.codes = None
        self.done = False
        self.failure = None
        self.observed = dut.observed._handle

    # ------------------------------------------------------------ model loop
    def observe(self):
        """Codes, TX word and done flag from the one vector the testbench exports.

        The value is read as a bit string from the simulator handle, because
        building a LogicArray each cycle costs as much as the model itself.
        An unknown bit fails the int conversion, as it should.
        """
        value = int(self.observed.get_signal_val_binstr(), 2)
        key = value >> 32
        if key != self.key:
            self.key, self.codes = key, logic.codes_from_observed(key)
            self.trace.append([self.cycle, self.codes.delay, *self.codes.thresholds,
                               self.codes.term_up, self.codes.term_dn])
        return self.codes, value & 0xFFFFFFFF, bool(value >> 111)

    async def run(self):
        try:
            await self.loop()
        except Exception as exc:
            self.failure = exc

    async def loop(self):
        """Decisions for the codes and symbols read after the falling edge of
        cycle n reach lane_logic's capture registers on the rising edge of
        cycle n + 2, through the testbench's demux stand-in. They decide the
        symbols sent LinkModel.latency pairs earlier. The PRBS checker
        synchronises itself, so it needs no alignment to the TX word."""
        dut = self.dut
        falling = FallingEdge(dut.clk)
        while True:
            await falling
            codes, word, self.done = self.observe()

            # delay monitor
            if self.delay is not None and abs(codes.delay - self.delay) > 1:
                self.delay_jumps += 1
            self.delay = codes.delay

            rows = self.model.decide(logic.word_levels(word), codes)
            for slicer, value in self.stuck:
                rows[slicer, :] = value
            dut.decisions.value = logic.pack_decisions(rows)
            self.cycle += 1

    # ------------------------------------------------------------ register bus
    async def write(self, name, value, index=0):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = logic.ADDRESS[name] + index
        dut.reg_wdata.value = int(value)
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read(self, name, index=0):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = logic.ADDRESS[name] + index
        await FallingEdge(dut.clk)
        return dut.reg_rdata.value.to_unsigned()

    async def cycles(self, count):
        for _ in range(count):
            await self.tick()

    async def tick(self):
        await FallingEdge(self.dut.clk)
        if self.failure is not None:
            raise self.failure


async def reset(dut):
    dut.rst_n.value = 0
    dut.decisions.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def train(lane, job):
    dut = lane.dut
    boost = logic.CONTROL_BOOST if job["boost"] else 0
    for name, value in job["registers"].items():
        await lane.write(name, value)
    await lane.write("control", boost)
    cocotb.start_soon(lane.run())

    await lane.write("control", boost | logic.CONTROL_START)
    while not lane.done and lane.cycle < job["cycle_limit"]:
        await lane.tick()
    done = lane.done
    status = await lane.read("status")
    return done, status, boost


async def clean_check(lane, cycles, boost):
    await lane.write("control", boost | logic.CONTROL_CLEAR)
    await lane.cycles(cycles)
    return {name: await lane.read(name)
            for name in ("msb_errors", "symbol_errors", "bits_checked")}


async def delay_move(lane, distance, boost):
    """Manual codes equal to the trained ones, then a far delay code."""
    codes, _, _ = lane.observe()
    start = codes.delay
    target = start + distance if start + distance <= 127 else start - distance
    for slicer, code in enumerate(codes.thresholds):
        await lane.write("manual_threshold", code, slicer)
    await lane.write("manual_term", codes.term_up | codes.term_dn << 8 | int(codes.cal_en) << 16)
    await lane.write("manual_mux_sel", sum(m << 2 * s for s, m in enumerate(codes.mux_sel)))
    await lane.write("manual_delay", target)
    await lane.write("control", boost | logic.CONTROL_OVERRIDE)

    path = [start]
    for _ in range(MOVE_CYCLES):
        await lane.tick()
        path.append(lane.delay)
        if path[-1] == target and path[-2] == target:
            break
    return {"start": start, "target": target, "path": path}


@cocotb.test()
async def lane_case(dut):
    job = json.loads(Path(os.environ["LOGIC_JOB"]).read_text())
    result = {"error": None}
    try:
        model = LinkModel(job["model"], job["seed"])
        lane = Lane(dut, model, job["stuck"])
        cocotb.start_soon(Clock(dut.clk, 1, unit="ns", impl="gpi").start())
        await reset(dut)

        done, status, boost = await train(lane, job)
        result.update(done=done, status=status, cycles=lane.cycle,
                      flags=logic.flags_from_status(status),
                      codes={name: getattr(lane.observe()[0], name)
                             for name in logic.CODE_FIELDS})
        result["codes"]["cal_en"] = bool(result["codes"]["cal_en"])
        result["trained"] = {"thresholds": [await lane.read("threshold", s) for s in range(6)],
                             "delay": await lane.read("delay")}

        if done and job["clean_cycles"]:
            result["clean"] = await clean_check(lane, job["clean_cycles"], boost)
        if done and job["delay_move"]:
            result["delay_move"] = await delay_move(lane, int(job["delay_move"]), boost)
        result["delay_jumps"] = lane.delay_jumps
        result["trace"] = lane.trace
    except Exception:
        result["error"] = traceback.format_exc(limit=4).strip().splitlines()[-1]
        (Path(job["result"]).parent / "error.txt").write_text(traceback.format_exc())
    Path(job["result"]).write_text(json.dumps(result, default=int))
