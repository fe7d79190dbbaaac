# ---------------------------------------------------------------------------
# test_measure.py  measurement checks on synthetic waveforms
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError, read
from measure.__main__ import main
from measure.benches import taillimit, tune, worst
from measure.sine import (amplitude, cycle_amplitudes, frequency, overshoot,
                          phase_deg, quadrature_error, rising_crossings,
                          settling, thd, window, wrap_deg)

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FLOOR = 1e-9


# ---------------------------------------------------------------------------
# synthetic records
# ---------------------------------------------------------------------------

def time_grid(f0, cycles, points_per_cycle=60, seed=1):
    """Variable-step time axis with steps between 0.3 and 1.7 of nominal."""
    rng = np.random.default_rng(seed)
    nominal = 1 / f0 / points_per_cycle
    steps = rng.uniform(0.3, 1.7, int(cycles * points_per_cycle * 1.1))
    t = np.concatenate([[0.0], np.cumsum(steps * nominal)])
    return t[t <= cycles / f0]


def stepped_sine(t, f0, amplitudes, dc=0.0):
    """Sine whose amplitude is constant within each cycle and may jump at zero."""
    index = np.minimum((t * f0).astype(int), len(amplitudes) - 1)
    return dc + np.asarray(amplitudes)[index] * np.sin(2 * np.pi * f0 * t)


def write_dat(path, t, columns, scale="time"):
    names = [scale] + list(columns)
    data = np.column_stack([t] + list(columns.values()))
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
        for row in data:
            stream.write("".join(f" {value: .10e}" for value in row) + " \n")


def run_cli(*args, directory=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, "-m", "measure", *args], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# ---------------------------------------------------------------------------
# reading wrdata files
# ---------------------------------------------------------------------------

def test_read_columns(tmp_path):
    t = np.array([0.0, 1e-7, 2.5e-7])
    write_dat(tmp_path / "a.dat", t, {"iout_i": [0.0, 1e-7, -2e-7],
                                     "v_a": [1.0, 2.0, 3.0]})
    waves = read(tmp_path / "a.dat", ["v_a"])
    assert sorted(waves) == ["time", "v_a"]
    assert np.allclose(waves["time"], t)
    assert np.allclose(waves["v_a"], [1.0, 2.0, 3.0])


def test_read_drops_repeated_time():
    waves = read(CASES / "repeated_time.dat", ["iout_i", "v_a"])
    assert np.allclose(waves["time"], [0.0, 1e-7, 2e-7])
    assert waves["iout_i"].size == 3


@pytest.mark.parametrize("case, message", [
    ("garbled_field.dat", "cannot parse"),
    ("short_row.dat", "fields"),
    ("decreasing_time.dat", "time decreases"),
    ("nonfinite_value.dat", "not finite"),
])
def test_read_rejects_bad_file(case, message):
    with pytest.raises(MeasureError, match=message):
        read(CASES / case, ["iout_i"])


def test_read_rejects_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read(tmp_path / "absent.dat", ["iout_i"])
    with pytest.raises(MeasureError, match="missing column iout_q"):
        read(CASES / "repeated_time.dat", ["iout_i", "iout_q"])


