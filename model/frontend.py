import heapq
import json
import math
from dataclasses import dataclass, field

import numpy as np

# BURST FRAMING, IN UI OF THE CORNER
DQ_COUNT = 8
PHASES = 3
PREAMBLE_UI = 4                 # static preamble
TOGGLE_PREAMBLE_CYCLES = 12     # toggling strobe cycles ahead of the first data bit
DATA_BITS = 16
POSTAMBLE_CYCLES = 5
TOGGLE_CYCLES = TOGGLE_PREAMBLE_CYCLES + DATA_BITS // 2 + POSTAMBLE_CYCLES
FIRST_DATA_UI = 2 * TOGGLE_PREAMBLE_CYCLES    # UI 0 is the first toggling UI
TAIL_UI = 2                     # strobe driven low after the last toggle
BURST_UI = PREAMBLE_UI + 2 * TOGGLE_CYCLES + TAIL_UI
BURST_RCLK = (TOGGLE_CYCLES + 1) // 2    # rclk rises on toggling falls 1, 3, 5 and so on

CTLE_CODES = 8
DLY_CODES = 128
DUTY_CODE_ZERO = 16
GATE_CODES = 16

SCALARS = ("ui_ps", "strobe_to_tap0_ps", "bbpd_flip_ps", "clkb_skew_ps", "clkb_fall_skew_ps", "lock_offset_ps",
           "duty_offset_ps", "strobe_duty_error_ps", "duty_step_ps", "duty_sigma_ps", "strobe_offset_sigma_mv",
           "sampler_offset_sigma_mv", "bbpd_flip_sigma_ps", "tap_skew_sigma_ps", "noise_mv_rms", "jitter_ps_rms")
NONNEGATIVE = ("duty_sigma_ps", "strobe_offset_sigma_mv", "sampler_offset_sigma_mv", "bbpd_flip_sigma_ps",
               "tap_skew_sigma_ps", "noise_mv_rms", "jitter_ps_rms")


class ParameterError(ValueError):
    pass


# PARAMETER FILE

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _numbers(values, where, length=None):
    if not isinstance(values, list) or len(values) < 2:
        raise ParameterError(f"{where} is not a list of numbers")
    if length is not None and len(values) != length:
        raise ParameterError(f"{where} has {len(values)} values, not {length}")
    return np.array([_number(v, f"{where}[{i}]") for i, v in enumerate(values)])


def _per_code(table, where, convert):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} is not an object")
    wanted = {str(code) for code in range(CTLE_CODES)}
    if set(table) != wanted:
        raise ParameterError(f"{where} must hold CTLE codes 0 to 7, has {sorted(table)}")
    return [convert(table[str(code)], f"{where}.{code}") for code in range(CTLE_CODES)]


@dataclass
class Params:
    corner: str
    ui_ps: float
    step_ps: float
    start_ps: float
    baseline_v: list
    victim_v: list
    aggressor_v: list
    strobe_to_tap0_ps: float
    segment_ps: np.ndarray
    gate_delay_ps: np.ndarray           # gate_open's ctl_clk edge to the gate's effect at tap0, per fine code
    bbpd_flip_ps: float
    clkb_skew_ps: float                 # clkb rise after clk fall, the lock arbiter's reference edge
    clkb_fall_skew_ps: float            # clkb fall after clk rise, the duty arbiter's reference edge
    lock_offset_ps: float               # tap3 against clkb's rise through dly_ref, beyond three segments
    duty_offset_ps: float               # tap3b against clkb's fall through dly_ref, beyond three segments
    strobe_duty_error_ps: float         # clk high time minus UI at duty code 16, driver to strobe receiver
    duty_step_ps: float
    duty_sigma_ps: float
    strobe_offset_sigma_mv: float
    sampler_offset_sigma_mv: float
    ctle_offset_sigma_mv: float  # output-referred, shared by the six samplers of a DQ
    bbpd_flip_sigma_ps: float
    tap_skew_sigma_ps: float            # complement output against the true one of a loaded tap buffer
    noise_mv_rms: float
    jitter_ps_rms: float
    edge_shift_ps: list          # displacement of the toggling preamble's edges, rising edge first
    raw: dict = field(repr=False, default=None)


