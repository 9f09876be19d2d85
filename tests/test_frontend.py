import copy
import json
import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

from model import frontend
from model.frontend import Case, Codes, FrontEnd, ParameterError, load_params, parse_params

ROOT = pathlib.Path(__file__).resolve().parents[1]
SYNTHETIC = ROOT / "tests" / "cases" / "model_params_synthetic.json"
RAW = json.loads(SYNTHETIC.read_text())
CTL_PS = 8000.0
FALLS = list(range(1, frontend.TOGGLE_CYCLES + 1))
RCLK = FALLS[::2]
# Samples of a burst ahead of its first data bit: static preamble and toggling preamble, three a UI
LEAD = 3 * (frontend.PREAMBLE_UI + frontend.FIRST_DATA_UI)


def params(**changes):
    raw = copy.deepcopy(RAW)
    raw.pop("first_edge_shift_ps")
    raw.update(changes)
    return parse_params(raw)


def square_params(**changes):
    # One UI of 0.4 V on a -0.2 V baseline, no crosstalk, tap phases at 167, 500 and 833 ps of each UI.
    raw = copy.deepcopy(RAW)
    raw.pop("first_edge_shift_ps")
    codes = [str(code) for code in range(8)]
    raw["pulse"] = {
        "step_ps": 100.0,
        "start_ps": 0.0,
        "baseline_v": {code: -0.2 for code in codes},
        "victim_v": {code: [0.4] * 10 + [0.0] * 5 for code in codes},
        "aggressor_v": {code: [0.0] * 5 for code in codes},
    }
    raw["segment_ps"] = [1000.0 / 3] * 128
    raw["strobe_to_tap0_ps"] = 1000.0 / 6
    raw.update(changes)
    return parse_params(raw)


def run_reads(front, kinds, gate_after_preamble_ps=2000.0, spacing_cycles=20, close=True):
    """Ideal controller: one read every spacing_cycles, gate at the preamble plus an offset, close on the last edge."""
    edges = []
    for n, kind in enumerate(kinds):
        t_issue = (n + 1) * spacing_cycles * CTL_PS
        burst = front.issue_read(t_issue, kind)
        t_gate = burst.t_preamble + front.strobe_to_tap0_ps + gate_after_preamble_ps
        front.set_reset("strobe_rst", t_gate - CTL_PS, 0)
        front.set_reset("gate_close", t_gate - CTL_PS, 0)
        front.open_gate(t_gate)
        count = 0
        end = burst.t_preamble + front.strobe_to_tap0_ps + (frontend.BURST_UI + 12) * front.ui
        while front.next_time() <= end:
            front.advance(front.next_time())
            for edge in front.take_outputs():
                edges.append(edge)
                count += 1
                if close and count == frontend.BURST_RCLK:
                    front.set_reset("gate_close", edge.time, 1)
        front.advance(end)
        front.set_reset("strobe_rst", end, 1)
    return edges


def stream(edges, dq):
    """Samples of one DQ in time order, 12 an rclk edge."""
    values = []
    for edge in edges:
        group = (edge.samples >> (12 * dq)) & 0xFFF
        values.extend((group >> n) & 1 for n in range(12))
    return np.array(values)


# PARAMETER FILE
def test_synthetic_file_loads():
    loaded = load_params(SYNTHETIC)
    assert loaded.corner == "synthetic"
    assert len(loaded.segment_ps) == 128
    assert loaded.segment_ps[0] == 250 and loaded.segment_ps[127] == 504
    assert loaded.edge_shift_ps == [200, -89, 78, -40]


