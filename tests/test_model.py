import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from model import estimate, frontend, params, pulses, stateye  # noqa: E402

UI = 1000.0
STEP = 5.0


def rectangle(amplitude, begin_ps=0.0, length_ps=UI, total_ps=4 * UI):
    """A pulse that is amplitude over [begin, begin + length) and zero elsewhere."""
    t = np.arange(0.0, total_ps, STEP)
    return np.where((t >= begin_ps) & (t < begin_ps + length_ps), amplitude, 0.0)


def channel(pulse, baseline, aggressor=None):
    aggressor = np.zeros(pulse.size) if aggressor is None else aggressor
    return stateye.Channel(baseline, pulse, aggressor, STEP, 0.0, UI)


def crossing(times, rates, level=1e-12):
    """First time where a falling bathtub edge goes below level, by log interpolation."""
    logs = np.log10(np.maximum(rates, 1e-300))
    for i in range(len(times) - 1):
        if logs[i] >= math.log10(level) > logs[i + 1]:
            share = (logs[i] - math.log10(level)) / (logs[i] - logs[i + 1])
            return times[i] + share * (times[i + 1] - times[i])
    raise AssertionError("the bathtub never crosses the level")


# ISI AND EYES

def test_isi_distribution_of_two_cursors():
    grid, probability = stateye.isi_distribution([0.010, 0.020])
    for value in (0.0, 0.010, 0.020, 0.030):
        assert probability[np.argmin(np.abs(grid - value))] == pytest.approx(0.25)
    assert probability.sum() == pytest.approx(1.0)


@pytest.mark.parametrize("post", [0.050, -0.050, 0.120])
def test_post_cursor_closes_worst_case_eye_by_its_size(post):
    # A pulse from the low level: a post-cursor c takes c from the eye (for a pulse of +-1 symbols,
    # whose cursors are half these, the eye loses twice the cursor).
    pulse = rectangle(0.400) + rectangle(post, UI)
    clean, _, _ = stateye.worst_case_eye(channel(rectangle(0.400), -0.200))
    height, _, _ = stateye.worst_case_eye(channel(pulse, -0.200))
    assert clean - height == pytest.approx(abs(post), abs=1e-6)


def test_post_cursor_closes_statistical_eye_as_well():
    # With no noise the 1 after a 1 sits at 50 mV: an offset of 40 mV leaves no error, one of 60 mV
    # fails that half of the ones, a quarter of all bits.
    pulse = rectangle(0.400) + rectangle(-0.150, UI)
    open_channel = channel(pulse, -0.200)
    assert stateye.ber_voltage(open_channel, 500.0, 0.0, 0.040) == 0.0
    assert stateye.ber_voltage(open_channel, 500.0, 0.0, 0.060) == pytest.approx(0.25)


def test_noise_alone_gives_erfc():
    amplitude, sigma = 0.040, 0.004
    rate = stateye.ber_voltage(channel(rectangle(amplitude), -amplitude / 2), 500.0, sigma, 0.0)
    assert rate == pytest.approx(0.5 * math.erfc(amplitude / 2 / (sigma * math.sqrt(2))), rel=1e-6)


def test_offset_counts_against_each_bit():
    amplitude, sigma, offset = 0.060, 0.004, 0.010
    rate = stateye.ber_voltage(channel(rectangle(amplitude), -amplitude / 2), 500.0, sigma, offset)
    assert rate == pytest.approx(0.5 * math.erfc((amplitude / 2 - offset) / (sigma * math.sqrt(2))), rel=1e-6)


def test_jitter_moves_bathtub_edge():
    # A square eye: outside its bit the sample takes the neighbour, wrong half the time. With
    # Gaussian jitter the 1e-12 edge moves in by x sigma where 0.5 * 0.5 erfc(x / sqrt 2) = 1e-12.
    square = channel(rectangle(0.200, 0.0, UI, 3 * UI), -0.100)
    times = np.arange(-60.0, 250.0, STEP)
    sigma = 15.0
    low, high = 5.0, 9.0
    for _ in range(60):
        middle = (low + high) / 2
        if 0.25 * math.erfc(middle / math.sqrt(2)) > 1e-12:
            low = middle
        else:
            high = middle
    expected = low * sigma
    edge_without = crossing(times, stateye.bathtub(square, times, 0.001, 0.0, 0.0))
    edge_with = crossing(times, stateye.bathtub(square, times, 0.001, 0.0, sigma))
    assert edge_without == pytest.approx(0.0, abs=STEP)
    assert edge_with - edge_without == pytest.approx(expected, abs=3.0)


