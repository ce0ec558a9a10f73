// Behavioural two-port of lna_top about its operating point: both loops
// closed at node g, the pair's compression as a saturating cubic, input noise
// as a voltage and a current. Node voltages are signal swings; IN, s, x, a and g
// rest at 0 V and OUT rests at VDDO.

`include "disciplines.vams"
`include "constants.vams"

module lna_model(in, out, vddo, vss);
    inout in, out, vddo, vss;
    electrical in, out, vddo, vss;
    electrical gate, s, x, a, g, d, d2, f, sn, isn, vg1;

    // input admittance and noise
    parameter real c_in = 0.3e-12 from [0:inf);
    parameter real g_in = 1e-4 from [0:inf);
    parameter real r_isn = 150 from (0:inf);
    parameter real c_isn = 0.1e-12 from (0:inf);
    parameter real e_n = 0.5e-9 from [0:inf);
    parameter real i_n = 5e-12 from [0:inf);

    // input device and its cascode pole
    parameter real c_gs = 0.5e-12 from [0:inf);
    parameter real c_ga = 0.01e-12 from [0:inf);
    parameter real gm1 = 0.07 from (0:inf);
    parameter real gmb1 = 0.01 from [0:inf);
    parameter real f2 = 5e9 from (0:inf);
    parameter real f3 = 8e9 from (0:inf);
    parameter real fz = 3e9 from (0:inf);

    // node a and the level shifter to g
    parameter real r_a = 1e3 from (0:inf);
    parameter real c_a = 0.3e-12 from [0:inf);
    parameter real r_ls = 2e3 from (0:inf);
    parameter real c_ls = 1.5e-12 from [0:inf);
    parameter real c_gsh = 0.05e-12 from [0:inf);
    parameter real g_gsh = 1e-4 from [0:inf);
    parameter real c_gpr = 0.2e-12 from [0:inf);

    // pair: output, fold into s and shunt into x, one saturating cubic
    parameter real v_sat = 0.2 from (0:inf);
    parameter real gm_o = 0.015 from [0:inf);
    parameter real gm_f = 0.008 from [0:inf);
    parameter real f_f = 3e9 from (0:inf);
    parameter real gm_x = 0.008 from [0:inf);

    // output network
    parameter real r_o = 555 from (0:inf);
    parameter real g_o = 1e-4 from [0:inf);
    parameter real c_o = 0.3e-12 from [0:inf);
    parameter real r_sn = 44 from (0:inf);
    parameter real c_sn = 0.7e-12 from (0:inf);

    // series feedback at s and shunt feedback from x
    parameter real r_f = 4.3 from (0:inf);
    parameter real c_f = 30e-12 from [0:inf);
    parameter real c_s = 1e-12 from [0:inf);
    parameter real g_x = 1e-4 from [0:inf);
    parameter real c_x = 0.3e-12 from [0:inf);
    parameter real r_d1 = 217 from (0:inf);
    parameter real c_d1 = 0.25e-12 from [0:inf);
    parameter real r_d2 = 173 from (0:inf);
    parameter real c_g1 = 15e-12 from (0:inf);
    parameter real g_g1 = 1e-3 from [0:inf);

    real vgs, id1, u, pair;

    analog begin
        // input
        V(in, gate) <+ white_noise(e_n * e_n, "e_n");
        I(in, vss) <+ white_noise(i_n * i_n, "i_n");
        I(in, vss) <+ g_in * V(in, vss) + c_in * ddt(V(in, vss));
        I(in, isn) <+ c_isn * ddt(V(in, isn));
        I(isn, vss) <+ V(isn, vss) / r_isn;
        I(gate, s) <+ c_gs * ddt(V(gate, s));
        I(gate, a) <+ c_ga * ddt(V(gate, a));

        // input device with its body effect: source current at once, drain
        // current through the cascode's two poles and zero
        vgs = V(gate, s);
        id1 = gm1 * vgs - gmb1 * V(s, vss);
        I(s, vss) <+ -id1;
        I(d, vss) <+ V(d, vss) - id1 / gm1 + ddt(V(d, vss)) / (2 * `M_PI * f2);
        I(d2, vss) <+ V(d2, vss) - V(d, vss) + ddt(V(d2, vss)) / (2 * `M_PI * f3);
        I(a, vss) <+ gm1 * (V(d2, vss) + ddt(V(d2, vss)) / (2 * `M_PI * fz));

        // node a and the level shifter
        I(a, vss) <+ V(a, vss) / r_a + c_a * ddt(V(a, vss));
        I(a, g) <+ V(a, g) / r_ls + c_ls * ddt(V(a, g));
        I(g, vss) <+ g_gsh * V(g, vss) + (c_gsh + c_gpr) * ddt(V(g, vss));

        // pair: gm v (1 - v^2 / (3 v_sat^2)), held at its peak beyond v_sat
        u = V(g, vss) / v_sat;
        if (u > 1)
            u = 1;
        else if (u < -1)
            u = -1;
        pair = v_sat * (u - u * u * u / 3);

        // output
        I(out, vddo) <+ gm_o * pair;
        I(out, vddo) <+ V(out, vddo) * (1 / r_o + g_o) + c_o * ddt(V(out, vddo));
        I(out, sn) <+ V(out, sn) / r_sn;
        I(sn, vddo) <+ c_sn * ddt(V(sn, vddo));

        // series loop: replica current folded into s through the fold pole
        I(f, vss) <+ V(f, vss) - pair + ddt(V(f, vss)) / (2 * `M_PI * f_f);
        I(s, vss) <+ gm_f * V(f, vss);
        I(s, vss) <+ V(s, vss) / r_f + (c_f + c_s) * ddt(V(s, vss));

        // shunt loop: replica current into x, back to IN through RD1
        I(x, vss) <+ -gm_x * pair;
        I(x, vss) <+ g_x * V(x, vss) + c_x * ddt(V(x, vss));
        I(x, in) <+ V(x, in) / r_d1 + c_d1 * ddt(V(x, in));

        // RD2 returns to VG1, held by its decoupling and the bias buffer
        I(x, vg1) <+ V(x, vg1) / r_d2;
        I(vg1, vss) <+ g_g1 * V(vg1, vss) + c_g1 * ddt(V(vg1, vss));
    end
endmodule