@pytest.mark.parametrize("garble", [
    lambda raw: raw.pop("segment_ps"),
    lambda raw: raw.pop("jitter_ps_rms"),
    lambda raw: raw["pulse"].pop("victim_v"),
    lambda raw: raw.__setitem__("segment_ps", raw["segment_ps"][:127]),
    lambda raw: raw.__setitem__("noise_mv_rms", "4 mV"),
    lambda raw: raw.__setitem__("noise_mv_rms", -4.0),
    lambda raw: raw.__setitem__("bbpd_flip_ps", float("nan")),
    lambda raw: raw.pop("bbpd_flip_sigma_ps"),
    lambda raw: raw.pop("tap_skew_sigma_ps"),
    lambda raw: raw.__setitem__("bbpd_flip_sigma_ps", -0.5),
    lambda raw: raw.__setitem__("tap_skew_sigma_ps", "1.5 ps"),
    lambda raw: raw["segment_ps"].__setitem__(5, 0.0),
    lambda raw: raw["pulse"]["victim_v"].pop("7"),
    lambda raw: raw["pulse"]["baseline_v"].__setitem__("3", None),
    lambda raw: raw["pulse"].__setitem__("step_ps", 0),
    lambda raw: raw.__setitem__("first_edge_shift_ps", ["late"]),
])
def test_garbled_parameters_fail(garble):
    raw = copy.deepcopy(RAW)
    garble(raw)
    with pytest.raises(ParameterError):
        parse_params(raw)


@pytest.mark.parametrize("garble", [
    lambda raw: raw.pop("gate_delay_ps"),
    lambda raw: raw.__setitem__("gate_delay_ps", raw["gate_delay_ps"][:15]),
    lambda raw: raw["gate_delay_ps"].__setitem__(4, raw["gate_delay_ps"][3]),
    lambda raw: raw["gate_delay_ps"].__setitem__(0, -100.0),
    lambda raw: raw["gate_delay_ps"].__setitem__(2, "3.5 ns"),
])
def test_garbled_gate_delay_fails(garble):
    raw = copy.deepcopy(RAW)
    garble(raw)
    with pytest.raises(ParameterError):
        parse_params(raw)


def test_unreadable_files_fail(tmp_path):
    text = tmp_path / "cut.json"
    text.write_text(SYNTHETIC.read_text()[:500])
    with pytest.raises(ParameterError):
        load_params(text)
    with pytest.raises(FileNotFoundError):
        load_params(tmp_path / "absent.json")


@pytest.mark.parametrize("garble", [
    lambda raw: raw.__setitem__("first_edge_shift_ps", [5.0] * (2 * frontend.TOGGLE_PREAMBLE_CYCLES + 1)),
    lambda raw: raw.__setitem__("first_edge_shift_ps", 200.0),
])
def test_edge_shifts_beyond_the_toggling_preamble_fail(garble):
    raw = copy.deepcopy(RAW)
    garble(raw)
    with pytest.raises(ParameterError):
        parse_params(raw)


# BURST FRAMING
def toggling_edges(front, burst):
    """Receiver edges of a burst at tap0, {cycle: (rise, fall)} in ps, from the armed events."""
    front.advance(burst.t_preamble + front.strobe_to_tap0_ps)
    edges = {}
    for t, _, _, (level, label, _) in sorted(event for event in front.events if event[2] == "rx"):
        if isinstance(label, int):
            edges.setdefault(label, [None, None])[0 if level else 1] = t
    return edges


def test_toggling_preamble_ahead_of_the_first_data_bit():
    front = FrontEnd(params(), Case())
    burst = front.issue_read(CTL_PS, "training")
    edges = toggling_edges(front, burst)
    first_bit = burst.t_preamble + front.strobe_to_tap0_ps + (frontend.PREAMBLE_UI + frontend.FIRST_DATA_UI) * front.ui
    before = [cycle for cycle, (rise, _) in edges.items() if rise < first_bit]
    assert len(before) == frontend.TOGGLE_PREAMBLE_CYCLES
    assert edges[len(before) + 1][0] == pytest.approx(first_bit)
    # the data cycles and the postamble follow, and the last fall clocks rclk
    assert len(edges) == frontend.TOGGLE_PREAMBLE_CYCLES + frontend.DATA_BITS // 2 + frontend.POSTAMBLE_CYCLES
    assert len(edges) % 2 == 1