def test_jitter_on_a_linear_edge_adds_to_noise_through_the_slope():
    # A 1 rising at 1.5 mV/ps through the threshold: with Gaussian noise and jitter the error rate of
    # the ones is that of one Gaussian of sqrt(noise^2 + (slope * jitter)^2). Zeros sit 300 mV low.
    t = np.arange(0.0, 3 * UI, STEP)
    ramp = np.where(t < UI, np.clip(t / 400.0, 0.0, 1.0) * 0.600, 0.0)
    edge = channel(ramp, -0.300)
    noise, jitter, slope = 0.004, 15.0, 0.600 / 400.0
    for when in (300.0, 320.0):
        spread = math.hypot(noise, slope * jitter)
        expected = 0.5 * 0.5 * math.erfc((slope * when - 0.300) / (spread * math.sqrt(2)))
        assert stateye.ber_at(edge, when, noise, 0.0, jitter) == pytest.approx(expected, rel=0.1)
    assert stateye.ber_at(edge, 300.0, noise, 0.0, 0.0) < 1e-30


def test_worst_dq_in_either_order():
    rates = [1e-15, 3e-13, 2e-14, 5e-16]
    assert stateye.worst_dq(rates) == (1, 3e-13)
    assert stateye.worst_dq(rates[::-1]) == (2, 3e-13)


def test_worst_dq_from_sample_times_in_either_order():
    tilted = channel(rectangle(0.100) + rectangle(0.030, UI), -0.060)
    near_edge = {"rise": 40.0, "fall": 45.0}
    centred = {"rise": 500.0, "fall": 505.0}
    rates = [stateye.dq_ber(tilted, times, 0.004, 0.0, 15.0, 2.5, (0.0,))[0] for times in (centred, near_edge)]
    assert rates[1] > rates[0]
    assert stateye.worst_dq(rates)[0] == 1
    assert stateye.worst_dq(rates[::-1])[0] == 0


def test_worst_dq_rejects_garbage():
    with pytest.raises(ValueError):
        stateye.worst_dq([])
    with pytest.raises(ValueError):
        stateye.worst_dq([1e-13, float("nan")])


def test_prbs_eye_of_square_pulse_is_its_amplitude():
    square = channel(rectangle(0.300, 0.0, UI, 3 * UI), -0.150)
    bits = stateye.lanemeas.prbs(7, 6, 0x7F, 160)
    quiet = np.zeros(160, dtype=int)
    height, width, _ = stateye.prbs_eye(square, bits, quiet, 0.0, 40 * UI, 169 * UI)
    assert height == pytest.approx(0.300, abs=1e-3)
    assert width > 0.95


def test_margin_at_a_square_eye_is_half_height_less_offset():
    square = channel(rectangle(0.300, 0.0, UI, 3 * UI), -0.150)
    margin, q = stateye.margin_q(square, 500.0, 0.030, 0.004, 15.0)
    assert margin == pytest.approx(0.120, abs=1e-6)
    assert q == pytest.approx(0.120 / 0.004, rel=1e-6)


def test_ctle_and_sampler_offsets_add_as_root_sum_of_squares():
    # 3 and 4 mV sigma give 5 mV, so 15 mV at 3 sigma; a plain sum would give 21 mV, and a CTLE
    # sigma taken twice 25.6 mV.
    assert stateye.offset_at_sampler_v(3.0, 4.0) == pytest.approx(0.015, abs=1e-9)
    assert stateye.offset_at_sampler_v(4.0, 3.0) == pytest.approx(0.015, abs=1e-9)
    assert stateye.offset_at_sampler_v(5.4, 0.0) == pytest.approx(0.0162, abs=1e-9)
    assert stateye.offset_at_sampler_v(0.0, 11.7) == pytest.approx(0.0351, abs=1e-9)


@pytest.mark.parametrize("sampler, ctle", [(-1.0, 4.0), (3.0, float("nan")), (3.0, -0.5)])
def test_offset_combination_rejects_garbage(sampler, ctle):
    with pytest.raises(ValueError):
        stateye.offset_at_sampler_v(sampler, ctle)


def test_estimate_takes_the_ctle_offset_at_the_sampler_input():
    base = json.load(open(os.path.join(ROOT, "tests", "cases", "model_params_synthetic.json")))
    state = estimate.parse_trained(trained_state())

    def margin(sampler, ctle=None):
        raw = json.loads(json.dumps(base))
        raw["sampler_offset_sigma_mv"] = sampler
        if ctle is not None:
            raw["ctle_offset_sigma_mv"] = ctle
        figures = estimate.estimate(frontend.parse_params(raw), state)
        return figures["margin_mv"], figures["offset_3sigma_mv"]

    combined, offset = margin(3.0, 4.0)
    assert offset == pytest.approx(15.0)
    assert combined == pytest.approx(margin(5.0, 0.0)[0], abs=1e-9)
    assert combined == pytest.approx(margin(3.0)[0] - 6.0, abs=1e-9)
    assert margin(3.0)[1] == pytest.approx(9.0)


# TIMING BUDGET

