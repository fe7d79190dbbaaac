# ---------------------------------------------------------------------------
# fit.py  model parameters from the block benches
# ---------------------------------------------------------------------------

import math
import os

import numpy as np
from scipy.optimize import curve_fit, least_squares

BOLTZMANN_Q = 8.617333262e-5    # V/K


class FitError(RuntimeError):
    pass


def table(folder, name):
    path = os.path.join(folder, name)
    try:
        data = np.genfromtxt(path, names=True)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if data.size < 3 or any(not np.all(np.isfinite(data[column])) for column in data.dtype.names):
        raise FitError(f"{path}: empty or not finite")
    return data


def slope_at_zero(x, y):
    centre = int(np.argmin(np.abs(x)))
    if centre == 0 or centre == len(x) - 1:
        raise FitError("sweep does not pass through zero")
    return float((y[centre + 1] - y[centre - 1]) / (x[centre + 1] - x[centre - 1]))


def single_pole(f, h):
    """Gain and time constant of g / (1 + j w tau) that equal h at f."""
    inverse = 1.0 / h
    if inverse.real <= 0:
        raise FitError(f"path lags more than 90 degrees at {f:.0f} Hz")
    gain = 1.0 / inverse.real
    tau = inverse.imag * gain / (2 * math.pi * f)
    return float(gain), float(max(tau, 0.0))


def at(f, values, frequency):
    """Complex value of a logarithmic AC sweep at one frequency."""
    x = np.log(f)
    return complex(np.interp(math.log(frequency), x, values.real),
                   np.interp(math.log(frequency), x, values.imag))


def oscillation(f, y_aa, y_ab, y_ba, y_bb):
    """Frequency and loss at which the two-node admittance has a root on the
    imaginary axis, with the loss conductance across node A."""
    loss = y_ab * y_ba / y_bb - y_aa
    sign = np.sign(loss.imag)
    change = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if change.size == 0:
        raise FitError("no oscillation frequency inside the AC sweep")
    i = change[0]
    x = np.log(f)
    root = math.exp(x[i] + (x[i + 1] - x[i]) * loss.imag[i] / (loss.imag[i] - loss.imag[i + 1]))
    return root, float(np.interp(math.log(root), x, loss.real))


# ---------------------------------------------------------------------------
# EX-CCCII cells, DC
# ---------------------------------------------------------------------------

def cells(folder):
    data = table(folder, "cells.dat")
    v = data[data.dtype.names[0]]
    g_1 = slope_at_zero(v, data["ax2"])
    g_x2 = slope_at_zero(v, data["bx2"])

    # sinh scale from the XC1 X2 current over the whole sweep
    current = data["ax2"] - np.interp(0.0, v, data["ax2"])
    model = lambda x, scale: g_1 * scale * np.sinh(x / scale)
    (v_s,), _ = curve_fit(model, v, current, p0=[0.05])

    return {
        "g_1":     g_1,
        "v_s":     float(abs(v_s)),
        "k_dc":    slope_at_zero(v, data["az2n"]) / g_1,
        "k_2":     slope_at_zero(v, data["bz1n"]) / slope_at_zero(v, data["bx1"]),
        "k_r":     slope_at_zero(v, data["bzr"]) / g_x2,
    }


# ---------------------------------------------------------------------------
# Drawn core, admittances at A and B
# ---------------------------------------------------------------------------

def core(folder, g_1, k_2):
    drive_a = table(folder, "core_a.dat")
    drive_b = table(folder, "core_b.dat")
    f = drive_a["frequency"]

    def column(data, name):
        return data[name + "_re"] + 1j * data[name + "_im"]

    y_aa = column(drive_a, "ya")
    y_ba = column(drive_a, "yb")
    y_ab = column(drive_b, "ya")
    y_bb = column(drive_b, "yb")
    out_i = column(drive_b, "ii")
    out_q = column(drive_b, "iq")

    # every path is matched in gain and phase at the small-signal f0
    f0, loss = oscillation(f, y_aa, y_ab, y_ba, y_bb)
    w0 = 2 * math.pi * f0
    y_aa, y_ab, y_ba, y_bb = (at(f, y, f0) for y in (y_aa, y_ab, y_ba, y_bb))
    out_i, out_q = at(f, out_i, f0), at(f, out_q, f0)

    k_g_1, tau_k = single_pole(f0, y_ba)
    k_2_g_2, tau_2 = single_pole(f0, -y_ab - g_1)
    g_2 = k_2_g_2 / k_2
    node_b = y_bb + y_ba
    i_gain, tau_i = single_pole(f0, out_i)
    q_gain, tau_q = single_pole(f0, out_q / y_ba)

    return {
        "f0_linear": f0,
        "g_t_linear": loss,
        "c_a":   y_aa.imag / w0,
        "g_a":   y_aa.real - g_1,
        "c_b":   node_b.imag / w0,
        "g_b":   node_b.real,
        "k":     k_g_1 / g_1,
        "tau_k": tau_k,
        "g_2":   g_2,
        "tau_2": tau_2,
        "k_i":   i_gain / g_2,
        "tau_i": tau_i,
        "k_q":   q_gain,
        "tau_q": tau_q,
    }


# ---------------------------------------------------------------------------
# Loss pair, integrator and rectifier
# ---------------------------------------------------------------------------

LOSS_TAIL = 300e-9       # tail of the loss-pair sweep in the loop deck
RECT_PEAK = 157e-9       # rectifier input amplitude in the loop deck
I_SOFT = 5e-9            # corner of each clamp, as i_soft of the model


def softplus(x, soft=I_SOFT):
    return 0.5 * (x + np.sqrt(x * x + soft * soft))


