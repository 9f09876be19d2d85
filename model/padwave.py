import argparse
import os
import sys

from model import params, pulses


def build(args):
    run_dir = os.path.abspath(args.dir)
    log_dir = os.path.join(run_dir, "logs")
    os.makedirs(log_dir, exist_ok=True)
    header, cells = os.path.abspath(args.header), os.path.abspath(args.cells)
    for path in (header, cells):
        if not os.path.isfile(path):
            raise params.StepError(f"missing {path}")
    os.environ.setdefault("SPICE_USERINIT_DIR", os.path.join(params.ROOT, "benches", "spiceinit"))
    cpu = {}

    def bench(name, script, *extra):
        return params.run_step(name, ["tclsh", os.path.join(params.ROOT, "benches", script), header, cells,
                                      os.path.join(run_dir, name), *extra], log_dir, cpu)

    # DRIVER CODE AND ONE VICTIM PULSE
    driver = bench("driver", "driver.tcl")
    pu_code = int(pulses.need(driver, "pu_code", "driver bench"))
    mid_mv = pulses.need(driver, "mid_mv", "driver bench")
    found = bench("pulse", "pulse.tcl", "--pu-code", str(pu_code), "--vref-mv", str(mid_mv), "--chains", "victim",
                  "--length-ui", "24", "--codes", "0")
    table = pulses.read_table(os.path.join(run_dir, "pulse", "pulse.dat"))

    # WAVE
    high, low = (pulses.need(found, f"dc_{level}_pad_0_mv", "pulse bench") for level in ("high", "low"))
    wave = params.strobe_pad_wave(params.pad_pulse(found, table), high / 1e3, low / 1e3, pulses.STEP_PS)
    path = params.write_wave(os.path.join(run_dir, "strobe_pad_wave.dat"), wave, pulses.STEP_PS)
    return {"pu_code": pu_code, "pad_high_mv": high, "pad_low_mv": low, "toggle_high_mv": 1e3 * max(wave),
            "toggle_low_mv": 1e3 * min(wave), "cpu_s": sum(cpu.values())}, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.padwave")
    for option in ("header", "cells", "dir"):
        parser.add_argument(f"--{option}", required=True)
    args = parser.parse_args(argv)
    try:
        figures, path = build(args)
    except (params.StepError, pulses.PulseError, OSError) as error:
        sys.exit(f"model.padwave: {error}")
    print(f"wave = {path}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