def test_spacing_error_from_segment_and_duty():
    table = frontend.parse_params(json.load(open(os.path.join(ROOT, "tests", "cases", "model_params_synthetic.json"))))
    table.segment_ps = np.full(128, 340.0)
    table.duty_step_ps, table.duty_sigma_ps, table.bbpd_flip_sigma_ps = 2.5, 5.0, 0.0
    residual = estimate.duty_residual_ps(table)
    assert residual == pytest.approx(2.5)
    # spacings 340, 340, 1002.5 - 680 = 322.5, and on the other side 317.5
    assert estimate.spacing_error_ps(table, 0, residual) == pytest.approx(1000.0 / 3 - 317.5)
    table.duty_sigma_ps = 20.0
    assert estimate.duty_residual_ps(table) == pytest.approx(60.0 - 40.0 + 2.5)


def test_duty_residual_takes_the_flip_at_3_sigma():
    # The duty loop trims to its arbiter's flip, so 3 x 0.5 ps joins one trim step of 2.5 ps.
    table = frontend.parse_params(json.load(open(os.path.join(ROOT, "tests", "cases", "model_params_synthetic.json"))))
    table.duty_step_ps, table.duty_sigma_ps, table.bbpd_flip_sigma_ps = 2.5, 5.0, 0.5
    assert estimate.duty_residual_ps(table) == pytest.approx(4.0)


def test_tap_skew_enters_the_spacings_between_the_groups():
    # Spacings 340, 340 and 1000 - 680 + s on one side, 1000 - 680 - s on the other: 5 ps of skew
    # takes the worst from 13.33 to 18.33 ps whatever its sign, and the spacings within a group keep 6.67.
    table = frontend.parse_params(json.load(open(os.path.join(ROOT, "tests", "cases", "model_params_synthetic.json"))))
    table.segment_ps = np.full(128, 340.0)
    assert estimate.spacing_error_ps(table, 0, 0.0) == pytest.approx(1000.0 / 3 - 320.0)
    assert estimate.spacing_error_ps(table, 0, 0.0, 5.0) == pytest.approx(1000.0 / 3 - 315.0)
    assert estimate.spacing_error_ps(table, 0, 2.5, 5.0) == pytest.approx(1000.0 / 3 - 312.5)
    table.segment_ps = np.full(128, 1000.0 / 3)
    assert estimate.spacing_error_ps(table, 0, 0.0, 5.0) == pytest.approx(5.0)


# BBPD AND TAP BUFFER MISMATCH

def mismatch_text(lock, duty, rise, fall, extra=""):
    lines = [f"lock_flip_ps_{k} = {value}" for k, value in enumerate(lock, 1)]
    lines += [f"duty_flip_ps_{k} = {value}" for k, value in enumerate(duty, 1)]
    lines += [f"rise_skew_ps_{m} = {value}" for m, value in enumerate(rise, 1)]
    lines += [f"fall_skew_ps_{m} = {value}" for m, value in enumerate(fall, 1)]
    lines += [f"arbiters = {len(lock)}", f"buffers = {len(rise)}", "flip_sigma_ps = 1.0"]
    return "\n".join(lines) + "\n" + extra


def test_mismatch_sigmas_known_values():
    # Flips of -1, 1, -1, 1 have a sample sigma of sqrt(4/3); the fall skews' larger sigma is picked.
    found = params.mismatch_figures(mismatch_text([-1.0, -1.0], [1.0, 1.0], [4.0, 4.2, 4.4], [-2.0, 0.0, 2.0]), 2, 3)
    flip_sigma, flip_mean, skew_sigma, skew_mean, edge = params.mismatch_sigmas(found, 2, 3)
    assert flip_sigma == pytest.approx(math.sqrt(4.0 / 3.0))
    assert flip_mean == pytest.approx(0.0)
    assert (skew_sigma, skew_mean, edge) == (pytest.approx(2.0), pytest.approx(0.0), "fall")


def test_mismatch_sigmas_pick_the_larger_edge_in_either_order():
    rise, fall = [-2.0, 0.0, 2.0], [4.0, 4.2, 4.4]
    found = params.mismatch_figures(mismatch_text([0.0], [1.0], rise, fall), 1, 3)
    assert params.mismatch_sigmas(found, 1, 3)[2:] == (pytest.approx(2.0), pytest.approx(0.0), "rise")
    found = params.mismatch_figures(mismatch_text([0.0], [1.0], fall, rise), 1, 3)
    assert params.mismatch_sigmas(found, 1, 3)[2:] == (pytest.approx(2.0), pytest.approx(0.0), "fall")


@pytest.mark.parametrize("text, counts", [
    (mismatch_text([0.1], [0.2], [1.0, 2.0], [1.0, 2.0], "duty_flip_ps_1 = 0.3\n"), (1, 2)),
    (mismatch_text([0.1], [0.2], [1.0, 2.0], [1.0, 2.0], "rise_skew_ps_3 = nan\n"), (1, 2)),
    (mismatch_text([0.1], [0.2], [1.0, 2.0], [1.0, 2.0]).replace("fall_skew_ps_2 = 2.0\n", ""), (1, 2)),
    (mismatch_text([0.1], [0.2], [1.0, 2.0], [1.0, 2.0]), (2, 2)),
    ("", (1, 2)),
])
def test_garbled_mismatch_figures_fail(text, counts):
    with pytest.raises(params.StepError):
        params.mismatch_figures(text, *counts)


