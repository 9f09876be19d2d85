import heapq
import json
import math
import os
import pathlib
import re

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.frontend import BURST_UI, TOGGLE_PREAMBLE_CYCLES, FrontEnd, load_params

ROOT = pathlib.Path(__file__).resolve().parents[2]
CTL_PS = 8000
DATA_LEAD_PS = 250          # samples change this long before their rclk edge
RCLK_HIGH_PS = 2000
ISSUE_WAIT = 200            # cycles a normal read may wait for the controller

# Register map and codes come from the RTL package, so the bench follows the code.
PACKAGE = "\n".join(path.read_text() for path in sorted((ROOT / "rtl").glob("*_pkg.sv")))


def package_value(name):
    match = re.search(rf"\b{name}\s*=\s*(?:\d+'[dh])?([0-9a-fA-F]+)\s*;", PACKAGE)
    if not match:
        raise RuntimeError(f"no RTL package gives a value for {name}")
    text = match.group(1)
    hexadecimal = re.search(rf"\b{name}\s*=\s*\d+'h", PACKAGE) is not None
    return int(text, 16 if hexadecimal else 10)


STATUS = package_value("REG_STATUS")

# The front end frames its bursts for the RTL's own preamble length.
if package_value("TOGGLE_PREAMBLE") != TOGGLE_PREAMBLE_CYCLES:
    raise RuntimeError(f"the RTL package frames {package_value('TOGGLE_PREAMBLE')} toggling preamble cycles and "
                       f"the model's front end {TOGGLE_PREAMBLE_CYCLES}")


def signed8(value):
    return value - 256 if value & 0x80 else value


# RESULT LINES
def record(name, passed, text, **figures):
    """Print the case line and keep it for the bench command."""
    line = f"case {name}: {'pass' if passed else 'MISS'} {text}"
    cocotb.log.info(line)
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": name, "pass": bool(passed), "line": line, **figures}) + "\n")
    return passed


def ber_estimate(params_path, state):
    """BER estimate of the statistical model at the trained phases, or None while the model has none."""
    if not (ROOT / "model" / "estimate.py").exists():
        return None
    from model import estimate

    trained = estimate.parse_trained(json.loads(json.dumps(state)))
    return float(estimate.estimate(load_params(params_path), trained)["ber"])


def parameter_file(corner):
    """Corner parameter set of the model, or the hand-written one until the model has made it."""
    override = os.environ.get("LOGIC_PARAMS")
    if override:
        return pathlib.Path(override)
    made = ROOT / "tests" / "cases" / f"model_params_{corner}.json"
    return made if made.exists() else ROOT / "tests" / "cases" / "model_params_synthetic.json"


