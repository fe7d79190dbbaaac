#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py  datasheet of thaquadexciter from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.waves import MeasureError, read          # noqa: E402
from measure.sine import resample, window             # noqa: E402

TOP_CONFIG    = ROOT / "signoff" / "thaquadexciter.toml"
CORE_CONFIG   = ROOT / "signoff" / "core.toml"
PENDING       = ROOT / "signoff" / "pending"
LAYOUT_PNG    = ROOT / "doc" / "core_layout.png"

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SWEEP_COLUMNS = ["corner", "code", "f0_model_khz", "f0_transistor_khz"]
SWEEP_CODES   = (0, 4, 15)
CURRENT_FLOOR = 1e-9

# The netlist column of values.csv reads "schematic" for every row, but the
# core runs extracted in these benches, so the source is taken from the bench.
EXTRACTED = {"osc", "osc_hi", "osc_ramp", "tune", "agc", "drift", "recovery", "headroom"}
SCHEMATIC = {"rx", "pathphase", "cellheadroom", "rect", "capratio", "taillimit"}

HISTOGRAMS = [
    ("f0_mismatch",          "f0 (kHz)"),
    ("quadrature_mismatch",  "quadrature error (deg)"),
    ("amplitude_i_mismatch", "IO_I peak (nA)"),
    ("amplitude_q_mismatch", "IO_Q peak (nA)"),
    ("thd_mismatch",         "THD of IO_I (%)"),
    ("settling_mismatch",    "settling (cycles)"),
]

# ---------------------------------------------------------------------------
# Fixed text
# ---------------------------------------------------------------------------
DESCRIPTION = """\
thaquadexciter is a resistorless current-mode quadrature sine oscillator for IHP SG13G2.
It supplies the I/Q excitation and demodulation reference of a loop-powered impedance
and conductivity transmitter from its 3.3 V rail. Its two output currents carry 400 nA
peak, IO_Q leads IO_I by 90 degrees, and the design frequency is 200 kHz. Two class-AB
translinear EX-CCCII cells integrate on grounded cap_cmim capacitors (C1 = 16.1 pF,
C2 = 8.0 pF). Their X resistance Rx = UT/(2 Ib) is the only resistance in the loop, so
f0 follows the bias.

An amplitude loop (full-wave current rectifier, PI integrator and a loss pair across C1)
holds the amplitude to the IREF input. A start-up block holds the core until the bias is
up, releases it with a seed, and repeats the whole hold if a node runs to a rail, the
proportional path runs away or the amplitude is lost. At codes 8 to 15 that last restart
is off once BOFF falls, about one hold after the release, and from then a start boost
lowers the tail while the amplitude is under half its target. The boost speeds a slow
start; it does not restart the core, and an oscillation that dies after BOFF has fallen
may regrow only through the integral path, milliseconds later. Both cells are biased with
(4 + code) x 25 nA of the PTAT input, which is 200 nA at code 4.
"""

DIAGRAM_AND_PORTS = """\
## 2 Block diagram

The diagram shows the signal path of the core and the amplitude loop around it.

```
 IPTAT --> bias_mirror, (4 + code) x 25 nA --> Ib of both cells, loop feed-forward
 CODE[3:0] --'        |
 startup <------------' holds A, B and C_int, seeds A, restarts on a latch

   node A (C1) <-- exccii_b Z1N (k2) <-- exccii_b Y <-- node B (C2) <-- exccii_a Z2N (k)
     |   ^    `--> exccii_a X2, A to B through Rx                            |
     |   `-- gm_loss <-- amp_integrator (PI) <-- rectifier <-- exccii_b ZR (kR)
     |                        ^ IREF                                         |
     `-- exccii_a Q replica chain --> IO_Q              exccii_b (kI) --> IO_I
```

## 3 Ports

The top cell thaquadexciter has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V, 3.3 V typical; the figures hold for a ramp from 0 to VDD in 10 us, as in the testbenches. Slower ramps fail the 150-cycle settling row: a 5 ms ramp at ss_cold, and at codes 8 to 15 a 1 ms ramp at tt and ff_hot too, where the oscillation that starts during the ramp dies before the ramp ends and regrows only milliseconds later (section 4) |
| VSS | ground | substrate and capacitor ground |
| VMID | input | 1.65 V reference of the host, source impedance up to 1 kohm, X ports return here |
| IPTAT | input | 100 nA at 27 C, PTAT, into an NMOS diode; the figures are taken with a 100 nA source that has 1 Gohm to VDD beside it |
| IREF | input | 100 nA amplitude reference, into an NMOS diode; the figures are taken with a 100 nA source that has 1 Gohm to VDD beside it |
| CODE0 to CODE3 | input | static range pins, 0 or VDD, bias (4 + code) x 25 nA PTAT |
| IO_I | output | in-phase current, 400 nA peak, into a load held at 1.65 V |
| IO_Q | output | quadrature current, leads IO_I by 90 degrees, same load |
"""


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------
# Configuration and run files
# ---------------------------------------------------------------------------