# PARAMETER RUNS

def test_segment_table_of_a_linear_line():
    measured = {code: 200.0 + 2.5 * code for code in params.KNOT_CODES + params.CHECK_CODES}
    table, error = params.segment_table(measured)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert table[127] == pytest.approx(200.0 + 2.5 * 127)
    assert table[1] - table[0] == pytest.approx(2.5)


def test_segment_table_follows_a_convex_line():
    # a delay that grows with the square of the code, as the slow corner's does, within 0.5 ps
    line = {code: 260.0 + 1.0 * code + 0.025 * code ** 2 for code in range(128)}
    table, error = params.segment_table(line)
    assert np.max(np.abs(table - np.array([line[c] for c in range(128)]))) < 0.5
    assert error < 0.5
    assert np.all(np.diff(table) > 0)


def test_segment_table_reports_a_bend():
    measured = {code: 200.0 + 2.5 * code for code in params.KNOT_CODES + params.CHECK_CODES}
    measured[params.CHECK_CODES[0]] += 4.0
    assert params.segment_table(measured)[1] == pytest.approx(4.0)


def test_strobe_pad_delay_of_delayed_square():
    pad = rectangle(0.6, 700.0, UI, 20 * UI)
    assert params.strobe_pad_delay_ps(pad, STEP) == pytest.approx(700.0, abs=STEP)
    assert params.strobe_pad_delay_ps(rectangle(0.6, 350.0, UI, 20 * UI), STEP) == pytest.approx(350.0, abs=STEP)
    # past one UI the toggling crossings repeat, and the one at the pulse's own edge is taken
    assert params.strobe_pad_delay_ps(rectangle(0.6, 1600.0, UI, 20 * UI), STEP) == pytest.approx(1600.0, abs=STEP)
    with pytest.raises(params.StepError):
        params.strobe_pad_delay_ps(np.zeros(20 * int(UI / STEP)), STEP)


def test_duty_step_from_the_arbiters_bench():
    found = {"duty_step_ps": 3.9, "dly_code": 25}
    step, source = params.duty_step(found, "ss_cold")
    assert step == 3.9
    assert "arbiters bench at ss_cold" in source and "delay code 25" in source


def test_strobe_code_is_the_segment_nearest_a_third_of_the_ui():
    segment = 200.0 + 2.5 * np.arange(128)
    assert params.strobe_code(segment) == 53
    assert params.strobe_code(segment[::-1]) == 74
    assert params.strobe_code(np.full(128, 400.0)) == 0


@pytest.mark.parametrize("step", [-3.9, 0.0, float("nan")])
def test_duty_step_that_lengthens_the_high_time_fails(step):
    with pytest.raises(params.StepError):
        params.duty_step({"duty_step_ps": step}, "tt")


def test_duty_step_missing_fails():
    with pytest.raises(pulses.PulseError):
        params.duty_step({"delay_ps": 476.5}, "tt")


def gate_figures(clk_ps):
    found = {f"clk_ps_{code}": value for code, value in enumerate(clk_ps)}
    found["codes"] = float(len(clk_ps))
    return found


def test_gate_delay_table_adds_the_tap0_delay_to_each_code():
    clk = [1750.0 + 709.0 * code for code in range(16)]
    table = params.gate_delay_table(gate_figures(clk), 388.0)
    assert table[0] == pytest.approx(2138.0)
    assert table[15] == pytest.approx(1750.0 + 15 * 709.0 + 388.0)
    assert np.diff(table) == pytest.approx(np.full(15, 709.0))


@pytest.mark.parametrize("damage", [
    lambda found: found.pop("clk_ps_7"),
    lambda found: found.pop("codes"),
    lambda found: found.__setitem__("codes", 15.0),
    lambda found: found.__setitem__("clk_ps_9", found["clk_ps_8"]),
    lambda found: found.__setitem__("clk_ps_3", 0.0),
])
def test_gate_delay_table_fails_on_a_missing_or_falling_code(damage):
    found = gate_figures([1750.0 + 709.0 * code for code in range(16)])
    damage(found)
    with pytest.raises((params.StepError, pulses.PulseError)):
        params.gate_delay_table(found, 388.0)