def test_read_rejects_empty_and_header_only(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    (tmp_path / "header.dat").write_text(" time  iout_i \n")
    for name in ("empty.dat", "header.dat"):
        with pytest.raises(MeasureError):
            read(tmp_path / name, ["iout_i"])


# ---------------------------------------------------------------------------
# frequency, amplitude, distortion and phase
# ---------------------------------------------------------------------------

def test_crossing_hysteresis():
    t = np.arange(8.0)
    x = np.array([-1.0, 0.1, -0.05, 0.2, 1.0, -1.0, 1.0, 0.5])
    assert np.allclose(rising_crossings(t, x), [1 - 0.1 / 1.1, 2.2, 5.5])
    assert np.allclose(rising_crossings(t, x, hysteresis=0.5),
                       [1 - 0.1 / 1.1, 5.5])


def test_frequency_on_variable_steps():
    f0 = 203.7e3
    t = time_grid(f0, 45)
    x = 30e-9 + 400e-9 * np.sin(2 * np.pi * f0 * t + 0.7)
    assert frequency(t, x, FLOOR) == pytest.approx(f0, rel=1e-6)


def test_amplitude_and_thd():
    f0 = 200e3
    t = time_grid(f0, 40, seed=2)
    angle = 2 * np.pi * f0 * t
    pure = 400e-9 * np.sin(angle)
    win = window(t, pure, FLOOR)
    assert amplitude(t, pure, win) == pytest.approx(400e-9, rel=1e-4)
    assert thd(t, pure, win) < 1e-5

    distorted = 400e-9 * (np.sin(angle) + 0.01 * np.sin(2 * angle + 0.4)
                          + 0.005 * np.cos(3 * angle))
    win = window(t, distorted, FLOOR)
    assert thd(t, distorted, win) * 100 == pytest.approx(1.118034, abs=1e-4)


def test_spline_ignores_near_coincident_samples():
    f0 = 200e3
    t = time_grid(f0, 40, seed=3)
    t = np.sort(np.concatenate([t, t[5::97] + 1e-18]))
    t = np.unique(t)
    noise = np.random.default_rng(4).standard_normal(t.size)
    x = 400e-9 * np.sin(2 * np.pi * f0 * t) + 1e-15 * noise
    win = window(t, x, FLOOR)
    assert thd(t, x, win) < 1e-5
    assert amplitude(t, x, win) == pytest.approx(400e-9, rel=1e-4)


@pytest.mark.parametrize("lead, expected", [(90.0, 0.0), (88.0, -2.0),
                                            (93.5, 3.5)])
def test_quadrature_error(lead, expected):
    f0 = 200e3
    t = time_grid(f0, 40, seed=5)
    i = 400e-9 * np.sin(2 * np.pi * f0 * t + 1.0)
    q = 380e-9 * np.sin(2 * np.pi * f0 * t + 1.0 + math.radians(lead))
    win = window(t, i, FLOOR)
    assert quadrature_error(t, i, q, win) == pytest.approx(expected, abs=1e-3)


def test_swapped_pair_flips_phase():
    f0 = 200e3
    t = time_grid(f0, 40, seed=6)
    i = 400e-9 * np.sin(2 * np.pi * f0 * t)
    q = 400e-9 * np.cos(2 * np.pi * f0 * t)
    win_i = window(t, i, FLOOR)
    win_q = window(t, q, FLOOR)
    forward = wrap_deg(phase_deg(t, q, win_i) - phase_deg(t, i, win_i))
    backward = wrap_deg(phase_deg(t, i, win_q) - phase_deg(t, q, win_q))
    assert forward == pytest.approx(90.0, abs=1e-3)
    assert backward == pytest.approx(-90.0, abs=1e-3)
    assert quadrature_error(t, q, i, win_q) == pytest.approx(-180.0, abs=1e-3)


def test_wrap_range():
    assert wrap_deg(180.0) == 180.0
    assert wrap_deg(-180.0) == 180.0
    assert wrap_deg(270.0) == -90.0
    assert wrap_deg(-190.0) == 170.0


def test_rejects_short_dead_and_stopped_records():
    f0 = 200e3
    t = time_grid(f0, 15)
    with pytest.raises(MeasureError, match="rising crossings"):
        frequency(t, 400e-9 * np.sin(2 * np.pi * f0 * t), FLOOR)

    t = time_grid(f0, 40)
    with pytest.raises(MeasureError, match="no oscillation"):
        frequency(t, np.full(t.size, 5e-6), FLOOR)

    dying = np.where(t < 30 / f0, 400e-9 * np.sin(2 * np.pi * f0 * t), 0.0)
    with pytest.raises(MeasureError, match="stops"):
        frequency(t, dying, FLOOR)


# ---------------------------------------------------------------------------
# envelope: settling, overshoot and the worst picker
# ---------------------------------------------------------------------------

def settling_envelope(count):
    """Growth by 1.6 per cycle to 1.25, then decay to 1 with 2 cycles."""
    envelope = []
    for k in range(count):
        if k < 9:
            envelope.append(0.02 * 1.6 ** k)
        else:
            envelope.append(1.0 + 0.25 * math.exp(-(k - 9) / 2))
    return np.array(envelope)


def test_settling_known_answer():
    # cycle 10 is still 15 % high, cycle 11 is 9.2 % high and settled
    f0 = 200e3
    t = time_grid(f0, 70, seed=7)
    x = stepped_sine(t, f0, 400e-9 * settling_envelope(70), dc=-20e-9)
    win = window(t, x, FLOOR)
    t_start = 2.3 / f0
    settle_cycles, peak_over_final = settling(t, x, win, t_start)
    assert settle_cycles == pytest.approx(11 - 2.3, abs=1e-3)
    assert peak_over_final == pytest.approx(1.25, rel=1e-3)


def test_cycle_amplitudes_follow_envelope():
    f0 = 200e3
    envelope = 400e-9 * settling_envelope(50)
    t = time_grid(f0, 50, seed=8)
    x = stepped_sine(t, f0, envelope)
    starts, ends, amplitudes = cycle_amplitudes(t, x, window(t, x, FLOOR),
                                                t_start=4.5 / f0)
    # the envelope jumps at each crossing, which biases the linear
    # interpolation of the crossing slightly
    assert starts[0] * f0 == pytest.approx(5.0, abs=1e-3)
    assert np.allclose(ends[:-1], starts[1:])
    assert np.allclose(amplitudes, envelope[5:5 + amplitudes.size], rtol=1e-3)


def step_series(before, peak, final):
    """Per-cycle amplitudes with a step at cycle 30.5 and a decaying peak."""
    amplitudes = [before] * 30 + [0.5 * (before + final)]
    amplitudes += [final + (peak - final) * math.exp(-k / 3) for k in range(40)]
    starts = np.arange(len(amplitudes), dtype=float)
    return starts, starts + 1, np.array(amplitudes)


@pytest.mark.parametrize("before, peak, final, expected", [
    (300.0, 460.0, 400.0, 60.0),
    (400.0, 280.0, 300.0, 20.0),
    (300.0, 400.0, 400.0, 0.0),
])
def test_overshoot(before, peak, final, expected):
    starts, ends, amplitudes = step_series(before, peak, final)
    result = overshoot(starts, ends, amplitudes, t_step=30.5)
    assert result == pytest.approx(expected, abs=0.01)


def test_overshoot_rejects_missing_step():
    starts, ends, amplitudes = step_series(400.0, 401.0, 401.0)
    with pytest.raises(MeasureError, match="no amplitude step"):
        overshoot(starts, ends, amplitudes, t_step=30.5)
    starts, ends, amplitudes = step_series(300.0, 460.0, 400.0)
    with pytest.raises(MeasureError, match="before the step"):
        overshoot(starts, ends, amplitudes, t_step=5.5)


def test_worst_in_both_orders():
    assert worst([1.0, 3.0, 2.0]) == 1.0
    assert worst([2.0, 3.0, 0.5]) == 0.5
    assert worst([-5.0, 1.0, 2.0], target=0.0) == -5.0
    assert worst([1.0, 2.0, -5.0], target=0.0) == -5.0
    assert worst([4.0, 1.0, 2.5], target=2.0) == 4.0
    assert worst([2.5, 1.0, 4.0], target=2.0) == 4.0
    with pytest.raises(MeasureError):
        worst([])


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def test_cli_osc(tmp_path):
    f0 = 203e3
    t = time_grid(f0, 70, seed=9)
    envelope = 400e-9 * settling_envelope(70)
    angle = 2 * np.pi * f0 * t
    shape = np.sin(angle) + 0.02 * np.sin(3 * angle)
    index = np.minimum((t * f0).astype(int), 69)
    i = 30e-9 + envelope[index] * shape
    q = -45e-9 + envelope[index] * np.sin(angle + math.radians(91))
    idd = 5e-6 + 0.2e-6 * np.sin(2 * angle)
    v_a = 1.65 + 0.2 * np.sin(angle) + np.where(t < 8e-6, 0.5, 0.0)
    v_cint = 0.9 + 0.3 * np.exp(-t / 20e-6)
    write_dat(tmp_path / "osc.dat", t,
              {"iout_i": i, "iout_q": q, "idd": idd, "v_a": v_a,
               "v_cint": v_cint})

    result = run_cli("osc", directory=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["f0_khz", "quad_err_deg", "ipk_i_na", "ipk_q_na",
                             "thd_i_pct", "settle_cycles", "idd_ua",
                             "peak_over_final", "node_a_max_mv",
                             "dc_i_na", "dc_q_na", "cint_v"]
    assert figures["f0_khz"] == pytest.approx(203.0, rel=1e-5)
    assert figures["quad_err_deg"] == pytest.approx(1.0, abs=0.01)
    assert figures["ipk_i_na"] == pytest.approx(392.0, rel=1e-3)
    assert figures["ipk_q_na"] == pytest.approx(400.0, rel=1e-3)
    assert figures["thd_i_pct"] == pytest.approx(2.0, abs=1e-3)
    assert figures["settle_cycles"] == pytest.approx(11 - 10e-6 * f0, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(5.0, abs=1e-4)
    assert figures["peak_over_final"] == pytest.approx(1.25, rel=1e-3)
    assert figures["node_a_max_mv"] == pytest.approx(200.0, rel=5e-3)
    assert figures["dc_i_na"] == pytest.approx(30.0, abs=0.1)
    assert figures["dc_q_na"] == pytest.approx(-45.0, abs=0.1)
    assert figures["cint_v"] == pytest.approx(0.9, abs=1e-3)


def test_cli_drift(tmp_path, capsys):
    for name, f0 in [("drift_cold.dat", 197e3), ("drift_room.dat", 200e3),
                     ("drift_hot.dat", 201e3)]:
        t = time_grid(f0, 30)
        write_dat(tmp_path / name, t,
                  {"iout_i": 400e-9 * np.sin(2 * np.pi * f0 * t)})

    assert main(["drift", "--dir", str(tmp_path)]) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert list(figures) == ["f0_cold_khz", "f0_room_khz", "f0_hot_khz",
                             "f0_drift_pct"]
    assert figures["f0_cold_khz"] == pytest.approx(197.0, rel=1e-5)
    assert figures["f0_hot_khz"] == pytest.approx(201.0, rel=1e-5)
    assert figures["f0_drift_pct"] == pytest.approx(1.5, abs=1e-3)


# ---------------------------------------------------------------------------
# tune bench at codes 0 and 15
# ---------------------------------------------------------------------------

TUNE_START = 10e-6

# Code 0 settles as in the osc case. Code 15 bursts to 2.8 times its final
# amplitude and decays with 8 cycles, so cycle 32 is still 10.2 % high and
# cycle 33 is 9.0 % high.
TUNE_CASES = {
    "lo": {"file": "tune_lo.dat", "f0": 97e3, "cycles": 70, "seed": 13,
           "fundamental": 380e-9, "harmonics": {3: (0.02, 0.0)},
           "ipk_q": 395e-9, "dc": 30e-9, "dc_q": -20e-9, "lead": 91.5,
           "peak": 1.25, "decay": 2.0, "settled": 11,
           "tail": 150e-9, "ripple": 20e-9, "tail_max": 700e-9},
    "hi": {"file": "tune_hi.dat", "f0": 368.6e3, "cycles": 120, "seed": 14,
           "fundamental": 440e-9, "harmonics": {2: (0.01, 0.3), 3: (0.005, 1.2)},
           "ipk_q": 425e-9, "dc": -12e-9, "dc_q": 8e-9, "lead": 89.3,
           "peak": 2.8, "decay": 8.0, "settled": 33,
           "tail": 880e-9, "ripple": 60e-9, "tail_max": 3.4e-6},
}

TUNE_FIGURES = ["f0_lo_khz", "f0_hi_khz", "f0_ratio", "ipk_lo_na", "ipk_hi_na",
                "quad_lo_deg", "quad_hi_deg", "thd_lo_pct", "thd_hi_pct",
                "settle_lo_cycles", "settle_hi_cycles", "peak_lo", "peak_hi",
                "ipk_q_lo_na", "ipk_q_hi_na", "dc_i_lo_na", "dc_i_hi_na",
                "tail_lo_na", "tail_hi_na", "tail_max_lo_na", "tail_max_hi_na",
                "reach_lo", "reach_hi"]


def startup_envelope(count, peak, decay):
    """Growth by 1.6 per cycle for 9 cycles, then decay from peak to 1."""
    k = np.arange(count)
    return np.where(k < 9, 0.02 * 1.6 ** k,
                    1.0 + (peak - 1.0) * np.exp(-(k - 9) / decay))


def harmonic_shape(angle, harmonics):
    shape = np.sin(angle)
    for order, (level, phase) in harmonics.items():
        shape = shape + level * np.sin(order * angle + phase)
    return shape


def tune_record(case):
    f0, cycles = case["f0"], case["cycles"]
    t = time_grid(f0, cycles, seed=case["seed"])
    angle = 2 * np.pi * f0 * t
    index = np.minimum((t * f0).astype(int), cycles - 1)
    envelope = startup_envelope(cycles, case["peak"], case["decay"])[index]
    i = case["dc"] + case["fundamental"] * envelope * harmonic_shape(angle, case["harmonics"])
    q = case["dc_q"] + case["ipk_q"] * envelope * np.sin(angle + math.radians(case["lead"]))
    tail = case["tail"] + case["ripple"] * np.cos(2 * angle)
    tail_max = np.full_like(t, case["tail_max"])
    return t, {"iout_i": i, "iout_q": q, "itail": tail, "itail_max": tail_max}


# Loss conductance of a pair in weak to moderate inversion, rising as the
# square root of its tail, on a ramp that starts at zero as the deck's does
TAIL_SWEEP = np.arange(0.0, 6e-6 + 1e-12, 5e-9)


def loss_curve(tail):
    return 12e-3 * np.sqrt(tail)


def write_tail_sweep(directory, tail=TAIL_SWEEP, conductance=None):
    conductance = loss_curve(tail) if conductance is None else conductance
    t = np.linspace(0.0, 2.1e-3, tail.size)
    write_dat(directory / "tail_g.dat", t, {"itail_g": tail, "gloss": conductance})


def write_tune(directory, swap=False):
    for case in TUNE_CASES.values():
        t, columns = tune_record(case)
        if swap:
            columns = {**columns, "iout_i": columns["iout_q"], "iout_q": columns["iout_i"]}
        write_dat(directory / case["file"], t, columns)
    write_tail_sweep(directory)


def run_tune(directory, capsys):
    assert main(["tune", "--dir", str(directory)]) == 0
    return parse_figures(capsys.readouterr().out)


def test_cli_tune_names_and_ratio(tmp_path, capsys):
    write_tune(tmp_path)
    figures = run_tune(tmp_path, capsys)
    assert list(figures) == TUNE_FIGURES
    assert figures["f0_ratio"] == pytest.approx(3.8, rel=1e-5)


@pytest.mark.parametrize("code", ["lo", "hi"])
def test_cli_tune_known_answers(tmp_path, capsys, code):
    case = TUNE_CASES[code]
    write_tune(tmp_path)
    figures = run_tune(tmp_path, capsys)

    shape = harmonic_shape(np.linspace(0, 2 * np.pi, 100001), case["harmonics"])
    ipk = case["fundamental"] * np.ptp(shape) / 2
    thd_pct = 100 * math.hypot(*(level for level, _ in case["harmonics"].values()))

    # the harmonics move the rising crossing of IO_I away from the cycle start
    angle = np.linspace(-0.1, 0.1, 2001)
    shift = np.interp(0.0, harmonic_shape(angle, case["harmonics"]), angle) / (2 * np.pi)
    settle = case["settled"] + shift - TUNE_START * case["f0"]

    assert figures[f"f0_{code}_khz"] == pytest.approx(case["f0"] / 1e3, rel=1e-5)
    assert figures[f"ipk_{code}_na"] == pytest.approx(ipk * 1e9, rel=1e-3)
    assert figures[f"quad_{code}_deg"] == pytest.approx(case["lead"] - 90, abs=0.01)
    assert figures[f"thd_{code}_pct"] == pytest.approx(thd_pct, abs=1e-3)
    assert figures[f"settle_{code}_cycles"] == pytest.approx(settle, abs=1e-3)
    assert figures[f"peak_{code}"] == pytest.approx(case["peak"], rel=1e-3)
    assert figures[f"ipk_q_{code}_na"] == pytest.approx(case["ipk_q"] * 1e9, rel=1e-3)
    assert figures[f"dc_i_{code}_na"] == pytest.approx(case["dc"] * 1e9, abs=0.1)
    assert figures[f"tail_{code}_na"] == pytest.approx(case["tail"] * 1e9, rel=1e-3)
    assert figures[f"tail_max_{code}_na"] == pytest.approx(case["tail_max"] * 1e9, rel=1e-6)
    reach = math.sqrt(case["tail_max"] / case["tail"]) / 3
    assert figures[f"reach_{code}"] == pytest.approx(reach, rel=1e-3)


def test_cli_tune_swapped_pair_flips_quadrature(tmp_path, capsys):
    write_tune(tmp_path)
    forward = run_tune(tmp_path, capsys)
    write_tune(tmp_path, swap=True)
    swapped = run_tune(tmp_path, capsys)
    for code in TUNE_CASES:
        lead = forward[f"quad_{code}_deg"] + 90
        assert lead > 0
        assert swapped[f"quad_{code}_deg"] + 90 == pytest.approx(-lead, abs=0.01)


def test_tune_reach_is_a_conductance_ratio(tmp_path, capsys):
    # a conductance linear in the tail gives back the current ratio
    write_tune(tmp_path)
    write_tail_sweep(tmp_path, conductance=3e-3 * TAIL_SWEEP)
    figures = run_tune(tmp_path, capsys)
    for code, case in TUNE_CASES.items():
        assert figures[f"reach_{code}"] == pytest.approx(
            case["tail_max"] / (3 * case["tail"]), rel=1e-3)


def test_tune_rejects_missing_tail_sweep(tmp_path):
    write_tune(tmp_path)
    (tmp_path / "tail_g.dat").unlink()
    with pytest.raises(MeasureError, match="tail_g.dat: no such file"):
        tune(tmp_path)


def test_tune_rejects_tail_outside_sweep(tmp_path):
    # the code 15 limit of 3.4 uA lies beyond a sweep that stops at 2 uA
    write_tune(tmp_path)
    short = TAIL_SWEEP[TAIL_SWEEP <= 2e-6]
    write_tail_sweep(tmp_path, tail=short)
    with pytest.raises(MeasureError, match="outside the swept"):
        tune(tmp_path)


def test_tune_rejects_falling_ramp(tmp_path):
    write_tune(tmp_path)
    write_tail_sweep(tmp_path, tail=TAIL_SWEEP[::-1])
    with pytest.raises(MeasureError, match="not rising"):
        tune(tmp_path)


def test_tune_rejects_negative_conductance(tmp_path):
    write_tune(tmp_path)
    write_tail_sweep(tmp_path, conductance=-loss_curve(TAIL_SWEEP))
    with pytest.raises(MeasureError, match="not positive"):
        tune(tmp_path)


def test_tune_rejects_missing_q(tmp_path):
    write_tune(tmp_path)
    t, columns = tune_record(TUNE_CASES["hi"])
    write_dat(tmp_path / "tune_hi.dat", t, {name: value for name, value in columns.items()
                                             if name != "iout_q"})
    with pytest.raises(MeasureError, match="missing column iout_q"):
        tune(tmp_path)

    result = run_cli("tune", directory=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iout_q" in result.stderr


@pytest.mark.parametrize("cycles, message", [
    (30, "not settled"),
    (15, "rising crossings"),
])
def test_tune_rejects_truncated_record(tmp_path, cycles, message):
    # the code 15 burst is still decaying 30 cycles into the record
    write_tune(tmp_path)
    case = TUNE_CASES["hi"]
    t, columns = tune_record(case)
    kept = t <= cycles / case["f0"]
    write_dat(tmp_path / case["file"], t[kept],
              {name: values[kept] for name, values in columns.items()})
    with pytest.raises(MeasureError, match=message):
        tune(tmp_path)


def test_tune_rejects_record_cut_in_a_row(tmp_path):
    # cut inside the IO_I field, so the last row holds two fields of three
    write_tune(tmp_path)
    path = tmp_path / TUNE_CASES["lo"]["file"]
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    path.write_text("\n".join(lines[:middle] + [lines[middle][:30]]) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        tune(tmp_path)


@pytest.mark.parametrize("before, peak, final, expected", [
    (300e-9, 460e-9, 400e-9, 60.0),
    (400e-9, 280e-9, 300e-9, 20.0),
])
def test_cli_agc(tmp_path, capsys, before, peak, final, expected):
    f0 = 200e3
    _, _, series = step_series(before, peak, final)
    t = time_grid(f0, series.size, seed=10)
    t_step = 30.5 / f0
    cint = np.where(t < t_step, 1.0, 1.2) + 1e-3 * np.sin(4 * np.pi * f0 * t)
    write_dat(tmp_path / "agc.dat", t,
              {"iout_i": stepped_sine(t, f0, series), "v_cint": cint})

    assert main(["agc", "--dir", str(tmp_path), "--t-step", str(t_step)]) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert list(figures) == ["overshoot_pct", "ipk_i_na", "cint_v",
                             "cint_before_v"]
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["ipk_i_na"] == pytest.approx(final * 1e9, rel=1e-3)
    assert figures["cint_v"] == pytest.approx(1.2, abs=1e-5)
    assert figures["cint_before_v"] == pytest.approx(1.0, abs=1e-5)


RECOVERY_F0 = 200e3


def hold_wave(t, intervals, vdd=3.3):
    """HOLD at vdd inside each (start, stop) pair of cycle counts, else at VSS."""
    high = np.zeros(t.size, dtype=bool)
    for start, stop in intervals:
        high |= (t >= start / RECOVERY_F0) & (t < stop / RECOVERY_F0)
    return np.where(high, vdd, 0.0)


def write_recovery(directory, envelope, seed, holds=((0, 2.25), (31, 34)),
                   events="first 30.5\nsecond 60.5\n", cycles=81.5):
    """A record with event times given in cycles."""
    t = time_grid(RECOVERY_F0, cycles, seed=seed)
    write_dat(directory / "recovery.dat", t,
              {"iout_i": stepped_sine(t, RECOVERY_F0, envelope),
               "v_hold": hold_wave(t, holds)})
    lines = []
    for line in events.splitlines():
        name, cycles = line.split()
        lines.append(f"{name} {float(cycles) / RECOVERY_F0:.6e}")
    (directory / "recovery_events.dat").write_text("\n".join(lines) + "\n")


def run_recovery(tmp_path, capsys, envelope, seed, **record):
    write_recovery(tmp_path, envelope, seed, **record)
    assert main(["recovery", "--dir", str(tmp_path)]) == 0
    return parse_figures(capsys.readouterr().out)


def two_disturbances(first, second):
    """Both disturbances halve the amplitude, which returns with the given cycles."""
    envelope = []
    for k in range(82):
        if k < 31:
            envelope.append(400e-9)
        elif k < 61:
            envelope.append(400e-9 - 200e-9 * math.exp(-(k - 31) / first))
        else:
            envelope.append(400e-9 - 200e-9 * math.exp(-(k - 61) / second))
    return envelope


@pytest.mark.parametrize("first, second, recovered, worst_pct", [
    (15.0, 3.0, 0, 50 * math.exp(-19 / 15)),
    (3.0, 8.0, 0, 50 * math.exp(-10 / 8)),
    (3.0, 3.0, 1, 50 * math.exp(-10 / 3)),
])
def test_cli_recovery(tmp_path, capsys, first, second, recovered, worst_pct):
    envelope = two_disturbances(first, second)
    figures = run_recovery(tmp_path, capsys, envelope, seed=11)
    assert list(figures) == ["recovered", "recovery_worst_pct", "ipk_i_na",
                             "hold_power_up_us", "restart_hold_ratio",
                             "first_pct", "first_hold_us",
                             "second_pct", "second_hold_us"]
    assert figures["recovered"] == recovered
    assert figures["recovery_worst_pct"] == pytest.approx(worst_pct, abs=0.01)
    assert figures["first_pct"] == pytest.approx(50 * math.exp(-19 / first), abs=0.01)
    assert figures["second_pct"] == pytest.approx(50 * math.exp(-10 / second), abs=0.01)
    assert figures["ipk_i_na"] == pytest.approx(max(envelope[61:81]) * 1e9,
                                                rel=1e-3)


def test_cli_recovery_holds(tmp_path, capsys):
    # power-up hold of 2.25 cycles, one restart of 3 cycles after the first
    # disturbance and two of 1 and 2 cycles after the second
    holds = ((0, 2.25), (31, 34), (62, 63), (65, 67))
    envelope = two_disturbances(3.0, 3.0)
    figures = run_recovery(tmp_path, capsys, envelope, seed=15, holds=holds)
    period_us = 1e6 / RECOVERY_F0
    assert figures["hold_power_up_us"] == pytest.approx(2.25 * period_us, abs=0.2)
    assert figures["first_hold_us"] == pytest.approx(3 * period_us, abs=0.2)
    assert figures["second_hold_us"] == pytest.approx(3 * period_us, abs=0.2)
    assert figures["restart_hold_ratio"] == pytest.approx(3 / 2.25, rel=0.02)

    figures = run_recovery(tmp_path, capsys, envelope, seed=15, holds=((0, 2.25),))
    assert figures["first_hold_us"] == 0.0
    assert figures["second_hold_us"] == 0.0
    assert figures["restart_hold_ratio"] == 0.0


@pytest.mark.parametrize("holds, shortest", [
    (((0, 2.25), (31, 34), (62, 63.5)), 1.5),
    (((0, 2.25), (31, 32.5), (62, 65)), 1.5),
])
def test_cli_recovery_shortest_restart(tmp_path, capsys, holds, shortest):
    # the shorter restart sets the ratio, after either disturbance
    envelope = two_disturbances(3.0, 3.0)
    figures = run_recovery(tmp_path, capsys, envelope, seed=15, holds=holds)
    assert figures["restart_hold_ratio"] == pytest.approx(shortest / 2.25, rel=0.02)


def test_cli_recovery_dead_stretch(tmp_path, capsys):
    # the oscillation stops after the second disturbance and never returns
    envelope = [400e-9] * 61 + [0.0] * 21
    figures = run_recovery(tmp_path, capsys, envelope, seed=12)
    assert figures["recovered"] == 0
    assert figures["recovery_worst_pct"] == pytest.approx(100.0)
    assert figures["second_pct"] == pytest.approx(100.0)
    assert figures["ipk_i_na"] == 0.0


def test_cli_recovery_dying_stretch(tmp_path, capsys):
    # the oscillation returns after the first disturbance, then dies 8 cycles
    # before the second, and the second stretch is clean
    envelope = [400e-9] * 53 + [0.0] * 8 + [400e-9] * 40
    figures = run_recovery(tmp_path, capsys, envelope, seed=16, cycles=100.5)
    assert figures["recovered"] == 0
    assert figures["first_pct"] == pytest.approx(100.0)
    assert figures["second_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("events, message", [
    (None, "no such file"),
    ("", "no disturbance"),
    ("first 1.5e-4 second\n", "not a name and a time"),
    ("first 1.5e-4\nsecond 3.O2e-4\n", "cannot parse"),
    ("first 1.5e-4\nsecond nan\n", "not finite"),
    ("first 3.02e-4\nsecond 1.5e-4\n", "not increasing"),
    ("first 1.5e-4\nfirst 3.02e-4\n", "repeated"),
    ("first 1.5e-4\nsecond 9e-4\n", "outside the record"),
])
def test_cli_recovery_bad_events(tmp_path, events, message):
    write_recovery(tmp_path, two_disturbances(3.0, 3.0), seed=17)
    path = tmp_path / "recovery_events.dat"
    if events is None:
        path.unlink()
    else:
        path.write_text(events)
    result = run_cli("recovery", directory=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_recovery_bad_record(tmp_path):
    envelope = two_disturbances(3.0, 3.0)

    # no HOLD column
    write_recovery(tmp_path, envelope, seed=18)
    t = time_grid(RECOVERY_F0, 81.5, seed=18)
    write_dat(tmp_path / "recovery.dat", t,
              {"iout_i": stepped_sine(t, RECOVERY_F0, envelope)})
    result = run_cli("recovery", directory=tmp_path)
    assert result.returncode != 0
    assert "missing column v_hold" in result.stderr

    # HOLD still high at the first disturbance
    write_recovery(tmp_path, envelope, seed=18, holds=((0, 40),))
    result = run_cli("recovery", directory=tmp_path)
    assert result.returncode != 0
    assert "power-up hold lasts past the first disturbance" in result.stderr

    # HOLD never high
    write_recovery(tmp_path, envelope, seed=18, holds=())
    result = run_cli("recovery", directory=tmp_path)
    assert result.returncode != 0
    assert "HOLD never rises" in result.stderr

    # HOLD never high before the first disturbance
    write_recovery(tmp_path, envelope, seed=18, holds=((40, 42),))
    result = run_cli("recovery", directory=tmp_path)
    assert result.returncode != 0
    assert "no hold before the first disturbance" in result.stderr

    # record cut inside a row
    write_recovery(tmp_path, envelope, seed=18)
    path = tmp_path / "recovery.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-40] + [lines[-40][:25]]) + "\n")
    result = run_cli("recovery", directory=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "fields" in result.stderr


def test_cli_fails_on_bad_input(tmp_path):
    garbled = (CASES / "garbled_pair.dat").read_bytes()
    (tmp_path / "tune_lo.dat").write_bytes(garbled)
    (tmp_path / "tune_hi.dat").write_bytes(garbled)
    result = run_cli("tune", directory=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot parse" in result.stderr

    result = run_cli("drift", directory=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr

    result = run_cli("agc", "--t-step", "1e-4")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# ---------------------------------------------------------------------------
# largest loss tail against the DC-stability bound
# ---------------------------------------------------------------------------

def write_taillimit(directory, tail=1.4e-6, g_t=12e-6, g_2=15e-6, k_2=2.25, bias=200e-9):
    v = np.array([1.649, 1.651])
    write_dat(directory / "limit.dat", v,
              {"itail": np.full(2, -tail), "iloss": 5e-9 - g_t * (v - 1.65)}, "v-sweep")
    x = np.array([-2e-3, -1e-3, 0.0, 1e-3, 2e-3])
    write_dat(directory / "xport.dat", x,
              {"ix1": g_2 * x, "iz1": k_2 * g_2 * x, "ib": np.full(5, bias)}, "v-sweep")


def test_taillimit_known_answer(tmp_path):
    write_taillimit(tmp_path)
    figures = dict(taillimit(tmp_path))
    assert figures["tail_max_na"] == pytest.approx(1400, rel=1e-9)
    assert figures["tail_max_ib"] == pytest.approx(7.0, rel=1e-9)
    assert figures["gt_max_us"] == pytest.approx(12, rel=1e-6)
    assert figures["k2_g2_us"] == pytest.approx(2.25 * 15, rel=1e-6)
    assert figures["bound_ratio"] == pytest.approx(12 / (0.7 * 2.25 * 15), rel=1e-6)


def test_taillimit_ratio_follows_the_loss_not_its_sign(tmp_path):
    write_taillimit(tmp_path, g_t=-24e-6)
    assert dict(taillimit(tmp_path))["bound_ratio"] == pytest.approx(24 / (0.7 * 2.25 * 15), rel=1e-6)


def test_taillimit_rejects_a_negative_z1n_gain(tmp_path):
    write_taillimit(tmp_path, k_2=-2.25)
    with pytest.raises(MeasureError):
        taillimit(tmp_path)


def test_taillimit_rejects_missing_and_garbled(tmp_path):
    write_taillimit(tmp_path)
    (tmp_path / "xport.dat").unlink()
    with pytest.raises(MeasureError):
        taillimit(tmp_path)
    write_taillimit(tmp_path)
    text = (tmp_path / "limit.dat").read_text().replace("e-06", "e-0?6", 1)
    (tmp_path / "limit.dat").write_text(text)
    with pytest.raises(MeasureError):
        taillimit(tmp_path)
