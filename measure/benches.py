# ---------------------------------------------------------------------------
# benches.py  figures of each testbench from its data files
# ---------------------------------------------------------------------------

import math
import os
from typing import NamedTuple

import numpy as np

from .waves import MeasureError, NoOscillation, mean_over, read
from .sine import (CYCLES, Window, amplitude, crossings, cycle_amplitudes,
                   overshoot, quadrature_error, settling, thd, window)

CURRENT_FLOOR     = 1e-9    # A, smallest output swing taken as oscillation
RECOVERY_BAND     = 10.0    # %, allowed amplitude error after a disturbance
RECOVERY_CYCLES   = 10      # cycles compared before and after a disturbance
TAIL_RAMP_FLOOR   = 1e-9    # A, the forced tail's ramp is read from here up


def worst(values, target=None):
    """Value furthest from target, or the smallest value without a target."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to compare")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("value is not finite")
    if target is None:
        return min(values)
    return max(values, key=lambda value: abs(value - target))


def load(directory, name, columns, scale="time"):
    return read(os.path.join(directory, name), columns, scale)


# ---------------------------------------------------------------------------
# free-running oscillator
# ---------------------------------------------------------------------------

class Outputs(NamedTuple):
    """Settled and start-up figures of IO_I and IO_Q from one run."""
    win: Window
    win_q: Window
    quadrature_deg: float
    ipk_i: float
    ipk_q: float
    thd_i: float
    settle_cycles: float
    peak_over_final: float


def outputs(t, i, q, t_start):
    win = window(t, i, CURRENT_FLOOR)
    win_q = window(t, q, CURRENT_FLOOR)
    settle_cycles, peak_over_final = settling(t, i, win, t_start)
    return Outputs(win, win_q,
                   quadrature_error(t, i, q, win),
                   amplitude(t, i, win),
                   amplitude(t, q, win_q),
                   thd(t, i, win),
                   settle_cycles, peak_over_final)


def osc(directory, t_start=10e-6, vmid=1.65):
    waves = load(directory, "osc.dat", ["iout_i", "iout_q", "idd", "v_a", "v_cint"])
    t = waves["time"]
    run = outputs(t, waves["iout_i"], waves["iout_q"], t_start)
    node_a = np.abs(waves["v_a"][t >= t_start] - vmid)

    return [
        ("f0_khz",          run.win.f0 / 1e3),
        ("quad_err_deg",    run.quadrature_deg),
        ("ipk_i_na",        run.ipk_i * 1e9),
        ("ipk_q_na",        run.ipk_q * 1e9),
        ("thd_i_pct",       run.thd_i * 100),
        ("settle_cycles",   run.settle_cycles),
        ("idd_ua",          mean_over(t, waves["idd"], run.win.start, run.win.stop) * 1e6),
        ("peak_over_final", run.peak_over_final),
        ("node_a_max_mv",   float(np.max(node_a)) * 1e3),
        ("dc_i_na",         run.win.dc * 1e9),
        ("dc_q_na",         run.win_q.dc * 1e9),
        ("cint_v",          mean_over(t, waves["v_cint"], run.win.start, run.win.stop)),
    ]


# ---------------------------------------------------------------------------
# tuning range and temperature drift
# ---------------------------------------------------------------------------

def windowed_iout(directory, name):
    waves = load(directory, name, ["iout_i"])
    t, i = waves["time"], waves["iout_i"]
    return t, i, window(t, i, CURRENT_FLOOR)


def f0_of(directory, name):
    return windowed_iout(directory, name)[2].f0


def f0_and_amplitude(directory, name):
    t, i, win = windowed_iout(directory, name)
    return win.f0, amplitude(t, i, win)


def tune_run(directory, name, t_start):
    waves = load(directory, name, ["iout_i", "iout_q", "itail", "itail_max"])
    run = outputs(waves["time"], waves["iout_i"], waves["iout_q"], t_start)
    return run, settled_tails(waves["time"], waves["itail"], waves["itail_max"], run.win)


def settled_tails(t, tail, tail_max, win):
    """Settled loss tail and the largest tail over the settled window."""
    settled = mean_over(t, tail, win.start, win.stop)
    largest = mean_over(t, tail_max, win.start, win.stop)
    if settled <= 0 or largest <= 0:
        raise MeasureError("settled or largest tail is not positive")
    return settled, largest


def loss_conductance(directory):
    """Loss conductance of the pair against its tail current, from the ramp."""
    sweep = load(directory, "tail_g.dat", ["itail_g", "gloss"])
    ramp = sweep["itail_g"] > TAIL_RAMP_FLOOR
    tail, conductance = sweep["itail_g"][ramp], sweep["gloss"][ramp]
    if tail.size < 2 or np.any(np.diff(tail) <= 0):
        raise MeasureError("tail ramp is not rising")
    if np.any(conductance <= 0):
        raise MeasureError("loss conductance is not positive")
    return tail, conductance


def tail_reach(curve, settled, largest):
    """Loss conductance at the largest tail over three times the settled one."""
    tail, conductance = curve
    for value in (settled, largest):
        if not tail[0] <= value <= tail[-1]:
            raise MeasureError(f"tail {value:.3g} A outside the swept "
                               f"{tail[0]:.3g} to {tail[-1]:.3g} A")
    return float(np.interp(largest, tail, conductance)
                 / (3 * np.interp(settled, tail, conductance)))


def tune(directory, t_start=10e-6):
    low, (tail_lo, tail_max_lo) = tune_run(directory, "tune_lo.dat", t_start)
    high, (tail_hi, tail_max_hi) = tune_run(directory, "tune_hi.dat", t_start)
    curve = loss_conductance(directory)
    reach_lo = tail_reach(curve, tail_lo, tail_max_lo)
    reach_hi = tail_reach(curve, tail_hi, tail_max_hi)
    return [
        ("f0_lo_khz",        low.win.f0 / 1e3),
        ("f0_hi_khz",        high.win.f0 / 1e3),
        ("f0_ratio",         high.win.f0 / low.win.f0),
        ("ipk_lo_na",        low.ipk_i * 1e9),
        ("ipk_hi_na",        high.ipk_i * 1e9),
        ("quad_lo_deg",      low.quadrature_deg),
        ("quad_hi_deg",      high.quadrature_deg),
        ("thd_lo_pct",       low.thd_i * 100),
        ("thd_hi_pct",       high.thd_i * 100),
        ("settle_lo_cycles", low.settle_cycles),
        ("settle_hi_cycles", high.settle_cycles),
        ("peak_lo",          low.peak_over_final),
        ("peak_hi",          high.peak_over_final),
        ("ipk_q_lo_na",      low.ipk_q * 1e9),
        ("ipk_q_hi_na",      high.ipk_q * 1e9),
        ("dc_i_lo_na",       low.win.dc * 1e9),
        ("dc_i_hi_na",       high.win.dc * 1e9),
        ("tail_lo_na",       tail_lo * 1e9),
        ("tail_hi_na",       tail_hi * 1e9),
        ("tail_max_lo_na",   tail_max_lo * 1e9),
        ("tail_max_hi_na",   tail_max_hi * 1e9),
        ("reach_lo",         reach_lo),
        ("reach_hi",         reach_hi),
    ]


def drift(directory):
    cold = f0_of(directory, "drift_cold.dat")
    room = f0_of(directory, "drift_room.dat")
    hot = f0_of(directory, "drift_hot.dat")
    deviation = worst([(cold - room) / room * 100, (hot - room) / room * 100],
                      target=0.0)
    return [
        ("f0_cold_khz",  cold / 1e3),
        ("f0_room_khz",  room / 1e3),
        ("f0_hot_khz",   hot / 1e3),
        ("f0_drift_pct", abs(deviation)),
    ]


# ---------------------------------------------------------------------------
# amplitude loop step and recovery
# ---------------------------------------------------------------------------

def agc(directory, t_step):
    waves = load(directory, "agc.dat", ["iout_i", "v_cint"])
    t, i, cint = waves["time"], waves["iout_i"], waves["v_cint"]

    win = window(t, i, CURRENT_FLOOR)
    starts, ends, amplitudes = cycle_amplitudes(t, i, win)
    edges = crossings(t, i, win)
    edges = edges[edges <= t_step]
    if edges.size < CYCLES + 1:
        raise MeasureError(f"only {max(edges.size - 1, 0)} cycles before the "
                           f"step, {CYCLES} needed")

    return [
        ("overshoot_pct", overshoot(starts, ends, amplitudes, t_step)),
        ("ipk_i_na",      amplitude(t, i, win) * 1e9),
        ("cint_v",        mean_over(t, cint, win.start, win.stop)),
        ("cint_before_v", mean_over(t, cint, edges[-CYCLES - 1], edges[-1])),
    ]


def recovery(directory, events_name="recovery_events.dat"):
    cases = disturbances(os.path.join(directory, events_name))
    names = [name for name, _ in cases]
    events = [time for _, time in cases]
    waves = load(directory, "recovery.dat", ["iout_i", "v_hold"])
    t, i = waves["time"], waves["iout_i"]
    if events[0] <= t[0] or events[-1] >= t[-1]:
        raise MeasureError("disturbance time outside the record")

    # Each stretch is judged on its own last cycles, so the spikes of a
    # disturbance and the DC shift of a VMID step do not set its window.
    bounds = [t[0]] + events + [t[-1]]
    stretches = [last_cycles(t, i, start, stop) for start, stop in zip(bounds, bounds[1:])]
    if stretches[0] is None:
        raise MeasureError("no oscillation before the first disturbance")
    reference = float(np.mean(stretches[0]))

    deviations = [100.0 if amplitudes is None else worst((amplitudes - reference) / reference * 100, target=0.0)
                  for amplitudes in stretches[1:]]
    worst_pct = abs(worst(deviations, target=0.0))

    final = t >= events[-1]
    ipk = 0.0
    if stretches[-1] is not None:
        ipk = amplitude(t[final], i[final], window(t[final], i[final], CURRENT_FLOOR)) * 1e9

    intervals = holds(t, waves["v_hold"])
    if intervals[0][0] >= events[0]:
        raise MeasureError("no hold before the first disturbance")
    if intervals[0][1] >= events[0]:
        raise MeasureError("the power-up hold lasts past the first disturbance")
    restarts = [sum(stop - start for start, stop in intervals if low <= start < high)
                for low, high in zip(bounds[1:], bounds[2:])]

    # Every restart must hold at least as long as the power-up. A bench whose
    # disturbances restart nothing reads 0, since its rail kicks must trip.
    power_up = intervals[0][1] - intervals[0][0]
    restarted = [hold for hold in restarts if hold > 0]
    hold_ratio = min(restarted) / power_up if restarted else 0.0

    results = [
        ("recovered",          1 if worst_pct <= RECOVERY_BAND else 0),
        ("recovery_worst_pct", worst_pct),
        ("ipk_i_na",           ipk),
        ("hold_power_up_us",   power_up * 1e6),
        ("restart_hold_ratio", hold_ratio),
    ]
    for name, deviation, hold in zip(names, deviations, restarts):
        results += [(f"{name}_pct", abs(deviation)), (f"{name}_hold_us", hold * 1e6)]
    return results


def disturbances(path):
    """Names and times of the disturbances, one pair a line, as the deck writes them."""
    try:
        with open(path, encoding="ascii") as stream:
            lines = [line.split() for line in stream.read().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise MeasureError(f"{path}: no disturbance listed")

    cases = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != 2 or not fields[0].isidentifier():
            raise MeasureError(f"{path}: entry {number} is not a name and a time")
        try:
            time = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: cannot parse '{fields[1]}'") from None
        if not math.isfinite(time):
            raise MeasureError(f"{path}: time of {fields[0]} is not finite")
        cases.append((fields[0], time))

    names = [name for name, _ in cases]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated disturbance name")
    times = [time for _, time in cases]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: disturbance times are not increasing")
    return cases


def holds(t, hold):
    """Start and end of every interval with HOLD above half its peak."""
    high = hold > 0.5 * np.max(hold)
    if not np.any(high):
        raise MeasureError("HOLD never rises")
    edges = np.flatnonzero(high[1:] != high[:-1]) + 1
    starts = list(t[edges[high[edges]]])
    stops = list(t[edges[~high[edges]]])
    if high[0]:
        starts.insert(0, t[0])
    if len(stops) < len(starts):
        stops.append(t[-1])
    return list(zip(starts, stops))


def last_cycles(t, x, start, stop):
    """Per-cycle amplitudes of the last cycles before stop, or None where the oscillation died."""
    inside = (t >= start) & (t <= stop)
    t, x = t[inside], x[inside]
    try:
        win = window(t, x, CURRENT_FLOOR, RECOVERY_CYCLES)
    except NoOscillation:
        return None
    starts, ends, amplitudes = cycle_amplitudes(t, x, win)
    return amplitudes[ends <= win.stop + 1e-12][-RECOVERY_CYCLES:]


# ---------------------------------------------------------------------------
# largest loss tail against the DC-stability bound
# ---------------------------------------------------------------------------

# The constant term k G1 (k2 G2 - Gt) of the core turns negative once the
# loss conductance passes k2 G2; the loop keeps 30% below it.
BOUND_MARGIN = 0.7


def slope(x, y):
    if x.size < 2 or np.ptp(x) <= 0:
        raise MeasureError("sweep has fewer than two distinct points")
    return float((y[-1] - y[0]) / (x[-1] - x[0]))


def taillimit(directory):
    limit = load(directory, "limit.dat", ["itail", "iloss"], "v-sweep")
    port = load(directory, "xport.dat", ["ix1", "iz1", "ib"], "v-sweep")

    tail = float(np.mean(np.abs(limit["itail"])))
    loss = abs(slope(limit["v-sweep"], limit["iloss"]))
    g_2 = abs(slope(port["v-sweep"], port["ix1"]))
    k_2 = slope(port["ix1"], port["iz1"])
    bias = abs(float(port["ib"][port["ib"].size // 2]))
    if tail <= 0 or g_2 <= 0 or bias <= 0 or k_2 <= 0:
        raise MeasureError("tail, X1 conductance, Z1N gain or bias is not positive")

    return [
        ("tail_max_na",   tail * 1e9),
        ("tail_max_ib",   tail / bias),
        ("gt_max_us",     loss * 1e6),
        ("k2_g2_us",      k_2 * g_2 * 1e6),
        ("bound_ratio",   loss / (BOUND_MARGIN * k_2 * g_2)),
    ]
