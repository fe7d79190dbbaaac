# ---------------------------------------------------------------------------
# card.py  model card of the Verilog-A model from fitted parameters
# ---------------------------------------------------------------------------

import math

# parameters of the Verilog-A module, in the order of its source
MODEL_PARAMETERS = [
    "c_a", "c_b", "g_a", "g_b", "g_1", "g_2", "v_s",
    "k", "tau_k", "k_2", "tau_2", "k_i", "tau_i", "k_q", "tau_q", "k_r",
    "g_loss", "n_loss",
    "g_rect", "tau_servo", "i_0", "k_p", "tau_pf", "k_fa", "i_fa", "i_spec", "v_on", "v_t",
    "i_lim",
    "a_r", "i_c0", "c_int",
]

# how each parameter scales with the bias when it is interpolated over code
CURRENT_LIKE = {"g_a", "g_b", "g_1", "g_2", "i_0", "i_spec", "i_lim", "i_fa", "i_c0"}
TIME_LIKE = {"tau_k", "tau_2", "tau_i", "tau_q"}


def bias(code):
    return (4 + code) * 25e-9


def interpolate(fits, code):
    """Parameters at any code from the benches at three codes, quadratic in
    log(Ib) of each parameter scaled by its expected power of Ib, so that the
    moderate inversion at the top codes is kept."""
    codes = sorted(fits)
    if len(codes) != 3:
        raise ValueError("interpolation needs three codes")
    x = [math.log(bias(c)) for c in codes]
    u = math.log(bias(code))
    weights = []
    for i in range(3):
        w = 1.0
        for j in range(3):
            if j != i:
                w *= (u - x[j]) / (x[i] - x[j])
        weights.append(w)

    result = {}
    for name in MODEL_PARAMETERS:
        power = 1 if name in CURRENT_LIKE else -1 if name in TIME_LIKE else 0
        scaled = [fits[c][name] / bias(c) ** power for c in codes]
        value = sum(w * s for w, s in zip(weights, scaled))
        result[name] = value * bias(code) ** power
    return result


def card(parameters, name="exciter"):
    missing = [p for p in MODEL_PARAMETERS if p not in parameters]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    lines = [f".model {name} thaquadexciter_model"]
    lines += [f"+ {p:<7} = {float(parameters[p]):.6g}" for p in MODEL_PARAMETERS]
    return "\n".join(lines) + "\n"
