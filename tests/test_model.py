# ---------------------------------------------------------------------------
# test_model.py  fits and interpolation of the Verilog-A model
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.waves import MeasureError
from model import card, fit
from model.__main__ import Log, figures, table
from model.run import SimulationError


def test_single_pole_known_answer():
    f = 200e3
    h = 9e-6 / (1 + 1j * 2 * math.pi * f * 65e-9)
    gain, tau = fit.single_pole(f, h)
    assert gain == pytest.approx(9e-6, rel=1e-9)
    assert tau == pytest.approx(65e-9, rel=1e-9)


def test_single_pole_rejects_lag_past_90_degrees():
    with pytest.raises(fit.FitError):
        fit.single_pole(200e3, -1e-6 - 1e-6j)


def test_tail_limit_known_answer():
    i_lim = 1.4e-6
    assert fit.tail(400e-9, i_lim) == pytest.approx(400e-9, abs=0.1e-9)
    assert fit.tail(3e-6, i_lim) == pytest.approx(i_lim, abs=0.1e-9)
    assert fit.tail(-300e-9, i_lim) == pytest.approx(0.0, abs=0.1e-9)
    # at the corner the tail is half a clamp corner under the limit
    assert fit.tail(i_lim, i_lim) == pytest.approx(i_lim - fit.I_SOFT / 2, abs=0.01e-9)


def test_trim_from_weak_to_strong_inversion():
    i_spec, v_th, v_t = 60e-9, 0.6, 0.04
    assert fit.trim(v_th, i_spec, v_th, v_t) == pytest.approx(i_spec * math.log(2) ** 2)
    # a decade for every v_t ln 10 well under the threshold
    weak = fit.trim(np.array([0.0, v_t * math.log(10)]), i_spec, v_th, v_t)
    assert weak[1] / weak[0] == pytest.approx(10, rel=5e-3)
    # square law well above it
    strong = fit.trim(np.array([1.2, 1.4]), i_spec, v_th, v_t)
    assert strong[1] / strong[0] == pytest.approx((0.8 / 0.6) ** 2, rel=0.02)


def test_loop_log_needs_the_start_level():
    assert fit.logged("v_lvl = 7.43e-01\n", "v_lvl") == pytest.approx(0.743)
    with pytest.raises(fit.FitError, match="v_lvl"):
        fit.logged("cint_f = 2.2e-12\nv_lvl = nothing\n", "v_lvl")


def two_node(f, c_a, c_b, g_1, k, k_2_g_2):
    s = 2j * math.pi * f
    y_aa = s * c_a + g_1
    y_ab = -g_1 - k_2_g_2 + 0 * s
    y_ba = k * g_1 + 0 * s
    y_bb = s * c_b - k * g_1
    return y_aa, y_ab, y_ba, y_bb


def test_oscillation_of_ideal_core():
    # s^2 C1 C2 + s[(G1 + Gt) C2 - k G1 C1] + k G1 (k2 G2 - Gt) = 0
    c_a, c_b, g_1, k, k_2_g_2 = 16e-12, 8e-12, 15e-6, 0.6, 34e-6
    f = np.logspace(4, 6.5, 400)
    f0, loss = fit.oscillation(f, *two_node(f, c_a, c_b, g_1, k, k_2_g_2))
    g_t = g_1 * (k * c_a / c_b - 1)
    expected = math.sqrt(k * g_1 * (k_2_g_2 - g_t) / (c_a * c_b)) / (2 * math.pi)
    assert loss == pytest.approx(g_t, rel=2e-3)
    assert f0 == pytest.approx(expected, rel=2e-3)


def test_oscillation_needs_a_root_in_the_sweep():
    f = np.logspace(4, 4.5, 50)
    with pytest.raises(fit.FitError):
        fit.oscillation(f, *two_node(f, 16e-12, 8e-12, 15e-6, 0.6, 34e-6))


def test_interpolation_through_bench_codes():
    fits = {}
    for code in (0, 4, 15):
        ib = card.bias(code)
        fits[code] = {name: 1.0 + code for name in card.MODEL_PARAMETERS}
        fits[code]["g_1"] = ib / 0.0334 * (1 - 0.1 * code / 15)
        fits[code]["tau_k"] = 13e-15 / ib
    for code in (0, 4, 15):
        mid = card.interpolate(fits, code)
        assert mid["g_1"] == pytest.approx(fits[code]["g_1"], rel=1e-9)
        assert mid["k"] == pytest.approx(fits[code]["k"], rel=1e-9)
    # between the codes, g_1 follows Ib and tau its inverse
    assert card.interpolate(fits, 9)["g_1"] / card.bias(9) == pytest.approx(
        1 / 0.0334 * (1 - 0.06), rel=0.02)
    assert card.interpolate(fits, 9)["tau_k"] * card.bias(9) == pytest.approx(13e-15, rel=1e-9)


