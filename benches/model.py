#!/usr/bin/env python3
# usage: python3 benches/model.py [--header H --cells C --dir D --corner NAME] [--jobs N] [--seeds N] [--train-seed N]
# Under signoff, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER stand in for the first four.
import argparse
import os
import subprocess
import sys
import time

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from model import estimate, frontend, params, pulses  # noqa: E402


def fail(message):
    sys.exit(f"model: {message}")


def settings(argv):
    parser = argparse.ArgumentParser(prog="python3 benches/model.py")
    for option, variable in (("header", "SIGNOFF_HEADER"), ("cells", "SIGNOFF_NETLIST"), ("dir", "SIGNOFF_DIR"),
                             ("corner", "SIGNOFF_CORNER")):
        parser.add_argument(f"--{option}", default=os.environ.get(variable))
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--train-seed", type=int, default=None)
    parser.add_argument("--lane-strobe", action="store_true",
                        help="train with no receiver mismatch on top of the strobe path's own duty error, as the transistor lane has it")
    args = parser.parse_args(argv)
    if args.seeds < 0 or args.seeds == 1:
        fail("--seeds must be 0 (no mismatch) or at least 2")
    for option in ("header", "cells", "dir", "corner"):
        if not getattr(args, option):
            fail(f"no {option}: give --{option} or set the SIGNOFF variable")
    # the parameter generator's own defaults stand for the inputs that no block run here makes
    defaults = vars(params.parser().parse_args(["--corner", args.corner, "--header", args.header, "--cells",
                                                args.cells, "--dir", "", "--out", ""]))
    for key, value in defaults.items():
        if not hasattr(args, key):
            setattr(args, key, value)
    args.dir = os.path.abspath(args.dir)
    args.out = os.path.join(args.dir, "params.json")
    return args


def main(argv=None):
    args = settings(argv)
    os.makedirs(args.dir, exist_ok=True)

    # BLOCK RUNS AND PARAMETERS
    try:
        block_figures, cpu, wall = params.build(args)
    except (params.StepError, pulses.PulseError, OSError, KeyError) as error:
        fail(f"block runs: {error}")
    for name, value in block_figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # TRAINING BY THE LOGIC ON THE MODEL
    trained_path = os.path.join(args.dir, "trained.json")
    if os.path.exists(trained_path):
        os.remove(trained_path)
    command = [sys.executable, os.path.join(ROOT, "benches", "logic.py"), "train", "--params", args.out,
               "--out", trained_path, "--dir", os.path.join(args.dir, "train")]
    if args.train_seed is not None:
        command += ["--seed", str(args.train_seed)]
    # The transistor lane has no mismatch, so the logic trains for it on the strobe path's own duty error alone.
    if args.lane_strobe:
        command += ["--duty-error-ps", "0.0"]
    started = time.time()
    with open(os.path.join(args.dir, "train.log"), "w") as log:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            fail(f"cannot start the training: {error}")
        _, status, usage = os.wait4(process.pid, 0)
    cpu["train"] = usage.ru_utime + usage.ru_stime
    if os.waitstatus_to_exitcode(status) != 0 or not os.path.exists(trained_path):
        fail(f"training failed, see {args.dir}/train.log")
    train_wall = time.time() - started

    # A training that ends in an error leaves no DQ with a trained phase, so the byte carries no data.
    try:
        state = estimate.read_state(trained_path)
    except (estimate.TrainedError, OSError) as error:
        fail(f"trained state: {error}")
    if state["error_code"] != 0:
        print(f"train_error_code = {state['error_code']}")
        print(f"train_word_clocks = {state['train_word_clocks']}")
        print("note: training ended in an error, so the lane delivers no data and ber is that of a guessed bit")
        print("ber = 0.5")
        print(f"cpu_train_s = {cpu['train']:.1f}")
        print(f"wall_s = {wall + train_wall:.1f}")
        return

    # ESTIMATE AT THE TRAINED SAMPLE TIMES
    clock = time.process_time()
    try:
        figures = estimate.run(args.out, trained_path)
    except (frontend.ParameterError, estimate.TrainedError, OSError, ValueError) as error:
        fail(f"estimate: {error}")
    cpu["estimate"] = time.process_time() - clock

    table = frontend.load_params(args.out)
    if args.seeds == 0:
        offsets = "no sampler or CTLE offsets (run with no mismatch seeds)"
    else:
        offsets = (f"sampler and CTLE offsets at 3 sigma ({table.sampler_offset_sigma_mv:.2f} and "
                   f"{table.ctle_offset_sigma_mv:.2f} mV sigma, root sum of squares) against each bit")
    print(f"note: ber is a model estimate at each DQ's trained sample times, with {table.noise_mv_rms:g} mV rms "
          f"Gaussian noise, {table.jitter_ps_rms:g} ps rms Gaussian jitter, {offsets} and the residual duty "
          f"error ({figures['duty_residual_ps']:.1f} ps) on the falling-group samples; it is no measured rate")
    for name, value in figures.items():
        if name.startswith("ber"):
            print(f"{name} = {value:.3e}" if isinstance(value, float) else f"{name} = {value}")
        elif isinstance(value, float):
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name} = {value}")
    params.print_cpu(cpu)
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    print(f"wall_s = {wall + train_wall:.1f}")


if __name__ == "__main__":
    main()