def test_edge_shifts_move_every_toggling_preamble_edge():
    count = 2 * frontend.TOGGLE_PREAMBLE_CYCLES
    shifts = [(-1) ** k * (200.0 - 10.0 * k) for k in range(count)]
    plain = FrontEnd(params(), Case())
    shifted = FrontEnd(params(first_edge_shift_ps=shifts), Case())
    reference = toggling_edges(plain, plain.issue_read(CTL_PS, "training"))
    moved = toggling_edges(shifted, shifted.issue_read(CTL_PS, "training"))
    for cycle in range(1, frontend.TOGGLE_PREAMBLE_CYCLES + 1):
        assert moved[cycle][0] - reference[cycle][0] == pytest.approx(shifts[2 * cycle - 2])
        assert moved[cycle][1] - reference[cycle][1] == pytest.approx(shifts[2 * cycle - 1])
    first_data = frontend.TOGGLE_PREAMBLE_CYCLES + 1
    assert moved[first_data] == pytest.approx(reference[first_data])


def test_preamble_length_agrees_with_the_logic_and_the_lane_benches():
    package = (ROOT / "rtl" / "vp_base_pkg.sv").read_text()
    logic = re.search(r"\bTOGGLE_PREAMBLE\s*=\s*(\d+)\s*;", package)
    assert logic, "the RTL package gives no TOGGLE_PREAMBLE"
    lane = subprocess.run(["tclsh"], input=f"source {ROOT / 'benches' / 'lane_deck.tcl'}\n"
                          "puts $lane_deck::preamble_cycles\n", capture_output=True, text=True, check=True)
    assert int(logic.group(1)) == frontend.TOGGLE_PREAMBLE_CYCLES
    assert int(lane.stdout.strip()) == frontend.TOGGLE_PREAMBLE_CYCLES
    assert frontend.TOGGLE_PREAMBLE_CYCLES % 4 == 0


# PATTERNS
def test_training_pattern_is_prbs7_from_all_ones():
    # 16'h3040 holds the first 16 bits of x^7 + x^6 + 1 from 7'h7F, bit 0 first.
    word = sum(int(bit) << n for n, bit in enumerate(frontend.TRAINING_PATTERN))
    assert word == 0x3040


def test_prbs_periods():
    bits7, state7 = frontend.prbs7(0x7F, 127)
    assert state7 == 0x7F and bits7.sum() == 64
    bits9, state9 = frontend.prbs9(0x1FF, 511)
    assert state9 == 0x1FF and bits9.sum() == 256
    assert frontend.prbs7(0x7F, 200)[0][127:].tolist() == bits7[:73].tolist()


def test_normal_reads_continue_the_stream():
    front = FrontEnd(params(), Case(seed=4))
    start = front.prbs7_state[3]
    first = front.issue_read(0.0, "normal")
    second = front.issue_read(100 * CTL_PS, "normal")
    expected = frontend.prbs7(start, 32)[0]
    assert np.concatenate((first.bits[3], second.bits[3])).tolist() == expected.tolist()
    with pytest.raises(ValueError):
        front.issue_read(103 * CTL_PS, "normal")


# DECISIONS
def lock_share(segment_ps, duty_error_ps=0.0, duty_code=16, key="lock", flip_errors_ps=(0.0, 0.0), **changes):
    values = dict(clkb_skew_ps=0.0, lock_offset_ps=0.0)
    values.update(changes)
    front = FrontEnd(params(segment_ps=[segment_ps] * 128, **values),
                     Case(seed=2, duty_error_ps=duty_error_ps, flip_errors_ps=flip_errors_ps))
    front.codes = Codes(dly=64, duty=duty_code, ctle=6)
    edges = run_reads(front, ["training"] * 40)
    field = "lock_early" if key == "lock" else "duty_late"
    # Edge 1 carries the previous burst's last cycle, whose next rising edge is a burst away.
    decisions = [(getattr(edge, field) >> n) & 1 for edge in edges if edge.label != 1 for n in range(2)]
    return np.mean(decisions), len(decisions)


def test_tap3_at_high_time_is_balanced():
    share, count = lock_share((1000.0 - 0.1) / 3)
    assert count > 500
    assert abs(share - 0.5) < 0.07


