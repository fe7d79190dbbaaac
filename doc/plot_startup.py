# ---------------------------------------------------------------------------
# plot_startup.py  start-up envelope at codes 0, 4 and 15
# ---------------------------------------------------------------------------
"""Usage: python3 doc/plot_startup.py SPEC_FOLDER OUTPUT.png

SPEC_FOLDER is the spec folder of a whole sign-off run, which holds the osc
and tune runs of every corner."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.waves import read

CORNERS = ["ss_cold", "tt", "ff_hot"]
SUPPLIES = ["3.0", "3.6"]
# label, bench, data file, envelope window of two cycles or more (s), plot span (us)
RUNS = [("code 0", "tune", "tune_lo.dat", 25e-6, 1200),
        ("code 4", "osc", "osc.dat", 12e-6, 800),
        ("code 15", "tune", "tune_hi.dat", 6e-6, 500)]
START = 10e-6  # s, the supply ramp is left out


def envelope(t, i, window):
    """Half the peak-to-peak of IO_I in each window, over its settled value."""
    edges = np.arange(START, t[-1], window)
    index = np.digitize(t, edges)
    spans = np.array([np.ptp(i[index == k]) / 2 if np.any(index == k) else 0.0
                      for k in range(1, edges.size)])
    return edges[:-1], spans / np.mean(spans[-5:])


def main(folder, output):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, (label, bench, name, window, span) in zip(axes, RUNS):
        for corner in CORNERS:
            for supply in SUPPLIES:
                waves = read(f"{folder}/{bench}/{corner}_vdd_{supply}/{name}", ["iout_i"])
                t, ratio = envelope(waves["time"], waves["iout_i"], window)
                axis.plot(t * 1e6, ratio, linewidth=0.8, label=f"{corner}, {supply} V")
        axis.axhline(1.5, color="grey", linestyle="--", linewidth=0.6)
        axis.set_title(label)
        axis.set_xlabel("time (us)")
        axis.set_xlim(0, span)
        axis.set_ylim(0, 2.2)
    axes[0].set_ylabel("envelope over settled")
    axes[-1].legend(loc="upper right", fontsize=6)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
