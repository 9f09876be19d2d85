import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import threading
import time

import numpy as np

from model import pulses

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
UI_PS = 1000.0
JSON_STEP_PS = 10.0
SEGMENT_TARGET_PS = UI_PS / 3
GATE_CODES = 16

# Delay-line codes: the segment delay grows faster than the switched capacitance, so the bits do not
# add. A monotone cubic through the knot codes gives the table, and the check codes, which are not
# knots, measure its error.
KNOT_CODES = (0, 8, 16, 24, 32, 48, 64, 96, 127)
CHECK_CODES = (40, 80)
# Each delay-line run spends about 18 CPU s before its first code, so the eleven codes go in two runs.
DELAY_RUNS = 2

NOISE_MV_RMS = 4.0
JITTER_PS_RMS = 15.0

# The bbpd and tap-buffer mismatch run draws every instance on its own, so its samples come from one
# seeded deck. On a loaded machine an arbiter pair (a lock and a duty flip) costs about 11 CPU s, a
# loaded tap buffer about 1.8 s and each of the three ngspice runs 5 s to read, so 10 flips and 12
# buffers take about 100 CPU s a corner; 30 of each would take about 240 s.
MISMATCH_ARBITER_PAIRS = 5
MISMATCH_BUFFERS = 12
# On seed 1 the two tap buffers that drive one duty arbiter differ by more than 12 ps, which the
# sweep must span before the flip itself can be read.
MISMATCH_FLIP_RANGE_PS = 24


class StepError(Exception):
    pass


# STEPS

def run_step(name, command, log_dir, cpu, parse=pulses.figures):
    """Run one bench command, keep its output in log_dir, add its CPU time to cpu[name]."""
    with open(os.path.join(log_dir, f"{name}.log"), "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=log, text=True)
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.write(output)
    cpu[name] = cpu.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise StepError(f"{name} failed (exit {process.returncode}), see {log_dir}/{name}.log")
    return parse(output)


def seeded_header(header_text, seed, path):
    """The corner's header with mismatch on and a fixed seed, as the mismatch benches write it."""
    text = re.sub(r"(?m)^\.param\s+MC_MM_SWITCH\s*=.*$", ".param MC_MM_SWITCH=1", header_text)
    if ".param MC_MM_SWITCH=1" not in text:
        raise StepError("the header sets no MC_MM_SWITCH to turn mismatch on")
    text = re.sub(r"(?m)^\s*\.option\s+seed\s*=.*$", "", text) + f"\n.option seed={seed}\n"
    with open(path, "w") as handle:
        handle.write(text)
    return path


def ctle_offset_sigma(runs, codes=range(8)):
    """Largest output offset sigma over the CTLE codes, from the figures of each seed's offset run.

    Returns (sigma_mv, mean_mv, code) of the code with the largest sample sigma.
    """
    if len(runs) < 2:
        raise StepError("the CTLE offset needs two seeds or more")
    best = None
    for code in codes:
        values = np.array([pulses.need(run, f"code{code}_out_offset_mv", "ctle_offset bench") for run in runs])
        sigma = float(np.std(values, ddof=1))
        if best is None or sigma > best[0]:
            best = (sigma, float(np.mean(values)), code)
    return best


def monotone_cubic(x, y, at):
    """Cubic Hermite curve through the points (x, y), evaluated at the points at.

    Tangents come from the parabola through each point and its neighbours, which is exact for a
    quadratic, and are limited to three times the neighbouring slopes so the curve stays monotone.
    """
    x, y, at = (np.asarray(v, dtype=float) for v in (x, y, at))
    h = np.diff(x)
    slope = np.diff(y) / h
    tangent = np.empty(x.size)
    tangent[1:-1] = (h[1:] * slope[:-1] + h[:-1] * slope[1:]) / (h[:-1] + h[1:])
    tangent[0] = slope[0] - h[0] * (slope[1] - slope[0]) / (h[0] + h[1])
    tangent[-1] = slope[-1] + h[-1] * (slope[-1] - slope[-2]) / (h[-1] + h[-2])
    for i in range(x.size):
        near = slope[max(i - 1, 0):i + 1]
        if np.any(near * tangent[i] <= 0):
            tangent[i] = 0.0
        else:
            tangent[i] = np.sign(tangent[i]) * min(abs(tangent[i]), 3 * np.min(np.abs(near)))
    i = np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2)
    s = (at - x[i]) / h[i]
    return (y[i] * (2 * s ** 3 - 3 * s ** 2 + 1) + h[i] * tangent[i] * (s ** 3 - 2 * s ** 2 + s)
            + y[i + 1] * (-2 * s ** 3 + 3 * s ** 2) + h[i] * tangent[i + 1] * (s ** 3 - s ** 2))


