import json
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lanemeas import (SYNC_RUN, UI, MeasureError, compare_bits, decision_share, eye, first_edge_shift,
                      flop_capture, gate_timing, half_cycle_difference, lane_framing, pad_levels,
                      preamble_edge_figures, read_wrdata, receive_energy, retime_margins, sampler_margins,
                      share_within, tap_spacings)

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SAMPLES = [f"s{k}" for k in range(12)]
RETIMED = ["xlane.rr0", "xlane.rr1", "xlane.rr2", "xlane.rf0", "xlane.rf1", "xlane.rf2"]
# Each sampler output and the tap that clocks its first retiming flop, as in analog/lane.spice
FIRST_RETIMING = [("xlane.r0", "xlane.tap2b"), ("xlane.r1", "xlane.tap2b"), ("xlane.r2", "xlane.tap2"),
                  ("xlane.f0", "xlane.tap2"), ("xlane.f1", "xlane.tap2"), ("xlane.f2", "xlane.tap0b")]
# A sample reaches deser2 two strobe cycles after it is taken, and the channel and pads add a few ns
ORDER_LATENCY = 12e-9
# Each arbiter output and the tap that clocks its first decision flop
DECISION_RETIMING = [("xlane.early", "xlane.tap2"), ("xlane.late", "xlane.tap0b")]

TAPS = ["xlane.tap0", "xlane.tap1", "xlane.tap2", "xlane.tap0b", "xlane.tap1b", "xlane.tap2b"]

# The lock arbiter's share of "early" decisions at lock
EARLY_SHARE = (0.3, 0.7)
# DQS_c at the pad rises to about 0.5 V when the drivers leave Hi-Z for the static preamble
PREAMBLE_PAD_LEVEL = 0.25


