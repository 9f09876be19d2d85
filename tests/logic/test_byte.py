import dataclasses
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from harness import Bench, ber_estimate, package_value, parameter_file, record
from model.frontend import BURST_RCLK, Case, load_params

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CORNER_SEEDS = {"tt": 101, "ss_cold": 102, "ss_hot": 103, "ff_cold": 104, "ff_hot": 105, "file": 100}
TRAIN_BUDGET = 1024                                     # word clocks
TRAIN_LIMIT = package_value("TRAIN_TIMEOUT") + 200      # cycles waited for any ending
CHECK_BURSTS = 16
NONE = package_value("ERR_NONE")
RCLK_FALLS = list(range(1, 2 * BURST_RCLK, 2))          # toggling falls that clock rclk in a whole burst


def drawn_skews(seed):
    """Per-DQ skews within +-1 UI, the lowest pushed near -1 UI and the highest near +1 UI."""
    rng = np.random.default_rng(seed)
    skews = rng.uniform(-1000.0, 1000.0, 8)
    low, high = int(np.argmin(skews)), int(np.argmax(skews))
    skews[low] = -rng.uniform(900.0, 1000.0)
    skews[high] = rng.uniform(900.0, 1000.0)
    return [round(float(s), 1) for s in skews]


def train_case_setup(params, seed):
    rng = np.random.default_rng(seed + 1)
    return Case(
        skews_ps=drawn_skews(seed),
        seed=seed,
        latency_ns=50.0 + round(float(rng.uniform(0.0, 8.0)), 2),
        offset_sign=1 if rng.random() < 0.5 else -1,
        duty_error_ps=3 * params.duty_sigma_ps * (1 if rng.random() < 0.5 else -1),
        flip_errors_ps=tuple(3 * params.bbpd_flip_sigma_ps * (1 if rng.random() < 0.5 else -1) for _ in range(2)),
        tap_skew_ps=3 * params.tap_skew_sigma_ps * (1 if rng.random() < 0.5 else -1),
    )


async def trained(dut, params, case, clock=True):
    bench = Bench(dut, params, case)
    await bench.start(clock)
    result = await bench.wait_training(TRAIN_LIMIT)
    return bench, result


def training_ok(result):
    return result["done"] and result["code"] == NONE and result["cycles"] <= TRAIN_BUDGET


def data_ok(check, reads):
    return (check["reads"] == reads and check["missing"] == 0 and check["errors"] == 0
            and check["flagged"] == 0 and check["stray"] == 0 and len(check["latencies"]) == 1)


def data_text(check):
    if check is None:
        return "no data read"
    latencies = "/".join(str(n) for n in sorted(check["latencies"])) or "-"
    return (f"{check['reads']} reads, {check['bits']} bits, {check['errors']} errors, {check['flagged']} flagged, "
            f"{check['stray']} stray beats, {check['missing']} missing, latency {latencies} cycles")


def describe(result):
    cycles = result["cycles"] if result["cycles"] is not None else "no end"
    return f"training {cycles} word clocks, code {result['code']}"


