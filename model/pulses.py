import re

import numpy as np

UI_PS = 1000.0
STEP_PS = 5.0
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


class PulseError(Exception):
    pass


# FIGURES AND TABLES

def figures(text):
    """`name = number` lines of a bench's output as a dict of floats."""
    result = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*", line)
        if match:
            result[match.group(1)] = float(match.group(2))
    return result


def need(found, name, source):
    if name not in found:
        raise PulseError(f"{source} printed no {name}")
    return found[name]


def read_table(path):
    """An ngspice wrdata table with its header line, as a dict of columns keyed by vector name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            raw = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as err:
        raise PulseError(f"cannot read {path}: {err}")
    if len(names) < 2 or raw.shape[1] != len(names):
        raise PulseError(f"{path}: {raw.shape[1]} columns under {len(names)} names")
    if raw.shape[0] < 100 or not np.all(np.isfinite(raw)):
        raise PulseError(f"{path}: too few rows or non-finite values")
    steps = np.diff(raw[:, 0]) * 1e12
    if np.any(np.abs(steps - STEP_PS) > 1e-3):
        raise PulseError(f"{path}: rows are not {STEP_PS} ps apart")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in names]
    return {name: raw[:, index] for index, name in enumerate(names)}


# RESPONSES

def window(trace, start_ps, length):
    first = int(round(start_ps / STEP_PS))
    if first < 0 or first + length > trace.size:
        raise PulseError("the response window runs past the transient")
    return trace[first:first + length]


def responses_of(table, found):
    """Window start, length and quiet samples of a pulse run, from its printed figures."""
    start = (need(found, "first_ns", "pulse bench") * 1000.0
             + need(found, "event_bit", "pulse bench") * UI_PS)
    length = int(round(need(found, "length_ui", "pulse bench") * UI_PS / STEP_PS))

    def chain(name):
        try:
            diff = table[f"outp_{name}"] - table[f"outn_{name}"]
        except KeyError:
            raise PulseError(f"the pulse run holds no chain {name}")
        quiet = int(round(start / STEP_PS))
        level = float(np.mean(diff[quiet // 2:quiet]))
        return level, window(diff, start, length) - level
    return chain


def extract(victim_table, crosstalk_table, victim_found, crosstalk_found, codes, pair_code):
    """Baseline, victim pulse and aggressor crosstalk of each code from the two pulse runs.

    Returns (responses, checks): responses[code] = (baseline_v, victim, aggressor) with arrays from
    the driver's bit start in STEP_PS steps, and checks a dict of figures in mV.
    """
    victim_chain = responses_of(victim_table, victim_found)
    crosstalk_chain = responses_of(crosstalk_table, crosstalk_found)
    per_ui = int(round(UI_PS / STEP_PS))

    responses, checks = {}, {}
    worst_tail = worst_dc = worst_sum = 0.0
    for code in codes:
        baseline, victim = victim_chain(f"v{code}")
        _, aggressor = crosstalk_chain(f"a{code}")
        low = need(victim_found, f"dc_low_out_{code}_mv", "pulse bench") / 1000.0
        high = need(victim_found, f"dc_high_out_{code}_mv", "pulse bench") / 1000.0
        worst_dc = max(worst_dc, abs(baseline - low))
        worst_tail = max(worst_tail, np.max(np.abs(victim[-per_ui:])), np.max(np.abs(aggressor[-per_ui:])))

        # the cursors at any phase add up to the swing from the low to the high operating point
        whole = (victim.size // per_ui) * per_ui
        sums = victim[:whole].reshape(-1, per_ui).sum(axis=0)
        worst_sum = max(worst_sum, float(np.max(np.abs(sums - (high - low)))))
        responses[code] = (baseline, victim, aggressor)
    checks["baseline_vs_op_mv"] = 1000.0 * worst_dc
    checks["tail_mv"] = 1000.0 * worst_tail
    checks["cursor_sum_vs_dc_mv"] = 1000.0 * worst_sum

    # superposition: two high bits against the pulse plus the pulse one UI later
    if pair_code not in responses:
        raise PulseError(f"the pair chain's code {pair_code} has no pulse chain")
    _, pair = crosstalk_chain("pair")
    pulse = responses[pair_code][1][:pair.size]
    shifted = np.concatenate([np.zeros(per_ui), pulse[:-per_ui]])
    checks["superposition_mv"] = 1000.0 * float(np.max(np.abs(pair - (pulse + shifted))))
    return responses, checks