def test_gate_dly_deck_takes_the_corner_after_its_title(tmp_path, monkeypatch):
    seen = {}

    def fake_step(name, command, log_dir, cpu):
        seen["command"] = command
        return {}

    monkeypatch.setattr(params, "run_step", fake_step)
    params.run_gate_dly("/h/header.spice", "/c/cells.spice", str(tmp_path / "gate"), str(tmp_path), {})
    deck = tmp_path / "gate" / "gate_dly.sp"
    assert seen["command"] == ["ngspice", "-b", str(deck)]
    lines = deck.read_text().splitlines()
    source = open(os.path.join(ROOT, "benches", "gate_dly.sp")).read().splitlines()
    assert lines[0] == source[0]
    assert lines[1:3] == [".include /h/header.spice", ".include /c/cells.spice"]
    assert lines[3:] == source[1:]


def test_seeded_header_turns_mismatch_on(tmp_path):
    text = ".param MC_MM_SWITCH=0\n.option seed=1\n.temp 0\n"
    path = params.seeded_header(text, 7, str(tmp_path / "h.spice"))
    written = open(path).read()
    assert ".param MC_MM_SWITCH=1" in written and ".option seed=7" in written and "seed=1\n" not in written
    with pytest.raises(params.StepError):
        params.seeded_header(".temp 0\n", 7, str(tmp_path / "bad.spice"))


def ctle_runs(spreads):
    """Figures of four seeds whose output offsets at each code are the mean plus -a, -a, +a, +a."""
    runs = [{} for _ in range(4)]
    for code, (mean, half) in spreads.items():
        for run, sign in zip(runs, (-1, -1, 1, 1)):
            run[f"code{code}_out_offset_mv"] = mean + sign * half
    return runs


def test_ctle_offset_sigma_takes_the_largest_code_in_either_order():
    # +-a over four seeds has a sample sigma of a * sqrt(4 / 3).
    scale = math.sqrt(4 / 3)
    sigma, mean, code = params.ctle_offset_sigma(ctle_runs({0: (-2.0, 6.0), 7: (-3.0, 9.0)}), codes=(0, 7))
    assert (sigma, mean, code) == (pytest.approx(9.0 * scale), pytest.approx(-3.0), 7)
    sigma, mean, code = params.ctle_offset_sigma(ctle_runs({0: (-2.0, 9.0), 7: (-3.0, 6.0)}), codes=(0, 7))
    assert (sigma, mean, code) == (pytest.approx(9.0 * scale), pytest.approx(-2.0), 0)


def test_ctle_offset_sigma_fails_on_a_missing_code_or_one_seed():
    runs = ctle_runs({0: (0.0, 5.0), 7: (0.0, 5.0)})
    del runs[2]["code7_out_offset_mv"]
    with pytest.raises(pulses.PulseError):
        params.ctle_offset_sigma(runs, codes=(0, 7))
    with pytest.raises(params.StepError):
        params.ctle_offset_sigma(ctle_runs({0: (0.0, 5.0)})[:1], codes=(0,))


# STROBE_RX MISMATCH SEEDS

def seed_output(seed, duty, offset=1.5, clkb=-2.0):
    return (f"pad wave from /build/strobe_pad_wave.dat\npad_toggle_high_mv = 411\npad_slope_mv_ps = 0.881\n"
            f"seed = {seed}\noffset_mv = {offset}\nduty_err_ps = {duty}\nclkb_duty_err_ps = {clkb}\n")


def test_strobe_seed_figures_read_one_seed():
    found = params.strobe_seed_figures(seed_output(3, -10.25, 4.75, 6.5), 3)
    assert (found["seed"], found["offset_mv"], found["duty_err_ps"], found["clkb_duty_err_ps"]) == (3, 4.75, -10.25, 6.5)
    assert found["pad_slope_mv_ps"] == 0.881


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("duty_err_ps = -10.25", "duty_err_ps = -10.2.5"),
    lambda text: text.replace("duty_err_ps = -10.25", "duty_err_ps = nan"),
    lambda text: text.replace("duty_err_ps = -10.25", "duty_err_ps = -10.25 ps"),
    lambda text: text.replace("duty_err_ps = -10.25\n", ""),
    lambda text: text.replace("seed = 3", "seed = 4"),
    lambda text: text + "offset_mv = 1.0\n",
    lambda text: "",
])
def test_garbled_or_missing_seed_output_fails(damage):
    with pytest.raises(params.StepError):
        params.strobe_seed_figures(damage(seed_output(3, -10.25, 4.75)), 3)


def test_strobe_duty_sigma_of_known_seeds():
    # duty errors 12, -8, 5 and 3 ps: mean 3, squared deviations 81 + 121 + 4 + 0 over 3
    runs = {seed: {"duty_err_ps": duty, "offset_mv": offset}
            for seed, duty, offset in ((1, 12.0, 1.0), (2, -8.0, -3.0), (3, 5.0, 2.0), (4, 3.0, 4.0))}
    sigma, mean, offset_sigma = params.strobe_duty_sigma(runs, 4)
    assert sigma == pytest.approx(math.sqrt(206.0 / 3))
    assert mean == pytest.approx(3.0)
    assert offset_sigma == pytest.approx(math.sqrt(26.0 / 3))
    flipped = {seed: {"duty_err_ps": -run["duty_err_ps"], "offset_mv": run["offset_mv"]} for seed, run in runs.items()}
    assert params.strobe_duty_sigma(flipped, 4)[:2] == (pytest.approx(math.sqrt(206.0 / 3)), pytest.approx(-3.0))