# TRAINING ON EACH CORNER
async def run_training(dut, corner, params_path=None, seed=None, out=None, with_estimate=True, duty_error_ps=None):
    path = params_path or parameter_file(corner)
    params = load_params(path)
    seed = CORNER_SEEDS[corner] if seed is None else seed
    case = train_case_setup(params, seed)
    if duty_error_ps is not None:
        case.duty_error_ps = duty_error_ps
    bench, result = await trained(dut, params, case)
    # The loops keep running after training, so the codes before each check read are the lock's dither.
    trace = []
    def note_codes(_):
        trace.append((int(dut.dly_code.value), int(dut.duty_code.value)))
    check = await bench.normal_reads(CHECK_BURSTS, 12, before_each=note_codes) if result["done"] else None
    status = await bench.status()
    state = {
        "params": str(path),
        "corner": params.corner,
        "seed": seed,
        "train_word_clocks": result["cycles"],
        "error_code": result["code"],
        "ctle_code": status["ctle_code"],
        "dly_code": status["dly_code"],
        "duty_code": status["duty_code"],
        "gate_cycle": status["gate_cycle"],
        "gate_fine": status["gate_fine"],
        "latency_ns": case.latency_ns,
        "dly_trace": [dly for dly, _ in trace],
        "duty_trace": [duty for _, duty in trace],
        "bits_compared": check["bits"] - check["flagged"] if check else 0,
        "bit_errors": check["errors"] if check else None,
        "dq": [{"skew_ps": case.skews_ps[dq], "selection": status["selects"][dq], "offset": status["offsets"][dq],
                "sample_times_ps": bench.front.sample_times_ps(dq, status["selects"][dq])} for dq in range(8)],
    }
    trained_ok = result["done"] and result["code"] == NONE
    estimate = ber_estimate(path, state) if with_estimate and trained_ok else None
    if estimate is not None:
        state["ber_estimate"] = estimate
    if out:
        with open(out, "w") as handle:
            json.dump(state, handle, indent=1)

    passed = training_ok(result) and check is not None and data_ok(check, CHECK_BURSTS)
    text = (f"{describe(result)}, dly {status['dly_code']} duty {status['duty_code']} ctle {status['ctle_code']}, "
            f"spacing error {bench.front.spacing_error_ps():.1f} ps, {state['bits_compared']} bits compared, "
            f"{data_text(check)}, parameters {params.corner}")
    if estimate is not None:
        text += (f", model BER estimate {estimate:.2e} at the trained phases ({params.noise_mv_rms:g} mV rms noise, "
                 f"{params.jitter_ps_rms:g} ps rms jitter, sampler offsets at 3 sigma)")
    record(f"train_{corner}", passed, text, train_word_clocks=result["cycles"], bits=state["bits_compared"])
    assert passed


def training_test(corner):
    async def run(dut):
        await run_training(dut, corner)
    run.__name__ = run.__qualname__ = f"train_{corner}"
    return cocotb.test(run)


for _corner in CORNERS:
    globals()[f"train_{_corner}"] = training_test(_corner)


# CALIBRATION FAILURES
@cocotb.test()
async def no_strobe(dut):
    params = load_params(parameter_file("tt"))
    _, result = await trained(dut, params, Case(seed=21, strobe=False))
    expected = package_value("ERR_GATE_NONE")
    passed = result["done"] and result["code"] == expected
    record("no_strobe", passed, f"{describe(result)}, expected code {expected}")
    assert passed


@cocotb.test()
async def no_lock(dut):
    params = load_params(parameter_file("tt"))
    expected = package_value("ERR_LOCK_RANGE")
    lines, passed, clock = [], True, True
    for segment in (150.0, 600.0):
        short = dataclasses.replace(params, segment_ps=np.full(128, segment))
        bench, result = await trained(dut, short, Case(seed=22), clock)
        clock = False
        bench.stop()
        passed &= result["done"] and result["code"] == expected
        lines.append(f"{segment:.0f} ps segments: {describe(result)}, dly {result['dly']}")
    record("no_lock", passed, f"{'; '.join(lines)}; expected code {expected}")
    assert passed


@cocotb.test()
async def dead_dq(dut):
    params = load_params(parameter_file("tt"))
    bench, result = await trained(dut, params, Case(seed=23, stuck={2: 0, 5: 1}))
    status = await bench.status()
    expected = package_value("ERR_ALIGN")
    passed = result["done"] and result["code"] == expected and status["dq_mask"] == 0x24
    record("dead_dq", passed, f"{describe(result)}, DQ mask {status['dq_mask']:#04x}; "
                              f"expected code {expected}, mask 0x24 (DQ 2 low, DQ 5 high)")
    assert passed


# BURST FRAMING
@cocotb.test()
async def lone_bursts(dut):
    params = load_params(parameter_file("tt"))
    skews = [1000.0 if dq % 2 else -1000.0 for dq in range(8)]
    bench, result = await trained(dut, params, Case(seed=24, skews_ps=skews))
    check = await bench.normal_reads(6, 40, settle_cycles=200) if result["done"] else None
    passed = training_ok(result) and check is not None and data_ok(check, 6)
    record("lone_bursts", passed, f"{describe(result)}, skews +-1000 ps, {data_text(check)}")
    assert passed