class Bench:
    """vp_byte with the model's front end on its strobe side and a simple controller on the other."""

    def __init__(self, dut, params, case):
        self.dut = dut
        self.params = params if not isinstance(params, (str, pathlib.Path)) else load_params(params)
        self.front = FrontEnd(self.params, case)
        self.wake = Event()
        self.tasks = []
        self.training_requests = 0
        self.normal_queue = []
        self.read_kind = None
        self.last_issue_cycle = -100
        self.min_read_spacing = 12        # cycles from issue to issue that vp_byte needs
        self.cycle = 0
        self.reset_cycle = None
        self.done_cycle = None
        self.issues = []                  # (cycle, kind, burst)
        self.beats = []                   # (cycle, rd_data, rd_error, retrain)

    # START AND STOP
    async def start(self, clock=True):
        dut = self.dut
        if clock:
            Clock(dut.ctl_clk, CTL_PS, unit="ps").start()
        await FallingEdge(dut.ctl_clk)
        for name in ("rclk", "samples", "lock_early", "duty_late", "read_issue", "reg_wdata", "reg_write"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = STATUS
        dut.rst_n.value = 0
        for _ in range(3):
            await FallingEdge(dut.ctl_clk)
        dut.rst_n.value = 1
        self.reset_cycle = None
        self.tasks = [cocotb.start_soon(self._monitor()), cocotb.start_soon(self._strobe()),
                      cocotb.start_soon(self._controller())]

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    # CONTROLLER SIDE
    async def _controller(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ctl_clk)
            kind = None
            if self.cycle - self.last_issue_cycle >= self.min_read_spacing:
                if self.training_requests:
                    self.training_requests -= 1
                    kind = "training"
                elif self.normal_queue and self.cycle >= self.normal_queue[0]:
                    self.normal_queue.pop(0)
                    kind = "normal"
            self.read_kind = kind
            dut.read_issue.value = 1 if kind else 0

    async def _monitor(self):
        dut = self.dut
        front = self.front
        last_gate_open = 0
        last = {"strobe_rst": None, "gate_close": None}
        while True:
            await RisingEdge(dut.ctl_clk)
            await ReadOnly()
            now = get_sim_time(unit="ps")
            self.cycle += 1
            if self.reset_cycle is None and dut.rst_n.value == 1:
                self.reset_cycle = self.cycle

            front.codes.dly = int(dut.dly_code.value)
            front.codes.duty = int(dut.duty_code.value)
            front.codes.ctle = int(dut.ctle_code.value)

            if int(dut.read_issue.value):
                burst = front.issue_read(now, self.read_kind)
                self.issues.append((self.cycle, self.read_kind, burst))
                self.last_issue_cycle = self.cycle
            for name in ("strobe_rst", "gate_close"):
                level = int(getattr(dut, name).value)
                if level != last[name]:
                    front.set_reset(name, now, level)
                    last[name] = level
            gate_open = int(dut.gate_open.value)
            if gate_open and not last_gate_open:
                front.open_gate_at_code(now, int(dut.gate_fine.value))
            last_gate_open = gate_open

            if int(dut.train_read_req.value):
                self.training_requests += 1
            if int(dut.rd_valid.value):
                retrain = (int(dut.reg_rdata.value) >> 20) & 0xFF if int(dut.reg_addr.value) == STATUS else None
                self.beats.append((self.cycle, int(dut.rd_data.value), int(dut.rd_error.value), retrain))
            if self.done_cycle is None and int(dut.train_done.value) and self.reset_cycle is not None:
                self.done_cycle = self.cycle
            self.wake.set()

    # STROBE SIDE
    async def _strobe(self):
        dut = self.dut
        front = self.front
        actions = []
        order = 0
        while True:
            now = get_sim_time(unit="ps")
            wrote_edge = False
            while actions and actions[0][0] <= now:
                _, _, what, edge = heapq.heappop(actions)
                if what == "data":
                    dut.samples.value = edge.samples
                    dut.lock_early.value = edge.lock_early
                    dut.duty_late.value = edge.duty_late
                elif what == "rise":
                    dut.rclk.value = 1
                    wrote_edge = True
                else:
                    dut.rclk.value = 0
            if wrote_edge:
                await ReadOnly()
                front.set_reset("gate_close", now, int(dut.gate_close.value))

            front.advance(now)
            for edge in front.take_outputs():
                for offset, what in ((-DATA_LEAD_PS, "data"), (0, "rise"), (RCLK_HIGH_PS, "fall")):
                    heapq.heappush(actions, (math.ceil(edge.time + offset), order, what, edge))
                    order += 1

            target = min(front.next_time(), actions[0][0] if actions else math.inf)
            self.wake.clear()
            if math.isinf(target):
                await self.wake.wait()
            else:
                delay = max(1, math.ceil(target) - now)
                await First(Timer(delay, unit="ps"), self.wake.wait())

    # REGISTERS
    # The status register stays addressed between reads, so every beat carries the retrain flags.
    async def read_register(self, address):
        dut = self.dut
        await FallingEdge(dut.ctl_clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.ctl_clk)
        await ReadOnly()
        value = int(dut.reg_rdata.value)
        await FallingEdge(dut.ctl_clk)
        dut.reg_addr.value = STATUS
        return value

    async def write_register(self, address, value):
        dut = self.dut
        await FallingEdge(dut.ctl_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.ctl_clk)
        dut.reg_write.value = 0

    # SEQUENCES
    async def wait_training(self, limit_cycles):
        dut = self.dut
        for _ in range(limit_cycles):
            await RisingEdge(dut.ctl_clk)
            if self.done_cycle is not None:
                break
        await ReadOnly()
        return {
            "done": self.done_cycle is not None,
            "cycles": (self.done_cycle - self.reset_cycle) if self.done_cycle is not None else None,
            "code": int(dut.train_code.value),
            "dly": int(dut.dly_code.value),
            "duty": int(dut.duty_code.value),
            "ctle": int(dut.ctle_code.value),
        }

    async def status(self):
        codes = await self.read_register(package_value("REG_CODES"))
        status = await self.read_register(package_value("REG_STATUS"))
        picker = await self.read_register(package_value("REG_PICKER"))
        offsets0 = await self.read_register(package_value("REG_OFFSETS0"))
        offsets1 = await self.read_register(package_value("REG_OFFSETS1"))
        cycles = await self.read_register(package_value("REG_CYCLES"))
        offsets = [signed8((offsets0 >> (8 * i)) & 0xFF) for i in range(4)]
        offsets += [signed8((offsets1 >> (8 * i)) & 0xFF) for i in range(4)]
        decoded = {
            "gate_cycle": (codes >> 28) & 0xF,
            "gate_fine": (codes >> 24) & 0xF,
            "duty_code": (codes >> 16) & 0x1F,
            "dly_code": (codes >> 8) & 0x7F,
            "ctle_code": codes & 0x7,
            "retrain": (status >> 20) & 0xFF,
            "dq_mask": (status >> 12) & 0xFF,
            "train_code": (status >> 8) & 0xF,
            "selects": [(picker >> (2 * i)) & 0x3 for i in range(8)],
            "offsets": offsets,
            "train_cycles": cycles & 0x7FF,
        }
        # The ports cross-check the register layout read above.
        ports = {"ctle_code": self.dut.ctle_code, "gate_fine": self.dut.gate_fine, "train_code": self.dut.train_code}
        for name, port in ports.items():
            if decoded[name] != int(port.value):
                raise RuntimeError(f"register field {name} reads {decoded[name]}, port shows {int(port.value)}")
        return decoded

    async def normal_reads(self, count, gap_cycles, settle_cycles=80, before_each=None):
        """Issue count normal reads gap_cycles apart, wait for their beats and check them."""
        dut = self.dut
        first_issue = len(self.issues)
        first_beat = len(self.beats)
        for n in range(count):
            if before_each:
                before_each(n)
            self.normal_queue.append(self.cycle + 1)
            for _ in range(ISSUE_WAIT):
                if not self.normal_queue:
                    break
                await RisingEdge(dut.ctl_clk)
            self.normal_queue.clear()
            for _ in range(gap_cycles - 1):
                await RisingEdge(dut.ctl_clk)
        issues = self.issues[first_issue:]
        earliest = self.earliest_beat(issues[0][0]) if issues else 0
        for _ in range(settle_cycles):
            await RisingEdge(dut.ctl_clk)
            if sum(cycle >= earliest for cycle, *_ in self.beats[first_beat:]) >= 2 * count:
                break
        return self.check(issues, self.beats[first_beat:])

    def earliest_beat(self, issue_cycle):
        """First cycle in which a read's data can be out: its burst has left the wire."""
        burst_ps = self.front.case.latency_ns * 1000 + BURST_UI * self.front.ui
        return issue_cycle + math.ceil(burst_ps / CTL_PS)

    def check(self, issues, beats):
        """Compare beats with the bits sent, two beats a normal read in order.

        A beat earlier than the burst's end on the wire belongs to no normal read and counts as stray.
        """
        normal = [(cycle, burst) for cycle, kind, burst in issues if kind == "normal"]
        result = {"reads": len(normal), "beats": len(beats), "bits": 0, "errors": 0, "flagged": 0,
                  "silent": 0, "latencies": set(), "missing": 0, "stray": 0, "per_dq_errors": [0] * 8,
                  "per_dq_silent": [0] * 8, "read_flags": [], "read_retrain": []}
        queue = list(beats)
        for cycle, burst in normal:
            while queue and queue[0][0] < self.earliest_beat(cycle):
                queue.pop(0)
                result["stray"] += 1
            pair, queue = queue[:2], queue[2:]
            if len(pair) < 2:
                result["missing"] += 1
                continue
            result["latencies"].add(pair[0][0] - cycle)
            result["read_flags"].append(pair[0][2] | pair[1][2])
            result["read_retrain"].append((pair[0][3] or 0) | (pair[1][3] or 0))
            for half, (_, data, error, retrain) in enumerate(pair):
                for dq in range(8):
                    sent = burst.bits[dq][8 * half:8 * half + 8]
                    expected = sum(int(bit) << b for b, bit in enumerate(sent))
                    wrong = bin(expected ^ ((data >> (8 * dq)) & 0xFF)).count("1")
                    result["bits"] += 8
                    if (error >> dq) & 1:
                        result["flagged"] += 8
                        continue
                    result["errors"] += wrong
                    result["per_dq_errors"][dq] += wrong
                    if wrong and not (retrain is not None and (retrain >> dq) & 1):
                        result["silent"] += wrong
                        result["per_dq_silent"][dq] += wrong
        result["stray"] += len(queue)
        return result
