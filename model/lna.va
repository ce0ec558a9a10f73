// Behavioural two-port of lna_top about its operating point: both loops
// closed at node g, second- and third-order terms in the input device, node a
// and each path of the pair, input noise as a voltage and a current. Node
// voltages are signal swings; IN, s, x, a and g rest at 0 V and OUT rests at
// VDDO.

`include "disciplines.vams"
`include "constants.vams"

module lna_model(in, out, vddo, vss);
    inout in, out, vddo, vss;
    electrical in, out, vddo, vss;
    electrical gate, s, x, a, g, d, d2, f, sn, isn, vg1, vd;
    electrical w1, wa, wd, wg;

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
    parameter real c_ls = 3.6e-12 from [0:inf);
    parameter real c_gsh = 0.05e-12 from [0:inf);
    parameter real g_gsh = 1e-4 from [0:inf);
    parameter real c_gpr = 0.2e-12 from [0:inf);

    // pair: OUT and VDDO sides, fold into s and shunt into x, limited at v_sat
    parameter real v_sat = 0.2 from (0:inf);
    parameter real gm_o = 0.015 from [0:inf);
    parameter real gm_v = -0.01;
    parameter real gm_f = 0.008 from [0:inf);
    parameter real f_f = 3e9 from (0:inf);
    parameter real gm_x = 0.008 from [0:inf);

    // output network
    parameter real r_o = 555 from (0:inf);
    parameter real g_o = 1e-4 from [0:inf);
    parameter real c_o = 0.3e-12 from [0:inf);
    parameter real r_sn = 44 from (0:inf);
    parameter real c_sn = 0.7e-12 from (0:inf);
    parameter real r_vo = 40 from (0:inf);
    parameter real c_vo = 2e-12 from (0:inf);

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

    // second- and third-order terms of each control y and its derivative w
    // (scaled by f_w): c2 y^2 + c2w y w + c2ww w^2 + c3 y^3 + c3w y^2 w, in
    // amperes for the input device, node a and the current from IN to a, in
    // volts of g for the pair paths
    parameter real f_w = 1.2e9 from (0:inf);
    parameter real m1_c2 = 0;
    parameter real m1_c2w = 0;
    parameter real m1_c2ww = 0;
    parameter real m1_c3 = 0;
    parameter real m1_c3w = 0;
    parameter real a_c2 = 0;
    parameter real a_c2w = 0;
    parameter real a_c2ww = 0;
    parameter real a_c3 = 0;
    parameter real a_c3w = 0;
    parameter real gd_c2 = 0;
    parameter real gd_c2w = 0;
    parameter real gd_c2ww = 0;
    parameter real gd_c3 = 0;
    parameter real gd_c3w = 0;
    parameter real vddo_c2 = 0;
    parameter real vddo_c2w = 0;
    parameter real vddo_c2ww = 0;
    parameter real vddo_c3 = 0;
    parameter real vddo_c3w = 0;
    parameter real out_c2 = 0;
    parameter real out_c2w = 0;
    parameter real out_c2ww = 0;
    parameter real out_c3 = 0;
    parameter real out_c3w = 0;
    parameter real fold_c2 = 0;
    parameter real fold_c2w = 0;
    parameter real fold_c2ww = 0;
    parameter real fold_c3 = 0;
    parameter real fold_c3w = 0;
    parameter real shunt_c2 = 0;
    parameter real shunt_c2w = 0;
    parameter real shunt_c2ww = 0;
    parameter real shunt_c3 = 0;
    parameter real shunt_c3w = 0;

    // the input stage's terms act on controls bounded here, which keeps the
    // model finite under large drive and leaves the second- and third-order
    // terms unchanged
    localparam real v_bound = 0.25;

    analog function real terms;
        input y, w, c2, c2w, c2ww, c3, c3w;
        real y, w, c2, c2w, c2ww, c3, c3w;
        terms = y * (c2 * y + c2w * w + c3 * y * y + c3w * y * w) + c2ww * w * w;
    endfunction

    real vgs, id1, y1, w1n, ya, wan, yd, wdn, yg, wgn, cubic, out_pair, vddo_pair, fold_pair, shunt_pair;

    analog begin
        // derivative of each control, scaled to volts at f_w
        I(w1, vss) <+ V(w1, vss) - ddt(V(gate, s)) / (2 * `M_PI * f_w);
        I(wa, vss) <+ V(wa, vss) - ddt(V(a, vss)) / (2 * `M_PI * f_w);
        I(wd, vss) <+ V(wd, vss) - ddt(V(in, a)) / (2 * `M_PI * f_w);
        I(wg, vss) <+ V(wg, vss) - ddt(V(g, vss)) / (2 * `M_PI * f_w);

        // input
        V(in, gate) <+ white_noise(e_n * e_n, "e_n");
        I(in, vss) <+ white_noise(i_n * i_n, "i_n");
        I(in, vss) <+ g_in * V(in, vss) + c_in * ddt(V(in, vss));
        I(in, isn) <+ c_isn * ddt(V(in, isn));
        I(isn, vss) <+ V(isn, vss) / r_isn;
        I(gate, s) <+ c_gs * ddt(V(gate, s));
        I(gate, a) <+ c_ga * ddt(V(gate, a));

        // the cascode node's products, coupled to IN through the input
        // device's gate-drain capacitance
        yd = v_bound * tanh(V(in, a) / v_bound);
        wdn = v_bound * tanh(V(wd, vss) / v_bound);
        I(in, a) <+ terms(yd, wdn, gd_c2, gd_c2w, gd_c2ww, gd_c3, gd_c3w);

        // input device with its body effect: source current at once, drain
        // current through the cascode's two poles and zero
        vgs = V(gate, s);
        y1 = v_bound * tanh(vgs / v_bound);
        w1n = v_bound * tanh(V(w1, vss) / v_bound);
        id1 = gm1 * vgs - gmb1 * V(s, vss) + terms(y1, w1n, m1_c2, m1_c2w, m1_c2ww, m1_c3, m1_c3w);
        I(s, vss) <+ -id1;
        I(d, vss) <+ V(d, vss) - id1 / gm1 + ddt(V(d, vss)) / (2 * `M_PI * f2);
        I(d2, vss) <+ V(d2, vss) - V(d, vss) + ddt(V(d2, vss)) / (2 * `M_PI * f3);
        I(a, vss) <+ gm1 * (V(d2, vss) + ddt(V(d2, vss)) / (2 * `M_PI * fz));

        // node a and the level shifter
        I(a, vss) <+ V(a, vss) / r_a + c_a * ddt(V(a, vss));
        ya = v_bound * tanh(V(a, vss) / v_bound);
        wan = v_bound * tanh(V(wa, vss) / v_bound);
        I(a, vss) <+ terms(ya, wan, a_c2, a_c2w, a_c2ww, a_c3, a_c3w);
        I(a, g) <+ V(a, g) / r_ls + c_ls * ddt(V(a, g));
        I(g, vss) <+ g_gsh * V(g, vss) + (c_gsh + c_gpr) * ddt(V(g, vss));

        // pair: v_sat tanh(v / v_sat) limits each path, and its own cubic,
        // -1 / (3 v_sat^2), is taken back out of each path's c3
        yg = v_sat * tanh(V(g, vss) / v_sat);
        wgn = v_sat * tanh(V(wg, vss) / v_sat);
        cubic = 1 / (3 * v_sat * v_sat);
        out_pair = yg + terms(yg, wgn, out_c2, out_c2w, out_c2ww, out_c3 + cubic, out_c3w);
        vddo_pair = yg + terms(yg, wgn, vddo_c2, vddo_c2w, vddo_c2ww, vddo_c3 + cubic, vddo_c3w);
        fold_pair = yg + terms(yg, wgn, fold_c2, fold_c2w, fold_c2ww, fold_c3 + cubic, fold_c3w);
        shunt_pair = yg + terms(yg, wgn, shunt_c2, shunt_c2w, shunt_c2ww, shunt_c3 + cubic, shunt_c3w);

        // output: the pair's OUT side and its VDDO side each return to VSS
        // through the tail
        I(out, vss) <+ gm_o * out_pair;
        I(vddo, vss) <+ gm_v * vddo_pair;
        I(out, vddo) <+ V(out, vddo) * (1 / r_o + g_o) + c_o * ddt(V(out, vddo));
        I(out, sn) <+ V(out, sn) / r_sn;
        I(sn, vddo) <+ c_sn * ddt(V(sn, vddo));

        // VDDO's damping to VSS in lna_decap
        I(vddo, vd) <+ V(vddo, vd) / r_vo;
        I(vd, vss) <+ c_vo * ddt(V(vd, vss));

        // series loop: replica current folded into s through the fold pole
        I(f, vss) <+ V(f, vss) - fold_pair + ddt(V(f, vss)) / (2 * `M_PI * f_f);
        I(s, vss) <+ gm_f * V(f, vss);
        I(s, vss) <+ V(s, vss) / r_f + (c_f + c_s) * ddt(V(s, vss));

        // shunt loop: replica current into x, back to IN through RD1
        I(x, vss) <+ -gm_x * shunt_pair;
        I(x, vss) <+ g_x * V(x, vss) + c_x * ddt(V(x, vss));
        I(x, in) <+ V(x, in) / r_d1 + c_d1 * ddt(V(x, in));

        // RD2 returns to VG1, held by its decoupling and the bias buffer
        I(x, vg1) <+ V(x, vg1) / r_d2;
        I(vg1, vss) <+ g_g1 * V(vg1, vss) + c_g1 * ddt(V(vg1, vss));
    end
endmodule