def parse_params(raw):
    if not isinstance(raw, dict):
        raise ParameterError("parameter set is not a JSON object")
    for key in ("corner", "pulse", "segment_ps", "gate_delay_ps", *SCALARS):
        if key not in raw:
            raise ParameterError(f"parameter set has no {key}")
    if not isinstance(raw["corner"], str) or not raw["corner"]:
        raise ParameterError("corner is not a name")
    scalars = {key: _number(raw[key], key) for key in SCALARS}
    for key in NONNEGATIVE:
        if scalars[key] < 0:
            raise ParameterError(f"{key} is negative")
    if scalars["ui_ps"] <= 0:
        raise ParameterError("ui_ps is not positive")

    pulse = raw["pulse"]
    if not isinstance(pulse, dict):
        raise ParameterError("pulse is not an object")
    for key in ("step_ps", "start_ps", "baseline_v", "victim_v", "aggressor_v"):
        if key not in pulse:
            raise ParameterError(f"pulse has no {key}")
    step = _number(pulse["step_ps"], "pulse.step_ps")
    if step <= 0:
        raise ParameterError("pulse.step_ps is not positive")

    segment = _numbers(raw["segment_ps"], "segment_ps", DLY_CODES)
    if np.any(segment <= 0):
        raise ParameterError("segment_ps holds a value that is not positive")
    gate_delay = _numbers(raw["gate_delay_ps"], "gate_delay_ps", GATE_CODES)
    if gate_delay[0] <= 0 or np.any(np.diff(gate_delay) <= 0):
        raise ParameterError("gate_delay_ps is not positive and rising with the code")

    if "ctle_offset_sigma_mv" not in raw:
        raise ParameterError("missing ctle_offset_sigma_mv")
    ctle_offset = _number(raw["ctle_offset_sigma_mv"], "ctle_offset_sigma_mv")
    if ctle_offset < 0:
        raise ParameterError("ctle_offset_sigma_mv is negative")

    # Optional: displacement of the toggling preamble's edges by ISI from the static level. The data
    # cycles' edges are taken as settled.
    shift = raw.get("first_edge_shift_ps", [])
    if not isinstance(shift, list) or len(shift) > 2 * TOGGLE_PREAMBLE_CYCLES:
        raise ParameterError(f"first_edge_shift_ps is not a list of at most {2 * TOGGLE_PREAMBLE_CYCLES} numbers")
    shift = [_number(v, f"first_edge_shift_ps[{i}]") for i, v in enumerate(shift)]

    return Params(
        corner=raw["corner"],
        ui_ps=scalars["ui_ps"],
        step_ps=step,
        start_ps=_number(pulse["start_ps"], "pulse.start_ps"),
        baseline_v=_per_code(pulse["baseline_v"], "pulse.baseline_v", _number),
        victim_v=_per_code(pulse["victim_v"], "pulse.victim_v", _numbers),
        aggressor_v=_per_code(pulse["aggressor_v"], "pulse.aggressor_v", _numbers),
        strobe_to_tap0_ps=scalars["strobe_to_tap0_ps"],
        segment_ps=segment,
        gate_delay_ps=gate_delay,
        bbpd_flip_ps=scalars["bbpd_flip_ps"],
        clkb_skew_ps=scalars["clkb_skew_ps"],
        clkb_fall_skew_ps=scalars["clkb_fall_skew_ps"],
        lock_offset_ps=scalars["lock_offset_ps"],
        duty_offset_ps=scalars["duty_offset_ps"],
        strobe_duty_error_ps=scalars["strobe_duty_error_ps"],
        duty_step_ps=scalars["duty_step_ps"],
        duty_sigma_ps=scalars["duty_sigma_ps"],
        strobe_offset_sigma_mv=scalars["strobe_offset_sigma_mv"],
        sampler_offset_sigma_mv=scalars["sampler_offset_sigma_mv"],
        ctle_offset_sigma_mv=ctle_offset,
        bbpd_flip_sigma_ps=scalars["bbpd_flip_sigma_ps"],
        tap_skew_sigma_ps=scalars["tap_skew_sigma_ps"],
        noise_mv_rms=scalars["noise_mv_rms"],
        jitter_ps_rms=scalars["jitter_ps_rms"],
        edge_shift_ps=shift,
        raw=raw,
    )


def load_params(path):
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    try:
        return parse_params(raw)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


# PATTERNS

