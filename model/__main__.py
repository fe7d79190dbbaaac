# ---------------------------------------------------------------------------
# __main__.py  model bench, f0 against code and its table
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import json
import math
import os
import subprocess
import sys

from measure.benches import f0_and_amplitude
from measure.waves import MeasureError, NoOscillation

from . import card, fit
from .run import ROOT, Setup, SimulationError, simulate

BENCH_CODES = (0, 4, 15)
ALL_CODES = range(16)
VERILOG_A = os.path.join(ROOT, "model", "thaquadexciter.va")

# A transistor run under this amplitude is a dying oscillator, whose f0 is
# not compared with the model.
LIVE_AMPLITUDE = 100e-9


# ---------------------------------------------------------------------------
# Steps that may fail
# ---------------------------------------------------------------------------

class Log:
    """What could not be simulated or measured in one run of the bench."""

    def __init__(self):
        self.misses = []
        self.failed = False

    def attempt(self, label, step, *args):
        try:
            return step(*args)
        except SimulationError as error:
            self.failed = True
            self.misses.append(f"{label}: {error}")
        except (fit.FitError, MeasureError) as error:
            self.misses.append(f"{label}: {error}")
        return None


# ---------------------------------------------------------------------------
# Block benches and fits at one code
# ---------------------------------------------------------------------------

def characterise(setup, folder, code, log):
    params = {"code": code}
    parameters = {}

    def cells():
        return fit.cells(simulate(setup, "model_cells.sp", os.path.join(folder, "cells"), params))

    def core(g_1, k_2):
        return fit.core(simulate(setup, "model_core.sp", os.path.join(folder, "core"), params),
                        g_1, k_2)

    def loop():
        return fit.loop(simulate(setup, "model_loop.sp", os.path.join(folder, "loop"), params),
                        setup.temp)

    parameters.update(log.attempt(f"cells at code {code}", cells) or {})
    if "k_2" in parameters:
        parameters.update(log.attempt(f"core at code {code}", core,
                                      parameters["g_1"], parameters["k_2"]) or {})
    parameters.update(log.attempt(f"loop at code {code}", loop) or {})
    return parameters


def run_model(setup, folder, parameters):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "model_card.spice"), "w") as target:
        target.write(card.card(parameters))
    simulate(setup, "model_osc.sp", folder)
    return f0_and_amplitude(folder, "model.dat")


def run_transistors(setup, folder, code):
    deck = "model_tran_fast.sp" if code >= 8 else "model_tran.sp"
    simulate(setup, deck, folder, {"code": code})
    f0, amplitude = f0_and_amplitude(folder, "tran.dat")
    if amplitude < LIVE_AMPLITUDE:
        raise NoOscillation(f"transistors at code {code} end at {amplitude * 1e9:.3g} nA")
    return f0, amplitude