def test_lock_decision_sign_and_jitter():
    # 3d one jitter sigma past the high time is early in 15.9 % of cycles, one sigma short in 84.1 %.
    late, _ = lock_share((1000.0 - 0.1 + 15.0) / 3)
    early, _ = lock_share((1000.0 - 0.1 - 15.0) / 3)
    assert 0.11 < late < 0.21
    assert 0.79 < early < 0.89


def test_clkb_skew_and_lock_offset_move_the_lock_and_not_the_duty_decision():
    # clkb rising 15 ps after clk falls is the lock arbiter's reference, so the balanced tap3 reads early.
    later, _ = lock_share((1000.0 - 0.1) / 3, clkb_skew_ps=15.0)
    earlier, _ = lock_share((1000.0 - 0.1) / 3, clkb_skew_ps=-15.0)
    duty, _ = lock_share((1000.0 - 0.1) / 3, clkb_skew_ps=15.0, key="duty")
    offset, _ = lock_share((1000.0 - 0.1) / 3, clkb_skew_ps=15.0, lock_offset_ps=15.0)
    assert 0.79 < later < 0.89
    assert abs(offset - 0.5) < 0.07
    assert 0.11 < earlier < 0.21
    assert abs(duty - 0.5) < 0.07


def test_duty_decision_sign_and_trim():
    # A long high phase reads late; eight trim steps of 2.5 ps take 20 ps out again.
    long_high, _ = lock_share((1020.0 - 0.1) / 3, duty_error_ps=20.0, key="duty")
    short_high, _ = lock_share((980.0 - 0.1) / 3, duty_error_ps=-20.0, key="duty")
    trimmed, _ = lock_share((1000.0 - 0.1) / 3, duty_error_ps=20.0, duty_code=24, key="duty")
    assert long_high > 0.95
    assert short_high < 0.05
    assert abs(trimmed - 0.5) < 0.07


def test_duty_offset_and_clkb_fall_skew_move_the_duty_decision_and_not_the_lock():
    # tap3b 15 ps late against referenceb is late one jitter sigma more often, and clkb falling 15 ps
    # after clk rises delays referenceb by as much, so the two cancel.
    balanced = (1000.0 - 0.1) / 3
    offset, _ = lock_share(balanced, key="duty", duty_offset_ps=15.0)
    fall, _ = lock_share(balanced, key="duty", clkb_fall_skew_ps=15.0)
    both, _ = lock_share(balanced, key="duty", duty_offset_ps=15.0, clkb_fall_skew_ps=15.0)
    lock, _ = lock_share(balanced, duty_offset_ps=15.0, clkb_fall_skew_ps=-15.0)
    assert 0.79 < offset < 0.89
    assert 0.11 < fall < 0.21
    assert abs(both - 0.5) < 0.07
    assert abs(lock - 0.5) < 0.07


def test_flip_errors_move_each_arbiter_alone():
    # A lock arbiter flipping 15 ps late reads early one jitter sigma less often at balance, and the
    # duty arbiter's own error moves only the duty decision.
    balanced = (1000.0 - 0.1) / 3
    lock_late, _ = lock_share(balanced, flip_errors_ps=(15.0, 0.0))
    lock_early, _ = lock_share(balanced, flip_errors_ps=(-15.0, 0.0))
    duty_untouched, _ = lock_share(balanced, key="duty", flip_errors_ps=(15.0, 0.0))
    duty_late, _ = lock_share(balanced, key="duty", flip_errors_ps=(0.0, 15.0))
    lock_untouched, _ = lock_share(balanced, flip_errors_ps=(0.0, 15.0))
    assert 0.11 < lock_late < 0.21
    assert 0.79 < lock_early < 0.89
    assert 0.11 < duty_late < 0.21
    assert abs(duty_untouched - 0.5) < 0.07
    assert abs(lock_untouched - 0.5) < 0.07