def prbs7(state, count):
    """Bits of x^7 + x^6 + 1 as vp_prbs7 makes them, state bit 0 newest; returns (bits, state)."""
    bits = np.zeros(count, dtype=np.uint8)
    for i in range(count):
        bit = ((state >> 5) ^ (state >> 6)) & 1
        bits[i] = bit
        state = ((state << 1) | bit) & 0x7F
    return bits, state


def prbs9(state, count):
    """Bits of x^9 + x^5 + 1, state bit 0 newest; returns (bits, state)."""
    bits = np.zeros(count, dtype=np.uint8)
    for i in range(count):
        bit = ((state >> 4) ^ (state >> 8)) & 1
        bits[i] = bit
        state = ((state << 1) | bit) & 0x1FF
    return bits, state


TRAINING_PATTERN = prbs7(0x7F, DATA_BITS)[0]


# CASE AND STATE

@dataclass
class Case:
    skews_ps: list = field(default_factory=lambda: [0.0] * DQ_COUNT)
    seed: int = 1
    latency_ns: float = 50.0            # read issue to static preamble, arrival phase included
    offset_sign: int = -1               # strobe receiver output in Hi-Z, +1 is high
    duty_error_ps: float = 0.0          # strobe receiver mismatch, high time minus UI, on top of the corner's own
    flip_errors_ps: tuple = (0.0, 0.0)  # lock and duty bbpd mismatch, added to the corner's flip point
    tap_skew_ps: float = 0.0            # sampler taps' complement outputs late against their true outputs
    stuck: dict = field(default_factory=dict)     # DQ to the level it is stuck at
    strobe: bool = True                 # False: the DRAM never drives the strobe
    random: bool = True                 # False: no noise, jitter or sampler offsets


@dataclass
class Codes:
    dly: int = 64
    duty: int = DUTY_CODE_ZERO
    ctle: int = 0


@dataclass
class Cycle:
    rise: float
    segment: float
    ctle: int
    burst: int
    label: object = None
    fall: float = None
    samples: np.ndarray = None          # DQ x (r0 r1 r2 f0 f1 f2)
    lock_early: int = 0
    next_rise: float = None
    duty_late: int = None


@dataclass
class RclkEdge:
    time: float
    samples: int                        # samples[12*i +: 12] for DQ i
    lock_early: int                     # bit 0 earlier cycle
    duty_late: int
    burst: int
    label: object                       # falling edge that clocked div2


@dataclass
class Burst:
    index: int
    kind: str                           # "training" or "normal"
    t_issue: float
    t_preamble: float                   # static preamble start at the DRAM
    bits: np.ndarray                    # DQ x 16
    skews_ps: list
    rises: list = field(default_factory=list)
    falls: list = field(default_factory=list)
    rclk: list = field(default_factory=list)