def test_strobe_duty_sigma_fails_on_a_missing_seed():
    runs = {seed: {"duty_err_ps": float(seed), "offset_mv": 0.0} for seed in (1, 2, 4)}
    with pytest.raises(params.StepError, match=r"\[3\]"):
        params.strobe_duty_sigma(runs, 4)
    runs[3] = None
    with pytest.raises(params.StepError):
        params.strobe_duty_sigma(runs, 4)
    with pytest.raises(params.StepError):
        params.strobe_duty_sigma({1: {"duty_err_ps": 1.0, "offset_mv": 0.0}}, 1)


def test_strobe_pad_wave_of_a_square_pulse():
    # A 0.6 V pulse one UI long toggles the leg between 0 and 0.6 V.
    wave = params.strobe_pad_wave(rectangle(0.6, 0.0, UI, 8 * UI), 0.6, 0.0, STEP)
    per_ui = int(UI / STEP)
    assert wave.size == 2 * per_ui
    assert np.allclose(wave[:per_ui], 0.6) and np.allclose(wave[per_ui:], 0.0)


def test_strobe_pad_wave_restores_a_cut_tail():
    # A pulse whose slow tail is cut off sums short of the settled level; the wave is moved to the
    # mean of the DC levels, and the swing is kept.
    t = np.arange(0.0, 8 * UI, STEP)
    pulse = rectangle(0.5, 0.0, UI, 8 * UI) + 0.05 * np.exp(-t / (20 * UI))
    wave = params.strobe_pad_wave(pulse, 0.6, 0.02, STEP)
    assert np.mean(wave) == pytest.approx(0.31)
    per_ui = int(UI / STEP)
    assert np.mean(wave[:per_ui]) - np.mean(wave[per_ui:]) == pytest.approx(0.5, abs=0.01)


def test_strobe_pad_wave_fails_on_a_short_or_flat_pulse():
    with pytest.raises(params.StepError):
        params.strobe_pad_wave(np.zeros(8 * int(UI / STEP)), 0.6, 0.0, STEP)
    with pytest.raises(params.StepError):
        params.strobe_pad_wave(rectangle(0.6, 0.0, UI, 2 * UI), 0.6, 0.0, STEP)


def test_pad_wave_file_has_time_and_the_true_leg(tmp_path):
    path = params.write_wave(str(tmp_path / "wave.dat"), [0.3, 0.4, 0.2], 5.0)
    with open(path) as handle:
        assert handle.readline().split() == ["time", "dqs_t"]
        table = np.loadtxt(handle)
    assert np.allclose(table, [[0.0, 0.3], [5e-12, 0.4], [10e-12, 0.2]])


def pulse_table(tmp_path, victim, aggressor, codes=(0,)):
    """A pair of pulse-run tables with known responses, as benches/pulse.tcl writes them."""
    per_ui = int(UI / STEP)
    found = {"first_ns": 2.0, "event_bit": 4.0, "length_ui": 4.0}
    start = int((2.0 + 4.0) * per_ui)
    rows = start + 4 * per_ui + 10
    time = np.arange(rows) * STEP * 1e-12
    victim_columns, crosstalk_columns = {"time": time}, {"time": time}
    for code in codes:
        for columns, name, pulse in ((victim_columns, f"v{code}", victim), (crosstalk_columns, f"a{code}", aggressor)):
            diff = np.full(rows, -0.2)
            diff[start:start + pulse.size] += pulse
            columns[f"outp_{name}"] = 0.65 + diff / 2
            columns[f"outn_{name}"] = 0.65 - diff / 2
        found[f"dc_low_out_{code}_mv"] = -200.0
        found[f"dc_high_out_{code}_mv"] = -200.0 + 1000.0 * victim[::per_ui].sum()
    pair = victim + np.concatenate([np.zeros(per_ui), victim[:-per_ui]])
    diff = np.full(rows, -0.2)
    diff[start:start + pair.size] += pair
    crosstalk_columns["outp_pair"] = 0.65 + diff / 2
    crosstalk_columns["outn_pair"] = 0.65 - diff / 2
    paths = []
    for name, columns in (("victim", victim_columns), ("crosstalk", crosstalk_columns)):
        path = tmp_path / f"{name}.dat"
        names = list(columns)
        with open(path, "w") as handle:
            handle.write(" ".join(n if n == "time" else f"v({n})" for n in names) + "\n")
            np.savetxt(handle, np.column_stack([columns[n] for n in names]))
        paths.append(path)
    return paths, found


