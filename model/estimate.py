import json
import math

import numpy as np

from model import frontend, stateye
from model.stateye import Q_1E12

DQ_COUNT = 8
DUTY_CODES = 32
DUTY_CODE_ZERO = 16
AGGRESSOR_PHASE_STEP_PS = 100.0

# The lane's PRBS7 run: 160 bits from its first data bit, eye window from 40 UI to 3 UI before the end. The
# toggling preamble lies ahead of the first bit, so its length does not enter.
LANE_BITS = 160
LANE_WINDOW_START_UI = 40
LANE_TAIL_UI = 12


class TrainedError(ValueError):
    pass


# TRAINED STATE

def _integer(raw, key, low, high):
    value = raw.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise TrainedError(f"trained state: {key} is not a whole number from {low} to {high}: {value!r}")
    return value


def _finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrainedError(f"trained state: {where} is not a finite number: {value!r}")
    return float(value)


def parse_trained(raw):
    if not isinstance(raw, dict):
        raise TrainedError("trained state is not a JSON object")
    state = {key: _integer(raw, key, low, high) for key, low, high in (
        ("train_word_clocks", 0, 10 ** 9), ("error_code", 0, 255), ("ctle_code", 0, 7),
        ("dly_code", 0, 127), ("duty_code", 0, DUTY_CODES - 1))}
    if state["error_code"] != 0:
        raise TrainedError(f"training ended with error code {state['error_code']}")
    for key in ("gate_cycle", "gate_fine", "bits_compared", "bit_errors"):
        if key in raw:
            state[key] = _integer(raw, key, 0, 10 ** 9)
    lanes = raw.get("dq")
    if not isinstance(lanes, list) or len(lanes) != DQ_COUNT:
        raise TrainedError(f"trained state: dq is not a list of {DQ_COUNT} entries")
    state["dq"] = []
    for index, lane in enumerate(lanes):
        times = lane.get("sample_times_ps") if isinstance(lane, dict) else None
        if not isinstance(times, dict):
            raise TrainedError(f"trained state: dq[{index}] has no sample_times_ps")
        state["dq"].append({group: _finite(times.get(group), f"dq[{index}].sample_times_ps.{group}")
                            for group in ("rise", "fall")})
    return state


def read_state(path):
    """Training outcome alone (error code and word clocks), readable whether or not training succeeded."""
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except json.JSONDecodeError as error:
        raise TrainedError(f"{path}: {error}") from None
    if not isinstance(raw, dict):
        raise TrainedError("trained state is not a JSON object")
    return {key: _integer(raw, key, 0, high) for key, high in (("train_word_clocks", 10 ** 9), ("error_code", 255))}


def load_trained(path):
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except json.JSONDecodeError as error:
        raise TrainedError(f"{path}: {error}") from None
    return parse_trained(raw)


# TIMING BUDGET

def duty_residual_ps(params):
    """Duty error left at 3 sigma once the duty loop has trimmed it: one step of dither inside the
    trim range, whatever the range cannot reach beyond it, and the duty arbiter's own flip error,
    to which the loop trims."""
    reach = DUTY_CODE_ZERO * params.duty_step_ps
    return max(0.0, 3 * params.duty_sigma_ps - reach) + params.duty_step_ps + 3 * params.bbpd_flip_sigma_ps


def spacing_error_ps(params, dly_code, residual_ps, skew_ps=0.0):
    """Worst of the six sample spacings against UI/3, with the duty error and the tap skew each of
    either sign. The skew moves the falling group, so it enters the two spacings between the groups."""
    d = float(params.segment_ps[dly_code])
    third = params.ui_ps / 3
    worst = abs(d - third)
    for error in (-residual_ps, residual_ps):
        for skew in (-skew_ps, skew_ps):
            high = params.ui_ps + error
            low = params.ui_ps - error
            worst = max(worst, abs(high + skew - 2 * d - third), abs(low - skew - 2 * d - third))
    return worst


# ESTIMATE

def estimate(params, trained):
    """Figures of the model at the trained codes and sample times."""
    code = trained["ctle_code"]
    channel = stateye.Channel.from_params(params, code)
    noise_v = params.noise_mv_rms / 1000.0
    offset_v = stateye.offset_at_sampler_v(params.sampler_offset_sigma_mv, params.ctle_offset_sigma_mv)
    jitter = params.jitter_ps_rms
    residual = duty_residual_ps(params)
    phases = tuple(np.arange(0.0, params.ui_ps, AGGRESSOR_PHASE_STEP_PS))
    figures = {}

    # BER AT EACH DQ'S PICKED SAMPLES
    rates = []
    for index, times in enumerate(trained["dq"]):
        rate, rise, fall = stateye.dq_ber(channel, times, noise_v, offset_v, jitter, residual, phases)
        rates.append(rate)
        figures[f"ber_dq{index}"] = rate
    worst, worst_rate = stateye.worst_dq(rates)
    figures["ber"] = worst_rate
    figures["ber_worst_dq"] = worst

    # WORST-CASE EYE AND MARGINS AT THE PICKING LIMITS
    height, width, centre = stateye.worst_case_eye(channel, phases=phases)
    figures["wc_eye_height_mv"] = 1000.0 * height
    figures["wc_eye_width_ui"] = width
    figures["wc_eye_centre_ps"] = centre
    one, zero = stateye.worst_levels(channel, centre, phases)
    figures["wc_eye_offset_mv"] = 500.0 * (one + zero)
    skew = 3 * params.tap_skew_sigma_ps
    spacing = spacing_error_ps(params, trained["dly_code"], residual, skew)
    reach = params.ui_ps / 6 + spacing
    figures["spacing_error_ps"] = spacing
    figures["duty_residual_ps"] = residual
    figures["tap_skew_3sigma_ps"] = skew
    figures["pick_reach_ps"] = reach
    qs, margins = [], []
    for side, sign in (("early", -1.0), ("late", 1.0)):
        margin, q = stateye.margin_q(channel, centre + sign * reach, offset_v, noise_v, jitter, phases=phases)
        figures[f"margin_{side}_mv"] = 1000.0 * margin
        figures[f"q_{side}"] = q
        margins.append(margin)
        qs.append(q)
    figures["margin_mv"] = 1000.0 * min(margins)
    figures["offset_3sigma_mv"] = 1000.0 * offset_v
    figures["q"] = min(qs)
    figures["q_target"] = Q_1E12

    # PRBS7 EYE OF THE LANE'S BITS, NO NOISE OR JITTER
    bits = stateye.lanemeas.prbs(7, 6, 0x7F, LANE_BITS)
    aggressor = stateye.lanemeas.prbs(9, 5, 0x1FF, LANE_BITS)
    first = 0.0
    stop = first + (LANE_BITS + LANE_TAIL_UI - 3) * params.ui_ps
    prbs_height, prbs_width, _ = stateye.prbs_eye(channel, bits, aggressor, first,
                                                  first + LANE_WINDOW_START_UI * params.ui_ps, stop)
    figures["prbs7_eye_height_mv"] = 1000.0 * prbs_height
    figures["prbs7_eye_width_ui"] = prbs_width
    return figures


def run(params_path, trained_path):
    params = frontend.load_params(params_path)
    trained = load_trained(trained_path)
    figures = estimate(params, trained)
    for key in ("train_word_clocks", "ctle_code", "dly_code", "duty_code", "gate_cycle", "gate_fine",
                "bits_compared", "bit_errors"):
        if key in trained:
            figures[key] = trained[key]
    return figures
