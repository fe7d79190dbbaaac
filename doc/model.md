# Verilog-A model

## 1 Equations

The model (model/thaquadexciter.va, module `thaquadexciter_model`) is the
two node equations of the core with small-signal voltages on nodes A and B
taken against VMID:

    C_A dvA/dt = -i_X1 + k2 z2 - i_loss(vA) - g_A vA
    C_B dvB/dt = -k z1 - g_B vB
    i_X1 = G1 Vs sinh((vA - vB)/Vs)      X2 of exccii_a, from A to B
    i_X2 = G2 Vs sinh(vB/Vs)             X ports of exccii_b, to VMID

Each mirror path is one pole: z1 follows i_X1 with tau_k (Z2N of exccii_a),
z2 follows i_X2 with tau_2 (Z1N of exccii_b), zi follows i_X2 with tau_i (the
X2 mirror of exccii_b, which feeds IO_I = kI zi and the rectifier) and zq
follows the Z2N current with tau_q (the Q replica chain, IO_Q = kQ zq). The
loss pair draws g_loss I_tail tanh(vA/(2 n_loss UT)) from node A.

The amplitude loop follows the circuit. The DC servo of the rectifier
removes the mean of kR zi with the time constant tau_servo, and the
rectifier gives g_rect times the magnitude of what is left. Every sink and
source of the loop works into one summing diode, and the tail sink copies
the net demand up to a single limit:

    D      = I_0 + Kp I_pf + S + F
    I_tail = min(max(D, 0), L)

Here I_pf is the rectified current through the ripple filter (tau_pf),
F = K_fa max(0, I_rect - I_fa) is the fast attack, I_0 is the feed-forward
less both offsets, and L is the limit source at the gate of the tail sink.
Both clamps and the fast attack have a corner of i_soft (5 nA). The trim
device runs from weak into strong inversion over the codes, so the trim
follows the EKV interpolation

    S = I_spec ln^2(1 + exp((V_cint + V_on)/(2 V_t)))

with V_cint counted from the start level LVL of the start-up block and V_on
the height of LVL above the threshold of the trim device. C_int charges
with a_r I_rect - I_c0. OpenVAF models are continuous in time, so the
start-up block (hold, release timer, seed, watchdogs, arm and its timeout,
servo release) is not modelled, and neither are the start boost of codes 8
to 15 and the start share of the fast attack, which the loop deck holds off.
The model starts from a seed of 3.4 mV on node A with C_int at LVL.

## 2 Parameters

The model bench (`python3 -m model bench`, a command bench of the sign-off)
takes every parameter from block benches at the same corner, at codes 0, 4
and 15, with the core extracted from the layout:

| Deck | Blocks | Parameters |
|---|---|---|
| benches/model_cells.sp | bias_mirror, exccii_a, exccii_b, DC sweep of Y with every port held at VMID | Vs, k2, kR, G1 |
| benches/model_core.sp | bias_mirror, extracted core, loss pair with its tail off, rectifier, host loads, A and B driven in turn (AC) | C_A, C_B, g_A, g_B, k, tau_k, G2, tau_2, kI, tau_i, kQ, tau_q |
| benches/model_loop.sp | loss pair, amp_integrator with C_int, startup held released, rectifier at 200 kHz and under a DC step | g_loss, n_loss, Kp, tau_pf, I_0, I_spec, V_on, V_t, L, K_fa, I_fa, a_r, I_c0, C_int, g_rect, tau_servo |

The AC entries are matched in gain and phase at the small-signal f0 of the
measured two-node admittance, so each path keeps its lag there, and the
VMID source impedance of 1 kohm, which moves VMID with the X currents,
stays inside G2 and the node conductances. Between the three codes every
parameter is interpolated, quadratic in log(Ib), after scaling by the power
of Ib that it follows (conductances and currents Ib, time constants 1/Ib,
gains and capacitances none), so the moderate inversion of the top codes is
kept.

The loop deck sweeps the rectified current from 10 to 400 nA and C_int
from 0.3 to 1.5 V in steps of 25 mV. This holds LVL of every code and
corner (0.57 to 0.93 V in the runs below) and the limit with margin. Kp and tau_pf are taken from
the AC response of the tail at 100 nA rectified, with C_int where the tail
is a third of its largest, so that neither clamp is near. I_0, I_spec,
V_t, the threshold, L, K_fa and I_fa are fitted together to the static tail
wherever it exceeds 5 nA. LVL is read from the start-up block in the same
deck, with its IREF on the deck's IREF and HOLD low, and V_on is LVL less
the fitted threshold.

The table below gives the parameters at code 4 from the model bench at each
corner on 1766d88 (`signoff sim`, block benches on the extracted core).

