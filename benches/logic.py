#!/usr/bin/env python3
import argparse
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests" / "logic"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CASES = [f"train_{corner}" for corner in CORNERS] + [
    "no_strobe", "no_lock", "lone_bursts", "offset_signs", "drift_gaps", "wrap_ramp", "slips_24", "step_gap", "tie_hold",
    "dead_dq",
    "gate_phases", "gate_corners"]
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)$")
# Seconds each case took in a run of make logic, used only to balance the parallel groups
CASE_SECONDS = {"train_tt": 22, "train_ss_cold": 21, "train_ss_hot": 19, "train_ff_cold": 22, "train_ff_hot": 21,
                "no_strobe": 1, "no_lock": 4, "lone_bursts": 10, "offset_signs": 16, "drift_gaps": 11,
                "wrap_ramp": 14, "slips_24": 24, "step_gap": 66, "tie_hold": 54, "dead_dq": 6,
                "gate_phases": 64, "gate_corners": 73}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# BUILD AND RUN
def build(run_dir):
    from cocotb_tools.runner import get_runner

    packages = sorted((ROOT / "rtl").glob("*_pkg.sv"))
    if not packages:
        raise RuntimeError("rtl/ holds no package")
    sources = packages + sorted(path for path in (ROOT / "rtl").glob("*.sv") if path not in packages)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="vp_byte", build_dir=run_dir / "sim", build_args=["-g2012"],
                 timescale=("1ps", "1ps"), always=True, log_file=run_dir / "build.log")
    return runner


def run_cases(runner, run_dir, cases, environment):
    """Run the named cocotb cases; return the result lines and the names that the simulator failed."""
    from cocotb_tools.runner import get_results

    lines_path = run_dir / "cases.jsonl"
    lines_path.unlink(missing_ok=True)
    results_xml = run_dir / "results.xml"
    results_xml.unlink(missing_ok=True)
    # The runner hands its own sys.path to the simulator as PYTHONPATH. The project root goes first,
    # so the model package is found ahead of benches/model.py.
    for folder in (str(TESTS), str(ROOT)):
        while folder in sys.path:
            sys.path.remove(folder)
        sys.path.insert(0, folder)
    runner.test(test_module="test_byte", hdl_toplevel="vp_byte", build_dir=run_dir / "sim", test_dir=run_dir,
                results_xml=str(results_xml), test_filter=r"^test_byte\.(" + "|".join(cases) + ")$",
                extra_env={"LOGIC_RESULTS": str(lines_path), **environment},
                log_file=run_dir / "sim.log")
    tests, failed = get_results(results_xml)

    failed_names = set()
    ran = set()
    for testcase in ElementTree.parse(results_xml).getroot().iter("testcase"):
        name = testcase.get("name")
        ran.add(name)
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            failed_names.add(name)
    if len(failed_names) != failed:
        raise RuntimeError(f"results.xml lists {failed} failures but {len(failed_names)} failed test cases")

    lines = {}
    if lines_path.exists():
        for text in lines_path.read_text().splitlines():
            entry = json.loads(text)
            lines[entry["case"]] = entry
    return lines, failed_names, ran