class FrontEnd:
    def __init__(self, params, case):
        self.params = params
        self.case = case
        self.ui = params.ui_ps
        self.segment_ps = params.segment_ps.copy()
        self.strobe_to_tap0_ps = params.strobe_to_tap0_ps
        self.gate_delay_ps = params.gate_delay_ps.copy()
        self.skews_ps = [float(s) for s in case.skews_ps]
        if len(self.skews_ps) != DQ_COUNT:
            raise ValueError(f"a case needs {DQ_COUNT} skews")

        # Separate streams keep the offsets of a seed fixed whatever the logic does. The CTLE stream
        # is spawned last, so the other three draw as they did before it was added.
        offset_seed, noise_seed, data_seed, ctle_seed = np.random.SeedSequence(case.seed).spawn(4)
        sigma = params.sampler_offset_sigma_mv / 1000 if case.random else 0.0
        self.offsets_v = np.random.default_rng(offset_seed).normal(0.0, sigma, (DQ_COUNT, 2 * PHASES))
        ctle_sigma = params.ctle_offset_sigma_mv / 1000 if case.random else 0.0
        self.offsets_v += np.random.default_rng(ctle_seed).normal(0.0, ctle_sigma, (DQ_COUNT, 1))
        self.rng = np.random.default_rng(noise_seed)
        data_rng = np.random.default_rng(data_seed)
        self.prbs7_state = [int(s) for s in data_rng.integers(1, 0x80, DQ_COUNT)]
        self.prbs9_state = [int(s) for s in data_rng.integers(1, 0x200, DQ_COUNT)]
        self.noise_v = params.noise_mv_rms / 1000 if case.random else 0.0
        self.jitter_ps = params.jitter_ps_rms if case.random else 0.0

        self.codes = Codes()
        self.rx_level = 1 if case.offset_sign > 0 else 0
        self.gate = False
        self.resets = {"strobe_rst": 1, "gate_close": 0}
        self.clk = 0
        self.div2 = 0
        self.now = -math.inf
        self.events = []
        self.sequence = 0
        self.outputs = []
        self.bursts = []
        self.victim_times = [np.zeros(0) for _ in range(DQ_COUNT)]
        self.aggressor_times = [np.zeros(0) for _ in range(DQ_COUNT)]
        self.open_cycle = None
        self.gate_times = []

        # The samplers hold what they took last, so the first rclk edge after power-up shows two
        # static-preamble cycles with DQ low.
        self.history = []
        for k in (-1, 0):
            cycle = Cycle(rise=(2 * k - 2) * self.ui - 1e6, segment=self.segment(), ctle=0, burst=-1, label=k)
            self._finish_cycle(cycle, cycle.rise + self.ui)
            cycle.next_rise = cycle.rise + 2 * self.ui
            cycle.duty_late = 0
            self.history.append(cycle)

    # DELAY LINE AND STROBE
    def segment(self):
        return float(self.segment_ps[self.codes.dly])

    def duty_error_ps(self):
        trim = (self.codes.duty - DUTY_CODE_ZERO) * self.params.duty_step_ps
        return self.params.strobe_duty_error_ps + self.case.duty_error_ps - trim

    def high_time_ps(self):
        return self.ui + self.duty_error_ps()

    def spacings_ps(self):
        d, high, skew = self.segment(), self.high_time_ps(), self.case.tap_skew_ps
        return [d, d, high - 2 * d + skew, d, d, 2 * self.ui - high - 2 * d - skew]

    def spacing_error_ps(self):
        errors = [s - 2 * self.ui / 6 for s in self.spacings_ps()]
        return max(errors, key=abs)

    def blend(self, cold, hot, share):
        self.segment_ps = (1 - share) * cold.segment_ps + share * hot.segment_ps
        self.strobe_to_tap0_ps = (1 - share) * cold.strobe_to_tap0_ps + share * hot.strobe_to_tap0_ps
        self.gate_delay_ps = (1 - share) * cold.gate_delay_ps + share * hot.gate_delay_ps

    # DRAM SIDE
    def issue_read(self, t_issue, kind="normal"):
        """A read left the controller at ctl_clk edge t_issue (ps)."""
        self.advance(t_issue)
        t_preamble = t_issue + self.case.latency_ns * 1000
        if self.bursts and t_preamble < self.bursts[-1].t_preamble + BURST_UI * self.ui:
            raise ValueError("reads overlap on the wire")

        bits = np.zeros((DQ_COUNT, DATA_BITS), dtype=np.uint8)
        for dq in range(DQ_COUNT):
            if kind == "training":
                bits[dq] = TRAINING_PATTERN
            elif kind == "normal":
                bits[dq], self.prbs7_state[dq] = prbs7(self.prbs7_state[dq], DATA_BITS)
            else:
                raise ValueError(f"unknown read kind {kind}")
            aggressor, self.prbs9_state[dq] = prbs9(self.prbs9_state[dq], DATA_BITS)

            starts = t_preamble + (PREAMBLE_UI + FIRST_DATA_UI + np.arange(DATA_BITS)) * self.ui
            horizon = t_preamble - 20 * BURST_UI * self.ui
            victim = self.victim_times[dq]
            self.victim_times[dq] = np.concatenate((victim[victim > horizon],
                                                    starts[bits[dq] == 1] + self.skews_ps[dq]))
            crosstalk = self.aggressor_times[dq]
            self.aggressor_times[dq] = np.concatenate((crosstalk[crosstalk > horizon],
                                                       starts[aggressor == 1] + self.skews_ps[dq]))

        burst = Burst(len(self.bursts), kind, t_issue, t_preamble, bits, list(self.skews_ps))
        self.bursts.append(burst)
        if self.case.strobe:
            self._push(t_preamble + self.strobe_to_tap0_ps - 1, "arm", burst)
        return burst

    def _arm(self, burst):
        # The duty trim is taken at the preamble, since the loop moves it only between bursts.
        error = self.duty_error_ps()
        base = burst.t_preamble + self.strobe_to_tap0_ps
        shifts = list(self.params.edge_shift_ps) + [0.0] * (2 * TOGGLE_CYCLES)
        self._push(base, "rx", (0, "pre", burst.index))
        for k in range(1, TOGGLE_CYCLES + 1):
            rise = base + (PREAMBLE_UI + 2 * k - 2) * self.ui - error / 2 + shifts[2 * k - 2]
            fall = base + (PREAMBLE_UI + 2 * k - 1) * self.ui + error / 2 + shifts[2 * k - 1]
            self._push(rise, "rx", (1, k, burst.index))
            self._push(fall, "rx", (0, k, burst.index))
        self._push(base + BURST_UI * self.ui, "rx", (1 if self.case.offset_sign > 0 else 0, "hiz", burst.index))

    # GATE
    def open_gate(self, t):
        """The delayed gate_open pulse rises at t (ps), which may lie ahead of the events processed."""
        if t < self.now:
            raise ValueError(f"gate opens at {t}, before {self.now}")
        self._push(t, "gate", None)

    def open_gate_at_code(self, t_edge, fine):
        """gate_open rose at ctl_clk edge t_edge (ps) with fine code fine; returns the gate time at tap0."""
        if not 0 <= fine < GATE_CODES:
            raise ValueError(f"gate fine code {fine} is not from 0 to {GATE_CODES - 1}")
        t = t_edge + float(self.gate_delay_ps[fine])
        self.open_gate(t)
        self.gate_times.append(t)
        return t

    def gate_margins_ps(self, burst):
        """The burst's gate against its static preamble at tap0: (after its start, before the first toggling rise)."""
        start = burst.t_preamble + self.strobe_to_tap0_ps
        times = [t for t in self.gate_times if burst.t_issue < t < start + BURST_UI * self.ui]
        if not times:
            raise ValueError(f"no gate opened for burst {burst.index}")
        gate = times[0]
        return gate - start, start + PREAMBLE_UI * self.ui - gate

    def set_reset(self, name, t, level):
        """gate_close or strobe_rst seen at level at t (ps)."""
        self.advance(t)
        self.resets[name] = 1 if level else 0
        if any(self.resets.values()):
            if self.clk:
                self._clk_fall(t, "closed", toggle=False)
            self.gate = False
            self.div2 = 0

    # EVENTS
    def _push(self, t, kind, data):
        heapq.heappush(self.events, (t, self.sequence, kind, data))
        self.sequence += 1

    def next_time(self):
        return self.events[0][0] if self.events else math.inf

    def advance(self, t):
        """Process every event up to t; rclk edges collect in self.outputs."""
        if t < self.now:
            raise ValueError(f"time runs back from {self.now} to {t}")
        while self.events and self.events[0][0] <= t:
            time, _, kind, data = heapq.heappop(self.events)
            self.now = time
            if kind == "arm":
                self._arm(data)
            elif kind == "gate":
                if not any(self.resets.values()) and not self.gate:
                    self.gate = True
                    if self.rx_level:
                        self._clk_rise(time, "gate")
            else:
                level, label, burst = data
                self.rx_level = level
                if self.gate and level and not self.clk:
                    self._clk_rise(time, label, burst)
                elif self.gate and not level and self.clk:
                    self._clk_fall(time, label, burst=burst)
        self.now = t

    def take_outputs(self):
        outputs, self.outputs = self.outputs, []
        return outputs

    # CLOCK CYCLES
    def _clk_rise(self, t, label, burst=None):
        self.clk = 1
        if burst is None:
            burst = self.bursts[-1].index if self.bursts else -1
        last = self.history[-1]
        if last.next_rise is None:
            # duty arbiter: tap3b from this fall against referenceb from the next rise
            last.next_rise = t
            tap3b = last.fall + 3 * last.segment + self.params.duty_offset_ps + self._jitter()
            referenceb = t + self.params.clkb_fall_skew_ps
            last.duty_late = int(tap3b - referenceb > self.params.bbpd_flip_ps + self.case.flip_errors_ps[1])
        self.open_cycle = Cycle(rise=t, segment=self.segment(), ctle=self.codes.ctle, burst=burst, label=label)
        if burst >= 0:
            self.bursts[burst].rises.append(label)

    def _clk_fall(self, t, label, toggle=True, burst=None):
        self.clk = 0
        cycle = self.open_cycle
        self.open_cycle = None
        cycle.label = (cycle.label, label)
        if burst is not None:
            cycle.burst = burst
        self._finish_cycle(cycle, t)
        self.history = self.history[-3:] + [cycle]
        if cycle.burst >= 0:
            self.bursts[cycle.burst].falls.append(label)
        if not toggle:
            return
        self.div2 ^= 1
        if self.div2:
            earlier, later = self.history[-3], self.history[-2]
            samples = 0
            for dq in range(DQ_COUNT):
                group = np.concatenate((earlier.samples[dq], later.samples[dq]))
                for n, value in enumerate(group):
                    samples |= int(value) << (12 * dq + n)
            edge = RclkEdge(time=t + 2 * cycle.segment, samples=samples,
                            lock_early=earlier.lock_early | later.lock_early << 1,
                            duty_late=earlier.duty_late | later.duty_late << 1,
                            burst=cycle.burst, label=label)
            if cycle.burst >= 0:
                self.bursts[cycle.burst].rclk.append(label)
            self.outputs.append(edge)

    def _finish_cycle(self, cycle, fall):
        cycle.fall = fall
        d = cycle.segment

        # lock arbiter: tap3 from the rise against reference from this fall
        tap3 = cycle.rise + 3 * d + self.params.lock_offset_ps + self._jitter()
        reference = fall + self.params.clkb_skew_ps
        cycle.lock_early = int(reference - tap3 > self.params.bbpd_flip_ps + self.case.flip_errors_ps[0])

        # The skew moves the falling group against the rising one. tap3b and referenceb carry a skew
        # each, and the duty arbiter compares the two, so a skew common to the buffers cancels there.
        taps = np.array([0.0, d, 2 * d])
        times = np.concatenate((cycle.rise + taps, fall + taps + self.case.tap_skew_ps))
        times = np.broadcast_to(times, (DQ_COUNT, 2 * PHASES)).copy()
        if self.jitter_ps:
            times += self.rng.normal(0.0, self.jitter_ps, times.shape)
        cycle.samples = self.sample(times, cycle.ctle)

    def _jitter(self):
        return self.rng.normal(0.0, self.jitter_ps) if self.jitter_ps else 0.0

    # SAMPLER INPUT
    def voltage(self, dq, times, ctle):
        """Differential CTLE output of DQ dq at absolute times (ps), before offsets and noise."""
        p = self.params
        v = np.full(np.shape(times), p.baseline_v[ctle])
        for starts, pulse in ((self.victim_times[dq], p.victim_v[ctle]),
                              (self.aggressor_times[dq], p.aggressor_v[ctle])):
            if len(starts) == 0:
                continue
            x = (np.asarray(times)[..., None] - starts - p.start_ps) / p.step_ps
            inside = (x >= 0) & (x <= len(pulse) - 1)
            x = np.where(inside, x, 0.0)
            index = np.minimum(x.astype(int), len(pulse) - 2)
            fraction = x - index
            value = pulse[index] * (1 - fraction) + pulse[index + 1] * fraction
            v = v + np.sum(np.where(inside, value, 0.0), axis=-1)
        return v

    def sample(self, times, ctle):
        result = np.zeros((DQ_COUNT, 2 * PHASES), dtype=np.uint8)
        noise = self.rng.normal(0.0, self.noise_v, times.shape) if self.noise_v else np.zeros(times.shape)
        for dq in range(DQ_COUNT):
            if dq in self.case.stuck:
                result[dq] = 1 if self.case.stuck[dq] else 0
                continue
            v = self.voltage(dq, times[dq], ctle) + self.offsets_v[dq] + noise[dq]
            result[dq] = v > 0
        return result

    # TRAINED STATE
    def peak_ps(self, ctle):
        pulse = self.params.victim_v[ctle]
        return self.params.start_ps + int(np.argmax(pulse)) * self.params.step_ps

    def sample_times_ps(self, dq, select):
        """Picked rising- and falling-group sample times on the pulse arrays' time base.

        The time is taken from the start of the bit that the sample takes, as that bit arrives with its
        DQ's skew, so the main cursor of the pulse response sits at the returned time.
        """
        d, error = self.segment(), self.duty_error_ps()
        peak = self.peak_ps(self.codes.ctle)
        times = {}
        for group, edge in (("rise", self.strobe_to_tap0_ps - error / 2),
                            ("fall", self.strobe_to_tap0_ps + error / 2 + self.case.tap_skew_ps)):
            t = edge + select * d - self.skews_ps[dq]
            times[group] = round(t - self.ui * round((t - peak) / self.ui), 1)
        return times