def test_extract_recovers_known_pulses(tmp_path):
    victim = rectangle(0.5, 1000.0, UI, 4 * UI)
    aggressor = rectangle(0.02, 900.0, 200.0, 4 * UI) - rectangle(0.02, 1100.0, 200.0, 4 * UI)
    (victim_path, crosstalk_path), found = pulse_table(tmp_path, victim, aggressor)
    responses, checks = pulses.extract(pulses.read_table(victim_path), pulses.read_table(crosstalk_path),
                                       found, found, [0], 0)
    baseline, got_victim, got_aggressor = responses[0]
    assert baseline == pytest.approx(-0.2)
    assert np.max(np.abs(got_victim - victim)) < 1e-6
    assert np.max(np.abs(got_aggressor - aggressor)) < 1e-6
    assert checks["superposition_mv"] < 1e-3


def test_extract_fails_without_a_chain(tmp_path):
    victim = rectangle(0.5, 1000.0, UI, 4 * UI)
    (victim_path, crosstalk_path), found = pulse_table(tmp_path, victim, victim * 0)
    with pytest.raises(pulses.PulseError):
        pulses.extract(pulses.read_table(victim_path), pulses.read_table(crosstalk_path), found, found, [0, 1], 0)
    del found["event_bit"]
    with pytest.raises(pulses.PulseError):
        pulses.extract(pulses.read_table(victim_path), pulses.read_table(crosstalk_path), found, found, [0], 0)


def test_garbled_pulse_table_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(outp_v0) v(outn_v0)\n" + "\n".join(f"{k * 5e-12} 0.5 0.5" for k in range(200))
                    + "\n1e-9 0.5\n")
    with pytest.raises(pulses.PulseError):
        pulses.read_table(path)
    path.write_text("time v(outp_v0) v(outn_v0)\n" + "\n".join(f"{k * 7e-12} 0.5 0.5" for k in range(200)) + "\n")
    with pytest.raises(pulses.PulseError):
        pulses.read_table(path)
    with pytest.raises(pulses.PulseError):
        pulses.read_table(tmp_path / "missing.dat")


def test_figures_ignore_words_and_nan():
    text = "a = 1.5\nb = nan\nc = 2e-3 mV\nclk load: dly_line\nd=-4\n"
    assert pulses.figures(text) == {"a": 1.5, "d": -4.0}


# PARAMETER AND TRAINED FILES

def trained_state():
    return {"train_word_clocks": 612, "error_code": 0, "ctle_code": 6, "dly_code": 30, "duty_code": 17,
            "dq": [{"sample_times_ps": {"rise": 1500.0 + 10 * k, "fall": 1510.0 + 10 * k}} for k in range(8)]}


def test_trained_state_parses():
    state = estimate.parse_trained(trained_state())
    assert state["dly_code"] == 30 and len(state["dq"]) == 8


@pytest.mark.parametrize("damage", [
    lambda s: s.pop("dq"),
    lambda s: s["dq"].pop(),
    lambda s: s.update(ctle_code=8),
    lambda s: s.update(error_code=3),
    lambda s: s["dq"][2]["sample_times_ps"].pop("fall"),
    lambda s: s["dq"][0]["sample_times_ps"].update(rise="1500"),
    lambda s: s.update(dly_code=True),
])
def test_damaged_trained_state_fails(damage):
    state = trained_state()
    damage(state)
    with pytest.raises(estimate.TrainedError):
        estimate.parse_trained(state)


def test_failed_training_reads_its_code_and_clocks(tmp_path):
    state = trained_state()
    state.update(error_code=7, train_word_clocks=840)
    del state["dq"]
    path = tmp_path / "failed.json"
    path.write_text(json.dumps(state))
    assert estimate.read_state(str(path)) == {"train_word_clocks": 840, "error_code": 7}
    with pytest.raises(estimate.TrainedError):
        estimate.load_trained(str(path))


@pytest.mark.parametrize("text", ['{"error_code": 7,', '{"train_word_clocks": 840}', '[7, 840]',
                                  '{"error_code": "7", "train_word_clocks": 840}'])
def test_garbled_training_outcome_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(estimate.TrainedError):
        estimate.read_state(str(path))


def test_garbled_or_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "ui_ps": 1000.0,')
    with pytest.raises(frontend.ParameterError):
        frontend.load_params(str(garbled))
    with pytest.raises(estimate.TrainedError):
        estimate.load_trained(str(garbled))
    with pytest.raises(OSError):
        estimate.run(str(tmp_path / "missing.json"), str(tmp_path / "missing_trained.json"))
    synthetic = json.load(open(os.path.join(ROOT, "tests", "cases", "model_params_synthetic.json")))
    del synthetic["pulse"]["victim_v"]["3"]
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(synthetic))
    with pytest.raises(frontend.ParameterError):
        frontend.load_params(str(broken))


