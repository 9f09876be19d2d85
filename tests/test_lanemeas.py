import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
from lanemeas import (UI, MeasureError, compare_bits, crossings, eye, first_edge_shift, flop_capture, gate_timing,
                      decision_share, half_cycle_difference, high_fraction, lane_framing, pad_levels,
                      preamble_edge_figures, prbs, read_wrdata, receive_energy, retime_margins, sampler_margins,
                      share_within, tap_spacings)


# HELPERS

def nrz(bits, amplitude, rise, shifts, step=1e-12, start=0.0):
    """Differential NRZ with linear edges of duration rise, each edge moved by its entry in shifts."""
    time = np.arange(start, start + (len(bits) + 1) * UI, step)
    value = np.full(time.shape, amplitude * (2 * bits[0] - 1), dtype=float)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = start + k * UI + shifts[k % len(shifts)]
        ramp = np.clip((time - centre) / rise + 0.5, 0, 1)
        level_before, level_after = amplitude * (2 * bits[k - 1] - 1), amplitude * (2 * bits[k] - 1)
        region = time >= centre - rise / 2
        value[region] = level_before + (level_after - level_before) * ramp[region]
    return time, value


def clock(period, duty, count, step=1e-12, rise=20e-12, delay=0.0):
    time = np.arange(0, count * period, step)
    phase = np.mod(time - delay, period)
    high = period * duty
    value = np.clip(np.minimum(phase / rise, (high - phase) / rise + 1), 0, 1)
    value[phase > high + rise] = 0
    return time, 1.8 * value


# PRBS