def need(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path


def printed(path, names):
    """Figures that a bench printed as 'name = value' in its post.log."""
    found = {}
    for index, line in enumerate(need(path).read_text().splitlines(), 1):
        name, equals, text = line.partition("=")
        if equals and name.strip() in names:
            found[name.strip()] = parse_number(text.strip(), f"{path}:{index}")
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return found


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: cannot parse '{text}' as a finite number")
    return value


def load_rows(path, run):
    try:
        data = tomllib.loads(need(path).read_text())
        base = tomllib.loads(need(ROOT / data["include"]).read_text()) if "include" in data else {}
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: cannot parse ({error})") from None
    corners = base.get("corner", []) + data.get("corner", [])
    if not corners:
        raise DatasheetError(f"{path}: no corner is defined")

    rows = []
    for spec in base.get("spec", []) + data.get("spec", []):
        bench = spec.get("figure", "").partition(".")[0]
        if bench in EXTRACTED or run == "core" and bench == "pathphase":
            source = "extracted core"
        elif bench in SCHEMATIC or bench == "model":
            source = "schematic" if bench in SCHEMATIC else "model"
        else:
            raise DatasheetError(f"{path}: row {spec.get('name')} has no known source")
        rows.append(SimpleNamespace(
            name=spec["name"], bench=bench, source=source, run=run, values=[],
            about=spec.get("about", spec["name"]), at=spec.get("at", {}),
            corners=spec.get("corners", []), samples=spec.get("samples", 0),
            statistic=spec.get("statistic")))
    return {corner["name"]: corner for corner in corners}, rows


def load_report(folder, name):
    path = need(folder / "report.json")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise DatasheetError(f"{path}: cannot parse ({error})") from None
    missing = [key for key in ("name", "verdict", "not_run", "figures", "checks")
               if key not in report]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    if report["name"] != name:
        raise DatasheetError(f"{path}: made for {report['name']}, expected {name}")
    if report["not_run"]:
        raise DatasheetError(f"{path}: not a whole run, not run: "
                             f"{', '.join(map(str, report['not_run']))}")
    return report


def read_csv(path, columns):
    with open(need(path), newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != columns:
        raise DatasheetError(f"{path}:1: header is not {','.join(columns)}")
    for index, fields in enumerate(lines[1:], 2):
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}:{index}: {len(fields)} fields, expected {len(columns)}")
        yield f"{path}:{index}", fields


def load_values(folder, rows):
    by_name = {row.name: row for row in rows}
    for where, fields in read_csv(folder / "spec" / "values.csv", VALUE_COLUMNS):
        if fields[0] not in by_name:
            raise DatasheetError(f"{where}: row '{fields[0]}' is not in the configuration")
        by_name[fields[0]].values.append((fields[1], parse_number(fields[2], where)))


def load_table(folder, rows):
    path = need(folder / "spec" / "table.md")
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")]
             for line in path.read_text().splitlines() if line.startswith("|")]
    missing = [name for name in TABLE_COLUMNS if not cells or name not in cells[0]]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")

    # rows in the order of the configuration
    for index, (row, fields) in enumerate(zip(rows, cells[2:]), 3):
        where = f"{path}:{index}"
        field = dict(zip(cells[0], fields))
        if len(fields) != len(cells[0]) or field["Row"] != row.about:
            raise DatasheetError(f"{where}: not the line of row {row.name}")
        status = re.fullmatch(r"(met|missed|not measured)(?: on the \w+)?( \(stretch\))?",
                              field["Status"])
        if not status:
            raise DatasheetError(f"{where}: cannot read the status '{field['Status']}'")
        row.status, row.measured = status[1] + (status[2] or ""), status[1] != "not measured"
        row.limit, row.unit, row.where = field["Limit"], field["Unit"], field["Where"]
        row.worst, row.least, row.greatest = field["Worst"], field["Least"], field["Greatest"]
        if row.measured:
            for name in ("Worst", "Least", "Greatest"):
                parse_number(field[name], f"{where}: {name} of row {row.name}")
            if not row.where or not row.values:
                raise DatasheetError(f"{where}: row {row.name} has no Where or no value "
                                     "in values.csv")
    if len(cells) - 2 != len(rows):
        raise DatasheetError(f"{path}: {len(cells) - 2} rows, the configuration has {len(rows)}")