def test_card_rejects_missing_parameter():
    parameters = {name: 1.0 for name in card.MODEL_PARAMETERS}
    del parameters["k_2"]
    with pytest.raises(ValueError, match="k_2"):
        card.card(parameters)


def test_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(fit.FitError):
        fit.table(str(tmp_path), "cells.dat")
    (tmp_path / "cells.dat").write_text("vsweep ax2\n0 1\n1 nan\n2 3\n")
    with pytest.raises(fit.FitError):
        fit.table(str(tmp_path), "cells.dat")


# ---------------------------------------------------------------------------
# Figures of the bench
# ---------------------------------------------------------------------------

NOMINAL = {"g_1": 20e-6, "g_2": 12.5e-6, "k": 0.6, "k_2": 2.26, "k_i": 5.0, "k_q": 6.0,
           "k_r": 2.0, "c_a": 16.5e-12, "c_b": 10.5e-12, "tau_k": 65e-9, "tau_2": 140e-9}


def test_figures_known_answer():
    model = {0: (101e3, 400e-9), 4: (198e3, 410e-9), 15: (309e3, 420e-9)}
    transistors = {0: (100e3, 1e-9), 4: (200e3, 1e-9), 15: (300e3, 1e-9)}
    measured, missing = figures(NOMINAL, model, transistors)
    values = dict(measured)
    assert missing == []
    assert values["f0_err_lo_pct"] == pytest.approx(1.0)
    assert values["f0_err_pct"] == pytest.approx(-1.0)
    assert values["f0_err_hi_pct"] == pytest.approx(3.0)
    assert values["rx1_kohm"] == pytest.approx(50.0)
    assert values["k_2"] == pytest.approx(2.26)


def test_figures_keep_the_fits_when_an_oscillator_dies():
    # k2 at 1.0: neither the model nor the transistors oscillate
    measured, missing = figures({**NOMINAL, "k_2": 1.0}, {}, {})
    values = dict(measured)
    assert values["k_2"] == pytest.approx(1.0)
    assert "f0_err_pct" in missing and "f0_err_lo_pct" in missing
    assert "f0_err_hi_pct" in missing and "f0_transistor_khz" in missing
    assert not any(name.startswith("f0_err") for name in values)


def test_figures_reject_garbled_results():
    model = {0: (101e3, 400e-9), 4: (198e3, 410e-9), 15: (309e3, math.nan)}
    transistors = {0: (0.0, 1e-9), 4: (math.nan, 1e-9), 15: (300e3, 1e-9)}
    partial = {name: value for name, value in NOMINAL.items() if name != "c_a"}
    measured, missing = figures(partial, model, transistors)
    values = dict(measured)
    assert {"f0_err_pct", "f0_err_lo_pct", "f0_transistor_khz", "c_a_pf"} <= set(missing)
    assert values["f0_err_hi_pct"] == pytest.approx(3.0)
    assert "ipk_model_na" in values


def test_log_fails_the_run_only_on_a_simulation():
    log = Log()

    def raising(error):
        raise error

    assert log.attempt("fit", raising, fit.FitError("no root")) is None
    assert log.attempt("measure", raising, MeasureError("no oscillation")) is None
    assert not log.failed
    assert log.attempt("deck", raising, SimulationError("ngspice")) is None
    assert log.failed
    assert len(log.misses) == 3
    with pytest.raises(KeyError):
        log.attempt("bug", raising, KeyError("k_2"))


def test_table_rejects_a_code_without_model_f0(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    rows = ["code,f0_model_khz,f0_transistor_khz,ipk_model_na,ipk_transistor_na"]
    rows += [f"{code},{'' if code == 4 else 200.0},,400.0," for code in range(16)]
    (folder / "sweep.csv").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="code 4"):
        table(str(tmp_path), str(tmp_path / "sweep"))


def transistor_run(monkeypatch, amplitude):
    import model.__main__ as bench
    monkeypatch.setattr(bench, "simulate", lambda *args: None)
    monkeypatch.setattr(bench, "f0_and_amplitude", lambda folder, name: (190e3, amplitude))
    return bench.run_transistors(None, "unused", 4)


def test_transistor_run_keeps_a_live_oscillator(monkeypatch):
    assert transistor_run(monkeypatch, 400e-9) == (190e3, 400e-9)


def test_transistor_run_rejects_a_dying_oscillator(monkeypatch):
    with pytest.raises(MeasureError):
        transistor_run(monkeypatch, 1e-9)