def test_prbs7_period_and_balance():
    bits = prbs(7, 6, 0x7F, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(prbs(7, 6, 0x7F, 127), prbs(7, 6, 0x41, 127))


def test_prbs_zero_seed_fails():
    with pytest.raises(MeasureError):
        prbs(7, 6, 0, 10)


# CROSSINGS

def test_crossings_rising_and_falling():
    time = np.linspace(0, 4e-9, 4001)
    value = np.sin(2 * np.pi * time / 2e-9)
    rising = crossings(time, value, 0.5, +1)
    falling = crossings(time, value, 0.5, -1)
    assert rising[0] == pytest.approx(2e-9 / 12, abs=1e-13)
    assert falling[0] == pytest.approx(2e-9 * 5 / 12, abs=1e-13)
    assert len(crossings(time, value, 0.5, 0)) == len(rising) + len(falling)


# BIT COMPARISON

def test_compare_finds_lag_and_errors():
    sent = prbs(7, 6, 0x7F, 300)
    received = np.concatenate([np.zeros(5, dtype=int), sent])[:300]
    received[100] ^= 1
    received[200] ^= 1
    errors, compared, lag = compare_bits(received, sent, skip=20, max_lag=20)
    assert (errors, lag) == (2, 5)
    assert compared == 280


def test_compare_counts_from_the_first_sync_run():
    sent = prbs(7, 6, 0x7F, 300)
    received = sent.copy()
    received[25] ^= 1
    received[150] ^= 1
    errors, compared, lag = compare_bits(received, sent, skip=20, max_lag=20)
    assert (errors, compared, lag) == (1, 274, 0)


def test_compare_sync_run_length():
    # an error every 20 bits leaves runs of 19 right bits, enough for a run of 16 and not of 32
    sent = prbs(7, 6, 0x7F, 300)
    received = sent.copy()
    received[::20] ^= 1
    assert compare_bits(received, sent, skip=0, max_lag=5) == (None, 0, None)
    errors, compared, lag = compare_bits(received, sent, skip=0, max_lag=5, sync_run=16)
    assert (compared, lag) == (299, 0)
    assert errors == 14


def test_compare_never_syncs_on_exchanged_strobe_cycles():
    # the two strobe cycles of each four-bit word exchanged
    sent = prbs(7, 6, 0x7F, 300)
    received = sent.reshape(-1, 2, 2)[:, ::-1, :].reshape(-1)
    assert compare_bits(received, sent, skip=0, max_lag=20) == (None, 0, None)
    assert compare_bits(sent, sent, skip=0, max_lag=20) == (0, 300, 0)


def test_compare_dead_dq_never_syncs():
    sent = prbs(7, 6, 0x7F, 300)
    assert compare_bits(np.zeros(300, dtype=int), sent, skip=20, max_lag=20) == (None, 0, None)


def test_compare_garbled_and_empty_fail():
    sent = prbs(7, 6, 0x7F, 50)
    with pytest.raises(MeasureError):
        compare_bits(np.array([0, 1, 2, 1]), sent, 0, 5)
    with pytest.raises(MeasureError):
        compare_bits(np.array([], dtype=int), sent, 0, 5)
    with pytest.raises(MeasureError):
        compare_bits(sent, sent, 0, 5, sync_run=0)


# EYE

def test_eye_known_height_and_width():
    bits = prbs(7, 6, 0x7F, 120)
    jitter = 100e-12
    time, value = nrz(bits, 0.2, 100e-12, [jitter, -jitter, jitter, jitter, -jitter])
    delay = 3.3e-10
    height, width, centre = eye(time + delay, value, bits, 0.0, 5e-9, 115e-9)
    assert height == pytest.approx(0.4, rel=0.02)
    assert width == pytest.approx((UI - 2 * jitter) / UI, abs=0.012)
    assert np.mod(centre - delay, UI) == pytest.approx(UI / 2, abs=60e-12)


def test_eye_height_follows_one_weak_bit():
    bits = prbs(7, 6, 0x7F, 120)
    time, value = nrz(bits, 0.2, 100e-12, [0.0])
    weak = next(k for k in range(60, 120) if bits[k] == 1)
    middle = (time > weak * UI + 0.03 * UI) & (time < (weak + 1) * UI - 0.03 * UI)
    value[middle] *= 0.5
    height, _, _ = eye(time, value, bits, 0.0, 5e-9, 115e-9)
    assert height == pytest.approx(0.3, rel=0.02)


def test_eye_width_follows_larger_shift_in_either_order():
    bits = prbs(7, 6, 0x7F, 120)
    time, early_first = nrz(bits, 0.2, 100e-12, [50e-12, -150e-12])
    _, late_first = nrz(bits, 0.2, 100e-12, [-150e-12, 50e-12])
    for value in (early_first, late_first):
        width = eye(time, value, bits, 0.0, 5e-9, 115e-9)[1]
        assert width == pytest.approx(0.8, abs=0.012)


def test_eye_inverted_signal_is_closed():
    bits = prbs(7, 6, 0x7F, 120)
    time, value = nrz(bits, 0.2, 100e-12, [0])
    height, width, _ = eye(time, -value, bits, 0.0, 5e-9, 115e-9, max_lag=0)
    assert height < 0 and width == 0


def test_eye_short_window_fails():
    bits = prbs(7, 6, 0x7F, 30)
    time, value = nrz(bits, 0.2, 100e-12, [0])
    with pytest.raises(MeasureError):
        eye(time, value, bits, 0.0, 5e-9, 15e-9)


# LEVELS

def test_high_fraction_known_duty():
    time, value = clock(2e-9, 0.3, 10)
    assert high_fraction(time, value, 0.9, 2e-9) == pytest.approx(0.3, abs=0.01)
    assert high_fraction(time, 1.8 - value, 0.9, 2e-9) == pytest.approx(0.7, abs=0.01)
    with pytest.raises(MeasureError):
        high_fraction(time, value, 0.9, 1.0)


def two_flops(bits, rise_node="early", period=4e-9, step=10e-12, clock_to_q=150e-12):
    """rclk rising at k * period and its data, which changes once a strobe cycle (half an rclk period)
    midway between rclk edges and holds bits[j] in cycle j. One flop takes the data on rclk's rising
    edges and one on its falling edges, each with its clock-to-q. rise_node names the output of the
    rising-edge flop ("early" or "late"), the other the falling-edge one."""
    time = np.arange(0, period * (len(bits) // 2), step)
    rclk = np.where((time % period) < period / 2, 1.8, 0.0)
    cycle = np.floor((time - period / 4) / (period / 2)).astype(int)
    data = np.where(cycle >= 0, 1.8 * np.asarray(bits)[np.clip(cycle, 0, len(bits) - 1)], 0.0)
    outputs = {}
    for name, offset in ((rise_node, 0.0), ("late" if rise_node == "early" else "early", period / 2)):
        value = np.zeros_like(time)
        for edge in np.arange(offset, time[-1], period):
            value[time >= edge + clock_to_q] = np.interp(edge, time, data)
        outputs[name] = value
    return {"time": time, "rclk": rclk, "data": data, **outputs}


def cycle_at(time, period=4e-9):
    """Strobe cycle whose data the two_flops data holds at time."""
    return int(np.floor((time - period / 4) / (period / 2)))


# SAMPLES AS THE LOGIC TAKES THEM

def test_capture_rising_edge_flop_holds_the_earlier_cycle():
    bits = prbs(7, 6, 0x7F, 64)
    waves = two_flops(bits)
    edges, rows, unsettled = flop_capture(waves, "rclk", ["early", "late"], 0.9)
    assert unsettled == 0
    checked = 0
    for edge, row in zip(edges, rows):
        if edge < 9e-9:
            continue
        # in cycle n the rising-edge flop holds cycle n - 2, taken at the edge before, and the
        # falling-edge flop cycle n - 1
        now = cycle_at(edge - 1e-12)
        assert row[0] == bits[now - 2]
        assert row[1] == bits[now - 1]
        checked += 1
    assert checked > 20


def test_capture_follows_the_flops_edges():
    # the same node order with the flops' clock edges exchanged puts the later cycle first
    bits = prbs(7, 6, 0x7F, 64)
    waves = two_flops(bits, rise_node="late")
    edges, rows, _ = flop_capture(waves, "rclk", ["early", "late"], 0.9)
    keep = edges > 9e-9
    later = np.array([bits[cycle_at(edge - 1e-12) - 1] for edge in edges[keep]])
    earlier = np.array([bits[cycle_at(edge - 1e-12) - 2] for edge in edges[keep]])
    assert np.array_equal(rows[keep, 0], later)
    assert np.array_equal(rows[keep, 1], earlier)
    # and a read 1 ns after the edge, past the clock-to-q, would have swapped them
    assert not np.array_equal(later, earlier)


def test_capture_counts_unsettled_values():
    time = np.arange(0, 20e-9, 10e-12)
    rclk = np.where((time % 4e-9) < 2e-9, 1.8, 0.0)
    middle = np.full(time.shape, 0.95)
    # steps 0.2 ns before each rise fall inside the 0.3 ns setup window, steps 0.5 ns before do not
    close = np.where(((time + 0.2e-9) % 8e-9) < 4e-9, 1.8, 0.0)
    early = np.where(((time + 0.5e-9) % 8e-9) < 4e-9, 1.8, 0.0)
    waves = {"time": time, "rclk": rclk, "middle": middle, "close": close, "early": early}
    edges, _, unsettled = flop_capture(waves, "rclk", ["middle"], 0.9)
    assert unsettled == len(edges)
    edges, _, unsettled = flop_capture(waves, "rclk", ["close"], 0.9)
    assert unsettled == len(edges)
    _, _, unsettled = flop_capture(waves, "rclk", ["early"], 0.9)
    assert unsettled == 0


def test_capture_missing_input_fails():
    waves = two_flops(prbs(7, 6, 0x7F, 16))
    with pytest.raises(MeasureError):
        flop_capture(waves, "rclk", ["early", "nope"], 0.9)
    with pytest.raises(MeasureError):
        flop_capture(waves, "nope", ["early"], 0.9)
    with pytest.raises(MeasureError):
        flop_capture(waves, "rclk", [], 0.9)
    with pytest.raises(MeasureError):
        flop_capture(dict(waves, rclk=np.zeros_like(waves["time"])), "rclk", ["early"], 0.9)


# STROBE CYCLES OF THE WORD HALVES

def words_from(sent, first_cycle, second_cycle, count, edge_on_phase0=True):
    """Words of 12 samples, the first half from strobe cycle first_cycle + 2k and the second from
    second_cycle + 2k; with edge_on_phase0 r0 and f0 take the bit before."""
    rows = []
    for k in range(count):
        row = []
        for cycle in (first_cycle + 2 * k, second_cycle + 2 * k):
            for bit in (2 * cycle, 2 * cycle + 1):
                row += [sent[bit - 1] if edge_on_phase0 else sent[bit], sent[bit], sent[bit]]
        rows.append(row)
    return np.array(rows)


def test_half_order_in_port_order():
    sent = prbs(7, 6, 0x7F, 160)
    rows = words_from(sent, 5, 6, 30)
    difference, _, mismatches, compared = half_cycle_difference(rows, sent)
    assert (difference, mismatches, compared) == (-1, 0, 120)


def test_half_order_exchanged():
    sent = prbs(7, 6, 0x7F, 160)
    assert half_cycle_difference(words_from(sent, 6, 5, 30), sent)[0] == 1


def test_half_order_two_cycles_apart():
    sent = prbs(7, 6, 0x7F, 160)
    assert half_cycle_difference(words_from(sent, 5, 7, 30), sent)[0] == -2
    assert half_cycle_difference(words_from(sent, 7, 5, 30, edge_on_phase0=False), sent)[0] == 2


def test_half_order_takes_a_few_wrong_samples():
    sent = prbs(7, 6, 0x7F, 160)
    rows = words_from(sent, 5, 6, 30)
    rows[3, 1] ^= 1
    rows[20, 7] ^= 1
    difference, phase, mismatches, _ = half_cycle_difference(rows, sent)
    assert difference == -1
    assert mismatches == 0 or phase != 1


def test_half_order_odd_bits_fail():
    # the second half one bit later than a whole cycle after the first
    sent = prbs(7, 6, 0x7F, 160)
    rows = words_from(sent, 5, 6, 30, edge_on_phase0=False)
    shifted = words_from(sent[1:], 5, 6, 30, edge_on_phase0=False)
    rows[:, 6:] = shifted[:, 6:]
    with pytest.raises(MeasureError):
        half_cycle_difference(rows, sent)


def test_half_order_garbled_and_short_fail():
    sent = prbs(7, 6, 0x7F, 160)
    generator = np.random.default_rng(7)
    with pytest.raises(MeasureError):
        half_cycle_difference(generator.integers(0, 2, size=(30, 12)), sent)
    with pytest.raises(MeasureError):
        half_cycle_difference(words_from(sent, 5, 6, 5), sent)
    with pytest.raises(MeasureError):
        half_cycle_difference(np.zeros((30, 11), dtype=int), sent)
    with pytest.raises(MeasureError):
        half_cycle_difference(words_from(sent, 5, 6, 30) * 2, sent)
    with pytest.raises(MeasureError):
        half_cycle_difference(words_from(sent, 5, 6, 30), [])
    # a pattern that repeats every strobe cycle fits many offsets, so no cycle can be named
    clock_pattern = np.array([1, 0] * 80)
    with pytest.raises(MeasureError):
        half_cycle_difference(words_from(clock_pattern, 5, 6, 30), clock_pattern)


# DECISION SHARES

def test_decision_share_reads_two_decisions_a_rise():
    waves = two_flops([1, 0] * 32)
    share, count = decision_share(waves, "rclk", ["early", "late"], 0.9, 5e-9)
    # the rising-edge flop always holds an even cycle's one, the falling-edge flop an odd cycle's zero
    assert share == pytest.approx(0.5)
    rises = crossings(waves["time"], waves["rclk"], 0.9, +1)
    assert count == 2 * int(np.sum(rises > 5e-9))


def test_decision_share_reads_before_clock_to_q():
    # a decision that is high only from 150 ps after each rise to the fall reads zero at every rise
    time = np.arange(0, 40e-9, 10e-12)
    rclk = np.where((time % 4e-9) < 2e-9, 1.8, 0.0)
    pulse = np.where(((time % 4e-9) > 150e-12) & ((time % 4e-9) < 2e-9), 1.8, 0.0)
    high = np.full(time.shape, 1.8)
    waves = {"time": time, "rclk": rclk, "pulse": pulse, "high": high}
    share, count = decision_share(waves, "rclk", ["pulse", "high"], 0.9, 1e-9)
    assert share == pytest.approx(0.5)
    assert decision_share(waves, "rclk", ["high", "pulse"], 0.9, 1e-9) == (share, count)


def test_decision_share_counts_only_up_to_end():
    bits = [1] * 24 + [0] * 40
    waves = two_flops(bits)
    rises = crossings(waves["time"], waves["rclk"], 0.9, +1)
    share, count = decision_share(waves, "rclk", ["early", "late"], 0.9, 5e-9, 5e-9 + 5 * 4e-9)
    assert count == 10
    assert share == 1.0
    late, _ = decision_share(waves, "rclk", ["early", "late"], 0.9, 5e-9 + 12 * 4e-9)
    assert late == 0.0
    assert rises[-1] > 5e-9 + 14 * 4e-9


def test_decision_share_without_clock_or_input_fails():
    waves = two_flops([1, 0] * 8)
    with pytest.raises(MeasureError):
        decision_share(dict(waves, rclk=np.zeros_like(waves["time"])), "rclk", ["early", "late"], 0.9, 0.0)
    with pytest.raises(MeasureError):
        decision_share(waves, "rclk", ["early", "late"], 0.9, waves["time"][-1])
    with pytest.raises(MeasureError):
        decision_share(waves, "rclk", ["early", "nope"], 0.9, 0.0)


# FIRST STROBE EDGES

def strobe(shifts, count=30, step=1e-12):
    """2 ns clock starting at 1 ns; edge k moved by shifts[k] where given."""
    time = np.arange(0, (count + 2) * UI, step)
    value = np.zeros(time.shape)
    for k in range(count):
        edge = 1e-9 + k * UI + (shifts[k] if k < len(shifts) else 0.0)
        rising = k % 2 == 0
        value = np.where(time >= edge, 1.8 if rising else 0.0, value)
    return time, value


def test_first_edge_shift_known_displacement():
    time, value = strobe([220e-12, -80e-12, 30e-12])
    shifts = first_edge_shift(time, value, 0.9, 15e-9, 4)
    assert shifts == pytest.approx([220e-12, -80e-12, 30e-12, 0.0], abs=2e-12)


def test_first_edge_shift_sign_follows_edge():
    time, value = strobe([-220e-12, 80e-12])
    shifts = first_edge_shift(time, value, 0.9, 15e-9, 2)
    assert shifts == pytest.approx([-220e-12, 80e-12], abs=2e-12)


def test_first_edge_shift_needs_settled_edges():
    time, value = strobe([0.0], count=6)
    with pytest.raises(MeasureError):
        first_edge_shift(time, value, 0.9, 5e-9, 2)


def test_preamble_edge_figures_of_sixteen_edges():
    # eight cycles, the worst preamble edge in the middle and the worse data edge second
    shifts = [20e-12, -15e-12, 12e-12, -10e-12, 9e-12, -8e-12, 7e-12, -6e-12,
              5e-12, -4e-12, 3e-12, -110e-12, 2e-12, -1e-12, 1e-12, -1e-12, 3e-12, -7e-12]
    figures = preamble_edge_figures(shifts, 16)
    assert figures["preamble_edge11_shift_ps"] == pytest.approx(-110.0)
    assert figures["preamble_edge15_shift_ps"] == pytest.approx(-1.0)
    assert "preamble_edge16_shift_ps" not in figures
    assert figures["preamble_edge_shift_ps"] == pytest.approx(110.0)
    assert figures["first_data_edge_shift_ps"] == pytest.approx(7.0)


def test_preamble_edge_figures_worst_in_either_order():
    late_first = preamble_edge_figures([200e-12, -89e-12, 24e-12, -5e-12], 2)
    late_last = preamble_edge_figures([-89e-12, 200e-12, -5e-12, 24e-12], 2)
    for figures in (late_first, late_last):
        assert figures["preamble_edge_shift_ps"] == pytest.approx(200.0)
        assert figures["first_data_edge_shift_ps"] == pytest.approx(24.0)


@pytest.mark.parametrize("shifts, edges", [([1e-12] * 17, 16), ([1e-12] * 10, 16), ([1e-12] * 4, 3),
                                           ([1e-12] * 2, 0), ([1e-12] * 18, "16")])
def test_preamble_edge_figures_refuse_a_wrong_count(shifts, edges):
    with pytest.raises(MeasureError):
        preamble_edge_figures(shifts, edges)


def test_lane_framing_follows_the_preamble():
    # the first compared bit stays 16 bits into the data whatever the preamble
    assert lane_framing({"preamble_cycles": 8}) == (16, 32)
    assert lane_framing({"preamble_cycles": 4}) == (8, 24)
    assert lane_framing({"preamble_cycles": 12}) == (24, 40)


@pytest.mark.parametrize("settings", [{}, {"preamble_cycles": 0}, {"preamble_cycles": -8},
                                      {"preamble_cycles": "8"}, {"preamble_cycles": 8.0},
                                      {"preamble_cycles": True}, {"preamble_cycles": None}])
def test_lane_framing_missing_or_garbled_fails(settings):
    with pytest.raises(MeasureError):
        lane_framing(settings)


# RETIMING MARGIN

def test_retime_margins_both_orders():
    time, rclk = clock(4e-9, 0.5, 8, delay=0.0)
    phase = np.mod(time, 4e-9)
    near_clock_after = np.where((phase > 1.7e-9) & (phase < 3.7e-9), 1.8, 0.0)
    waves = {"time": time, "rclk": rclk, "d": near_clock_after}
    setup, hold, _ = retime_margins(waves, ["d"], "rclk", 0.9, 1e-9)
    assert setup == pytest.approx(0.31e-9, abs=0.02e-9)
    assert hold == pytest.approx(1.69e-9, abs=0.02e-9)
    waves["d"] = np.where((phase > 0.4e-9) & (phase < 2.4e-9), 1.8, 0.0)
    setup, hold, _ = retime_margins(waves, ["d"], "rclk", 0.9, 1e-9)
    assert hold == pytest.approx(0.39e-9, abs=0.02e-9)
    assert setup == pytest.approx(1.61e-9, abs=0.02e-9)


# PAD LEVELS AND ENERGY

def test_pad_levels_known_answer():
    bits = prbs(7, 6, 0x7F, 120)
    time, value = nrz(bits, 0.2, 100e-12, [0])
    pad = 0.3 + value
    high, low = pad_levels(time + 0.4e-9, pad, 0.3, bits, 0.0, 5e-9, 115e-9)
    assert high == pytest.approx(0.5, abs=1e-3)
    assert low == pytest.approx(0.1, abs=1e-3)


def test_pad_levels_needs_long_runs():
    bits = np.array([0, 1] * 60)
    time, value = nrz(bits, 0.2, 100e-12, [0])
    with pytest.raises(MeasureError):
        pad_levels(time, 0.3 + value, 0.3, bits, 0.0, 5e-9, 115e-9)


def test_receive_energy_known_answer():
    energy, powers = receive_energy(1.8, {"ctle": -1e-3, "samp": -0.2e-3, "dig": -0.3e-3, "strobe": -8e-3,
                                          "vref": -0.16e-3})
    assert energy == pytest.approx(4.536e-12, rel=1e-6)
    assert powers["strobe"] == pytest.approx(14.4e-3)
    assert powers["vref"] == pytest.approx(0.288e-3)


def test_receive_energy_sign_and_missing_supply_fail():
    with pytest.raises(MeasureError):
        receive_energy(1.8, {"ctle": 1e-3, "samp": -0.2e-3, "dig": -0.3e-3, "strobe": -8e-3, "vref": -0.16e-3})
    with pytest.raises(MeasureError):
        receive_energy(1.8, {"ctle": -1e-3, "samp": -0.2e-3, "dig": -0.3e-3, "strobe": -8e-3})


def test_retime_margins_worst_node_in_either_order():
    time, rclk = clock(4e-9, 0.5, 8, delay=0.0)
    phase = np.mod(time, 4e-9)
    tight = np.where((phase > 1.8e-9) & (phase < 3.8e-9), 1.8, 0.0)
    loose = np.where((phase > 1.0e-9) & (phase < 3.0e-9), 1.8, 0.0)
    waves = {"time": time, "rclk": rclk, "tight": tight, "loose": loose}
    for order in (["tight", "loose"], ["loose", "tight"]):
        setup, hold, counted = retime_margins(waves, order, "rclk", 0.9, 1e-9)
        assert setup == pytest.approx(0.21e-9, abs=0.02e-9)
        assert hold == pytest.approx(0.99e-9, abs=0.02e-9)
        assert counted > 4


def test_retime_margins_without_edges_fail():
    time, rclk = clock(4e-9, 0.5, 8)
    waves = {"time": time, "rclk": rclk, "flat": np.zeros(time.shape)}
    with pytest.raises(MeasureError):
        retime_margins(waves, ["flat"], "rclk", 0.9, 1e-9)


# SAMPLER TO RETIMING FLOP

def sampler_waves():
    """Two samplers changing every 2 ns and two retiming taps; a's clock rises 0.7 ns after a's edges,
    b's clock 1.2 ns after b's edges, and each clock falls 1 ns after it rises."""
    time, tap_a = clock(2e-9, 0.5, 16, delay=1.0e-9)
    _, tap_b = clock(2e-9, 0.5, 16, delay=1.7e-9)
    _, a = clock(4e-9, 0.5, 8, delay=0.3e-9)
    _, b = clock(4e-9, 0.5, 8, delay=0.5e-9)
    return {"time": time, "tap_a": tap_a, "tap_b": tap_b, "a": a, "b": b}


def test_sampler_margins_known_answer():
    setup, hold, counted = sampler_margins(sampler_waves(), [("a", "tap_a")], 0.9, 0.5e-9)
    assert setup == pytest.approx(0.70e-9, abs=0.02e-9)
    assert hold == pytest.approx(1.30e-9, abs=0.02e-9)
    assert counted > 10


def test_sampler_margins_worst_pair_in_either_order():
    waves = sampler_waves()
    for pairs in ([("a", "tap_a"), ("b", "tap_b")], [("b", "tap_b"), ("a", "tap_a")]):
        setup, hold, _ = sampler_margins(waves, pairs, 0.9, 0.5e-9)
        assert setup == pytest.approx(0.70e-9, abs=0.02e-9)
        assert hold == pytest.approx(0.80e-9, abs=0.02e-9)


def test_sampler_margins_use_own_clock():
    waves = sampler_waves()
    setup, hold, _ = sampler_margins(waves, [("b", "tap_a")], 0.9, 0.5e-9)
    assert setup == pytest.approx(0.50e-9, abs=0.02e-9)
    assert hold == pytest.approx(1.50e-9, abs=0.02e-9)


def test_sampler_margins_quiet_output_left_out_only_when_asked():
    waves = sampler_waves()
    waves["flat"] = np.zeros(waves["time"].shape)
    for pairs in ([("flat", "tap_a"), ("a", "tap_a")], [("a", "tap_a"), ("flat", "tap_a")]):
        setup, hold, counted = sampler_margins(waves, pairs, 0.9, 0.5e-9, quiet=True)
        assert setup == pytest.approx(0.70e-9, abs=0.02e-9)
        assert hold == pytest.approx(1.30e-9, abs=0.02e-9)
        assert counted > 10
    _, _, counted = sampler_margins(waves, [("flat", "tap_a")], 0.9, 0.5e-9, quiet=True)
    assert counted == 0
    with pytest.raises(MeasureError):
        sampler_margins(waves, [("flat", "tap_a"), ("a", "tap_a")], 0.9, 0.5e-9)
    with pytest.raises(MeasureError):
        sampler_margins(waves, [("a", "missing")], 0.9, 0.5e-9, quiet=True)


def test_sampler_margins_missing_or_flat_input_fail():
    waves = sampler_waves()
    waves["flat"] = np.zeros(waves["time"].shape)
    with pytest.raises(MeasureError):
        sampler_margins(waves, [("a", "tap_a"), ("c", "tap_b")], 0.9, 0.5e-9)
    with pytest.raises(MeasureError):
        sampler_margins(waves, [("a", "tap_c")], 0.9, 0.5e-9)
    with pytest.raises(MeasureError):
        sampler_margins(waves, [("flat", "tap_a")], 0.9, 0.5e-9)
    with pytest.raises(MeasureError):
        sampler_margins(waves, [("a", "flat")], 0.9, 0.5e-9)
    with pytest.raises(MeasureError):
        sampler_margins(waves, [], 0.9, 0.5e-9)


# FILES

def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "none.txt"), ["a"])
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{k}e-12 0.{k % 10} 1.8\n" for k in range(200)))
    waves = read_wrdata(str(good), ["a", "b"])
    assert waves["a"][13] == pytest.approx(0.3) and waves["b"][5] == pytest.approx(1.8)
    bad = tmp_path / "bad.txt"
    bad.write_text(good.read_text().replace("0.7 1.8", "x 1.8", 1))
    with pytest.raises(MeasureError):
        read_wrdata(str(bad), ["a", "b"])
    with pytest.raises(MeasureError):
        read_wrdata(str(good), ["a"])
    short = tmp_path / "short.txt"
    short.write_text("".join(f"{k}e-12 0.1 0.2\n" for k in range(20)))
    with pytest.raises(MeasureError):
        read_wrdata(str(short), ["a", "b"])


# TAP SPACINGS

def six_taps(spacings_ps, cycles=8, step=1e-12):
    """Square clocks of period 2 ns whose rising edges follow the given spacings."""
    time = np.arange(0, cycles * 2e-9, step)
    offsets = np.concatenate(([0.0], np.cumsum(spacings_ps[:-1]))) * 1e-12
    waves = []
    for offset in offsets:
        phase = np.mod(time - offset - 0.1e-9, 2e-9)
        waves.append(np.where(phase < 1e-9, 1.8, 0.0))
    return time, waves


def test_tap_spacings_known_answer():
    spacings = [300.0, 340.0, 330.0, 360.0, 320.0, 350.0]
    time, waves = six_taps(spacings)
    mean, low, high = tap_spacings(time, waves, 0.9, 1e-9, 15e-9)
    assert mean * 1e12 == pytest.approx(spacings, abs=1.5)
    assert low * 1e12 == pytest.approx(300, abs=1.5)
    assert high * 1e12 == pytest.approx(360, abs=1.5)


def test_tap_spacings_extremes_in_either_order():
    for spacings in ([280.0, 333.0, 333.0, 333.0, 333.0, 388.0], [388.0, 333.0, 333.0, 333.0, 333.0, 280.0]):
        time, waves = six_taps(spacings)
        _, low, high = tap_spacings(time, waves, 0.9, 1e-9, 15e-9)
        assert (low * 1e12, high * 1e12) == pytest.approx((280, 388), abs=1.5)


def test_tap_spacings_extremes_from_single_cycles():
    # tap 3 rises 30 ps late in one cycle only, so its two spacings read 363 and 303 there and 333 elsewhere
    time, waves = six_taps([333.0] * 6)
    late = (time > 7.0e-9) & (time < 7.0e-9 + 1e-9 + 1e-12)
    shifted = np.interp(time - 30e-12, time, waves[3])
    waves[3] = np.where(late, shifted, waves[3])
    mean, low, high = tap_spacings(time, waves, 0.9, 1e-9, 15e-9)
    assert (low * 1e12, high * 1e12) == pytest.approx((303, 363), abs=1.5)
    assert max(abs(mean * 1e12 - 333.0)) < 10


def test_tap_spacings_swapped_taps_fail():
    time, waves = six_taps([333.0] * 6)
    waves[1], waves[2] = waves[2], waves[1]
    with pytest.raises(MeasureError):
        tap_spacings(time, waves, 0.9, 1e-9, 15e-9)


def test_tap_spacings_dead_tap_and_short_window_fail():
    time, waves = six_taps([333.0] * 6)
    dead = list(waves)
    dead[3] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        tap_spacings(time, dead, 0.9, 1e-9, 15e-9)
    with pytest.raises(MeasureError):
        tap_spacings(time, waves, 0.9, 1e-9, 2.5e-9)


def test_share_within_bounds_and_nan():
    assert share_within(0.5, 0.3, 0.7)
    assert not share_within(0.81, 0.3, 0.7)
    assert not share_within(0.0, 0.3, 0.7)
    with pytest.raises(MeasureError):
        share_within(float("nan"), 0.3, 0.7)


# GATE TIMING

def gate_waves(preamble, opened, first_rise):
    """Pad complement stepping up at preamble, gate latch setting at opened, strobe phase toggling from first_rise."""
    time = np.arange(0, 40e-9, 1e-12)
    pad = 0.5 * np.clip((time - preamble) / 50e-12 + 0.5, 0, 1)
    gate = 1.8 * np.clip((time - opened) / 50e-12 + 0.5, 0, 1)
    phase = np.zeros(time.shape)
    toggling = time >= first_rise
    phase[toggling] = 1.8 * (np.mod(time[toggling] - first_rise, 2e-9) < 1e-9)
    return time, gate, phase, pad


def test_gate_timing_known_answer():
    time, gate, phase, pad = gate_waves(6e-9, 8.3e-9, 10e-9)
    after, before_rise, before_fall = gate_timing(time, gate, phase, pad, 0.9, 0.25, 2e-9)
    assert after == pytest.approx(2.3e-9, abs=2e-12)
    assert before_rise == pytest.approx(1.7e-9, abs=2e-12)
    assert before_fall == pytest.approx(2.7e-9, abs=2e-12)


def test_gate_timing_gate_after_first_edge_reads_negative():
    time, gate, phase, pad = gate_waves(6e-9, 10.5e-9, 10e-9)
    after, before_rise, before_fall = gate_timing(time, gate, phase, pad, 0.9, 0.25, 2e-9)
    assert after == pytest.approx(4.5e-9, abs=2e-12)
    assert before_rise == pytest.approx(-0.5e-9, abs=2e-12)
    assert before_fall == pytest.approx(0.5e-9, abs=2e-12)


def test_gate_timing_never_set_or_no_preamble_fails():
    time, gate, phase, pad = gate_waves(6e-9, 8.3e-9, 10e-9)
    with pytest.raises(MeasureError):
        gate_timing(time, np.zeros(time.shape), phase, pad, 0.9, 0.25, 2e-9)
    with pytest.raises(MeasureError):
        gate_timing(time, gate, phase, np.zeros(time.shape), 0.9, 0.25, 2e-9)
    with pytest.raises(MeasureError):
        gate_timing(time, gate, np.zeros(time.shape), pad, 0.9, 0.25, 2e-9)


def test_gate_timing_ignores_receiver_edges_before_the_first_toggle():
    # the receiver output sits high in Hi-Z and falls just after the preamble starts, and a glitch
    # before the preamble rises too; neither is a strobe edge, and the gate's start-up pulse is no set
    time, gate, phase, pad = gate_waves(6e-9, 8.3e-9, 10e-9)
    gate[(time > 1e-9) & (time < 1.2e-9)] = 1.8
    phase[time < 6.3e-9] = 1.8
    phase[(time > 3e-9) & (time < 3.2e-9)] = 0.0
    after, before_rise, before_fall = gate_timing(time, gate, phase, pad, 0.9, 0.25, 2e-9)
    assert after == pytest.approx(2.3e-9, abs=2e-12)
    assert before_rise == pytest.approx(1.7e-9, abs=2e-12)
    assert before_fall == pytest.approx(2.7e-9, abs=2e-12)