@cocotb.test()
async def offset_signs(dut):
    params = load_params(parameter_file("tt"))
    lines, passed, clock = [], True, True
    for sign in (1, -1):
        bench, result = await trained(dut, params, Case(seed=25, offset_sign=sign, latency_ns=53.0), clock)
        clock = False
        check = await bench.normal_reads(2, 20) if result["done"] else None
        bursts = [burst for _, kind, burst in bench.issues if kind == "normal"]
        parity = all(burst.rclk == RCLK_FALLS for burst in bursts) and len(bursts) == 2
        good = training_ok(result) and check is not None and data_ok(check, 2) and parity
        passed &= good
        lines.append(f"sign {sign:+d}: {describe(result)}, rclk on falling edges "
                     f"{f'1,3..{RCLK_FALLS[-1]}' if parity else [burst.rclk for burst in bursts]}, "
                     f"{data_text(check)}")
        bench.stop()
    record("offset_signs", passed, "; ".join(lines))
    assert passed


# DRIFT AND WRAPS
@cocotb.test()
async def drift_gaps(dut):
    cold_path, hot_path = parameter_file("ss_cold"), parameter_file("ss_hot")
    if cold_path.name == hot_path.name or "synthetic" in (cold_path.stem + hot_path.stem):
        # Until the model has both ends, the synthetic table drifts to 7 % shorter.
        cold = load_params(parameter_file("synthetic"))
        hot = dataclasses.replace(cold, segment_ps=cold.segment_ps * 0.93)
        hot_name = "7 % shorter"
    else:
        cold, hot = load_params(cold_path), load_params(hot_path)
        hot_name = hot.corner
    bench, result = await trained(dut, cold, Case(seed=26, skews_ps=drawn_skews(26)))
    bursts = 20
    errors = []

    def drift(n):
        if n:
            errors.append(bench.front.spacing_error_ps())
        bench.front.blend(cold, hot, n / (bursts - 1))

    check = await bench.normal_reads(bursts, 125, before_each=drift) if result["done"] else None
    errors.append(bench.front.spacing_error_ps())
    worst = max(errors, key=abs)
    passed = training_ok(result) and check is not None and data_ok(check, bursts) and abs(worst) <= 40.0
    record("drift_gaps", passed, f"{describe(result)}, {bursts} bursts 1 us apart, {cold.corner} to "
                                 f"{hot_name} table, spacing error after each "
                                 f"burst {[round(e, 1) for e in errors]} ps, worst {worst:.1f} ps (limit 40), "
                                 f"{data_text(check)}")
    assert passed


@cocotb.test()
async def wrap_ramp(dut):
    params = load_params(parameter_file("tt"))
    dq = 3
    skews = drawn_skews(27)
    skews[dq] = -300.0
    bench, result = await trained(dut, params, Case(seed=27, skews_ps=skews))
    start = await bench.status()
    ramp = [-300.0 + 50.0 * n for n in range(21)] + [700.0 - 50.0 * n for n in range(1, 21)]

    def move(n):
        bench.front.skews_ps[dq] = ramp[n]

    up = await bench.normal_reads(21, 30, before_each=move) if result["done"] else None
    top = await bench.status()
    down = await bench.normal_reads(20, 30, before_each=lambda n: move(21 + n)) if result["done"] else None
    end = await bench.status()
    wrapped = top["offsets"][dq] != start["offsets"][dq]
    passed = (training_ok(result) and up is not None and data_ok(up, 21) and data_ok(down, 20) and wrapped
              and end["offsets"][dq] == start["offsets"][dq])
    record("wrap_ramp", passed, f"{describe(result)}, DQ {dq} from -300 to 700 ps and back in 50 ps steps, offset "
                                f"{start['offsets'][dq]} -> {top['offsets'][dq]} -> {end['offsets'][dq]}, select "
                                f"{start['selects'][dq]} -> {top['selects'][dq]} -> {end['selects'][dq]}, "
                                f"up {data_text(up)}; down {data_text(down)}")
    assert passed


