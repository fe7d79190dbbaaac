# ---------------------------------------------------------------------------
# sine.py  frequency, phase, amplitude and distortion of sampled sines
# ---------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np

from .waves import MeasureError, NoOscillation, interpolator, mean_over, segment

CYCLES            = 20      # whole cycles in the analysis window
POINTS_PER_CYCLE  = 256     # uniform resampling density
HARMONICS         = 10      # highest harmonic in the distortion fit
HYSTERESIS        = 0.02    # re-arm level of the crossing detector, of amplitude
SETTLE_BAND       = 0.10    # settled amplitude band, of the final amplitude
MIN_STEP          = 1e-3    # merged sample spacing, of a period


class Window(NamedTuple):
    """The last whole cycles of a record, delimited by rising crossings."""
    start: float
    stop: float
    cycles: int
    dc: float
    hysteresis: float

    @property
    def f0(self):
        return self.cycles / (self.stop - self.start)


# ---------------------------------------------------------------------------
# zero crossings and the analysis window
# ---------------------------------------------------------------------------

def rising_crossings(t, x, hysteresis=0.0):
    """Times where x rises through zero, found by linear interpolation."""
    # A crossing only counts once x has been below -hysteresis since the
    # previous one, so chatter around zero does not split a cycle.
    below = x < 0
    up = np.flatnonzero(below[:-1] & ~below[1:])
    low = np.where(x <= -hysteresis, np.arange(x.size), -1)
    last_low = np.maximum.accumulate(low)[up]
    previous = np.concatenate([[-1], up[:-1]])
    up = up[last_low > previous]
    fraction = -x[up] / (x[up + 1] - x[up])
    return t[up] + fraction * (t[up + 1] - t[up])


def window(t, x, floor, cycles=CYCLES):
    """Locate the last whole cycles of x, failing when x does not oscillate."""
    half = t >= 0.5 * (t[0] + t[-1])
    dc = mean_over(t, x, t[half][0], t[-1])
    swing = np.ptp(x[half])
    if swing < floor:
        raise NoOscillation(f"no oscillation (peak-to-peak {swing:.3g} below "
                           f"{floor:.3g})")
    hysteresis = HYSTERESIS * swing / 2

    # second pass with the DC level of the whole-cycle window itself
    for _ in range(2):
        found = rising_crossings(t, x - dc, hysteresis)
        if found.size < cycles + 1:
            raise NoOscillation(f"only {found.size} rising crossings, "
                               f"{cycles + 1} needed")
        start, stop = found[-cycles - 1], found[-1]
        dc = mean_over(t, x, start, stop)

    result = Window(float(start), float(stop), cycles, dc, hysteresis)
    period = 1 / result.f0
    if t[-1] - stop > 2 * period:
        raise NoOscillation(f"oscillation stops {t[-1] - stop:.3g} s before "
                           "the end of the record")
    _, values = segment(t, x, start, stop)
    if np.ptp(values) < floor:
        raise NoOscillation("no oscillation in the analysis window")
    return result


def frequency(t, x, floor, cycles=CYCLES):
    """Frequency from the last whole cycles of x, in Hz."""
    return window(t, x, floor, cycles).f0


def crossings(t, x, win):
    """Rising crossings of x over the whole record at the window DC level."""
    return rising_crossings(t, x - win.dc, win.hysteresis)


# ---------------------------------------------------------------------------
# resampling and harmonic fits
# ---------------------------------------------------------------------------

def resample(t, x, win, points_per_cycle=POINTS_PER_CYCLE):
    """Uniform samples of x over the window, end point excluded."""
    period = 1 / win.f0
    lo = max(np.searchsorted(t, win.start) - 3, 0)
    hi = min(np.searchsorted(t, win.stop) + 3, t.size)
    spline = interpolator(t[lo:hi], x[lo:hi], MIN_STEP * period)
    count = win.cycles * points_per_cycle
    times = win.start + (win.stop - win.start) * np.arange(count) / count
    return times, spline(times)


