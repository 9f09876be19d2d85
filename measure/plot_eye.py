import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lanemeas import UI, eye, read_wrdata


def main(run_dir, output, title):
    with open(os.path.join(run_dir, "settings.json")) as handle:
        settings = json.load(handle)
    ns = 1e-9
    waves = read_wrdata(os.path.join(run_dir, "waves.txt"), settings["vectors"])
    sent = np.loadtxt(os.path.join(run_dir, "sent_dq.txt"), dtype=int)
    time = waves["time"]
    diff = waves["xlane.outp"] - waves["xlane.outn"]
    start, stop = settings["window_start"] * ns, settings["t_stop"] * ns - 3 * ns
    t_data = settings["t_data"] * ns
    height, width, centre = eye(time, diff, sent, t_data, start, stop)

    # two UI around each eye centre
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=80)
    offsets = np.arange(-UI, UI, 5e-12)
    first = int(np.ceil((start - t_data - centre) / UI)) + 1
    last = int(np.floor((stop - t_data - centre) / UI)) - 1
    for k in range(first, last):
        when = t_data + centre + k * UI + offsets
        axes.plot(offsets / 1e-12, np.interp(when, time, diff) * 1e3, color="tab:blue", lw=0.3, alpha=0.4)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(title, fontsize=9)
    axes.text(0.02, 0.03, f"height {height * 1e3:.0f} mV, width {width:.2f} UI, {last - first} UI folded",
              transform=axes.transAxes, fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_eye.py RUN_DIR OUTPUT.png [TITLE]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "sampler input, transistor lane")