@cocotb.test()
async def slips_24(dut):
    params = load_params(parameter_file("tt"))
    dq = 6
    skews = drawn_skews(28)
    skews[dq] = 0.0
    bench, result = await trained(dut, params, Case(seed=28, skews_ps=skews))
    start = await bench.status()
    bursts, step = 104, 250.0

    def move(n):
        bench.front.skews_ps[dq] = step * n

    check = await bench.normal_reads(bursts, 12, before_each=move) if result["done"] else None
    status = await bench.status()
    others = sum(check["per_dq_errors"][i] for i in range(8) if i != dq) if check else None
    passed = (training_ok(result) and check is not None and check["silent"] == 0 and others == 0
              and check["missing"] == 0 and (status["retrain"] >> dq) & 1 == 1)
    record("slips_24", passed, f"{describe(result)}, DQ {dq} ramped {step * (bursts - 1) / 1000:.1f} UI over "
                               f"{bursts} bursts, {check['flagged'] if check else '-'} bits flagged, "
                               f"{check['silent'] if check else '-'} silently wrong, {others} errors on other DQ, "
                               f"{check['stray'] if check else '-'} stray beats, "
                               f"{check['missing'] if check else '-'} missing, "
                               f"offset {start['offsets'][dq]} -> {status['offsets'][dq]}, retrain {(status['retrain'] >> dq) & 1}")
    assert passed


# STEPS ACROSS A READ GAP
# A DQ whose edge sits on a sample splits its transitions between the two boundary positions beside it,
# so its selection flips on noise. A one-sample step across a read gap from there must come out right
# or flagged in rd_error, never silently one bit off.
STEP_PS = 333.0
STEP_STARTS = 48            # starting skews over one UI, 20.8 ps apart
TIE_SHARE = 0.25            # the busier boundary's neighbour holds at least this share at a tie


class TallyWatch:
    """Sums one DQ's boundary tallies of the words the pickers take, under the current key, and notes its
    selection at the first word of each burst."""

    def __init__(self, dut, dq):
        self.dut, self.dq, self.key = dut, dq, None
        self.sums, self.selects = {}, []
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ctl_clk)
            await ReadOnly()
            if self.key is None or not int(dut.take.value):
                continue
            word = (int(dut.tallies.value) >> (12 * self.dq)) & 0xFFF
            sums = self.sums.setdefault(self.key, [0, 0, 0])
            for c in range(3):
                sums[c] += (word >> (4 * c)) & 0xF
            if int(dut.head_position.value) == 0:
                self.selects.append((int(dut.selects.value) >> (2 * self.dq)) & 3)

    def stop(self):
        self.task.cancel()


def tie_split(sums):
    """The two busiest boundary positions and the share of the less busy of them."""
    first, second = sorted(range(3), key=lambda c: -sums[c])[:2]
    pair = sums[first] + sums[second]
    return tuple(sorted((first, second))), (sums[second] / pair if pair else 0.0)


def skew_to(bench, dq, value):
    def move(_):
        bench.front.skews_ps[dq] = value
    return move


def add_check(totals, check, dq):
    totals["reads"] += check["reads"]
    totals["bits"] += check["bits"] // 8
    totals["wrong"] += check["per_dq_silent"][dq]
    totals["under_retrain"] += check["per_dq_errors"][dq] - check["per_dq_silent"][dq]
    totals["others"] += sum(check["per_dq_errors"][i] for i in range(8) if i != dq)
    totals["missing"] += check["missing"]
    totals["stray"] += check["stray"]
    totals["flagged"] += sum((flags >> dq) & 1 for flags in check["read_flags"])
    # A burst that raises the DQ's retrain flag must itself be flagged in rd_error, and a burst flagged
    # in rd_error (none is cut short here) must set retrain.
    for flags, retrain in zip(check["read_flags"], check["read_retrain"]):
        if (retrain >> dq) & 1 and not totals["retrain_seen"] and not (flags >> dq) & 1:
            totals["retrain_unflagged"] += 1
        if (flags >> dq) & 1 and not (retrain >> dq) & 1:
            totals["flag_no_retrain"] += 1
        totals["retrain_seen"] = bool((retrain >> dq) & 1)


def new_totals():
    return {"reads": 0, "bits": 0, "wrong": 0, "under_retrain": 0, "others": 0, "missing": 0, "stray": 0,
            "flagged": 0, "retrain_seen": False, "retrain_unflagged": 0, "flag_no_retrain": 0}