def harmonics(t, x, win, order=HARMONICS):
    """Complex amplitudes of harmonics 1 to order, with cosine phase at start."""
    times, values = resample(t, x, win)
    angle = 2 * np.pi * win.f0 * (times - win.start)
    columns = [np.ones_like(angle)]
    for k in range(1, order + 1):
        columns += [np.cos(k * angle), np.sin(k * angle)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), values,
                                   rcond=None)[0]
    cosine = coefficients[1::2]
    sine = coefficients[2::2]
    # x = a cos(wt) + b sin(wt) = |a - jb| cos(wt + arg(a - jb))
    return cosine - 1j * sine


def phase_deg(t, x, win):
    """Phase of the fundamental of x relative to the window start, degrees."""
    return math.degrees(np.angle(harmonics(t, x, win, order=1)[0]))


def wrap_deg(angle):
    """Angle wrapped to (-180, 180] degrees."""
    return 180.0 - (180.0 - angle) % 360.0


def quadrature_error(t, i, q, win):
    """Phase of q minus phase of i, less 90 degrees, both on the window of i."""
    return wrap_deg(phase_deg(t, q, win) - phase_deg(t, i, win)) - 90.0


def amplitude(t, x, win):
    """Half the peak-to-peak of x over the window."""
    _, values = resample(t, x, win)
    return float(np.ptp(values) / 2)


def thd(t, x, win, order=HARMONICS):
    """Total harmonic distortion from harmonics 2 to order, as a fraction."""
    magnitude = np.abs(harmonics(t, x, win, order))
    if magnitude[0] == 0:
        raise MeasureError("fundamental is zero")
    return float(np.sqrt(np.sum(magnitude[1:] ** 2)) / magnitude[0])


# ---------------------------------------------------------------------------
# cycle-by-cycle envelope
# ---------------------------------------------------------------------------

def cycle_amplitudes(t, x, win, t_start=None):
    """Start, end and half peak-to-peak of every whole cycle after t_start."""
    edges = crossings(t, x, win)
    if t_start is not None:
        edges = edges[edges > t_start]
    if edges.size < 2:
        raise MeasureError("no whole cycle after the start time")

    period = 1 / win.f0
    lo = max(np.searchsorted(t, edges[0]) - 3, 0)
    hi = min(np.searchsorted(t, edges[-1]) + 3, t.size)
    spline = interpolator(t[lo:hi], x[lo:hi], MIN_STEP * period)
    fraction = np.linspace(0.0, 1.0, POINTS_PER_CYCLE + 1)
    starts, ends = edges[:-1], edges[1:]
    grid = starts[:, None] + (ends - starts)[:, None] * fraction
    values = spline(grid)
    return starts, ends, np.ptp(values, axis=1) / 2


def settling(t, x, win, t_start, cycles=CYCLES):
    """Settling time in cycles at f0 and envelope peak over final amplitude."""
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"start time {t_start:.6g} s is outside the record")
    starts, _, amplitudes = cycle_amplitudes(t, x, win, t_start)
    if amplitudes.size < cycles:
        raise MeasureError(f"only {amplitudes.size} cycles after the start "
                           f"time, {cycles} needed")
    final = float(np.mean(amplitudes[-cycles:]))

    outside = np.flatnonzero(np.abs(amplitudes - final) > SETTLE_BAND * final)
    if outside.size and outside[-1] == amplitudes.size - 1:
        raise MeasureError("amplitude has not settled at the end of the record")
    first = outside[-1] + 1 if outside.size else 0
    settle_cycles = (starts[first] - t_start) * win.f0
    return float(settle_cycles), float(np.max(amplitudes) / final)


def overshoot(starts, ends, amplitudes, t_step, cycles=10):
    """Overshoot of a per-cycle amplitude series after a step, in percent."""
    before = amplitudes[ends <= t_step]
    after = amplitudes[starts >= t_step]
    if before.size < cycles:
        raise MeasureError(f"only {before.size} cycles before the step, "
                           f"{cycles} needed")
    if after.size < cycles:
        raise MeasureError(f"only {after.size} cycles after the step, "
                           f"{cycles} needed")
    initial = float(np.mean(before[-cycles:]))
    final = float(np.mean(amplitudes[-cycles:]))
    change = final - initial
    if abs(change) < 0.01 * abs(initial):
        raise MeasureError("no amplitude step seen")

    # the peak is taken in the direction of the step, so this works both ways
    peak = after[np.argmax(np.sign(change) * (after - final))]
    return 100.0 * max(0.0, float((peak - final) / change))