CORNER_FILES = [os.path.join(ROOT, "tests", "cases", f"model_params_{corner}.json")
                for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")]


@pytest.mark.parametrize("path", [p for p in CORNER_FILES if os.path.exists(p)])
def test_corner_files_parse_and_name_their_generator(path):
    table = frontend.load_params(path)
    raw = json.load(open(path))
    assert raw["generator"].startswith("python3 -m model.params")
    assert table.corner in os.path.basename(path)
    assert len(table.victim_v) == 8 and np.max(table.victim_v[7]) > 0.05


def test_estimate_of_synthetic_set_picks_the_worst_dq():
    table = frontend.load_params(os.path.join(ROOT, "tests", "cases", "model_params_synthetic.json"))
    peak = table.start_ps + int(np.argmax(table.victim_v[4])) * table.step_ps
    state = trained_state()
    state["ctle_code"] = 4
    for k, lane in enumerate(state["dq"]):
        lane["sample_times_ps"] = {"rise": peak - 160 + 40 * k, "fall": peak - 155 + 40 * k}
    figures = estimate.estimate(table, estimate.parse_trained(state))
    rates = [figures[f"ber_dq{k}"] for k in range(8)]
    assert figures["ber"] == max(rates)
    assert figures["ber_worst_dq"] == rates.index(max(rates))
    assert 0.0 <= figures["ber"] <= 0.5
    phases = tuple(np.arange(0.0, table.ui_ps, estimate.AGGRESSOR_PHASE_STEP_PS))
    one, zero = stateye.worst_levels(stateye.Channel.from_params(table, 4), figures["wc_eye_centre_ps"], phases)
    assert figures["wc_eye_offset_mv"] == pytest.approx(500.0 * (one + zero))
    assert figures["wc_eye_height_mv"] >= 1000.0 * (one - zero) - 1e-6


def test_estimate_takes_the_tap_skew_at_3_sigma():
    # 1.5 ps of skew sigma reaches the spacings as 4.5 ps; with no skew the spacing error is smaller by as much
    # wherever a spacing between the groups is the worst.
    table = frontend.load_params(os.path.join(ROOT, "tests", "cases", "model_params_synthetic.json"))
    table.segment_ps = np.full(128, 330.0)
    state = estimate.parse_trained(trained_state())
    skewed = estimate.estimate(table, state)
    table.tap_skew_sigma_ps = 0.0
    plain = estimate.estimate(table, state)
    assert skewed["tap_skew_3sigma_ps"] == pytest.approx(4.5)
    assert skewed["spacing_error_ps"] == pytest.approx(plain["spacing_error_ps"] + 4.5)
    assert skewed["pick_reach_ps"] == pytest.approx(plain["pick_reach_ps"] + 4.5)


# PULSE RUNS IN TWO HALVES
def half_bench(tmp_path, shift_ps=0.0):
    """A stand-in for the pulse bench that writes four codes' columns for each half it is asked."""
    calls = []

    def bench(name, script, *extra):
        codes = [int(c) for c in extra[extra.index("--codes") + 1].split()]
        calls.append((name, codes))
        folder = tmp_path / name
        folder.mkdir()
        start = shift_ps if name.endswith("_b") else 0.0
        rows = (start + np.arange(200) * pulses.STEP_PS) * 1e-12
        names = ["time"] + [f"v(outp_v{c})" for c in codes]
        columns = [rows] + [np.full(rows.size, 0.5 + 0.01 * c) for c in codes]
        with open(folder / "pulse.dat", "w") as handle:
            handle.write(" ".join(names) + "\n")
            np.savetxt(handle, np.column_stack(columns))
        return {f"first_ns_{name}": 1.0}
    return bench, calls


def test_pulse_halves_join_eight_codes(tmp_path):
    bench, calls = half_bench(tmp_path)
    found, table = params.pulse_halves(bench, str(tmp_path), "victim", 3, 300.0, 24)
    assert [c for _, c in calls] == [[0, 1, 2, 3], [4, 5, 6, 7]]
    assert [name for name, _ in calls] == ["pulse_victim_a", "pulse_victim_b"]
    assert sorted(k for k in table if k != "time") == [f"outp_v{c}" for c in range(8)]
    assert table["outp_v6"][0] == pytest.approx(0.56)
    assert set(found) == {"first_ns_pulse_victim_a", "first_ns_pulse_victim_b"}


def test_pulse_halves_with_different_time_axes_fail(tmp_path):
    bench, _ = half_bench(tmp_path, shift_ps=pulses.STEP_PS)
    with pytest.raises(params.StepError, match="time axes"):
        params.pulse_halves(bench, str(tmp_path), "victim", 3, 300.0, 24)


@pytest.mark.parametrize("seeds", ["1", "-2"])
def test_params_reject_one_or_negative_seeds(seeds):
    with pytest.raises(SystemExit) as stop:
        params.main(["--corner", "tt", "--header", "h", "--cells", "c", "--dir", "d", "--out", "o", "--seeds", seeds])
    assert "seeds" in str(stop.value)