async def control(bench, bits):
    """Writes the control register with the loop enables as they are and the given pulse bits."""
    value = await bench.read_register(package_value("REG_CONTROL"))
    await bench.write_register(package_value("REG_CONTROL"), (value & ~0x9) | bits)
    # Every beat reads the retrain flags from the status register, so it is addressed again.
    bench.dut.reg_addr.value = package_value("REG_STATUS")


async def retrain(bench):
    """Trains again from the control register, as a controller does on a retrain flag."""
    await control(bench, 0x1)
    await ClockCycles(bench.dut.ctl_clk, 4)
    bench.done_cycle = None
    result = await bench.wait_training(TRAIN_LIMIT)
    return result["done"] and result["code"] == NONE


@cocotb.test()
async def step_gap(dut):
    params = load_params(parameter_file("tt"))
    dq = 4
    skews = drawn_skews(40)
    skews[dq] = 0.0
    bench, result = await trained(dut, params, Case(seed=40, skews_ps=skews))
    watch = TallyWatch(dut, dq)
    totals = new_totals()
    after = {"up": 0, "down": 0}
    retrain_starts, retrains, retrained_ok = 0, 0, True
    ties = {}
    for n in range(STEP_STARTS if result["done"] else 0):
        start = round(n * 1000.0 / STEP_STARTS, 1)
        # Two bursts at the start, two after the step up and two after the step back down.
        covered_before = totals["under_retrain"]
        for phase, skew in (("hold", start), ("up", start + STEP_PS), ("down", start)):
            watch.key = (phase, skew)
            check = await bench.normal_reads(2, 12, before_each=skew_to(bench, dq, skew))
            add_check(totals, check, dq)
            if phase != "hold" and check["read_flags"] and (check["read_flags"][0] >> dq) & 1:
                after[phase] += 1
        # A step flagged as too large sets retrain, and the offset after it may be one bit off. Where it
        # is, the byte trains again; where the data stayed right, the flag is cleared. Either way the next
        # start begins from a right offset.
        status = await bench.status()
        if (status["retrain"] >> dq) & 1:
            retrain_starts += 1
            if totals["under_retrain"] > covered_before:
                retrains += 1
                watch.key = None
                retrained_ok &= await retrain(bench)
            else:
                await control(bench, 0x8)
            totals["retrain_seen"] = False
    watch.stop()
    for (phase, skew), sums in watch.sums.items():
        if phase == "down":
            continue
        pair, share = tie_split(sums)
        if share > ties.get(pair, (0.0, None))[0]:
            ties[pair] = (share, skew % 1000.0)
    covered = sorted(pair for pair, (share, _) in ties.items() if share >= TIE_SHARE)
    # A 333 ps step is more than UI/3 less the spacing budget, so most of the bursts after one are flagged.
    passed = (training_ok(result) and retrained_ok and totals["reads"] == 6 * STEP_STARTS and totals["wrong"] == 0
              and totals["retrain_unflagged"] == 0 and totals["flag_no_retrain"] == 0 and after["up"] + after["down"] >= STEP_STARTS
              and totals["others"] == 0 and totals["missing"] == 0 and totals["stray"] == 0 and len(covered) == 3)
    tie_text = ", ".join(f"{a}/{b} at {skew:.0f} ps ({100 * share:.0f} %)"
                         for (a, b), (share, skew) in sorted(ties.items()))
    record("step_gap", passed, f"{describe(result)}, DQ {dq} from {STEP_STARTS} starting skews over one UI stepped "
                               f"+{STEP_PS:.0f} ps and back across a read gap, {totals['reads']} reads: "
                               f"{totals['wrong']} bits wrong and unflagged, {totals['flagged']} bursts flagged in "
                               f"rd_error ({after['up']} of {STEP_STARTS} first bursts after +{STEP_PS:.0f} ps, "
                               f"{after['down']} after -{STEP_PS:.0f} ps, at least {STEP_STARTS} of both), retrain set in {retrain_starts} of "
                               f"{STEP_STARTS} starts ({totals['retrain_unflagged']} by a burst not flagged in rd_error, "
                               f"{totals['flag_no_retrain']} flagged bursts without it), "
                               f"{totals['under_retrain']} bits wrong under the retrain flag alone in {retrains} "
                               f"starts (trained again), {totals['others']} errors on other DQ, "
                               f"{totals['missing']} missing, {totals['stray']} stray beats; most even split of the two "
                               f"busiest boundary positions: {tie_text} (a tie from {100 * TIE_SHARE:.0f} %)",
           wrong_unflagged=totals["wrong"], bursts_flagged=totals["flagged"])
    assert passed