def value_at(row, place):
    for where, value in row.values:
        if where == place:
            return value
    raise DatasheetError(f"values.csv: row {row.name} has no value at {place}")


def read_sweep(path, corners):
    for part in (path, path.with_suffix(".png")):
        if not part.is_file():
            raise DatasheetError(f"{part}: no such file, run make sweep-tune first")
    sweep = {}
    for where, fields in read_csv(path, SWEEP_COLUMNS):
        if fields[0] not in corners or fields[1] not in map(str, range(16)):
            raise DatasheetError(f"{where}: unknown corner or code")
        corner, code = fields[0], int(fields[1])
        sweep[corner, code] = [parse_number(text, where)
                               for text in fields[2:4 if code in SWEEP_CODES else 3]]

    found = [corner for corner in corners if (corner, 0) in sweep]
    missing = [f"{corner} code {code}" for corner in found for code in range(16)
               if (corner, code) not in sweep]
    if missing or not found:
        raise DatasheetError(f"{path}: no line for {', '.join(missing) or 'any corner'}")
    return sweep, found


def read_pending(path, rows):
    items = {True: [], False: []}
    for index, line in enumerate(need(path).read_text().splitlines(), 1):
        key, _, text = line.strip().partition(" ")
        if key and not key.startswith("#"):
            if not text.strip():
                raise DatasheetError(f"{path}:{index}: no text for '{key}'")
            name = key.rsplit(":", 1)[-1]
            about = f"{capital(rows[name].about)} (row {name}). " if name in rows else ""
            items[":" in key].append(f"- {about}{sentence(text)}")
    return items[True], items[False]


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def number(value):
    return f"{value:.5g}"


def capital(text):
    text = text.strip()
    return text if re.match(r"\S*[\d_]", text) else text[0].upper() + text[1:]


def sentence(text):
    text = capital(text)
    return text if text.endswith(".") else text + "."


def condition(row, corners):
    names = row.corners or list(corners)[:1 if row.samples else None]
    text = "every corner" if names == list(corners) else ", ".join(names)
    if row.samples:
        text = f"{row.samples} samples at {text}"
        return f"{row.statistic} of {text}" if row.statistic else text
    if row.at:
        (key, settings), = row.at.items()
        listed = " and ".join(", ".join(map(str, settings)).rsplit(", ", 1))
        text += {"vdd": f", {listed} V", "code": f", code {listed}",
                 "temp": f", {listed} C"}[key]
    if row.bench == "model":
        text += ", model against the transistors of the same bench, extracted core"
    return text


def typical(row):
    if not row.measured:
        return "not measured"
    if row.samples and not row.statistic:
        return "per sample"
    values = [value for place, value in row.values if re.match(r"tt\b", place)]
    return " / ".join(map(number, values)) or "not run at tt"


def row_table(rows, corners):
    header = ["Parameter", "Condition", "Limit", "Typical (tt)", "Worst", "Where", "Least",
              "Greatest", "Unit", "Source", "Run", "Status"]
    lines = [[capital(row.about), condition(row, corners), row.limit, typical(row)]
             + ([row.worst, row.where, row.least, row.greatest] if row.measured
                else ["not measured"] + ["not run"] * 3)
             + [row.unit, row.source, row.run, row.status] for row in rows]
    return table(header, lines)


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
             for row in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def save(figure, path, footer):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.995, 0.005, footer, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(path, dpi=80, pil_kwargs={"optimize": True})
    plt.close(figure)


