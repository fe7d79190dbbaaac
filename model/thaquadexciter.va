// ---------------------------------------------------------------------------
// thaquadexciter.va  behavioural model of the quadrature exciter
// ---------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module thaquadexciter_model(a, b, cint, io_i, io_q, ref);
    inout a, b, cint, io_i, io_q, ref;
    electrical a, b, cint, io_i, io_q, ref;

    // path states, in uA so that the solver tolerances suit them
    electrical z1, z2, zi, zq, zs, pf;

    // nodes A and B, capacitance from the core's AC bench
    parameter real c_a    = 16.5e-12 from (0:inf);
    parameter real c_b    = 10.5e-12 from (0:inf);
    parameter real g_a    = 0.0;
    parameter real g_b    = 0.0;

    // X stages, 1/Rx and sinh scale
    parameter real g_1    = 15e-6 from (0:inf);
    parameter real g_2    = 14e-6 from (0:inf);
    parameter real v_s    = 32e-3 from (0:inf);

    // Z gains and path poles
    parameter real k      = 0.6 from (0:inf);
    parameter real tau_k  = 65e-9 from [0:inf);
    parameter real k_2    = 2.2 from (0:inf);
    parameter real tau_2  = 140e-9 from [0:inf);
    parameter real k_i    = 5.0;
    parameter real tau_i  = 300e-9 from [0:inf);
    parameter real k_q    = 6.0;
    parameter real tau_q  = 100e-9 from [0:inf);
    parameter real k_r    = 2.0 from (0:inf);

    // loss pair
    parameter real g_loss = 1.0 from (0:inf);
    parameter real n_loss = 1.5 from (0:inf);

    // amplitude loop
    parameter real g_rect = 1.0 from (0:inf);
    parameter real tau_servo = 10e-6 from (0:inf);
    parameter real i_0    = 0.0;
    parameter real k_p    = 2.0 from [0:inf);
    parameter real tau_pf = 8e-6 from (0:inf);
    parameter real k_fa   = 8.5 from [0:inf);
    parameter real i_fa   = 200e-9;
    parameter real i_spec = 60e-9 from (0:inf);
    parameter real v_on   = 0.19;
    parameter real v_t    = 40e-3 from (0:inf);
    parameter real i_lim  = 2.2e-6 from (0:inf);
    parameter real a_r    = 0.01 from (0:inf);
    parameter real i_c0   = 1e-9;
    parameter real c_int  = 2.2e-12 from (0:inf);
    parameter real i_soft = 5e-9 from (0:inf);

    real ut, i_x1, i_x2, i_loss, i_rect, trim, attack, demand, tail, over;

    analog begin
        ut = $vt;

        // X2 of XC1 from A to B, and the X ports of XC2 against VMID
        i_x1 = g_1 * v_s * sinh((V(a) - V(b)) / v_s);
        i_x2 = g_2 * v_s * sinh(V(b) / v_s);

        // one pole for each mirror path
        I(z1) <+ V(z1) - 1e6 * i_x1;
        I(z1) <+ ddt(tau_k * V(z1));
        I(z2) <+ V(z2) - 1e6 * i_x2;
        I(z2) <+ ddt(tau_2 * V(z2));
        I(zi) <+ V(zi) - 1e6 * i_x2;
        I(zi) <+ ddt(tau_i * V(zi));
        I(zq) <+ V(zq) + k * V(z1);
        I(zq) <+ ddt(tau_q * V(zq));

        // DC servo ahead of the rectifier, so that only AC is detected
        I(zs) <+ V(zs) - k_r * V(zi);
        I(zs) <+ ddt(tau_servo * V(zs));

        // rectifier, ripple filter and fast attack
        i_rect = g_rect * abs(k_r * V(zi) - V(zs)) * 1e-6;
        I(pf) <+ V(pf) - 1e6 * i_rect;
        I(pf) <+ ddt(tau_pf * V(pf));
        over   = i_rect - i_fa;
        attack = k_fa * 0.5 * (over + sqrt(over * over + i_soft * i_soft));

        // trim device from weak to strong inversion, V(cint) from the start level
        trim   = i_spec * pow(ln(1 + limexp((V(cint) + v_on) / (2 * v_t))), 2);

        // net demand in the summing diode, then the limit at the tail sink
        demand = i_0 + k_p * V(pf) * 1e-6 + trim + attack;
        demand = 0.5 * (demand + sqrt(demand * demand + i_soft * i_soft));
        tail   = 0.5 * (demand + i_lim - sqrt(pow(demand - i_lim, 2) + i_soft * i_soft));

        // integrator, V(cint) counted from the start level
        I(cint) <+ ddt(c_int * V(cint));
        I(cint) <+ -(a_r * i_rect - i_c0);

        // loss pair across C1
        i_loss = g_loss * tail * tanh(V(a) / (2 * n_loss * ut));

        // node equations
        I(a) <+ ddt(c_a * V(a)) + g_a * V(a) + i_x1 - k_2 * V(z2) * 1e-6 + i_loss;
        I(b) <+ ddt(c_b * V(b)) + g_b * V(b) + k * V(z1) * 1e-6;

        // outputs into the host load at VMID
        I(ref, io_i) <+ k_i * V(zi) * 1e-6;
        I(ref, io_q) <+ k_q * V(zq) * 1e-6;
    end
endmodule