TIE_HOLD_BURSTS = 150
TIE_FLAG_SHARE = 0.02      # bursts a DQ on a tie may flag on noise alone


@cocotb.test()
async def tie_hold(dut):
    params = load_params(parameter_file("tt"))
    dq = 5
    skews = drawn_skews(41)
    skews[dq] = 0.0
    bench, result = await trained(dut, params, Case(seed=41, skews_ps=skews))
    watch = TallyWatch(dut, dq)
    totals = new_totals()
    best, hold, retrained = (0.0, 0.0), None, False
    if result["done"]:
        # Coarse scan over one UI, then a fine one about the most even split.
        for n in range(24):
            skew = round(n * 1000.0 / 24, 1)
            watch.key = skew
            await bench.normal_reads(1, 12, before_each=skew_to(bench, dq, skew))
            best = max(best, (tie_split(watch.sums[skew])[1], skew))
        centre = best[1]
        for k in range(-4, 5):
            skew = round(centre + 5.0 * k, 1)
            watch.key = ("fine", skew)
            await bench.normal_reads(2, 12, before_each=skew_to(bench, dq, skew))
            best = max(best, (tie_split(watch.sums[("fine", skew)])[1], skew))
        hold = best[1]
        # The scan jumps the DQ by up to half a UI between its coarse and fine parts, which may leave it a
        # bit off under the retrain flag, so the byte trains again at the hold skew, as a controller would.
        skew_to(bench, dq, hold)(None)
        retrained = await retrain(bench)
        await control(bench, 0x8)
        watch.key = "hold"
        watch.selects.clear()
        for _ in range(TIE_HOLD_BURSTS // 10):
            check = await bench.normal_reads(10, 12, before_each=skew_to(bench, dq, hold))
            add_check(totals, check, dq)
    watch.stop()
    status = await bench.status()
    sums = watch.sums.get("hold", [0, 0, 0])
    pair, share = tie_split(sums)
    flips = sum(a != b for a, b in zip(watch.selects, watch.selects[1:]))
    passed = (training_ok(result) and retrained and totals["reads"] == TIE_HOLD_BURSTS and totals["wrong"] == 0
              and totals["others"] == 0 and totals["missing"] == 0 and totals["stray"] == 0 and share >= TIE_SHARE
              and totals["flagged"] <= TIE_FLAG_SHARE * TIE_HOLD_BURSTS)
    record("tie_hold", passed, f"{describe(result)}, DQ {dq} held at {hold} ps, where its transitions split "
                               f"{sums[pair[0]]}/{sums[pair[1]]} between boundary positions {pair[0]} and {pair[1]} "
                               f"({100 * share:.0f} %), for {totals['reads']} reads: selection changed between "
                               f"{flips} of {max(len(watch.selects) - 1, 0)} consecutive bursts, "
                               f"{totals['flagged']} bursts flagged (limit {TIE_FLAG_SHARE * TIE_HOLD_BURSTS:.0f}), retrain "
                               f"{(status['retrain'] >> dq) & 1}, "
                               f"{totals['wrong']} bits wrong and unflagged, {totals['under_retrain']} wrong under the "
                               f"retrain flag alone, {totals['others']} errors on other DQ",
           bursts_flagged=totals["flagged"], wrong_unflagged=totals["wrong"])
    assert passed


# GATE AT EVERY ARRIVAL PHASE
# The strobe arrives 50 to 57 ns after the read, one ctl_clk period of phases, and the trained gate must
# set inside the static preamble at tap0, ahead of the first toggling rise.
GATE_PHASES = 8
ST_GATE, ST_LOCK = package_value("ST_GATE"), package_value("ST_LOCK")


def gate_case(phase):
    return Case(seed=30 + phase, skews_ps=drawn_skews(30 + phase), latency_ns=50.0 + phase,
                offset_sign=1 if phase % 2 else -1)


def inside_preamble(margins):
    return margins is not None and margins[0] > 0 and margins[1] > 0


def margins_text(margins):
    if margins is None:
        return "no gate"
    return f"{margins[0] / 1000:.2f} ns after the preamble start, {margins[1] / 1000:.2f} ns before the first rise"


@cocotb.test()
async def gate_phases(dut):
    params = load_params(parameter_file("tt"))
    lines, passed, clock = [], True, True
    for phase in range(GATE_PHASES):
        bench, result = await trained(dut, params, gate_case(phase), clock)
        clock = False
        check = await bench.normal_reads(4, 12) if result["done"] else None
        status = await bench.status()
        normal = [burst for _, kind, burst in bench.issues if kind == "normal"]
        margins = bench.front.gate_margins_ps(normal[-1]) if normal else None
        good = training_ok(result) and check is not None and data_ok(check, 4) and inside_preamble(margins)
        passed &= good
        lines.append(f"{phase} ns: {'ok' if good else 'fail'}, gate {status['gate_cycle']}/{status['gate_fine']} "
                     f"{margins_text(margins)}, {describe(result)}, {data_text(check)}")
        bench.stop()
        await ClockCycles(dut.ctl_clk, 4)
    record("gate_phases", passed, "; ".join(lines))
    assert passed


# The gate search alone at every corner's parameter set, whose fine steps run from 553 to 970 ps. The
# first read of the lock step takes the trained gate, so it must deliver every rclk edge of a burst.
@cocotb.test()
async def gate_corners(dut):
    lines, passed, clock = [], True, True
    for corner in CORNERS:
        params = load_params(parameter_file(corner))
        steps = np.diff(params.gate_delay_ps)
        found, least = [], [float("inf"), float("inf")]
        for phase in range(GATE_PHASES):
            bench = Bench(dut, params, gate_case(phase))
            await bench.start(clock)
            clock = False
            state, waited = ST_GATE, 0
            while waited < package_value("TRAIN_TIMEOUT"):
                await RisingEdge(dut.ctl_clk)
                waited += 1
                state = int(dut.reg_rdata.value) & 0xF
                if bench.reset_cycle is not None and state not in (0, ST_GATE):
                    break
            issued = len(bench.issues)
            codes = await bench.status() if state == ST_LOCK else None
            for _ in range(120):
                await RisingEdge(dut.ctl_clk)
                if len(bench.issues) > issued and bench.cycle > bench.issues[issued][0] + 30:
                    break
            burst = bench.issues[issued][2] if len(bench.issues) > issued else None
            margins = bench.front.gate_margins_ps(burst) if burst is not None and codes else None
            good = codes is not None and inside_preamble(margins) and burst.rclk == RCLK_FALLS
            passed &= good
            if margins is not None:
                least = [min(least[0], margins[0]), min(least[1], margins[1])]
            gate = f"{codes['gate_cycle']}/{codes['gate_fine']}" if codes else f"state {state}"
            found.append(gate if good else f"{gate} FAIL ({margins_text(margins)}, "
                                           f"rclk {burst.rclk if burst is not None else '-'})")
            bench.stop()
            await ClockCycles(dut.ctl_clk, 4)
        lines.append(f"{corner} ({steps.min():.0f} to {steps.max():.0f} ps a step, {params.gate_delay_ps[0]:.0f} ps "
                     f"at code 0): gates {' '.join(found)}, least {least[0] / 1000:.2f} ns after the preamble start "
                     f"and {least[1] / 1000:.2f} ns before the first rise")
    record("gate_corners", passed, "; ".join(lines))
    assert passed


# TRAINING ENTRY OF THE MODEL BENCH
# The model bench makes its own estimate from the trained state, so none is made here.
@cocotb.test()
async def train_file(dut):
    duty = os.environ.get("LOGIC_DUTY_ERROR_PS", "")
    await run_training(dut, "file", os.environ["LOGIC_PARAMS"], int(os.environ["LOGIC_SEED"]),
                       os.environ["LOGIC_TRAIN_OUT"], with_estimate=False,
                       duty_error_ps=float(duty) if duty else None)