def test_strobe_duty_error_adds_to_the_case_and_moves_both_decisions():
    # The corner's own duty error and the case's mismatch both lengthen the high time before the trim.
    front = FrontEnd(params(strobe_duty_error_ps=10.0, duty_step_ps=4.0), Case(duty_error_ps=5.0))
    assert front.high_time_ps() == pytest.approx(1015.0)
    front.codes.duty = 18
    assert front.high_time_ps() == pytest.approx(1007.0)
    shorter = FrontEnd(params(strobe_duty_error_ps=-10.0), Case(duty_error_ps=5.0))
    assert shorter.high_time_ps() == pytest.approx(995.0)
    # 30 ps is two jitter sigma on both arbiters
    late, _ = lock_share((1000.0 - 0.1) / 3, key="duty", strobe_duty_error_ps=30.0)
    early, _ = lock_share((1000.0 - 0.1) / 3, strobe_duty_error_ps=30.0)
    assert late > 0.95
    assert early > 0.95


def test_spacings():
    front = FrontEnd(params(segment_ps=[1030.0 / 3] * 128), Case(duty_error_ps=30.0))
    spacings = front.spacings_ps()
    assert spacings[:5] == pytest.approx([1030 / 3, 1030 / 3, 1030 / 3, 1030 / 3, 1030 / 3])
    assert spacings[5] == pytest.approx(2000 / 6 - 50.0)
    assert front.spacing_error_ps() == pytest.approx(-50.0)
    front.codes.duty = 28
    assert front.high_time_ps() == pytest.approx(1000.0)


@pytest.mark.parametrize("segment, duty_error, worst", [
    (360.0, 0.0, -2000 / 6 + 280.0),      # short spacings in the middle and at the end
    (300.0, 0.0, 400.0 - 2000 / 6),       # long ones there
    (970.0 / 3, -30.0, 50.0),             # long last spacing, short high time
])
def test_worst_spacing_in_either_order(segment, duty_error, worst):
    front = FrontEnd(params(segment_ps=[segment] * 128), Case(duty_error_ps=duty_error))
    assert front.spacing_error_ps() == pytest.approx(worst)


# SAMPLES
def test_square_pulse_known_samples():
    front = FrontEnd(square_params(), Case(random=False))
    edges = run_reads(front, ["normal"])
    assert [edge.label for edge in edges] == RCLK
    bits = front.bursts[0].bits
    for dq in range(8):
        samples = stream(edges, dq)
        data = samples[LEAD:LEAD + 48].reshape(16, 3)
        assert data.tolist() == [[int(bit)] * 3 for bit in bits[dq]]
        assert not samples[:LEAD].any() and not samples[LEAD + 48:].any()


def test_one_ui_of_skew_moves_samples_by_three():
    plain = FrontEnd(square_params(), Case(seed=3, random=False))
    late = FrontEnd(square_params(), Case(seed=3, random=False, skews_ps=[1000.0] + [0.0] * 7))
    early = FrontEnd(square_params(), Case(seed=3, random=False, skews_ps=[-1000.0] + [0.0] * 7))
    reference = run_reads(plain, ["normal"] * 2)
    late_edges = run_reads(late, ["normal"] * 2)
    assert stream(reference, 0).any()
    window = slice(LEAD, LEAD + 45)
    assert stream(late_edges, 0)[LEAD + 3:LEAD + 48].tolist() == stream(reference, 0)[window].tolist()
    assert stream(run_reads(early, ["normal"] * 2), 0)[LEAD - 3:LEAD + 42].tolist() == stream(reference, 0)[window].tolist()
    assert stream(late_edges, 1).tolist() == stream(reference, 1).tolist()


def test_stuck_dq():
    front = FrontEnd(params(), Case(stuck={2: 0, 5: 1}))
    edges = run_reads(front, ["training"] * 2)
    assert not stream(edges, 2).any()
    assert stream(edges, 5).all()


def test_noise_sigma():
    # DQ one noise sigma below the threshold: 15.9 % ones, against 2.3 % or 30.9 % at half or twice.
    quiet = square_params(sampler_offset_sigma_mv=0.0)
    quiet.baseline_v = [-0.004] * 8
    quiet.victim_v = [np.zeros(15)] * 8
    edges = run_reads(FrontEnd(quiet, Case(seed=8)), ["training"] * 4)
    ones = np.mean([stream(edges, dq).mean() for dq in range(8)])
    assert 0.13 < ones < 0.19


