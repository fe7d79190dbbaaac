# ---------------------------------------------------------------------------
# __main__.py  model bench, f0 against code and its table
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import json
import os
import subprocess
import sys

from measure.benches import f0_and_amplitude
from measure.waves import MeasureError

from . import card, fit
from .run import ROOT, Setup, SimulationError, simulate

BENCH_CODES = (0, 4, 15)
ALL_CODES = range(16)
VERILOG_A = os.path.join(ROOT, "model", "thaquadexciter.va")


# ---------------------------------------------------------------------------
# Block benches and fits at one code
# ---------------------------------------------------------------------------

def characterise(setup, folder, code):
    params = {"code": code}
    cells = fit.cells(simulate(setup, "model_cells.sp", os.path.join(folder, "cells"), params))
    core = fit.core(simulate(setup, "model_core.sp", os.path.join(folder, "core"), params),
                    cells["g_1_dc"], cells["k_2_dc"])
    loop = fit.loop(simulate(setup, "model_loop.sp", os.path.join(folder, "loop"), params),
                    setup.temp)
    return {**cells, **core, **loop}


def run_model(setup, folder, parameters):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "model_card.spice"), "w") as target:
        target.write(card.card(parameters))
    simulate(setup, "model_osc.sp", folder)
    return f0_and_amplitude(folder, "model.dat")


def run_transistors(setup, folder, code):
    deck = "model_tran_fast.sp" if code >= 8 else "model_tran.sp"
    simulate(setup, deck, folder, {"code": code})
    return f0_and_amplitude(folder, "tran.dat")


def compile_model(folder):
    target = os.path.join(folder, "thaquadexciter.osdi")
    result = subprocess.run(["openvaf", VERILOG_A, "-o", target],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise SimulationError(f"openvaf failed: {result.stdout}{result.stderr}")
    return target


def model_side(setup, folder):
    fits = {code: characterise(setup, os.path.join(folder, f"code{code}"), code)
            for code in BENCH_CODES}
    with open(os.path.join(folder, "fits.json"), "w") as target:
        json.dump(fits, target, indent=1, default=float)

    results = {}
    for code in ALL_CODES:
        parameters = fits[code] if code in fits else card.interpolate(fits, code)
        results[code] = run_model(setup, os.path.join(folder, f"model{code}"), parameters)
    return fits, results


# ---------------------------------------------------------------------------
# Command bench: model against the transistors
# ---------------------------------------------------------------------------

def bench():
    setup = Setup.from_environment()
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    setup.osdi = compile_model(folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(BENCH_CODES) + 1) as pool:
        transistors = {code: pool.submit(run_transistors, setup,
                                         os.path.join(folder, f"tran{code}"), code)
                       for code in BENCH_CODES}
        model = pool.submit(model_side, setup, folder)
        fits, results = model.result()
        measured = {code: job.result() for code, job in transistors.items()}

    with open(os.path.join(folder, "sweep.csv"), "w", newline="") as target:
        writer = csv.writer(target)
        writer.writerow(["code", "f0_model_khz", "f0_transistor_khz",
                         "ipk_model_na", "ipk_transistor_na"])
        for code in ALL_CODES:
            row = [code, f"{results[code][0] / 1e3:.3f}", "", f"{results[code][1] * 1e9:.1f}", ""]
            if code in measured:
                row[2] = f"{measured[code][0] / 1e3:.3f}"
                row[4] = f"{measured[code][1] * 1e9:.1f}"
            writer.writerow(row)

    def error(code):
        return (results[code][0] / measured[code][0] - 1) * 100

    nominal = fits[4]
    figures = [
        ("f0_err_pct",         error(4)),
        ("f0_err_lo_pct",      error(0)),
        ("f0_err_hi_pct",      error(15)),
        ("f0_model_khz",       results[4][0] / 1e3),
        ("f0_transistor_khz",  measured[4][0] / 1e3),
        ("f0_model_lo_khz",    results[0][0] / 1e3),
        ("f0_model_hi_khz",    results[15][0] / 1e3),
        ("ipk_model_na",       results[4][1] * 1e9),
        ("rx1_kohm",           1e-3 / nominal["g_1"]),
        ("rx2_kohm",           1e-3 / nominal["g_2"]),
        ("k",                  nominal["k"]),
        ("k_2",                nominal["k_2"]),
        ("k_i",                nominal["k_i"]),
        ("k_q",                nominal["k_q"]),
        ("k_r",                nominal["k_r"]),
        ("c_a_pf",             nominal["c_a"] * 1e12),
        ("c_b_pf",             nominal["c_b"] * 1e12),
        ("tau_k_ns",           nominal["tau_k"] * 1e9),
        ("tau_2_ns",           nominal["tau_2"] * 1e9),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# f0 against code, table and plot from the model bench at each corner
# ---------------------------------------------------------------------------

CORNERS = ("tt", "ss_cold", "ff_hot")


def table(runs, stem):
    rows = []
    for corner in CORNERS:
        path = os.path.join(runs, corner, "sweep.csv")
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing: run the model bench at {corner}")
        with open(path, newline="") as source:
            for row in csv.DictReader(source):
                rows.append({"corner": corner, "code": int(row["code"]),
                             "f0_model_khz": row["f0_model_khz"],
                             "f0_transistor_khz": row["f0_transistor_khz"]})
        if sorted(r["code"] for r in rows if r["corner"] == corner) != list(ALL_CODES):
            raise MeasureError(f"{path} does not hold every code")

    with open(stem + ".csv", "w", newline="") as target:
        writer = csv.DictWriter(target, ["corner", "code", "f0_model_khz", "f0_transistor_khz"])
        writer.writeheader()
        writer.writerows(rows)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C3")):
        mine = [r for r in rows if r["corner"] == corner]
        axes.plot([r["code"] for r in mine], [float(r["f0_model_khz"]) for r in mine],
                  "-", color=colour, label=f"{corner}, model")
        points = [r for r in mine if r["f0_transistor_khz"]]
        axes.plot([r["code"] for r in points], [float(r["f0_transistor_khz"]) for r in points],
                  "o", color=colour, mfc="none", label=f"{corner}, extracted core")
    axes.set_xlabel("code")
    axes.set_ylabel("f0 (kHz)")
    axes.set_xticks(range(0, 16, 3))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(stem + ".png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block benches, fits, model and transistors at one corner")
    sweep = commands.add_parser("table", help="f0 against code from the model bench runs")
    sweep.add_argument("runs", help="folder holding one model bench run per corner")
    sweep.add_argument("stem", help="output path without extension")
    args = parser.parse_args(argv)

    try:
        if args.command == "bench":
            bench()
        else:
            table(args.runs, args.stem)
    except (SimulationError, fit.FitError, MeasureError, ValueError,
            subprocess.SubprocessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