def waves_figure(waves, path, footer):
    t, i, q = waves["time"] * 1e6, waves["iout_i"] * 1e9, waves["iout_q"] * 1e9
    figure, (start, settled) = plt.subplots(2, 1, figsize=(7, 4.6))
    early = (t > 10) & (t < 500)
    start.plot(t[early], i[early], linewidth=0.3)
    start.set_ylim(-1200, 1200)
    start.set(xlabel="time (us)", ylabel="IO_I (nA)", title="Start-up from the supply ramp")

    last = t > t[-1] - 15
    settled.plot(t[last], i[last], label="IO_I")
    settled.plot(t[last], q[last], label="IO_Q")
    settled.legend(loc="upper right", fontsize=8)
    settled.set(xlabel="time (us)", ylabel="current (nA)", title="Settled outputs, last 15 us")
    save(figure, path, footer)


def histogram_figure(rows, path, footer):
    figure, axes = plt.subplots(2, 3, figsize=(7.5, 4.2))
    for plot, (name, label) in zip(axes.flat, HISTOGRAMS):
        plot.hist([value for _, value in rows[name].values], bins=10, edgecolor="white")
        plot.set_xlabel(label, fontsize=8)
        plot.tick_params(labelsize=7)
    for plot in axes[:, 0]:
        plot.set_ylabel("samples", fontsize=8)
    save(figure, path, footer)