def slice_logic(run_dir, samples_file):
    """Run the slice RTL in Icarus on the recorded samples; returns received bits and selections."""
    sources = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                     if name.endswith(".sv"))
    bench = os.path.join(ROOT, "tests", "slice", "tb_slice_rx.sv")
    binary = os.path.join(run_dir, "slice.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "tb_slice_rx", bench] + sources,
                   check=True, capture_output=True, text=True)
    bits_file = os.path.join(run_dir, "received.txt")
    select_file = os.path.join(run_dir, "select.txt")
    run = subprocess.run(["vvp", "-n", binary, f"+samples={samples_file}", f"+bits={bits_file}",
                          f"+select={select_file}"], capture_output=True, text=True)
    with open(os.path.join(run_dir, "slice.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout.upper():
        raise MeasureError(f"slice logic run failed, see {run_dir}/slice.log")
    received = np.loadtxt(bits_file, dtype=int, ndmin=1)
    selection = np.loadtxt(select_file, dtype=int, ndmin=1)
    return received, selection


def main(run_dir):
    with open(os.path.join(run_dir, "settings.json")) as handle:
        settings = json.load(handle)
    vdd = float(settings["vdd"])
    ns = 1e-9
    t_data = settings["t_data"] * ns
    t_stop = settings["t_stop"] * ns
    window_start = settings["window_start"] * ns
    preamble_edges, skip_bits = lane_framing(settings)
    sent = np.loadtxt(os.path.join(run_dir, "sent_dq.txt"), dtype=int, ndmin=1)
    waves = read_wrdata(os.path.join(run_dir, "waves.txt"), settings["vectors"])
    time = waves["time"]
    figures = {}

    # SAMPLES THROUGH THE SLICE LOGIC
    # Taken at each rclk rise, as the logic's input flops take them
    edges, words, unsettled = flop_capture(waves, "rclk", SAMPLES, vdd / 2)
    samples_file = os.path.join(run_dir, "samples.txt")
    with open(samples_file, "w") as handle:
        handle.write("\n".join("".join(str(bit) for bit in word) for word in words) + "\n")
    received, selection = slice_logic(run_dir, samples_file)
    errors, compared, lag = compare_bits(received, sent, skip_bits, 64)
    if compared:
        figures["errors"] = errors
        figures["bit_lag"] = lag
    figures["bits"] = compared
    figures["unsettled_samples"] = unsettled
    figures["rclk_cycles"] = len(edges)
    settled = selection[len(selection) // 3:]
    values, counts = np.unique(settled, return_counts=True)
    figures["selection"] = int(values[np.argmax(counts)])
    figures["selection_changes"] = int(np.sum(settled[1:] != settled[:-1]))

    # STROBE CYCLES OF THE TWO HALVES OF A WORD
    data_words = (edges > t_data + ORDER_LATENCY) & (edges < t_stop - 3 * ns)
    order_note = None
    try:
        difference, phase, mismatches, order_bits = half_cycle_difference(words[data_words], sent)
        figures["half_cycle_difference"] = difference
        figures["half_order_phase"] = phase
        figures["half_order_mismatches"] = mismatches
        figures["half_order_bits"] = order_bits
    except MeasureError as err:
        order_note = str(err)

    # EYE AT THE SAMPLER INPUT
    diff = waves["xlane.outp"] - waves["xlane.outn"]
    height, width, centre = eye(time, diff, sent, t_data, window_start, t_stop - 3 * ns)
    figures["eye_height_mv"] = round(height * 1e3, 2)
    figures["eye_width_ui"] = round(width, 3)
    figures["eye_centre_ns"] = round(centre / ns, 3)

    # SAMPLERS TO THEIR FIRST RETIMING FLOPS
    setup, hold, _ = sampler_margins(waves, FIRST_RETIMING, vdd / 2, window_start)
    figures["sampler_to_retime_ns"] = round(setup / ns, 3)
    figures["retime_to_sampler_ns"] = round(hold / ns, 3)

    # RETIMING TO DESERIALISER CLOCK
    setup, hold, _ = retime_margins(waves, RETIMED, "rclk", vdd / 2, window_start)
    figures["retime_to_rclk_ns"] = round(setup / ns, 3)
    figures["rclk_to_retime_ns"] = round(hold / ns, 3)

    # GATE LATCH AGAINST THE STATIC PREAMBLE AT THE PADS
    if "xlane.xrx.gate" in waves:
        after, before_rise, before_fall = gate_timing(
            time, waves["xlane.xrx.gate"], waves["xlane.xrx.phase_t"], waves["dqs_c_pad"], vdd / 2,
            PREAMBLE_PAD_LEVEL, settings["t_enable"] * ns)
        figures["gate_after_preamble_ps"] = round(after / 1e-12)
        figures["gate_before_first_rise_ps"] = round(before_rise / 1e-12)
        figures["gate_before_first_fall_ps"] = round(before_fall / 1e-12)

    # TOGGLING PREAMBLE EDGES AGAINST THE SETTLED STROBE
    shifts = first_edge_shift(time, waves["xlane.clk"], vdd / 2, window_start, preamble_edges + 2)
    figures.update(preamble_edge_figures(shifts, preamble_edges))

    # SAMPLE SPACINGS FROM THE RECORDED TAPS
    mean, low, high = tap_spacings(time, [waves[tap] for tap in TAPS], vdd / 2, window_start, t_stop - 3 * ns)
    for index, spacing in enumerate(mean):
        figures[f"spacing{index}_ps"] = round(spacing / 1e-12, 1)
    figures["spacing_min_ps"] = round(low / 1e-12, 1)
    figures["spacing_max_ps"] = round(high / 1e-12, 1)

    # ARBITER DECISIONS AS THE LOGIC READS THEM
    # Timed from the first data cycle, where the codes step through their quantiles. An arbiter that holds
    # one decision throughout has no edge to time and is left out; when neither moves, no margin is printed.
    slots = [(start * ns, end * ns) for start, end in settings["share_slots"]]
    setup, hold, counted = sampler_margins(waves, DECISION_RETIMING, vdd / 2, t_data, quiet=True)
    figures["decision_edges"] = counted
    if counted:
        figures["decision_to_retime_ns"] = round(setup / ns, 3)
        figures["retime_to_decision_ns"] = round(hold / ns, 3)
    # on the read's data cycles, a slot at each quantile of both loops' codes
    for name, nodes in (("early", ["early0", "early1"]), ("late", ["late0", "late1"])):
        ones, count = 0.0, 0
        for start, end in slots:
            share, read = decision_share(waves, "rclk", nodes, vdd / 2, start, end)
            ones, count = ones + share * read, count + read
        figures[f"data_{name}_share"] = round(ones / count, 3)
        figures[f"data_{name}_decisions"] = count
    # late in the read, over the eye window, while the codes step on
    early, count = decision_share(waves, "rclk", ["early0", "early1"], vdd / 2, window_start)
    late, _ = decision_share(waves, "rclk", ["late0", "late1"], vdd / 2, window_start)
    figures["early_share"] = round(early, 3)
    figures["duty_late_share"] = round(late, 3)
    figures["decisions"] = count

    # MODEL AGAINST THE LANE, SAME BITS, WINDOW AND NODE
    reference = settings.get("reference", {})
    if "model_eye_height_mv" in reference and "model_eye_width_ui" in reference:
        model_height = float(reference["model_eye_height_mv"])
        model_width = float(reference["model_eye_width_ui"])
        figures["model_eye_height_mv"] = round(model_height, 1)
        figures["model_eye_width_ui"] = round(model_width, 3)
        figures["stat_height_error_pct"] = round(100 * abs(model_height - height * 1e3) / (height * 1e3), 2)
        figures["stat_width_error_pct"] = round(100 * abs(model_width - width) / width, 2)

    # PAD LEVELS AND VREF
    vref = float(np.mean(waves["vref"][time > window_start]))
    voh, vol = pad_levels(time, waves["dq_pad"], vref, sent, t_data, window_start, t_stop - 3 * ns)
    figures["voh_mv"] = round(voh * 1e3, 1)
    figures["vol_mv"] = round(vol * 1e3, 1)
    figures["mid_minus_vref_mv"] = round(((voh + vol) / 2 - vref) * 1e3, 1)

    # RECEIVE ENERGY, STROBE PATH SHARED BY EIGHT SLICES
    energy, powers = receive_energy(vdd, settings["currents"])
    figures["energy_pj_per_bit"] = round(energy * 1e12, 3)
    for name, power in powers.items():
        figures[f"power_{name}_mw"] = round(power * 1e3, 3)

    # A share outside the band is printed and listed as unmet rather than failing the bench, because a
    # failed lane bench would leave every other row of the lane at that corner unmeasured.
    low, high = EARLY_SHARE
    figures["early_share_in_band"] = int(share_within(early, low, high))
    for name in ("early", "late"):
        figures[f"data_{name}_share_in_band"] = int(share_within(figures[f"data_{name}_share"], low, high))
    for name, value in figures.items():
        print(f"{name} = {value}")
    if not compared:
        print(f"note: no lag puts {SYNC_RUN} received bits in a row right, so no bit was compared and no error "
              "count is printed")
    if order_note:
        print(f"note: no strobe-cycle order of the word halves was found: {order_note}")
    if not counted:
        print("note: both arbiters held one decision from the first data cycle on, so no decision flop margin "
              "was measured")
    if not figures["data_early_share_in_band"]:
        print(f"note: the lock arbiter reads {figures['data_early_share']:.3f} early on the data cycles, outside "
              f"{low} to {high}, so the transistor flip lies outside the codes that the logic held on the model")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: lane_post.py RUN_DIR")
    try:
        main(sys.argv[1])
    except (MeasureError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as err:
        sys.exit(f"lane_post: {err}")
