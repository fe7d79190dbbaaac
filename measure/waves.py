# ---------------------------------------------------------------------------
# waves.py  reading and handling of ngspice wrdata waveforms
# ---------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(Exception):
    """A figure cannot be measured from the data given."""


class NoOscillation(MeasureError):
    """The record, or the part of it asked for, holds no whole oscillation."""


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

def read(path, names, scale="time"):
    """Read a wrdata file and return its scale plus the named columns as arrays."""
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1)
            if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    header = [name.lower() for name in rows[0][1]]
    if header[0] != scale:
        raise MeasureError(f"{path}: first column is '{rows[0][1][0]}', "
                           f"expected {scale}")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in header")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    body = rows[1:]
    if len(body) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    width = len(header)
    for number, fields in body:
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"expected {width}")
    try:
        data = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        for number, fields in body:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: cannot parse "
                                       f"'{field}'") from None
        raise
    if not np.all(np.isfinite(data)):
        number = body[int(np.argmin(np.all(np.isfinite(data), axis=1)))][0]
        raise MeasureError(f"{path}:{number}: value is not finite")

    # ngspice repeats a time point exactly at breakpoints, keep the first
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        number = body[int(np.argmax(step < 0)) + 1][0]
        raise MeasureError(f"{path}:{number}: {scale} decreases")
    keep = np.concatenate([[True], step > 0])
    data = data[keep]
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two distinct {scale} points")

    waves = {scale: data[:, 0]}
    for name in names:
        waves[name] = data[:, header.index(name.lower())]
    return waves


# ---------------------------------------------------------------------------
# interpolation and averages
# ---------------------------------------------------------------------------

def interpolator(t, x, min_step):
    """Cubic spline through the samples, with near-coincident points merged."""
    # Time steps of a few attoseconds occur after breakpoints. A spline
    # through them turns tiny value noise into huge slopes and rings, so
    # every sample closer than min_step to its predecessor is dropped.
    keep = np.concatenate([[True], np.diff(t) >= min_step])
    if np.count_nonzero(keep) < 4:
        raise MeasureError("too few samples to interpolate")
    return CubicSpline(t[keep], x[keep])


def segment(t, x, start, stop):
    """Samples inside [start, stop] with interpolated end points."""
    if start < t[0] or stop > t[-1] or not start < stop:
        raise MeasureError(f"interval {start:.6g} s to {stop:.6g} s is not "
                           "inside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, x)], x[inside],
                             [np.interp(stop, t, x)]])
    return times, values


def mean_over(t, x, start, stop):
    """Time average of x from start to stop by the trapezoidal rule."""
    times, values = segment(t, x, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))

