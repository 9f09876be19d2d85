import numpy as np

UI = 1e-9


class MeasureError(Exception):
    pass


# WAVEFORMS

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale (time, then one column per vector)."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasureError(f"cannot read {path}: {err}")
    if raw.shape[1] != 1 + len(names):
        raise MeasureError(f"{path}: {raw.shape[1]} columns, expected {1 + len(names)} for {len(names)} vectors")
    if raw.shape[0] < 100:
        raise MeasureError(f"{path}: only {raw.shape[0]} rows")
    time = raw[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: non-finite values")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = raw[:, index + 1]
    return waves


def crossings(time, value, level, direction):
    """Times where value crosses level, linearly interpolated; direction +1 rising, -1 falling, 0 both."""
    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    return np.interp(when, time, value)


def high_fraction(time, value, level, start):
    """Share of the time after start that value spends above level."""
    keep = time >= start
    if keep.sum() < 2:
        raise MeasureError("no samples after the start time")
    t, high = time[keep], (value[keep] > level).astype(float)
    return float(np.sum(high[:-1] * np.diff(t)) / (t[-1] - t[0]))


# SAMPLES AT THE DESERIALISER

# The logic's input flops on rclk need their data steady over this window before the edge (setup at
# the slow corner with slow data edges, rounded up).
FLOP_SETUP = 0.3e-9


def flop_capture(waves, clock, nodes, level, setup=FLOP_SETUP, margin=0.2):
    """Vectors as flops on the rising edges of clock take them: the value at each edge, before any
    clock-to-q of flops on that edge. Returns (edges, rows of 0/1 in the order of nodes, unsettled). A
    value near the threshold at the edge or setup before it, or one that changes in between, counts as
    unsettled and is still read by its side at the edge."""
    if not nodes:
        raise MeasureError("no vector to capture")
    for name in [clock] + list(nodes):
        if name not in waves:
            raise MeasureError(f"no vector {name}")
    time = waves["time"]
    edges = crossings(time, waves[clock], level, +1)
    edges = edges[edges - setup > time[0]]
    if len(edges) == 0:
        raise MeasureError(f"no rising edge on {clock}")
    swing = 2 * level
    at_edge = np.array([value_at(time, waves[node], edges) for node in nodes]).T
    before = np.array([value_at(time, waves[node], edges - setup) for node in nodes]).T
    rows = (at_edge > level).astype(int)
    unsettled = (np.abs(at_edge - level) < margin * swing) | (np.abs(before - level) < margin * swing) \
        | ((before > level) != (at_edge > level))
    return edges, rows, int(unsettled.sum())


def half_cycle_difference(rows, sent, min_bits=32, max_error=0.1):
    """Strobe cycle of the first half of each deserialised word (s0..s5) less that of the second (s6..s11).

    rows holds the 12 samples taken at each of consecutive rclk rises, r0 r1 r2 f0 f1 f2 for each half,
    and sent the transmitted bits, two a strobe cycle. At one sample phase a half gives two bits a word,
    which must match sent at a bit offset that grows by four a word. A half's offset is the one with the
    fewest mismatches, and it counts only when that share is within max_error and no other offset's is.
    The phase with the fewest mismatches over both halves is used. Returns (difference, phase,
    mismatches, bits compared).
    """
    rows = np.asarray(rows, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if rows.ndim != 2 or rows.shape[1] != 12 or rows.shape[0] == 0:
        raise MeasureError("words must be rows of 12 samples")
    if sent.size == 0:
        raise MeasureError("no sent bits")
    for values in (rows, sent):
        if np.any((values != 0) & (values != 1)):
            raise MeasureError("samples and sent bits must be 0/1")

    def offset(pairs):
        words = np.arange(len(pairs))
        scores = []
        for shift in range(-4 * len(pairs), sent.size):
            first = 4 * words + shift
            keep = (first >= 0) & (first + 1 < sent.size)
            compared = 2 * int(keep.sum())
            if compared < min_bits:
                continue
            expected = np.stack([sent[first[keep]], sent[first[keep] + 1]], axis=1)
            wrong = int(np.sum(pairs[keep] != expected))
            scores.append((wrong / compared, wrong, compared, shift))
        if len(scores) < 2:
            raise MeasureError(f"fewer than {min_bits} bits of a half overlap the sent bits")
        scores.sort()
        best, runner = scores[0], scores[1]
        if best[0] > max_error or runner[0] <= max_error:
            return None
        return best

    choice = None
    for phase in (0, 1, 2):
        halves = [offset(rows[:, [6 * half + phase, 6 * half + 3 + phase]]) for half in (0, 1)]
        if None in halves:
            continue
        wrong = halves[0][1] + halves[1][1]
        compared = halves[0][2] + halves[1][2]
        if choice is None or wrong / compared < choice[2] / choice[3]:
            choice = (halves[0][3] - halves[1][3], phase, wrong, compared)
    if choice is None:
        raise MeasureError("no sample phase puts both halves at one strobe cycle of the sent bits")
    bits, phase, wrong, compared = choice
    if bits % 2:
        raise MeasureError(f"the halves lie {bits} bits apart, not whole strobe cycles")
    return bits // 2, phase, wrong, compared


# BIT COMPARISON

def prbs(order, taps, seed, count):
    """Fibonacci PRBS bits, x^order + x^taps + 1, first bit is the register's top bit."""
    state = seed & ((1 << order) - 1)
    if state == 0:
        raise MeasureError("PRBS seed must be non-zero")
    bits = []
    for _ in range(count):
        new = ((state >> (order - 1)) ^ (state >> (taps - 1))) & 1
        bits.append((state >> (order - 1)) & 1)
        state = ((state << 1) | new) & ((1 << order) - 1)
    return np.array(bits, dtype=int)


# Right bits in a row that bring the comparison into sync, as the logic's PRBS7 checker needs
SYNC_RUN = 32


def compare_bits(received, sent, skip, max_lag, sync_run=SYNC_RUN):
    """Received bits against sent bits, received[k] against sent[k - lag], at each lag up to max_lag.

    At a lag the count starts at the first run of sync_run right bits after skip and takes every later
    bit. The lag that counts the most bits wins, then the one with fewer errors. Returns (errors,
    compared, lag), or (None, 0, None) when no lag holds such a run.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.size == 0:
        raise MeasureError("no received bits")
    if np.any((received != 0) & (received != 1)):
        raise MeasureError("received bits are not 0/1")
    if sync_run < 1:
        raise MeasureError("the sync run needs at least one bit")
    best = None
    for lag in range(0, max_lag + 1):
        first = max(skip, lag)
        count = min(received.size, sent.size + lag) - first
        if count < sync_run:
            continue
        right = received[first:first + count] == sent[first - lag:first - lag + count]
        runs = np.convolve(right.astype(int), np.ones(sync_run, dtype=int), mode="valid")
        start = np.nonzero(runs == sync_run)[0]
        if start.size == 0:
            continue
        compared = count - int(start[0])
        errors = int(np.sum(~right[start[0]:]))
        if best is None or compared > best[1] or (compared == best[1] and errors < best[0]):
            best = (errors, compared, lag)
    if best is None:
        return None, 0, None
    return best


# EYE AT THE SAMPLER INPUT

def eye(time, diff, sent, first_bit_time, start, stop, step=5e-12, max_lag=40):
    """Differential eye of a waveform against the sent bits.

    Bit k of sent starts leaving the transmitter at first_bit_time + k*UI; the channel delay is found
    here. Returns height (V) at the best phase, width (UI) of the open region around it, and the
    delay from transmit bit start to the eye centre.
    """
    sent = np.asarray(sent, dtype=int)
    symbols = 2 * sent - 1
    phases = np.arange(0, UI, step)

    # bit index for each UI slot in the window
    k_first = int(np.ceil((start - first_bit_time) / UI))
    k_last = int(np.floor((stop - first_bit_time) / UI)) - 1
    if k_last - k_first < 20:
        raise MeasureError("eye window holds fewer than 20 bits")

    # coarse search: the lag whose labels open the eye widest
    best = None
    for lag in range(0, max_lag + 1):
        index = np.arange(k_first, k_last + 1) - lag
        keep = (index >= 0) & (index < sent.size)
        if keep.sum() < 20:
            continue
        slots = np.arange(k_first, k_last + 1)[keep]
        labels = symbols[index[keep]]
        if not (np.any(labels > 0) and np.any(labels < 0)):
            continue
        for phase in phases[::4]:
            v = np.interp(first_bit_time + slots * UI + phase, time, diff)
            opening = np.min(v[labels > 0]) - np.max(v[labels < 0])
            if best is None or opening > best[0]:
                best = (opening, lag)
    if best is None:
        raise MeasureError("no bits with both values in the eye window")
    lag = best[1]

    # profile over three UI for that lag, so the open region is never cut at a window edge
    offsets = np.arange(-UI, 2 * UI, step)
    slots = np.arange(k_first + 2, k_last - 1)
    index = slots - lag
    keep = (index >= 0) & (index < sent.size)
    slots, labels = slots[keep], symbols[index[keep]]
    heights = np.array([np.min(v[labels > 0]) - np.max(v[labels < 0])
                        for v in (np.interp(first_bit_time + slots * UI + offset, time, diff)
                                  for offset in offsets)])

    # widest open run, height at its best phase
    open_ = heights > 0
    best_run, run_start = None, None
    for k in range(len(open_) + 1):
        if k < len(open_) and open_[k]:
            if run_start is None:
                run_start = k
        elif run_start is not None:
            if best_run is None or k - run_start > best_run[1] - best_run[0]:
                best_run = (run_start, k)
            run_start = None
    if best_run is None:
        peak = int(np.argmax(heights))
        return heights[peak], 0.0, lag * UI + offsets[peak]
    first, last = best_run
    height = np.max(heights[first:last])
    width = (last - first) * step / UI
    centre = lag * UI + offsets[(first + last - 1) // 2]
    return height, width, centre


# GATE TIMING

def gate_timing(time, gate, phase, pad, level, pad_level, start):
    """Gate latch set time against the static preamble and the first toggling strobe edge.

    Returns (set time less the preamble's start at the pad, first strobe rise less the set time, first
    strobe fall less the set time). The preamble starts where the complement pad first rises through
    pad_level after start, and the strobe edges are those of the receiver's true phase after it.
    """
    preamble = crossings(time, pad, pad_level, +1)
    preamble = preamble[preamble >= start]
    if preamble.size == 0:
        raise MeasureError("the strobe complement pad never rises into the static preamble")
    opened = crossings(time, gate, level, +1)
    opened = opened[opened >= start]
    if opened.size == 0:
        raise MeasureError("the gate latch never sets")
    rises = crossings(time, phase, level, +1)
    rises = rises[rises > preamble[0]]
    if rises.size == 0:
        raise MeasureError("no strobe rise after the preamble starts")
    falls = crossings(time, phase, level, -1)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError("no strobe fall after the first rise")
    return opened[0] - preamble[0], rises[0] - opened[0], falls[0] - opened[0]


# FIRST STROBE EDGES

def first_edge_shift(time, clock, level, settled_from, count, period=2 * UI):
    """Shift of the first count edges of a clock from the grid of its settled edges, per edge direction."""
    shifts = []
    for direction in (+1, -1):
        edges = crossings(time, clock, level, direction)
        settled = edges[edges > settled_from]
        if len(settled) < 4:
            raise MeasureError("fewer than four settled edges")
        # grid phase as the circular mean, so a phase near the period wrap is not split
        angle = np.angle(np.mean(np.exp(2j * np.pi * settled / period)))
        phase = np.mod(angle * period / (2 * np.pi), period)
        for edge in edges[:count]:
            shifts.append((edge, (edge - phase) - np.round((edge - phase) / period) * period))
    shifts.sort()
    if len(shifts) < count:
        raise MeasureError("fewer edges than asked for")
    return [shift for _, shift in shifts[:count]]


def preamble_edge_figures(shifts, preamble_edges):
    """Figures of the toggling preamble's edges and of the first data cycle's two edges that follow them."""
    if isinstance(preamble_edges, bool) or not isinstance(preamble_edges, int) or preamble_edges < 2 \
            or preamble_edges % 2:
        raise MeasureError(f"the toggling preamble has no whole number of cycles: {preamble_edges!r} edges")
    if len(shifts) != preamble_edges + 2:
        raise MeasureError(f"{len(shifts)} edge shifts for {preamble_edges} preamble edges and two data edges")
    figures = {f"preamble_edge{index}_shift_ps": round(shift / 1e-12, 1)
               for index, shift in enumerate(shifts[:preamble_edges])}
    figures["preamble_edge_shift_ps"] = round(max(abs(shift) for shift in shifts[:preamble_edges]) / 1e-12, 1)
    figures["first_data_edge_shift_ps"] = round(max(abs(shift) for shift in shifts[preamble_edges:]) / 1e-12, 1)
    return figures


# LANE FRAMING

# Received bits left out of the count beyond the toggling preamble's own: the static preamble's last
# bits and the first data bits, while the channel and the picker settle.
SETTLE_BITS = 16


def lane_framing(settings):
    """(toggling preamble edges, received bits left out of the count) of a lane run from its settings.

    The slice logic takes samples from the first rclk edge, so the received stream carries the toggling
    preamble, two bits a cycle, ahead of the first data bit, and the same data bits are compared
    whatever its length.
    """
    cycles = settings.get("preamble_cycles")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise MeasureError(f"the lane settings give no toggling preamble length: {cycles!r}")
    return 2 * cycles, 2 * cycles + SETTLE_BITS


def pad_levels(time, pad, vref, sent, first_bit_time, start, stop):
    """High and low levels at the pad, at the eye centre of bits that end a run of four equal bits."""
    _, _, centre = eye(time, pad - vref, sent, first_bit_time, start, stop)
    high, low = [], []
    for k in range(3, len(sent)):
        when = first_bit_time + k * UI + centre
        if when < start or when > stop:
            continue
        run = sent[k - 3:k + 1]
        if np.all(run == 1):
            high.append(np.interp(when, time, pad))
        elif np.all(run == 0):
            low.append(np.interp(when, time, pad))
    if not high or not low:
        raise MeasureError("no run of four equal bits in the pad window")
    return float(np.mean(high)), float(np.mean(low))


# RECEIVE ENERGY

def receive_energy(vdd, currents):
    """Energy per bit from the average branch currents of the receive supplies; the strobe path and the VREF buffer
    serve eight slices."""
    powers = {}
    for name in ("ctle", "samp", "dig", "strobe", "vref"):
        if name not in currents:
            raise MeasureError(f"no current for supply {name}")
        delivered = -float(currents[name])
        # ngspice gives a source's branch current into its + node, so a supply that delivers reads negative
        if delivered < -1e-6:
            raise MeasureError(f"supply {name} absorbs {-delivered:.3g} A")
        powers[name] = vdd * delivered
    total = powers["ctle"] + powers["samp"] + powers["dig"] + (powers["strobe"] + powers["vref"]) / 8
    return total * UI, powers


# RETIMING MARGIN

def retime_margins(waves, data_nodes, clock, level, start):
    """Least time from a data edge to the next clock edge, and from the previous clock edge to a data edge."""
    time = waves["time"]
    clock_edges = crossings(time, waves[clock], level, 0)
    clock_edges = clock_edges[clock_edges > start]
    if len(clock_edges) < 2:
        raise MeasureError(f"fewer than two edges on {clock}")
    setup, hold, counted = np.inf, np.inf, 0
    for node in data_nodes:
        for edge in crossings(time, waves[node], level, 0):
            if edge <= clock_edges[0] or edge >= clock_edges[-1]:
                continue
            after = clock_edges[np.searchsorted(clock_edges, edge)]
            before = clock_edges[np.searchsorted(clock_edges, edge) - 1]
            setup = min(setup, after - edge)
            hold = min(hold, edge - before)
            counted += 1
    if counted == 0:
        raise MeasureError("no data edge between clock edges")
    return setup, hold, counted


# SAMPLE SPACINGS FROM THE RECORDED TAPS

def tap_spacings(time, taps, level, start, stop):
    """Mean of the six spacings between the rising edges of the taps in their sampling order, over every
    whole cycle of the first tap between start and stop, with the smallest and largest single spacing."""
    rises = [crossings(time, wave, level, +1) for wave in taps]
    starts = rises[0][(rises[0] >= start) & (rises[0] <= stop)]
    if len(starts) < 2:
        raise MeasureError("fewer than two cycles of the first tap in the window")
    cycles = []
    for begin, end in zip(starts[:-1], starts[1:]):
        times = [begin]
        for index, edges in enumerate(rises[1:], start=1):
            inside = edges[(edges > begin) & (edges < end)]
            if len(inside) != 1:
                raise MeasureError(f"tap {index} rises {len(inside)} times in the cycle from {begin:.4g} s")
            if inside[0] <= times[-1]:
                raise MeasureError(f"tap {index} rises before the tap ahead of it in the cycle from {begin:.4g} s")
            times.append(inside[0])
        times.append(end)
        cycles.append(np.diff(times))
    cycles = np.array(cycles)
    return cycles.mean(axis=0), float(cycles.min()), float(cycles.max())


def decision_share(waves, clock, nodes, level, start, end=np.inf):
    """Share of ones among deserialised decisions as flops on the rising edges of clock take them, over
    the edges after start up to end, and the number of decisions read."""
    edges, rows, _ = flop_capture(waves, clock, nodes, level)
    keep = (edges > start) & (edges <= end)
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two rising edges of {clock} in the window")
    return float(rows[keep].mean()), int(rows[keep].size)


def share_within(share, low, high):
    """A bang-bang decision share must lie inside [low, high]; outside, the code is not at lock."""
    if not np.isfinite(share):
        raise MeasureError("decision share is not a number")
    return low <= share <= high


# SAMPLER TO RETIMING FLOP

def sampler_margins(waves, pairs, level, start, quiet=False):
    """Least time from a sampler output edge to the next rising edge of its own retiming clock, and from
    the last rising edge before it. pairs holds (sampler output, retiming clock) tuples. An output with no
    edge fails unless quiet is set: an arbiter may hold one decision, and then its pair is left out and
    only the outputs that moved are timed (counted edges 0 when none did)."""
    if not pairs:
        raise MeasureError("no sampler output named")
    time = waves["time"]
    setup, hold, counted = np.inf, np.inf, 0
    for node, clock in pairs:
        for name in (node, clock):
            if name not in waves:
                raise MeasureError(f"no vector {name}")
        clock_edges = crossings(time, waves[clock], level, +1)
        clock_edges = clock_edges[clock_edges > start]
        if len(clock_edges) < 2:
            raise MeasureError(f"fewer than two rising edges on {clock}")
        edges = crossings(time, waves[node], level, 0)
        edges = edges[(edges > clock_edges[0]) & (edges < clock_edges[-1])]
        if len(edges) == 0:
            if quiet:
                continue
            raise MeasureError(f"no edge on {node} between rising edges of {clock}")
        index = np.searchsorted(clock_edges, edges)
        setup = min(setup, float(np.min(clock_edges[index] - edges)))
        hold = min(hold, float(np.min(edges - clock_edges[index - 1])))
        counted += len(edges)
    return setup, hold, counted
