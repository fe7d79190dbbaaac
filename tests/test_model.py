# ---------------------------------------------------------------------------
# test_model.py  fits and interpolation of the Verilog-A model
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import card, fit


def test_single_pole_known_answer():
    f = 200e3
    h = 9e-6 / (1 + 1j * 2 * math.pi * f * 65e-9)
    gain, tau = fit.single_pole(f, h)
    assert gain == pytest.approx(9e-6, rel=1e-9)
    assert tau == pytest.approx(65e-9, rel=1e-9)


def test_single_pole_rejects_lag_past_90_degrees():
    with pytest.raises(fit.FitError):
        fit.single_pole(200e3, -1e-6 - 1e-6j)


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