| Parameter | Meaning | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1/G1 (kohm) | Rx of exccii_a | 66.6 | 69.8 | 64.3 |
| 1/G2 (kohm) | Rx of exccii_b, VMID source included | 70.4 | 73.7 | 68.1 |
| Vs (mV) | sinh scale of the X stages | 34.4 | 28.5 | 40.1 |
| k | Z2N gain of exccii_a | 0.612 | 0.612 | 0.612 |
| tau_k (ns) | Z2N path | 64.9 | 68.8 | 63.2 |
| k2 | Z1N gain of exccii_b | 2.256 | 2.261 | 2.255 |
| tau_2 (ns) | Y buffer and Z1N path | 143 | 151 | 138 |
| kI, kQ, kR | output and rectifier gains | 5.11, 6.26, 1.98 | 5.12, 6.20, 1.98 | 5.12, 6.38, 1.98 |
| tau_i, tau_q (ns) | I mirror, Q replica chain | 298, 308 | 314, 322 | 291, 305 |
| C_A, C_B (pF) | C1 and C2 with node parasitics | 16.50, 10.54 | 18.10, 11.39 | 14.90, 9.69 |
| n_loss | slope factor of the loss pair | 1.56 | 1.67 | 1.50 |
| Kp | proportional gain | 2.10 | 2.13 | 2.09 |
| tau_pf (us) | ripple filter | 8.3 | 7.5 | 9.1 |
| I_0 (nA) | feed-forward less the offsets | -145 | -128 | -160 |
| K_fa | fast attack gain | 8.51 | 7.44 | 9.12 |
| L (nA) | limit of the tail | 1408 | 1151 | 1642 |
| V_t (mV) | slope of the trim device | 40.6 | 34.2 | 47.3 |
| LVL (V) | start level of C_int | 0.744 | 0.805 | 0.679 |
| S at LVL (nA) | trim at the start level | 334 | 225 | 435 |
| C_int (pF) | integrator capacitance | 2.23 | 2.44 | 2.01 |
| tau_servo (us) | DC servo of the rectifier | 5.7 | 7.0 | 4.8 |

Since that run the limit of the tail has gone from 7 to 11 Ib, the start
level to 0.95 BIASOK less 0.16 IREF, and the rectifier bias of codes 8 to 15
has doubled. The model bench fits both again in
every sign-off run, and writes the fits of each corner to fits.json in its
run folder.

The static tail fit is taken over 40 rectified currents and 49 levels of
C_int. It leaves 2.3, 5.7 and 15 nA rms at codes 0, 4 and 15 at tt, and at
most 18 nA rms at the other corners. The largest errors (27, 43 and 87 nA
at tt) sit on the knee of the fast attack at codes 0 and 4 and just under
the limit at code 15. Kp stays within 2.09 to 2.13 at every code and
corner.

## 3 Agreement with the extracted core

The model bench also runs the whole circuit on transistors, with the core
extracted, at codes 0, 4 and 15 (the decks of the tune and osc benches), and
compares f0 in the settled window. The table gives the figures of the same
runs as section 2. Rows model_f0, model_f0_code_0 and model_f0_code_15 hold
each error within 3% at every corner.

| Corner | Code 0, model / extracted core (kHz) | Code 4 | Code 15 | Error at 0, 4, 15 (%) |
|---|---|---|---|---|
| tt | 102.9 / 104.0 | 189.5 / 191.4 | 395.4 / 394.8 | -1.04, -1.00, +0.15 |
| ss_cold | 91.6 / 93.0 | 167.3 / 169.3 | 346.2 / 346.5 | -1.47, -1.19, -0.08 |
| ff_hot | 116.0 / 116.9 | 213.9 / 215.5 | 446.0 / 444.1 | -0.80, -0.78, +0.42 |

The settled IO_I of the model at code 4 is 388.8, 381.6 and 387.5 nA at tt,
ss_cold and ff_hot, against 400.8, 387.3 and 406.9 nA of the transistors in
the same runs. At code 15 the model settles 10 to 16% under the transistors
(381.6 against 437.3 nA at tt). `make sweep-tune` runs the same bench at
every corner and writes doc/sweep_tune.csv and doc/sweep_tune.png.

## 4 Limits

The model has no mismatch and no offsets, so it gives no output DC, and its
THD holds only the sinh, tanh and ripple terms, not the kickback of the
rectifier input (design failure notes, entry 31). The start-up block is
left out, so the start-up peak and the settling of the model do not stand
for the circuit. The loss pair is fitted at a tail of 300 nA, and its
transconductance per unit tail is 22% lower at 900 nA (loop deck at tt).
At code 15 the model settles on about 540 nA of tail against 882 nA in the
circuit (tune bench at tt on 1766d88), with C_int 60 to 85 mV under LVL.
Its oscillation falls to between 2 and 40 nA near 100 us before the
integrator restores it by 230 us. Supply enters only through the block benches at the
corner's own supply.