def spectrum_figure(waves, win, path, footer):
    _, values = resample(waves["time"], waves["iout_i"], win)
    magnitude = np.abs(np.fft.rfft(values))
    level = 20 * np.log10(np.maximum(magnitude / magnitude[win.cycles], 1e-9))
    frequency = np.arange(magnitude.size) * win.f0 / win.cycles / 1e3
    shown = slice(1, 10 * win.cycles + win.cycles // 2)

    figure, axes = plt.subplots(figsize=(7, 3))
    axes.plot(frequency[shown], level[shown], linewidth=0.6)
    axes.set(ylim=(-110, 5), xlabel="frequency (kHz)", ylabel="IO_I (dBc)",
             title=f"Spectrum of IO_I over the last {win.cycles} cycles")
    axes.grid(linewidth=0.3)
    save(figure, path, footer)


# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

def render(data):
    corners, rows, core = data.corners, data.rows, data.core_report
    everything = data.top_rows + data.core_rows
    tt = {name: value_at(rows[name], "tt") for name in
          ("f0", "function_tt", "supply_current", "thd", "quadrature", "f0_drift")}
    out = ["# thaquadexciter datasheet\n"]
    add = out.append

    # description
    add("## 1 Description\n")
    add(DESCRIPTION)
    add(f"At tt and code 4 the oscillator runs at {number(tt['f0'])} kHz with "
        f"{number(tt['function_tt'])} nA peak on IO_I and draws "
        f"{number(tt['supply_current'])} uA ({number(tt['supply_current'] * 3.3)} uW at "
        "3.3 V) on the extracted core. This datasheet is written by doc/datasheet.py, and "
        "every value in it is taken from the "
        f"{data.label}, which ended {data.top_report['verdict']} for the "
        f"top and {core['verdict']} for the core.\n")

    add(DIAGRAM_AND_PORTS)

    # electrical characteristics
    add("## 4 Electrical characteristics\n")
    add("The sign-off runs at the corners below. Every row runs at code 4 unless its "
        "condition names a code, and at the supply of its corner unless it names one.\n")
    add("The settling rows count cycles after a supply ramp from 0 to VDD in 10 us, as in "
        "the testbenches, and hold for that ramp only. VMID and both bias currents are "
        "present from the start of the record in every bench but osc_ramp, where they rise "
        "with the supply over the same ramp. In a probe of the osc deck at ss_cold "
        "and code 4 on the extracted core, with VDD ramped from 0 to 3.0 V in 5 ms and VMID "
        "and both bias currents rising with it, the clamp of C_int opened before the core "
        "could oscillate, the integrator ran C_int down to 0.04 V, and the oscillation that "
        "began near 2.3 V reached 720 nA, 1.83 times its settled amplitude, while C_int "
        "climbed back. It settled 274 cycles after the end of the ramp, so a 5 ms ramp at "
        "ss_cold fails the 150-cycle settling row. At codes 8 to 15 a 1 ms ramp fails it at "
        "tt and ff_hot too, with VMID and both bias currents rising with the supply: the "
        "oscillation that starts during the ramp dies before the ramp ends and regrows only "
        "milliseconds later. At ff_hot and code 15 the hold is released while VDD is still "
        "far under its final value; the oscillation grows, BOFF falls, and the oscillation "
        "dies as the supply and the bias keep rising. The amplitude-lost restart is off once "
        "BOFF has fallen and the start boost does not regrow the oscillation, so it regrows "
        "only once the integral path has brought C_int down, and overshoots.\n")
    add(table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"],
              [[name, corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}",
                corner.get("cap", "typical")] for name, corner in corners.items()]))
    add("In the osc, osc_hi, osc_ramp, tune, agc, drift, recovery and headroom benches "
        "the core (both EX-CCCII cells and the C1/C2 arrays) is extracted from the layout "
        "and every other block is a schematic. The rx, pathphase, cellheadroom and rect "
        "benches place cells "
        "alone from their schematics, and capratio contains the capacitor arrays of the kit. "
        "Limit, Worst, Where, Least, Greatest and Status are printed as the sign-off gives "
        "them. Stretch rows do not stop the sign-off. The table below lists every row that "
        "is not a mismatch row.\n")
    add(row_table([row for row in everything if not row.samples], corners))
    missed = [f"{row.name} ({row.worst}{'' if row.unit in ('', '%') else ' '}{row.unit} at "
              f"{row.where})" for row in everything if row.status.startswith("missed")]
    if missed:
        add(f"The sign-off reports these rows as missed: {', '.join(missed)}.\n")
    for row in everything:
        if not row.measured:
            add(f"Row {row.name} has no value in this run and is an open item (section 11).\n")

    # typical curves
    add("## 5 Typical curves\n")
    add("The waveforms come from the osc bench at tt on the extracted core. The supply "
        "ramps from zero at the start of the record.\n")
    add("![IO_I and IO_Q at tt](datasheet_waves.png)\n")
    add(f"The spectrum of IO_I is taken over the last {data.win.cycles} whole cycles of the "
        f"same run. At tt the sign-off gives a THD of {number(tt['thd'])}% on IO_I and a "
        f"quadrature error of {number(tt['quadrature'])} deg.\n")
    add("![Spectrum of IO_I at tt](datasheet_spectrum.png)\n")

    # mismatch
    add("## 6 Mismatch\n")
    add(f"The histograms show the {rows['f0_mismatch'].samples} fixed-seed mismatch samples "
        "of the osc bench at tt on the extracted core.\n")
    add("![Mismatch samples of the osc bench](datasheet_mismatch.png)\n")
    add("The spreads of Rx and of C1/C2 are judged on sigma/mean, and every other mismatch "
        "row sample by sample. The table below lists every mismatch row.\n")
    add(row_table([row for row in everything if row.samples], corners))

    # output dc
    add("## 7 Output DC\n")
    add("The output DC is the mean of each output over the analysis window of the osc "
        "bench on the extracted core. The stretch rows output_dc_i and output_dc_q have the "
        f"limit {rows['output_dc_i'].limit} nA. The table gives the value at each corner and "
        "supply.\n")
    supplies = rows["output_dc_i"].at.get("vdd", [])
    add(table(["Corner"] + [f"{pin} at {vdd} V (nA)" for pin in ("IO_I", "IO_Q")
                            for vdd in supplies],
              [[corner] + [f"{value_at(rows[name], f'{corner} vdd={vdd}'):+.5g}"
                           for name in ("output_dc_i", "output_dc_q") for vdd in supplies]
               for corner in corners]))
    spread = [f"{pin} from {rows[name].least} to {rows[name].greatest} nA" for pin, name
              in (("IO_I", "output_dc_i_mismatch"), ("IO_Q", "output_dc_q_mismatch"))]
    add(f"Over the {rows['output_dc_i_mismatch'].samples} mismatch samples at tt the output "
        f"DC spreads {' and '.join(spread)}.\n")

    # f0 against supply and temperature
    add("## 8 f0 against supply and temperature\n")
    add("The table gives f0 of the osc bench on the extracted core at each corner and supply, "
        "as the bench printed it, with the tuning ratio of the tune bench. A corner runs at "
        "3.3 V only where that is its own supply.\n")
    supplies = sorted({vdd for _, vdd in data.supply})
    add(table(["Corner", "Temperature (C)"] + [f"f0 at {vdd:.1f} V (kHz)" for vdd in supplies]
              + ["f0 code 15 / code 0"],
              [[name, f"{corner['temp']:g}"]
               + [number(data.supply[name, vdd]) if (name, vdd) in data.supply else "not run"
                  for vdd in supplies]
               + [number(value_at(rows["f0_ratio"], name))]
               for name, corner in corners.items()]))
    add("The drift bench runs the oscillator at tt and 3.3 V at -40, 27 and 85 C under the "
        "testbench's PTAT source, which has 1 Gohm to VDD beside it, and there f0 is "
        f"{number(data.drift['f0_cold_khz'])}, "
        f"{number(data.drift['f0_room_khz'])} and {number(data.drift['f0_hot_khz'])} kHz. "
        f"The largest change from 27 C is {number(tt['f0_drift'])}%. The 1 Gohm adds a "
        "nearly constant few nA, a larger share of the smaller cold current, which cancels "
        "most of the cold drift, so the figure holds for that source only. With an exactly "
        "PTAT input the drift is larger: -0.87% at -40 C in a probe of the osc harness at "
        "tt and 3.3 V on the extracted core.\n")

    # f0 against code
    add("## 9 f0 against code\n")
    sweep, sweep_corners = data.sweep
    add("The model f0 at every code comes from the model bench at each corner, which fits "
        "the Verilog-A model to block benches at codes 0, 4 and 15 and runs it at all 16 codes "
        "(doc/sweep_tune.csv, written by python3 -m model table, as make sweep-tune does). "
        "At codes 0, 4 and 15 the same file holds f0 of the transistor circuit on the "
        "extracted core. Rows model_f0_code_0, model_f0 and model_f0_code_15 of section 4 "
        "judge the model there. The table gives both at each corner.\n")
    add("The table holds for the testbenches' bias sources, 100 nA on IPTAT and IREF each "
        "with 1 Gohm to VDD beside it, so that each diode takes a few nA more than 100 nA. "
        "With exactly 100 nA on both inputs the transistors run about 2.2% slower at every "
        "code, and the table lies more than 3% above them at codes 1 and 3: 3.3 and 3.6% at "
        "tt, 3.5 and 4.2% at ss_cold and 3.1 and 3.3% at ff_hot (probes of the osc harness "
        "with VMID through 1 kohm, extracted core).\n")
    add(table(["Code"] + [f"{corner} {side} (kHz)" for corner in sweep_corners
                          for side in ("model", "transistors")],
              [[code] + [number(value) if value is not None else "not run"
                         for corner in sweep_corners
                         for value in (sweep[corner, code] + [None])[:2]]
               for code in range(16)]))
    add(f"![f0 against code]({os.path.relpath(data.sweep_path.with_suffix('.png'), data.output)})\n")

    # layout
    add("## 10 Layout\n")
    drc, lvs = (f"{core['checks'][name]['status']} ("
                + "; ".join(item["text"] for item in core["checks"][name]["items"]) + ")"
                for name in ("drc", "lvs"))
    add("The drawn core contains both EX-CCCII cells and the C1/C2 arrays. It covers "
        f"{core['figures']['core.area_um2']:,.0f} um2 and carries "
        f"{core['figures']['core.wiring_fF']:.0f} fF of extracted wiring. In the core "
        f"configuration the sign-off gives DRC {drc} and LVS {lvs}.\n")
    add(f"![Drawn core]({os.path.relpath(LAYOUT_PNG, data.output)})\n")

    # open items
    add("## 11 Open items\n")
    add("The items below are open in this revision. CI prints them with every sign-off run.\n")
    row_items, part_items = data.pending
    if row_items:
        add("These rows of the sign-off are not met yet:\n\n" + "\n".join(row_items) + "\n")
    if part_items:
        add("These parts of the project are not built yet:\n\n" + "\n".join(part_items) + "\n")
    return "\n".join(out)