def segment_table(measured, knots=KNOT_CODES, checks=CHECK_CODES):
    """128 segment delays through the knot codes, and the largest error at the check codes."""
    knots = sorted(knots)
    table = monotone_cubic(knots, [measured[code] for code in knots], np.arange(128))
    error = max(abs(table[code] - measured[code]) for code in checks)
    return table, error


def strobe_pad_delay_ps(pad_pulse, step_ps):
    """Driver bit start to the zero crossing of a toggling pair built from one leg's pulse at the pad.

    The toggling crossings repeat every 2 UI, so the one nearest the single pulse's half-height
    rise is taken.
    """
    per_ui = int(round(UI_PS / step_ps))
    cycles = pad_pulse.size // per_ui
    wave = np.zeros(pad_pulse.size + cycles * per_ui)
    for k in range(cycles):
        wave[k * per_ui:k * per_ui + pad_pulse.size] += (1 if k % 2 == 0 else -1) * pad_pulse
    rise = int(np.argmax(pad_pulse >= 0.5 * np.max(pad_pulse)))
    bit = 2 * (cycles // 4)
    rising = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    times = [(i + wave[i] / (wave[i] - wave[i + 1])) * step_ps - bit * UI_PS for i in rising]
    near = [t for t in times if abs(t - rise * step_ps) < UI_PS / 2]
    if not near:
        raise StepError("the toggling strobe built from the pad pulse has no crossing near the pulse edge")
    return min(near, key=lambda t: abs(t - rise * step_ps))


def pad_pulse(victim_found, victim_table):
    """One leg's single-bit pulse at the pad from the victim pulse run, less its starting level."""
    start = (pulses.need(victim_found, "first_ns", "pulse bench") * 1000.0
             + pulses.need(victim_found, "event_bit", "pulse bench") * UI_PS)
    pad = pulses.window(victim_table["dq_pad_v0"], start, int(round(24 * UI_PS / pulses.STEP_PS)))
    return pad - pad[0]


def strobe_pad_wave(pad_pulse, high_v, low_v, step_ps):
    """One period of the toggling strobe's true leg at the pad, from one leg's single-bit pulse there.

    The pulse run stops before the channel's slow tail has died, which leaves the sum of the pulses
    short of the settled level, so the wave is moved to the mean of the pad's DC high and low levels,
    about which a toggling leg swings.
    """
    per_ui = int(round(UI_PS / step_ps))
    pulse = np.asarray(pad_pulse, dtype=float)
    bits = pulse.size // per_ui
    if bits < 4 or not np.max(pulse) > 0:
        raise StepError("the pad pulse is too short or never rises for the strobe wave")
    settled = 2 * ((bits + 1) // 2)
    wave = np.zeros((settled + 2) * per_ui)
    for bit in range(0, settled + 2, 2):
        end = min(wave.size, bit * per_ui + pulse.size)
        wave[bit * per_ui:end] += pulse[:end - bit * per_ui]
    period = wave[settled * per_ui:]
    return period - np.mean(period) + 0.5 * (high_v + low_v)


def write_wave(path, values, step_ps):
    with open(path, "w") as handle:
        handle.write("time dqs_t\n")
        for k, value in enumerate(values):
            handle.write(f"{k * step_ps * 1e-12:.6e} {value:.6f}\n")
    return path


# STROBE_RX MISMATCH SEEDS

SEED_FIGURES = ("offset_mv", "duty_err_ps", "clkb_duty_err_ps")


def printed_figures(text, source):
    """Every `name = value` line of a run's output, each value one plain number printed once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(pulses.NUMBER, value):
            raise StepError(f"{source}: garbled line '{line.strip()}'")
        if name in found:
            raise StepError(f"{source}: {name} printed twice")
        found[name] = float(value)
    return found


def strobe_seed_figures(text, seed):
    """Figures of one strobe_rx_seeds run. Every `name = value` line must hold one plain number, and the
    run must name its seed and print each of SEED_FIGURES once."""
    found = printed_figures(text, f"strobe_rx seed {seed}")
    for name in ("seed",) + SEED_FIGURES:
        if name not in found:
            raise StepError(f"strobe_rx seed {seed} printed no {name}")
    if found["seed"] != seed:
        raise StepError(f"strobe_rx seed {seed} ran seed {found['seed']:g}")
    return found


def strobe_duty_sigma(runs, seeds):
    """Duty error sigma and mean, and offset sigma, over the runs of seeds 1 to seeds (a dict by seed).

    Returns (duty_sigma_ps, duty_mean_ps, offset_sigma_mv) with sample sigmas.
    """
    if seeds < 2:
        raise StepError("the strobe_rx duty error sigma needs two seeds or more")
    missing = [seed for seed in range(1, seeds + 1) if runs.get(seed) is None]
    if missing:
        raise StepError(f"no strobe_rx mismatch figures for seeds {missing}")
    duty = np.array([runs[seed]["duty_err_ps"] for seed in range(1, seeds + 1)])
    offset = np.array([runs[seed]["offset_mv"] for seed in range(1, seeds + 1)])
    return float(np.std(duty, ddof=1)), float(np.mean(duty)), float(np.std(offset, ddof=1))


# BBPD AND TAP BUFFER MISMATCH

def mismatch_figures(text, arbiters, buffers):
    """Figures of one bbpd_tap_seeds run. Every `name = value` line must hold one plain number, and the run
    must print the flip of each lock and duty arbiter and both skews of each buffer once."""
    found = printed_figures(text, "bbpd_tap_seeds")
    if found.get("arbiters") != arbiters or found.get("buffers") != buffers:
        raise StepError(f"bbpd_tap_seeds ran {found.get('arbiters')} arbiter pairs and {found.get('buffers')} buffers, "
                        f"not {arbiters} and {buffers}")
    names = ([f"{kind}_flip_ps_{k}" for k in range(1, arbiters + 1) for kind in ("lock", "duty")]
             + [f"{edge}_skew_ps_{m}" for m in range(1, buffers + 1) for edge in ("rise", "fall")])
    missing = [name for name in names if name not in found]
    if missing:
        raise StepError(f"bbpd_tap_seeds printed no {', '.join(missing)}")
    return found


def mismatch_sigmas(found, arbiters, buffers):
    """Flip sigma and mean over both arbiters of every pair, and the tap skew of the edge with the larger
    sample sigma. Returns (flip_sigma_ps, flip_mean_ps, skew_sigma_ps, skew_mean_ps, edge)."""
    if arbiters < 1 or buffers < 2:
        raise StepError("the bbpd and tap skew sigmas need two samples or more")
    flips = np.array([found[f"{kind}_flip_ps_{k}"] for k in range(1, arbiters + 1) for kind in ("lock", "duty")])
    best = None
    for edge in ("rise", "fall"):
        skews = np.array([found[f"{edge}_skew_ps_{m}"] for m in range(1, buffers + 1)])
        sigma = float(np.std(skews, ddof=1))
        if best is None or sigma > best[0]:
            best = (sigma, float(np.mean(skews)), edge)
    return float(np.std(flips, ddof=1)), float(np.mean(flips)), best[0], best[1], best[2]


def duty_step(found, corner):
    """Duty trim step a code from the arbiters bench figures, and where it came from.

    The duty loop steps the code up on late decisions, so a step that is not positive (a higher code
    giving a longer high time) would drive the code to an end of its range.
    """
    step = pulses.need(found, "duty_step_ps", "arbiters bench")
    if not step > 0:
        raise StepError(f"strobe_rx duty step is {step} ps a code; a higher code must shorten the high time")
    source = (f"arbiters bench at {corner}, step a code between codes 12 and 20 on data cycles 10 to 20 of a lone "
              f"read, the strobe from the DRAM driver through channel and pads, at delay code {found.get('dly_code')}")
    return step, source


def strobe_code(segment):
    """Delay code whose segment is nearest a third of the UI, where the strobe path run is made."""
    return int(np.argmin(np.abs(np.asarray(segment) - SEGMENT_TARGET_PS)))


def gate_delay_table(found, tap0_ps):
    """Gate delay per fine code at tap0 from the gate_dly bench figures.

    The bench holds the strobe high, so clk_ps_k is gate_open to clk through gate_dly at code k and the
    receiver's latch. The strobe reaches tap0 through the delay line after clk, and so does the gate.
    """
    codes = pulses.need(found, "codes", "gate_dly bench")
    if codes != GATE_CODES:
        raise StepError(f"the gate_dly bench measured {codes:g} of {GATE_CODES} codes")
    table = np.array([pulses.need(found, f"clk_ps_{code}", "gate_dly bench") for code in range(GATE_CODES)]) + tap0_ps
    if not table[0] > 0 or np.any(np.diff(table) <= 0):
        raise StepError(f"gate_dly delays to clk do not rise with the code: {np.round(table, 1).tolist()}")
    return table


def run_gate_dly(header, cells, run_dir, log_dir, cpu):
    """The gate_dly deck with the corner's models and cells after its title line, as signoff runs it."""
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(ROOT, "benches", "gate_dly.sp")) as handle:
        title, rest = handle.read().split("\n", 1)
    deck = os.path.join(run_dir, "gate_dly.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {cells}\n{rest}")
    return run_step("gate_dly", ["ngspice", "-b", deck], log_dir, cpu)


def decimate(values, factor):
    return [round(float(v), 6) for v in values[::factor]]


# MAIN

# A pulse run of eight CTLE codes holds about 2.4 GB, so each kind runs as two halves of four codes, one
# after the other: five corners' model runs side by side would otherwise fill the machine's memory.
def pulse_halves(bench, corner_dir, kind, pu_code, mid_mv, length):
    found, table = {}, {}
    for half, codes in (("a", "0 1 2 3"), ("b", "4 5 6 7")):
        name = f"pulse_{kind}_{half}"
        found.update(bench(name, "pulse.tcl", "--pu-code", str(pu_code), "--vref-mv", str(mid_mv), "--chains", kind,
                           "--length-ui", str(length), "--codes", codes))
        part = pulses.read_table(os.path.join(corner_dir, name, "pulse.dat"))
        if table and not np.array_equal(part["time"], table["time"]):
            raise StepError(f"the two {kind} pulse runs have different time axes")
        table.update(part)
    return found, table


def build(args):
    corner_dir = os.path.abspath(args.dir)
    log_dir = os.path.join(corner_dir, "logs")
    os.makedirs(log_dir, exist_ok=True)
    header, cells = os.path.abspath(args.header), os.path.abspath(args.cells)
    for path in (header, cells):
        if not os.path.isfile(path):
            raise StepError(f"missing {path}")
    os.environ.setdefault("SPICE_USERINIT_DIR", os.path.join(ROOT, "benches", "spiceinit"))
    cpu = {}
    started = time.time()

    def bench(name, script, *extra):
        return run_step(name, ["tclsh", os.path.join(ROOT, "benches", script), header, cells,
                               os.path.join(corner_dir, name), *extra], log_dir, cpu)

    # DRIVER LEVELS AND CTLE COMMON MODE
    driver = bench("driver", "driver.tcl")
    ctle = bench("ctle", "ctle.tcl")
    pu_code = int(pulses.need(driver, "pu_code", "driver bench"))
    mid_mv = pulses.need(driver, "mid_mv", "driver bench")
    dq_levels = [f"{pulses.need(driver, name, 'driver bench'):.1f}" for name in ("voh_mv", "vol_mv")]
    common_mv = pulses.need(ctle, "out_cm_mv", "ctle bench")

    # BLOCK RUNS, AT MOST args.jobs AT A TIME
    with open(header) as handle:
        header_text = handle.read()
    seed_dir = os.path.join(corner_dir, "offset_headers")
    os.makedirs(seed_dir, exist_ok=True)
    seeded = {seed: seeded_header(header_text, seed, os.path.join(seed_dir, f"header_{seed}.spice"))
              for seed in range(1, args.seeds + 1)}
    # The delay-line runs go first, because the strobe path run waits for their segment table.
    jobs = {}
    codes = sorted(set(KNOT_CODES + CHECK_CODES))
    for part in range(DELAY_RUNS):
        chosen = " ".join(str(code) for code in codes[part::DELAY_RUNS])
        jobs[f"dly_code_{part}"] = (lambda chosen=chosen, part=part:
                                    bench(f"dly_code_{part}", "dly_code.tcl", "--codes", chosen, "--tmax-ps", "10"))
    jobs["pulses"] = lambda: tuple(pulse_halves(bench, corner_dir, kind, pu_code, mid_mv, length)
                                   for kind, length in (("victim", 24), ("crosstalk", 12)))
    # The flip has read 0.16 ps either way at every corner, so a 4 ps bracket holds it with room; a flip
    # outside the bracket fails the bench.
    jobs["bbpd"] = lambda: bench("bbpd", "bbpd.tcl", "--bracket", "-2 2", "--resolution", "0.5")

    # One seeded header serves the bbpd and tap-buffer run, since every instance in its deck draws its own mismatch.
    if args.seeds > 0:
        jobs["bbpd_tap"] = lambda: run_step(
            "bbpd_tap", ["tclsh", os.path.join(ROOT, "benches", "bbpd_tap_seeds.tcl"), seeded[1], cells,
                         os.path.join(corner_dir, "bbpd_tap"), "--arbiters", str(MISMATCH_ARBITER_PAIRS),
                         "--buffers", str(MISMATCH_BUFFERS), "--range", str(MISMATCH_FLIP_RANGE_PS)],
            log_dir, cpu, lambda text: mismatch_figures(text, MISMATCH_ARBITER_PAIRS, MISMATCH_BUFFERS))

    # GATE DELAY PER FINE CODE
    jobs["gate_dly"] = lambda: run_gate_dly(header, cells, os.path.join(corner_dir, "gate_dly"), log_dir, cpu)

    # The sampler and CTLE offset runs share their seeded headers, so both see the same seeds.
    for seed in range(1, args.seeds + 1):
        def offset(seed=seed):
            return run_step(f"offset_{seed}", ["tclsh", os.path.join(ROOT, "benches", "offset.tcl"), seeded[seed],
                                               cells, os.path.join(corner_dir, "offset", str(seed)),
                                               f"{common_mv:.1f}"], log_dir, cpu)

        def ctle_offset(seed=seed):
            return run_step(f"ctle_offset_{seed}", ["tclsh", os.path.join(ROOT, "benches", "ctle_offset.tcl"),
                                                    seeded[seed], cells,
                                                    os.path.join(corner_dir, "ctle_offset", str(seed)), *dq_levels],
                            log_dir, cpu)
        jobs[f"offset_{seed}"] = offset
        jobs[f"ctle_offset_{seed}"] = ctle_offset

    # The pulse run gives the strobe's pad wave, which is kept for make strobe-rx-seeds, and the strobe_rx
    # mismatch seeds on the same headers are queued once it is written.
    def strobe_seed_jobs(wave):
        def strobe_seed(seed):
            return run_step(f"strobe_rx_seed_{seed}", ["tclsh", os.path.join(ROOT, "benches", "strobe_rx_seeds.tcl"),
                                                       seeded[seed], cells,
                                                       os.path.join(corner_dir, "strobe_rx_seeds", str(seed)), wave,
                                                       "--seed", str(seed)],
                            log_dir, cpu, lambda text: strobe_seed_figures(text, seed))
        return [(f"strobe_rx_seed_{seed}", lambda seed=seed: strobe_seed(seed)) for seed in range(1, args.seeds + 1)]

    def write_pad_wave():
        (found, table), _ = results["pulses"]
        wave = strobe_pad_wave(pad_pulse(found, table), pulses.need(found, "dc_high_pad_0_mv", "pulse bench") / 1e3,
                               pulses.need(found, "dc_low_pad_0_mv", "pulse bench") / 1e3, pulses.STEP_PS)
        return write_wave(os.path.join(corner_dir, "strobe_pad_wave.dat"), wave, pulses.STEP_PS)

    # A failed step stops the queue, so a broken block costs one run and not thirty.
    results, failures = {}, []
    stopped = threading.Event()

    def guarded(job):
        if stopped.is_set():
            return None
        try:
            return job()
        except (StepError, pulses.PulseError, OSError) as error:
            stopped.set()
            failures.append(str(error))
            return None

    def delay_line():
        measured = {}
        for part in range(DELAY_RUNS):
            for name, value in results[f"dly_code_{part}"].items():
                match = re.fullmatch(r"code(\d+)_(seg|tap0)_ps", name)
                if match:
                    measured.setdefault(match.group(2), {})[int(match.group(1))] = value
        for code in codes:
            for kind in ("seg", "tap0"):
                if code not in measured.get(kind, {}):
                    raise StepError(f"the delay-line runs printed no {kind} delay at code {code}")
        return measured

    # The strobe path run is queued ahead of the waiting runs as soon as the segment table is known.
    queue = list(jobs.items())
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        running = {}
        while queue or running:
            while queue and len(running) < args.jobs:
                name, job = queue.pop(0)
                running[pool.submit(guarded, job)] = name
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                results[name] = future.result()
                if name == "pulses" and results[name] is not None and not stopped.is_set():
                    try:
                        wave = write_pad_wave()
                        if args.seeds > 0:
                            queue[0:0] = strobe_seed_jobs(wave)
                    except (StepError, pulses.PulseError, OSError) as error:
                        stopped.set()
                        failures.append(str(error))
                    continue
                ready = all(results.get(f"dly_code_{part}") is not None for part in range(DELAY_RUNS))
                if name.startswith("dly_code_") and ready and not stopped.is_set():
                    try:
                        segment = segment_table(delay_line()["seg"])[0]
                    except StepError as error:
                        stopped.set()
                        failures.append(str(error))
                        continue
                    code = strobe_code(segment)
                    queue.insert(0, ("arbiters", lambda code=code, segment=segment: bench(
                        "arbiters", "arbiters.tcl", str(code), f"{segment[code]:.4f}", str(pu_code))))
    if failures:
        raise StepError("; ".join(sorted(failures)))

    # PULSE RESPONSES
    (victim_found, victim_table), (crosstalk_found, crosstalk_table) = results["pulses"]
    responses, checks = pulses.extract(victim_table, crosstalk_table, victim_found,
                                       crosstalk_found, range(8), 7)
    figures = dict(checks)
    for level, name in (("high", "voh_mv"), ("low", "vol_mv")):
        figures[f"dc_{level}_pad_vs_{name}"] = (pulses.need(victim_found, f"dc_{level}_pad_0_mv", "pulse bench")
                                               - pulses.need(driver, name, "driver bench"))

    # DELAY LINE
    measured = delay_line()
    segment, interpolation_error = segment_table(measured["seg"], KNOT_CODES, CHECK_CODES)
    lock_code = min(codes, key=lambda code: abs(measured["seg"][code] - SEGMENT_TARGET_PS))
    figures["segment_interpolation_error_ps"] = interpolation_error
    figures["segment_code0_ps"] = segment[0]
    figures["segment_code127_ps"] = segment[127]

    # STROBE TO TAP0
    pad_delay = strobe_pad_delay_ps(pad_pulse(victim_found, victim_table), pulses.STEP_PS)
    path = results["arbiters"]
    rx_delay = pulses.need(path, "delay_ps", "arbiters bench")
    step, step_source = duty_step(path, args.corner)
    tap0_delay = measured["tap0"][lock_code]
    strobe_to_tap0 = pad_delay + rx_delay + tap0_delay
    gate_delay = gate_delay_table(results["gate_dly"], tap0_delay)
    figures.update(strobe_pad_delay_ps=pad_delay, strobe_rx_delay_ps=rx_delay, tap0_delay_ps=tap0_delay)

    # STROBE PATH AT THE ARBITERS
    arbiter = {name: pulses.need(path, name, "arbiters bench")
               for name in ("strobe_duty_error_ps", "clkb_skew_ps", "clkb_fall_skew_ps", "lock_offset_ps",
                            "duty_offset_ps", "dly_code", "first_data_ns", "cycles")}
    figures.update({f"path_{name}": pulses.need(path, name, "arbiters bench")
                    for name in ("lock_margin_ps", "duty_margin_ps", "high_low_ps", "early_share", "late_share",
                                 "high_drift_ps")})
    path_source = (f"arbiters bench at {args.corner}, strobe from the DRAM driver through channel, pads, strobe_rx, "
                   f"dly_line at code {arbiter['dly_code']:.0f} and dly_ref into both bbpds, duty code 16, "
                   f"the {arbiter['cycles']:.0f} data cycles of a lone read from Hi-Z, the first at "
                   f"{arbiter['first_data_ns']:.1f} ns")

    # SAMPLER AND CTLE OFFSETS
    # With no seeds the model has no mismatch, as the transistor lane that it trains has none.
    if args.seeds == 0:
        offset_sigma, ctle_sigma, ctle_mean, ctle_code = 0.0, 0.0, 0.0, None
        offset_source = ctle_source = "no mismatch (no seeds): the model trains codes for the transistor lane"
    else:
        offsets = np.array([pulses.need(results[f"offset_{seed}"], "offset_mv", "offset bench")
                            for seed in range(1, args.seeds + 1)])
        offset_sigma = float(np.std(offsets, ddof=1))
        ctle_sigma, ctle_mean, ctle_code = ctle_offset_sigma([results[f"ctle_offset_{seed}"]
                                                              for seed in range(1, args.seeds + 1)])
        offset_source = (f"offset bench, {args.seeds} seeds at {args.corner}, "
                         f"input common mode {common_mv:.1f} mV from the ctle bench")
        ctle_source = (f"ctle_offset bench, the same {args.seeds} seeds at {args.corner}, output "
                       f"offset at code {ctle_code} (the largest sigma of the eight codes), DQ and "
                       f"VREF at the driver mid-level {mid_mv} mV")
    flip = pulses.need(results["bbpd"], "flip_ps", "bbpd bench")

    # BBPD FLIP AND TAP SKEW SIGMA
    if args.seeds == 0:
        flip_sigma = skew_sigma = 0.0
        flip_mean = skew_mean = skew_edge = None
        flip_sigma_source = skew_sigma_source = ("no mismatch (no seeds): the model trains codes for the "
                                                 "transistor lane")
    else:
        flip_sigma, flip_mean, skew_sigma, skew_mean, skew_edge = mismatch_sigmas(
            results["bbpd_tap"], MISMATCH_ARBITER_PAIRS, MISMATCH_BUFFERS)
        flip_sigma_source = (f"bbpd_tap_seeds bench at {args.corner}, seed 1, {MISMATCH_ARBITER_PAIRS} lock and "
                             f"{MISMATCH_ARBITER_PAIRS} duty bbpds each driven by two dly_tapbufs and loaded by a "
                             f"retime_ff and 15 fF, each flip read to 0.5 ps of pin skew")
        skew_sigma_source = (f"bbpd_tap_seeds bench at {args.corner}, seed 1, {MISMATCH_BUFFERS} dly_refs with a "
                             f"sampler, clk_load, ff_load pins=91 and 30 fF on each output, complement against "
                             f"true on the {skew_edge} of the input (the edge with the larger sigma)")

    # STROBE_RX DUTY ERROR AND OFFSET SIGMA
    # With no seeds the given sigmas stand, since the lane that the run trains for has no mismatch.
    if args.seeds == 0:
        duty_sigma, duty_mean, strobe_offset_sigma = args.duty_sigma_ps, None, args.strobe_offset_sigma_mv
        duty_sigma_source = (f"{duty_sigma:g} ps as given to the run (--duty-sigma-ps), not measured in it because "
                             f"it draws no mismatch seeds; {args.duty_sigma_source}")
        strobe_offset_source = (f"{strobe_offset_sigma:g} mV as given to the run (--strobe-offset-sigma-mv), not "
                                f"measured in it because it draws no mismatch seeds; {args.strobe_offset_source}")
    else:
        runs = {seed: results.get(f"strobe_rx_seed_{seed}") for seed in range(1, args.seeds + 1)}
        duty_sigma, duty_mean, strobe_offset_sigma = strobe_duty_sigma(runs, args.seeds)
        drive = runs[1]
        strobe_offset_source = (f"strobe_rx_seeds bench, the same {args.seeds} seeds at {args.corner}, duty code "
                                f"16, clk and clkb each on a dly_ref, both legs through kit poly resistors from "
                                f"the pad wave of the pulse run (toggling {drive['pad_toggle_low_mv']:.0f} to "
                                f"{drive['pad_toggle_high_mv']:.0f} mV, DC pad levels "
                                f"{pulses.need(victim_found, 'dc_high_pad_0_mv', 'pulse bench'):.0f} and "
                                f"{pulses.need(victim_found, 'dc_low_pad_0_mv', 'pulse bench'):.0f} mV, "
                                f"{drive['pad_slope_mv_ps']:.3f} mV/ps "
                                f"differential at the crossing)")
        duty_sigma_source = f"{strobe_offset_source}, clk high time less the half period on two settled cycles"
        strobe_offset_source += ", trip of clk in a DC sweep of the true leg"

    factor = int(round(JSON_STEP_PS / pulses.STEP_PS))
    generator = (f"python3 -m model.params --corner {args.corner} --header HEADER --cells CELLS --dir DIR "
                 f"--out FILE (HEADER from tclsh benches/header.tcl {args.corner}, CELLS the leaf cells "
                 f"of analog/ joined as in the Makefile)")
    params = {
        "corner": args.corner,
        "generator": generator,
        "ui_ps": UI_PS,
        "pulse": {
            "step_ps": JSON_STEP_PS,
            "start_ps": 0.0,
            "baseline_v": {str(c): round(responses[c][0], 6) for c in range(8)},
            "victim_v": {str(c): decimate(responses[c][1], factor) for c in range(8)},
            "aggressor_v": {str(c): decimate(responses[c][2], factor) for c in range(8)},
        },
        "strobe_to_tap0_ps": round(strobe_to_tap0, 2),
        "segment_ps": [round(float(v), 3) for v in segment],
        "bbpd_flip_ps": flip,
        "clkb_skew_ps": round(arbiter["clkb_skew_ps"], 3),
        "clkb_fall_skew_ps": round(arbiter["clkb_fall_skew_ps"], 3),
        "lock_offset_ps": round(arbiter["lock_offset_ps"], 3),
        "duty_offset_ps": round(arbiter["duty_offset_ps"], 3),
        "strobe_duty_error_ps": round(arbiter["strobe_duty_error_ps"], 3),
        "duty_step_ps": round(step, 3),
        "gate_delay_ps": [round(float(v), 2) for v in gate_delay],
        "duty_sigma_ps": round(duty_sigma, 3),
        "strobe_offset_sigma_mv": round(strobe_offset_sigma, 3),
        "sampler_offset_sigma_mv": round(offset_sigma, 3),
        "ctle_offset_sigma_mv": round(ctle_sigma, 3),
        "bbpd_flip_sigma_ps": round(flip_sigma, 3),
        "tap_skew_sigma_ps": round(skew_sigma, 3),
        "noise_mv_rms": NOISE_MV_RMS,
        "jitter_ps_rms": JITTER_PS_RMS,
        "sources": {
            "pulse": f"benches/pulse.tcl at {args.corner}, driver pull-up code {pu_code}, VREF {mid_mv} mV",
            "strobe_to_tap0_ps": f"pad delay from the pulse run, strobe_rx delay in the arbiters bench, dly_code "
                                 f"tap0 delay at code {lock_code}, all at {args.corner}",
            "segment_ps": f"dly_code bench at {args.corner}, monotone cubic through codes {list(KNOT_CODES)}, "
                          f"largest error {interpolation_error:.2f} ps at codes {list(CHECK_CODES)}",
            "bbpd_flip_ps": f"bbpd bench bisection at {args.corner}",
            "clkb_skew_ps": path_source,
            "clkb_fall_skew_ps": path_source,
            "lock_offset_ps": f"{path_source}, tap3 after clk rise less reference after clkb rise and three segments",
            "duty_offset_ps": f"{path_source}, tap3b after clk fall less referenceb after clkb fall and three segments",
            "strobe_duty_error_ps": f"{path_source}, clk high time less the UI",
            "duty_step_ps": step_source,
            "gate_delay_ps": f"gate_dly bench at {args.corner}, gate_open to clk with the strobe held high, plus "
                             f"the dly_code tap0 delay at code {lock_code}",
            "duty_sigma_ps": duty_sigma_source,
            "strobe_offset_sigma_mv": strobe_offset_source,
            "sampler_offset_sigma_mv": offset_source,
            "ctle_offset_sigma_mv": ctle_source,
            "bbpd_flip_sigma_ps": flip_sigma_source,
            "tap_skew_sigma_ps": skew_sigma_source,
            "noise_mv_rms": "specification",
            "jitter_ps_rms": "specification",
        },
        "checks": {name: round(float(value), 3) for name, value in figures.items()},
    }
    with open(args.out, "w") as handle:
        json.dump(params, handle, indent=1)
        handle.write("\n")

    figures.update(pad_high_mv=pulses.need(victim_found, "dc_high_pad_0_mv", "pulse bench"),
                   pad_low_mv=pulses.need(victim_found, "dc_low_pad_0_mv", "pulse bench"))
    figures.update(pu_code=pu_code, vref_mv=mid_mv, ctle_out_cm_mv=common_mv, strobe_to_tap0_ps=strobe_to_tap0,
                   bbpd_flip_ps=flip, sampler_offset_sigma_mv=offset_sigma, lock_code_nearest=lock_code,
                   ctle_offset_sigma_mv=ctle_sigma, ctle_offset_mean_mv=ctle_mean,
                   duty_step_ps=step, gate_delay_code0_ps=gate_delay[0], duty_sigma_ps=duty_sigma,
                   duty_sigma_seeds=args.seeds, strobe_offset_sigma_mv=strobe_offset_sigma,
                   gate_step_ps=(gate_delay[-1] - gate_delay[0]) / (GATE_CODES - 1),
                   **{(f"path_{name}" if name in ("dly_code", "first_data_ns", "cycles") else name): value
                      for name, value in arbiter.items()})
    figures.update(bbpd_flip_sigma_ps=flip_sigma, tap_skew_sigma_ps=skew_sigma)
    if flip_mean is not None:
        figures.update(bbpd_flip_mismatch_mean_ps=flip_mean, tap_skew_mismatch_mean_ps=skew_mean)
    if ctle_code is not None:
        figures["ctle_offset_code"] = ctle_code
    if duty_mean is not None:
        figures["strobe_rx_duty_mean_ps"] = duty_mean
    return figures, cpu, time.time() - started


SEEDED_STEPS = ("offset", "ctle_offset", "strobe_rx_seed")


def print_cpu(cpu):
    """CPU seconds a step, with the seeded steps summed over their seeds."""
    seeded = {step: re.compile(rf"{step}_\d+") for step in SEEDED_STEPS}
    for name in sorted(cpu):
        if not any(pattern.fullmatch(name) for pattern in seeded.values()):
            print(f"cpu_{name}_s = {cpu[name]:.1f}")
    for step, pattern in seeded.items():
        total = sum(value for name, value in cpu.items() if pattern.fullmatch(name))
        print(f"cpu_{step}_s = {total:.1f}")


def parser():
    parser = argparse.ArgumentParser(prog="python3 -m model.params")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--header", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--seeds", type=int, default=30)
    # The two sigmas below stand only with --seeds 0; with seeds the run measures both.
    parser.add_argument("--duty-sigma-ps", type=float, default=11.2)
    parser.add_argument("--duty-sigma-source", default="the default is the strobe_rx mismatch bench (make "
                        "strobe-rx-mismatch) over 30 seeds at tt on a 125 mV sine a leg, with an earlier "
                        "revision of the duty trim")
    parser.add_argument("--strobe-offset-sigma-mv", type=float, default=2.4)
    parser.add_argument("--strobe-offset-source", default="the default is the strobe_rx mismatch bench (make "
                        "strobe-rx-mismatch) over 30 seeds at tt, with an earlier revision of the duty trim")
    return parser


def main(argv=None):
    args = parser().parse_args(argv)
    if args.jobs < 1 or args.seeds < 0 or args.seeds == 1:
        sys.exit("model.params: --jobs must be at least 1 and --seeds 0 (no mismatch) or at least 2")
    try:
        figures, cpu, wall = build(args)
    except (StepError, pulses.PulseError, OSError, KeyError) as error:
        sys.exit(f"model.params: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print_cpu(cpu)
    print(f"cpu_params_s = {sum(cpu.values()):.1f}")
    print(f"wall_params_s = {wall:.1f}")


if __name__ == "__main__":
    main()
