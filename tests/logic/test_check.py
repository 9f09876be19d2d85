import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import harness  # noqa: E402
from harness import Bench  # noqa: E402
from model.frontend import Case  # noqa: E402

SYNTHETIC = harness.ROOT / "tests" / "cases" / "model_params_synthetic.json"
LATENCY = 19                 # cycles from read_issue to the first beat


def reads(count):
    """A bench with count normal reads 20 cycles apart and the beats that deliver them exactly."""
    bench = Bench(None, SYNTHETIC, Case(seed=3, latency_ns=50.0))
    beats = []
    for n in range(count):
        cycle = 100 + 20 * n
        burst = bench.front.issue_read(cycle * harness.CTL_PS, "normal")
        bench.issues.append((cycle, "normal", burst))
        for half in range(2):
            data = 0
            for dq in range(8):
                byte = sum(int(bit) << b for b, bit in enumerate(burst.bits[dq][8 * half:8 * half + 8]))
                data |= byte << (8 * dq)
            beats.append((cycle + LATENCY + half, data, 0, 0))
    return bench, beats


def test_exact_beats():
    bench, beats = reads(3)
    result = bench.check(bench.issues, beats)
    assert result["bits"] == 3 * 128
    assert (result["errors"], result["stray"], result["missing"], result["flagged"]) == (0, 0, 0, 0)
    assert result["latencies"] == {LATENCY}


def test_one_wrong_bit_counts_on_its_dq():
    bench, beats = reads(2)
    cycle, data, error, retrain = beats[3]
    beats[3] = (cycle, data ^ (1 << (8 * 5 + 6)), error, retrain)
    result = bench.check(bench.issues, beats)
    assert result["errors"] == 1
    assert result["per_dq_errors"] == [0, 0, 0, 0, 0, 1, 0, 0]
    assert result["silent"] == 1


def test_swapped_beats_fail():
    bench, beats = reads(2)
    beats[0], beats[1] = (beats[0][0], *beats[1][1:]), (beats[1][0], *beats[0][1:])
    assert bench.check(bench.issues, beats)["errors"] > 0


def test_stray_and_missing_beats():
    bench, beats = reads(2)
    early = (bench.issues[0][0] + 3, 0, 0, 0)
    result = bench.check(bench.issues, [early] + beats[:3])
    assert result["stray"] == 1
    assert result["missing"] == 1
    assert result["errors"] == 0
    result = bench.check(bench.issues, beats + [(beats[-1][0] + 5, 0, 0, 0)])
    assert result["stray"] == 1 and result["missing"] == 0


def test_flags_and_retrain():
    bench, beats = reads(1)
    cycle, data, _, _ = beats[0]
    beats[0] = (cycle, data ^ (0xFF << 16), 0b00000100, 0)
    result = bench.check(bench.issues, beats)
    assert result["flagged"] == 8 and result["errors"] == 0
    beats[0] = (cycle, data ^ (0x0F << 16), 0, 0b00000100)
    result = bench.check(bench.issues, beats)
    assert result["errors"] == 4 and result["silent"] == 0


def test_latency_changes_are_seen():
    bench, beats = reads(2)
    beats[2] = (beats[2][0] + 1, *beats[2][1:])
    beats[3] = (beats[3][0] + 1, *beats[3][1:])
    assert bench.check(bench.issues, beats)["latencies"] == {LATENCY, LATENCY + 1}


def test_package_values():
    assert harness.package_value("TRAIN_PATTERN") == 0x3040
    assert harness.package_value("REG_STATUS") == 4
    with pytest.raises(RuntimeError):
        harness.package_value("NO_SUCH_CONSTANT")