def reset_test(run_dir):
    """reset_unknowns from the RTL's reset test, or None when it can't be read."""
    script = TESTS / "reset.tcl"
    if not script.exists():
        print(f"reset test: {script.relative_to(ROOT)} is missing")
        return None
    result = subprocess.run(["tclsh", str(script)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    (run_dir / "reset.log").write_text(result.stdout + result.stderr)
    values = [int(m.group(1)) for m in map(RESET_LINE.match, result.stdout.splitlines()) if m]
    if result.returncode != 0 or len(values) != 1:
        print(f"reset test: exit {result.returncode}, {len(values)} reset_unknowns lines (see reset.log)")
        return None
    return values[0]


def groups_of(cases, count):
    """Cases split into count groups of about equal expected time, longest first."""
    groups = [[] for _ in range(max(1, min(count, len(cases))))]
    loads = [0] * len(groups)
    for name in sorted(cases, key=lambda case: -CASE_SECONDS.get(case, 30)):
        least = loads.index(min(loads))
        groups[least].append(name)
        loads[least] += CASE_SECONDS.get(name, 30)
    return [group for group in groups if group]


def run_parts(run_dir, cases, jobs):
    """Each group of cases in its own simulator process; returns the merged lines, failures and runs."""
    parts = []
    for index, group in enumerate(groups_of(cases, jobs)):
        part_dir = run_dir / f"part{index}"
        command = [sys.executable, str(pathlib.Path(__file__).resolve()), "--dir", str(part_dir)]
        for name in group:
            command += ["--case", name]
        command.append("part")
        parts.append((part_dir, subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                 text=True)))
    lines, failed_names, ran, broken = {}, set(), set(), []
    for part_dir, process in parts:
        output, _ = process.communicate()
        (run_dir / f"{part_dir.name}.log").write_text(output)
        result = [line for line in output.splitlines() if line.startswith("part = ")]
        if process.returncode != 0 or len(result) != 1:
            broken.append(f"{part_dir.name} ended with exit {process.returncode} and no result, see {part_dir.name}.log")
            continue
        entry = json.loads(result[0][len("part = "):])
        lines.update(entry["lines"])
        failed_names.update(entry["failed"])
        ran.update(entry["ran"])
    if broken:
        raise RuntimeError("; ".join(broken))
    return lines, failed_names, ran


# COMMANDS
def part(run_dir, cases):
    runner = build(run_dir)
    lines, failed_names, ran = run_cases(runner, run_dir, cases, {})
    print("part = " + json.dumps({"lines": lines, "failed": sorted(failed_names), "ran": sorted(ran)}))
    return 0


def bench(run_dir, cases, jobs):
    unknowns = reset_test(run_dir)
    lines, failed_names, ran = run_parts(run_dir, cases, jobs)

    failures = 0
    report = []
    for name in cases:
        entry = lines.get(name)
        if entry is None:
            failures += 1
            reason = "failed without a result line" if name in ran else "did not run"
            report.append(f"case {name}: MISS {reason} (see sim.log)")
        elif not entry["pass"] or name in failed_names:
            failures += 1
            report.append(entry["line"].replace(": pass ", ": MISS ", 1))
        else:
            report.append(entry["line"])

    print("\n".join(report))
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    return 0 if unknowns is not None else 1


def train(run_dir, params, out, seed, duty_error_ps=None):
    runner = build(run_dir)
    environment = {"LOGIC_PARAMS": str(params), "LOGIC_TRAIN_OUT": str(out), "LOGIC_SEED": str(seed),
                   "LOGIC_DUTY_ERROR_PS": "" if duty_error_ps is None else repr(duty_error_ps)}
    out.unlink(missing_ok=True)
    lines, failed_names, _ = run_cases(runner, run_dir, ["train_file"], environment)
    entry = lines.get("train_file")
    print(entry["line"] if entry else "case train_file: MISS failed without a result line (see sim.log)")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    if not out.exists():
        print(f"no trained state was written to {out}")
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of vp_byte around the model's front end")
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path("build/logic"))
    parser.add_argument("--case", action="append", choices=CASES, help="run only this case (repeatable)")
    parser.add_argument("--jobs", type=int, default=3, help="simulator processes for the cases")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("part", help="run the given cases in one simulator and print their result lines")
    training = commands.add_parser("train", help="train on one parameter file and write the trained state")
    training.add_argument("--params", type=pathlib.Path, required=True)
    training.add_argument("--out", type=pathlib.Path, required=True)
    training.add_argument("--seed", type=int, default=100)
    training.add_argument("--duty-error-ps", type=float, default=None,
                          help="strobe receiver mismatch duty error before trim, on top of the parameter file's own; default three sigma of the parameter file, sign from the seed")
    training.add_argument("--dir", type=pathlib.Path, dest="train_dir", default=None)
    arguments = parser.parse_args()

    if arguments.command == "train":
        run_dir = (arguments.train_dir or pathlib.Path("build/logic_train")).resolve()
        if not arguments.params.exists():
            print(f"no parameter file {arguments.params}")
            return 1
    else:
        run_dir = arguments.dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        if arguments.command == "train":
            return train(run_dir, arguments.params.resolve(), arguments.out.resolve(), arguments.seed,
                         arguments.duty_error_ps)
        if arguments.command == "part":
            return part(run_dir, arguments.case or CASES)
        if arguments.jobs < 1:
            print("--jobs must be at least 1")
            return 1
        return bench(run_dir, arguments.case or CASES, arguments.jobs)
    except Exception as error:
        print(f"logic bench can't run: {type(error).__name__}: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