def compile_model(folder):
    target = os.path.join(folder, "thaquadexciter.osdi")
    result = subprocess.run(["openvaf", VERILOG_A, "-o", target],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise SimulationError(f"openvaf failed: {result.stdout}{result.stderr}")
    return target


def model_side(setup, folder, log):
    fits = {code: characterise(setup, os.path.join(folder, f"code{code}"), code, log)
            for code in BENCH_CODES}
    with open(os.path.join(folder, "fits.json"), "w") as target:
        json.dump(fits, target, indent=1, default=float)

    incomplete = [code for code in BENCH_CODES
                  if not set(card.MODEL_PARAMETERS) <= set(fits[code])]
    if incomplete:
        log.misses.append(f"model not run: no full fit at code "
                          f"{', '.join(str(code) for code in incomplete)}")
        return fits, {}

    results = {}
    for code in ALL_CODES:
        parameters = fits[code] if code in fits else card.interpolate(fits, code)
        result = log.attempt(f"model at code {code}", run_model, setup,
                             os.path.join(folder, f"model{code}"), parameters)
        if result is not None:
            results[code] = result
    return fits, results


# ---------------------------------------------------------------------------
# Figures of the bench
# ---------------------------------------------------------------------------

def figures(nominal, model, transistors):
    """Measured figures and the names of those that could not be measured.
    model and transistors map a code to its f0 and peak output current."""

    def error(code):
        return (model[code][0] / transistors[code][0] - 1) * 100

    recipes = [
        ("f0_err_pct",         lambda: error(4)),
        ("f0_err_lo_pct",      lambda: error(0)),
        ("f0_err_hi_pct",      lambda: error(15)),
        ("f0_model_khz",       lambda: model[4][0] / 1e3),
        ("f0_transistor_khz",  lambda: transistors[4][0] / 1e3),
        ("f0_model_lo_khz",    lambda: model[0][0] / 1e3),
        ("f0_model_hi_khz",    lambda: model[15][0] / 1e3),
        ("ipk_model_na",       lambda: model[4][1] * 1e9),
        ("rx1_kohm",           lambda: 1e-3 / nominal["g_1"]),
        ("rx2_kohm",           lambda: 1e-3 / nominal["g_2"]),
        ("k",                  lambda: nominal["k"]),
        ("k_2",                lambda: nominal["k_2"]),
        ("k_i",                lambda: nominal["k_i"]),
        ("k_q",                lambda: nominal["k_q"]),
        ("k_r",                lambda: nominal["k_r"]),
        ("c_a_pf",             lambda: nominal["c_a"] * 1e12),
        ("c_b_pf",             lambda: nominal["c_b"] * 1e12),
        ("tau_k_ns",           lambda: nominal["tau_k"] * 1e9),
        ("tau_2_ns",           lambda: nominal["tau_2"] * 1e9),
    ]

    measured, missing = [], []
    for name, recipe in recipes:
        try:
            value = float(recipe())
        except (KeyError, ZeroDivisionError):
            value = math.nan
        if math.isfinite(value):
            measured.append((name, value))
        else:
            missing.append(name)
    return measured, missing


# ---------------------------------------------------------------------------
# Command bench: model against the transistors
# ---------------------------------------------------------------------------

def bench():
    setup = Setup.from_environment()
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    setup.osdi = compile_model(folder)
    log = Log()

    # MODEL_BENCH_JOBS caps the ngspice runs in flight on a shared machine
    jobs = int(os.environ.get("MODEL_BENCH_JOBS", len(BENCH_CODES) + 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        transistors = {code: pool.submit(log.attempt, f"transistors at code {code}",
                                         run_transistors, setup,
                                         os.path.join(folder, f"tran{code}"), code)
                       for code in BENCH_CODES}
        model = pool.submit(model_side, setup, folder, log)
        fits, results = model.result()
        measured = {code: job.result() for code, job in transistors.items()}
        measured = {code: value for code, value in measured.items() if value is not None}

    with open(os.path.join(folder, "sweep.csv"), "w", newline="") as target:
        writer = csv.writer(target)
        writer.writerow(["code", "f0_model_khz", "f0_transistor_khz",
                         "ipk_model_na", "ipk_transistor_na"])
        for code in ALL_CODES:
            row = [code, "", "", "", ""]
            if code in results:
                row[1] = f"{results[code][0] / 1e3:.3f}"
                row[3] = f"{results[code][1] * 1e9:.1f}"
            if code in measured:
                row[2] = f"{measured[code][0] / 1e3:.3f}"
                row[4] = f"{measured[code][1] * 1e9:.1f}"
            writer.writerow(row)

    # A figure that cannot be measured is left out, so its row fails as
    # unread while the fits still reach theirs. Exit 1 only on a failed run.
    values, missing = figures(fits[4], results, measured)
    for name, value in values:
        print(f"{name} = {value:.6g}")
    for line in log.misses:
        print(f"model: {line}", file=sys.stderr)
    if missing:
        print(f"model: not measured: {', '.join(missing)}", file=sys.stderr)
    return 1 if log.failed else 0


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
                if not row["f0_model_khz"]:
                    raise MeasureError(f"{path}: no model f0 at code {row['code']}")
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
            return bench()
        table(args.runs, args.stem)
    except (SimulationError, fit.FitError, MeasureError, ValueError,
            subprocess.SubprocessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