def test_sampler_offsets_fixed_by_seed():
    first = FrontEnd(params(), Case(seed=11))
    again = FrontEnd(params(), Case(seed=11))
    other = FrontEnd(params(), Case(seed=12))
    assert np.array_equal(first.offsets_v, again.offsets_v)
    assert not np.array_equal(first.offsets_v, other.offsets_v)
    sigma = first.offsets_v.std()
    assert 0.6 * 0.0052 < sigma < 1.5 * 0.0052
    assert not FrontEnd(params(), Case(random=False)).offsets_v.any()


def test_ctle_offset_is_shared_by_the_six_samplers_of_a_dq():
    alone = FrontEnd(params(sampler_offset_sigma_mv=0.0, ctle_offset_sigma_mv=8.0), Case(seed=11)).offsets_v
    assert np.all(alone == alone[:, :1])
    assert 0.002 < np.max(np.abs(alone)) < 0.04
    both = FrontEnd(params(ctle_offset_sigma_mv=8.0), Case(seed=11)).offsets_v
    sampler = FrontEnd(params(), Case(seed=11)).offsets_v
    assert np.allclose(both, sampler + alone)
    assert not FrontEnd(params(ctle_offset_sigma_mv=8.0), Case(random=False)).offsets_v.any()


def test_ctle_offset_missing_and_garbage_fail():
    assert params().ctle_offset_sigma_mv == 0.0
    assert params(ctle_offset_sigma_mv=4.5).ctle_offset_sigma_mv == 4.5
    raw = copy.deepcopy(RAW)
    raw.pop("first_edge_shift_ps")
    raw.pop("ctle_offset_sigma_mv")
    with pytest.raises(ParameterError):
        parse_params(raw)
    for bad in (-1.0, "4 mV", float("nan"), None):
        with pytest.raises(ParameterError):
            params(ctle_offset_sigma_mv=bad)


def test_runs_repeat_with_their_seed():
    runs = [run_reads(FrontEnd(params(), Case(seed=5)), ["normal"] * 3) for _ in range(2)]
    assert [edge.samples for edge in runs[0]] == [edge.samples for edge in runs[1]]


# GATE
def test_gate_in_preamble_gives_every_rclk_edge():
    front = FrontEnd(params(), Case(offset_sign=1))
    run_reads(front, ["training"])
    burst = front.bursts[0]
    assert burst.rclk == RCLK
    assert burst.falls == FALLS


def test_hiz_with_high_offset_adds_one_edge():
    high = FrontEnd(params(), Case(offset_sign=1))
    run_reads(high, ["training"], gate_after_preamble_ps=-3000.0)
    assert high.bursts[0].rclk == ["pre"] + FALLS[1:-1:2]
    assert high.bursts[0].falls == ["pre"] + FALLS[:-1]

    low = FrontEnd(params(), Case(offset_sign=-1))
    run_reads(low, ["training"], gate_after_preamble_ps=-3000.0)
    assert low.bursts[0].rclk == RCLK


@pytest.mark.parametrize("sign, first", [(1, ["pre", 1]), (-1, [1, 2])])
def test_gate_left_open_through_hiz(sign, first):
    # Without a close the strobe rises to the offset level in Hi-Z, and the next preamble start falls.
    front = FrontEnd(params(), Case(offset_sign=sign))
    front.set_reset("gate_close", 0.0, 0)
    front.set_reset("strobe_rst", 0.0, 0)
    first_burst = front.issue_read(20 * CTL_PS, "training")
    front.open_gate(first_burst.t_preamble + front.strobe_to_tap0_ps + 2000)
    bursts = [first_burst, front.issue_read(40 * CTL_PS, "training")]
    front.advance(bursts[1].t_preamble + (frontend.BURST_UI + 12) * front.ui)
    assert bursts[0].falls == FALLS
    assert bursts[1].falls[:2] == first
    assert bursts[0].rises[-1:] == (["hiz"] if sign > 0 else [frontend.TOGGLE_CYCLES])