def build(args):
    folder = Path(args.run)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder, run make signoff first")
    top, core = folder / "thaquadexciter", folder / "core"
    for part in (top, core):
        if not part.is_dir():
            raise DatasheetError(f"{part}: no such folder in the run")

    # rows as the sign-off printed them
    corners, top_rows = load_rows(TOP_CONFIG, "top")
    _, core_rows = load_rows(CORE_CONFIG, "core")
    top_report, core_report = load_report(top, "thaquadexciter"), load_report(core, "core")
    for part, part_rows in ((top, top_rows), (core, core_rows)):
        load_values(part, part_rows)
        load_table(part, part_rows)
    rows = {row.name: row for row in top_rows}
    needed = [name for name, _ in HISTOGRAMS] + ["output_dc_i_mismatch", "output_dc_q_mismatch"]
    for name in needed + ["f0", "f0_ratio", "f0_drift", "output_dc_i", "output_dc_q"]:
        if name not in rows or not rows[name].measured:
            raise DatasheetError(f"{top}: the datasheet needs row {name}, which has no value")
    figures, checks = core_report["figures"], core_report["checks"]
    if ("core.area_um2" not in figures or "core.wiring_fF" not in figures
            or not checks.get("drc", {}).get("items") or not checks.get("lvs", {}).get("items")):
        raise DatasheetError(f"{core}/report.json: no area, wiring, DRC or LVS result")

    # other inputs
    osc = top / "spec" / "osc" / "tt" / "osc.dat"
    try:
        waves = read(osc, ["iout_i", "iout_q"])
        win = window(waves["time"], waves["iout_i"], CURRENT_FLOOR)
    except MeasureError as error:
        raise DatasheetError(f"{osc}: {error}") from None
    spec = top / "spec"
    supply = {}
    for name, corner in corners.items():
        for vdd, run in ((3.0, f"{name}_vdd_3.0"), (corner["vdd"], name), (3.6, f"{name}_vdd_3.6")):
            supply[name, vdd] = printed(spec / "osc" / run / "post.log", ["f0_khz"])["f0_khz"]
    drift = printed(spec / "drift" / "tt" / "post.log", ["f0_cold_khz", "f0_room_khz", "f0_hot_khz"])
    sweep_path, output = Path(args.sweep_tune), Path(args.output)
    need(LAYOUT_PNG)
    label = args.label.strip()
    if not label:
        raise DatasheetError("no run label, give it with --label (LABEL in make)")
    text = render(SimpleNamespace(
        label=label, folder=folder, corners=corners, rows=rows, top_rows=top_rows,
        core_rows=core_rows, top_report=top_report, core_report=core_report, win=win,
        sweep=read_sweep(sweep_path, corners), sweep_path=sweep_path, supply=supply,
        drift=drift, pending=read_pending(PENDING, rows), output=output))

    # files, once every input has been read
    output.mkdir(parents=True, exist_ok=True)
    footer = f"{label}, extracted core, osc at tt"
    waves_figure(waves, output / "datasheet_waves.png", footer)
    spectrum_figure(waves, win, output / "datasheet_spectrum.png", footer)
    histogram_figure(rows, output / "datasheet_mismatch.png", f"{footer}, mismatch samples")
    (output / "datasheet.md").write_text(text)
    print(f"{output / 'datasheet.md'}: {label}")


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet and its figures "
                                     "from a whole sign-off run.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff"),
                        help="folder of the run, holding thaquadexciter/ and core/")
    parser.add_argument("--label", required=True, help="name of the run in the datasheet")
    parser.add_argument("--sweep-tune", default=str(ROOT / "doc" / "sweep_tune.csv"),
                        help="f0 against code from make sweep-tune, with its PNG beside it")
    parser.add_argument("--output", default=str(ROOT / "doc"), help="folder of the datasheet")
    args = parser.parse_args()
    try:
        build(args)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
