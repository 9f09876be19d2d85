import importlib.util
import pathlib

SPEC = importlib.util.spec_from_file_location("logic_bench", pathlib.Path(__file__).resolve().parents[1] / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def test_every_case_once_in_balanced_groups():
    groups = logic.groups_of(logic.CASES, 3)
    flat = [name for group in groups for name in group]
    assert sorted(flat) == sorted(logic.CASES)
    loads = [sum(logic.CASE_SECONDS[name] for name in group) for group in groups]
    assert len(groups) == 3
    assert max(loads) - min(loads) <= max(logic.CASE_SECONDS.values())


def test_longest_cases_spread_over_groups():
    groups = logic.groups_of(["gate_corners", "step_gap", "gate_phases", "no_strobe"], 3)
    firsts = sorted(group[0] for group in groups)
    assert firsts == ["gate_corners", "gate_phases", "step_gap"]


def test_fewer_cases_than_jobs_and_one_job():
    assert logic.groups_of(["no_lock"], 3) == [["no_lock"]]
    assert logic.groups_of(["no_lock", "dead_dq"], 1) == [["dead_dq", "no_lock"]]