def trim(v_cint, i_spec, v_th, v_t):
    """Trim device from weak to strong inversion (EKV interpolation)."""
    x = np.clip((v_cint - v_th) / (2 * v_t), -60, 60)
    return i_spec * np.log1p(np.exp(x)) ** 2


def tail(demand, i_lim, soft=I_SOFT):
    """Net demand of the summing diode, which cannot go below zero, through
    the one limit at the tail sink's gate."""
    net = softplus(demand, soft)
    return 0.5 * (net + i_lim - np.sqrt((net - i_lim) ** 2 + soft * soft))


def logged(text, name):
    """A value that the loop deck printed as 'name = value'."""
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) >= 2 and parts[0].strip() == name:
            try:
                value = float(parts[1].split()[0])
            except (IndexError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise FitError(f"{name} in the loop deck's log is not a number")
            return value
    raise FitError(f"{name} missing from the loop deck's log")


def loop(folder, temp):
    ut = BOLTZMANN_Q * (temp + 273.15)

    loss = table(folder, "loss.dat")
    v = loss[loss.dtype.names[0]]
    model = lambda x, amplitude, n, offset: amplitude * np.tanh(x / (2 * n * ut)) + offset
    (amplitude, n_loss, _), _ = curve_fit(model, v, -loss["iloss"], p0=[LOSS_TAIL, 1.5, 0.0])

    integrator = table(folder, "integrator.dat")
    i_rect = integrator[integrator.dtype.names[0]]
    points = int(np.argmax(i_rect[1:] < i_rect[:-1])) + 1
    if points < 3 or i_rect.size % points:
        raise FitError("integrator sweep is not a full grid")
    i_rect = i_rect.reshape(-1, points)
    v_cint = integrator["cint_v"].reshape(i_rect.shape)
    tail_dc = -integrator["itail"].reshape(i_rect.shape)
    charge = -integrator["icint"].reshape(i_rect.shape)

    a_r, i_c0 = np.polyfit(i_rect.ravel(), charge.ravel(), 1)
    i_c0 = -i_c0

    ripple = table(folder, "ripple.dat")
    f = ripple["frequency"]
    h = -(ripple["tail_re"] + 1j * ripple["tail_im"])
    # gain at the lowest frequency, pole where the phase reaches 45 degrees
    k_p = float(h[0].real)
    phase = -np.unwrap(np.angle(h))
    if phase[0] > 0.1 or phase[-1] < math.pi / 4:
        raise FitError("ripple filter phase does not pass 45 degrees")
    pole = math.exp(np.interp(math.pi / 4, phase, np.log(f)))
    tau_pf = 1 / (2 * math.pi * pole)

    # static tail against the rectified current and C_int, leaving out the
    # points with no demand, where the sweep cannot see the sum
    active = tail_dc > 5e-9
    largest = float(tail_dc.max())

    def static(p, x, vc):
        i_0, i_spec, v_t, v_th, i_lim, k_fa, i_fa = p
        attack = k_fa * softplus(x - i_fa * 1e-9)
        demand = i_0 * 1e-9 + k_p * x + trim(vc, i_spec * 1e-9, v_th, v_t) + attack
        return tail(demand, i_lim * 1e-9)

    residual = lambda p: (static(p, i_rect[active], v_cint[active]) - tail_dc[active]) * 1e9
    start = [-100.0, 50.0, 0.04, 0.6, largest * 1e9, 8.0, 200.0]
    lower = [-np.inf, 1e-3, 0.01, -np.inf, 0.0, 0.0, -np.inf]
    result = least_squares(residual, start, x_scale=[100, 50, 0.01, 0.1, 300, 2, 50],
                           bounds=(lower, np.inf))
    if not result.success:
        raise FitError(f"tail fit failed: {result.message}")
    i_0, i_spec, v_t, v_th, i_lim, k_fa, i_fa = (float(value) for value in result.x)

    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    values = {name: logged(text, name) for name in ("v_lvl", "cint_f", "rect_avg")}

    # DC servo of the rectifier: decay of the output after a DC step at 20 us
    servo = table(folder, "servo.dat")
    t, out = servo["time"], servo["iservo"]
    excess = np.abs(out - np.interp(19e-6, t, out))
    peak = int(np.argmax(np.where(t > 20e-6, excess, 0)))
    after = (t > t[peak]) & (excess > 0.2 * excess[peak])
    after &= np.cumsum(~after & (t > t[peak])) == 0
    if np.count_nonzero(after) < 5:
        raise FitError("servo step response too short to fit")
    slope = np.polyfit(t[after], np.log(excess[after]), 1)[0]
    if slope >= 0:
        raise FitError("servo does not remove the DC step")
    tau_servo = -1.0 / slope

    # C_int starts at LVL of the start-up block, and the model counts it from there
    v_start = values["v_lvl"]

    return {
        "g_loss": float(amplitude / LOSS_TAIL),
        "n_loss": float(n_loss),
        "g_rect": values["rect_avg"] / (2 / math.pi * RECT_PEAK),
        "tau_servo": float(tau_servo),
        "a_r":    float(a_r),
        "i_c0":   float(i_c0),
        "c_int":  values["cint_f"],
        "k_p":    k_p,
        "tau_pf": tau_pf,
        "i_0":    i_0 * 1e-9,
        "i_spec": i_spec * 1e-9,
        "v_on":   v_start - v_th,
        "v_t":    v_t,
        "i_lim":  i_lim * 1e-9,
        "k_fa":   k_fa,
        "i_fa":   i_fa * 1e-9,
        "tail_fit_rms_na": float(np.sqrt(np.mean(result.fun ** 2))),
        "tail_fit_max_na": float(np.max(np.abs(result.fun))),
        "v_start": v_start,
        "i_start": float(trim(v_start, i_spec * 1e-9, v_th, v_t)),
    }
