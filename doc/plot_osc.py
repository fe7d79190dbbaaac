# ---------------------------------------------------------------------------
# plot_osc.py  start-up and settled waveforms of an osc run
# ---------------------------------------------------------------------------
"""Usage: python3 doc/plot_osc.py RUN_FOLDER OUTPUT.png"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.waves import read


def main(folder, output):
    waves = read(f"{folder}/osc.dat", ["iout_i", "iout_q"])
    t = waves["time"] * 1e6
    i = waves["iout_i"] * 1e9
    q = waves["iout_q"] * 1e9

    figure, (whole, end) = plt.subplots(2, 1, figsize=(7, 5))
    start = t > 10
    whole.plot(t[start], i[start], linewidth=0.4)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("IO_I (nA)")
    whole.set_ylim(-1200, 1200)
    whole.set_title("Start-up from the supply ramp")

    last = t > t[-1] - 15
    end.plot(t[last], i[last], label="IO_I")
    end.plot(t[last], q[last], label="IO_Q")
    end.set_xlabel("time (us)")
    end.set_ylabel("current (nA)")
    end.legend(loc="upper right")
    end.set_title("Settled quadrature outputs")

    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