def test_high_offset_shifts_data_by_one_cycle():
    reference = FrontEnd(square_params(), Case(seed=6, random=False, offset_sign=1))
    shifted = FrontEnd(square_params(), Case(seed=6, random=False, offset_sign=1))
    plain = stream(run_reads(reference, ["normal"]), 4)
    moved = stream(run_reads(shifted, ["normal"], gate_after_preamble_ps=-3000.0), 4)
    assert plain.any()
    assert moved[LEAD + 6:LEAD + 6 + 48].tolist() == plain[LEAD:LEAD + 48].tolist()


def test_gate_after_first_rise_loses_only_rising_group():
    front = FrontEnd(square_params(), Case(random=False))
    run_reads(front, ["training"], gate_after_preamble_ps=4500.0)
    burst = front.bursts[0]
    assert burst.rclk == RCLK
    assert burst.rises == ["gate"] + FALLS[1:]


def test_gate_after_first_fall_loses_an_edge_and_no_close():
    front = FrontEnd(params(), Case())
    run_reads(front, ["training"], gate_after_preamble_ps=5500.0)
    assert front.bursts[0].rclk == FALLS[1::2]
    assert len(front.bursts[0].rclk) == frontend.BURST_RCLK - 1


def gate_code_run(delays, fine, sign=-1):
    """One training read with gate_open rising at the preamble start at the DRAM, at fine code fine."""
    front = FrontEnd(params(gate_delay_ps=delays), Case(offset_sign=sign, latency_ns=56.0))
    burst = front.issue_read(CTL_PS, "training")
    edge = CTL_PS + 7 * CTL_PS
    front.set_reset("strobe_rst", edge - CTL_PS, 0)
    front.set_reset("gate_close", edge - CTL_PS, 0)
    t_gate = front.open_gate_at_code(edge, fine)
    front.advance(burst.t_preamble + (frontend.BURST_UI + 12) * front.ui)
    after_start, before_rise = front.gate_margins_ps(burst)
    assert after_start + before_rise == pytest.approx(4 * front.ui)
    assert after_start == pytest.approx(t_gate - (burst.t_preamble + front.strobe_to_tap0_ps))
    return burst, after_start


def test_gate_opens_at_the_delay_of_its_code():
    # With 1234 ps to tap0 and 1 ns more, code 0 sets the gate 1 ns into the preamble at tap0, where the
    # first toggling fall follows at 5 ns. Code 2 at 800 ps a step sets it 1.0 + 1.6 ns in.
    delays = [1234.0 + 1000.0 + 800.0 * code for code in range(16)]
    burst, into_preamble = gate_code_run(delays, 2)
    assert into_preamble == pytest.approx(2600.0)
    assert burst.rclk == RCLK
    # code 6 sets it at 5.8 ns, past the first toggling fall at 5 ns
    burst, into_preamble = gate_code_run(delays, 6)
    assert into_preamble == pytest.approx(5800.0)
    assert burst.rclk == FALLS[1::2]
    # the same code at a step half as long is still inside the preamble
    burst, into_preamble = gate_code_run([1234.0 + 1000.0 + 400.0 * code for code in range(16)], 6)
    assert into_preamble == pytest.approx(3400.0)
    assert burst.rclk == RCLK


def test_gate_margins_need_a_gate():
    front = FrontEnd(params(), Case())
    burst = front.issue_read(CTL_PS, "training")
    with pytest.raises(ValueError):
        front.gate_margins_ps(burst)


def test_gate_code_out_of_range_fails():
    front = FrontEnd(params(), Case())
    with pytest.raises(ValueError):
        front.open_gate_at_code(CTL_PS, 16)
    with pytest.raises(ValueError):
        front.open_gate_at_code(CTL_PS, -1)


def test_blend_moves_the_gate_delay():
    cold = params(gate_delay_ps=[2000.0 + 600.0 * code for code in range(16)])
    hot = params(gate_delay_ps=[2400.0 + 900.0 * code for code in range(16)])
    front = FrontEnd(cold, Case())
    front.blend(cold, hot, 0.25)
    assert front.gate_delay_ps[10] == pytest.approx(0.75 * 8000.0 + 0.25 * 11400.0)


def test_strobe_rst_stops_the_burst():
    front = FrontEnd(params(), Case())
    burst = front.issue_read(CTL_PS, "training")
    base = burst.t_preamble + front.strobe_to_tap0_ps
    front.set_reset("strobe_rst", base, 0)
    front.open_gate(base + 2000)
    front.set_reset("strobe_rst", base + 14500, 1)
    front.advance(base + 100000)
    assert burst.rclk == [1, 3, 5]


def test_no_strobe_no_edges():
    front = FrontEnd(params(), Case(strobe=False))
    run_reads(front, ["training"] * 3)
    assert all(not burst.rclk for burst in front.bursts)


# TRAINED STATE
def test_sample_times():
    front = FrontEnd(params(), Case(duty_error_ps=12.0, skews_ps=[400.0, 0.0, -900.0] + [0.0] * 5))
    front.codes = Codes(dly=42, duty=16, ctle=6)
    # Pulse peak of code 6 at 1100 ps, tap0 at 1234 ps less or plus half the duty error, tap2 at 2 x 334 ps.
    times = front.sample_times_ps(0, 2)
    assert times["rise"] == pytest.approx(1234 - 6 + 668 - 400)
    assert times["fall"] == pytest.approx(1234 + 6 + 668 - 400)
    assert front.sample_times_ps(1, 2)["rise"] == pytest.approx(1234 - 6 + 668 - 1000)
    assert front.sample_times_ps(2, 0)["rise"] == pytest.approx(1234 - 6 + 900 - 1000)
    assert math.isclose(front.peak_ps(6), 1100.0)


def test_tap_skew_moves_the_spacings_between_the_groups():
    # 5 ps of skew lengthens the spacing into the falling group and shortens the one out of it.
    front = FrontEnd(params(segment_ps=[1000.0 / 3] * 128), Case(tap_skew_ps=5.0))
    assert front.spacings_ps() == pytest.approx([1000.0 / 3] * 2 + [1000.0 / 3 + 5.0] + [1000.0 / 3] * 2
                                                + [1000.0 / 3 - 5.0])
    assert abs(front.spacing_error_ps()) == pytest.approx(5.0)


def test_tap_skew_moves_the_falling_group_alone():
    plain = FrontEnd(params(), Case(duty_error_ps=12.0))
    skewed = FrontEnd(params(), Case(duty_error_ps=12.0, tap_skew_ps=7.0))
    for front in (plain, skewed):
        front.codes = Codes(dly=42, duty=16, ctle=6)
    assert skewed.sample_times_ps(0, 2)["rise"] == pytest.approx(plain.sample_times_ps(0, 2)["rise"])
    assert skewed.sample_times_ps(0, 2)["fall"] == pytest.approx(plain.sample_times_ps(0, 2)["fall"] + 7.0)


def test_tap_skew_moves_the_falling_samples():
    # A lone bit from 0 ps crosses zero at 950 ps on its falling ramp. The first falling-group sample at
    # 945 ps takes it, a skew of 10 ps (not 2.5) moves that sample past the crossing, and -10 ps keeps it.
    def falling_sample(skew):
        front = FrontEnd(square_params(jitter_ps_rms=0.0, noise_mv_rms=0.0, sampler_offset_sigma_mv=0.0),
                         Case(random=False, tap_skew_ps=skew))
        front.victim_times = [np.array([0.0])] * frontend.DQ_COUNT
        cycle = frontend.Cycle(rise=-55.0, segment=front.segment(), ctle=0, burst=-1)
        front._finish_cycle(cycle, 945.0)
        return int(cycle.samples[0][3])
    assert falling_sample(0.0) == 1
    assert falling_sample(2.5) == 1
    assert falling_sample(10.0) == 0
    assert falling_sample(-10.0) == 1
