// zarqbp section as four fitted transconductors around C_A and C_B
`include "constants.vams"
`include "disciplines.vams"

module zarqbp_model(inp, inn, gainp, gainn, bpp, bpn, lpp, lpn, vcm, iref, fc0, fc1, fc2, fc3, fc4, fc5, fc6, q0, q1, q2, q3, q4, vdd, vss);
    inout inp, inn, gainp, gainn, bpp, bpn, lpp, lpn, vcm, iref, fc0, fc1, fc2, fc3, fc4, fc5, fc6, q0, q1, q2, q3, q4, vdd, vss;
    electrical inp, inn, gainp, gainn, bpp, bpn, lpp, lpn, vcm, iref, fc0, fc1, fc2, fc3, fc4, fc5, fc6, q0, q1, q2, q3, q4, vdd, vss;

    // low-frequency part of the coupler shelf of xgin, xg2, xg1 and xgq
    electrical shelf_in, shelf_2, shelf_1, shelf_q;
    // lagged inputs of xgin, xg2, xg1 and xgq
    electrical lag_in, lag_2, lag_1, lag_q;
    // input-referred noise of each transconductor, as a voltage on 1 ohm
    electrical noise_in, noise_2, noise_1, noise_q;

    // reference: iref sinks the reference current at v_ref
    parameter real i_ref = 10e-6 from (0:inf);
    parameter real v_ref = 0.7 from (0:inf);

    // dac_fc: base and binary bit currents of the main tail at i_ref, in the fine range (fc6 low)
    // and in the coarse range (fc6 high)
    parameter real i_fine_base = 4.17e-6;
    parameter real i_fine_bit0 = 0.208e-6;
    parameter real i_fine_bit1 = 0.417e-6;
    parameter real i_fine_bit2 = 0.833e-6;
    parameter real i_fine_bit3 = 1.67e-6;
    parameter real i_fine_bit4 = 3.33e-6;
    parameter real i_fine_bit5 = 6.67e-6;
    parameter real i_coarse_base = 17.9e-6;
    parameter real i_coarse_bit0 = 0.417e-6;
    parameter real i_coarse_bit1 = 0.833e-6;
    parameter real i_coarse_bit2 = 1.67e-6;
    parameter real i_coarse_bit3 = 3.33e-6;
    parameter real i_coarse_bit4 = 6.67e-6;
    parameter real i_coarse_bit5 = 13.3e-6;

    // dac_q: damping tail as a share of the main tail, with a power law in the main tail
    parameter real r_q_base = 0.25;
    parameter real r_q_bit0 = 0.125;
    parameter real r_q_bit1 = 0.25;
    parameter real r_q_bit2 = 0.5;
    parameter real r_q_bit3 = 1;
    parameter real q_exponent = 0;
    parameter real r_copy = 0.5;

    // laws of one ota against its tail current I, in L = ln(I / i_norm)
    parameter real i_norm = 10e-6 from (0:inf);

    // Laws of each instance, with the suffix in, 2, 1 or q, follow the C1 segments that it ties
    // to its input, so that its G, linear range, lag, input capacitance and noise are its own.
    // xgq has a second set, suffix q4, for the segments it takes with q4 high.
    // G = exp(poly)
    parameter real g_in_c0 = -11.6, g_in_c1 = 0.8, g_in_c2 = 0, g_in_c3 = 0;
    parameter real g_2_c0 = -11.2, g_2_c1 = 0.8, g_2_c2 = 0, g_2_c3 = 0;
    parameter real g_1_c0 = -11.2, g_1_c1 = 0.8, g_1_c2 = 0, g_1_c3 = 0;
    parameter real g_q_c0 = -11.9, g_q_c1 = 0.8, g_q_c2 = 0, g_q_c3 = 0;
    parameter real g_q4_c0 = -11.2, g_q4_c1 = 0.8, g_q4_c2 = 0, g_q4_c3 = 0;
    // V_L at the input = exp(poly)
    parameter real vl_in_c0 = -1.2, vl_in_c1 = 0.1, vl_in_c2 = 0, vl_in_c3 = 0;
    parameter real vl_2_c0 = -1.6, vl_2_c1 = 0.1, vl_2_c2 = 0, vl_2_c3 = 0;
    parameter real vl_1_c0 = -1.6, vl_1_c1 = 0.1, vl_1_c2 = 0, vl_1_c3 = 0;
    parameter real vl_q_c0 = -0.9, vl_q_c1 = 0.1, vl_q_c2 = 0, vl_q_c3 = 0;
    parameter real vl_q4_c0 = -1.6, vl_q4_c1 = 0.1, vl_q4_c2 = 0, vl_q4_c3 = 0;
    // lag of the transconductance, tau = exp(poly)
    parameter real tau_in_c0 = -19.5, tau_in_c1 = -0.8, tau_in_c2 = 0, tau_in_c3 = 0;
    parameter real tau_2_c0 = -19.5, tau_2_c1 = -0.8, tau_2_c2 = 0, tau_2_c3 = 0;
    parameter real tau_1_c0 = -19.5, tau_1_c1 = -0.8, tau_1_c2 = 0, tau_1_c3 = 0;
    parameter real tau_q_c0 = -19.5, tau_q_c1 = -0.8, tau_q_c2 = 0, tau_q_c3 = 0;
    parameter real tau_q4_c0 = -19.5, tau_q4_c1 = -0.8, tau_q4_c2 = 0, tau_q4_c3 = 0;
    // input capacitance to vss a side, poly
    parameter real cin_in_c0 = 0.2e-12, cin_in_c1 = 0, cin_in_c2 = 0, cin_in_c3 = 0;
    parameter real cin_2_c0 = 0.3e-12, cin_2_c1 = 0, cin_2_c2 = 0, cin_2_c3 = 0;
    parameter real cin_1_c0 = 0.3e-12, cin_1_c1 = 0, cin_1_c2 = 0, cin_1_c3 = 0;
    parameter real cin_q_c0 = 0.15e-12, cin_q_c1 = 0, cin_q_c2 = 0, cin_q_c3 = 0;
    parameter real cin_q4_c0 = 0.3e-12, cin_q4_c1 = 0, cin_q4_c2 = 0, cin_q4_c3 = 0;
    // input-referred white noise in V^2/Hz, exp(poly)
    parameter real sv_in_c0 = -31.2, sv_in_c1 = -0.8, sv_in_c2 = 0, sv_in_c3 = 0;
    parameter real sv_2_c0 = -32, sv_2_c1 = -0.8, sv_2_c2 = 0, sv_2_c3 = 0;
    parameter real sv_1_c0 = -32, sv_1_c1 = -0.8, sv_1_c2 = 0, sv_1_c3 = 0;
    parameter real sv_q_c0 = -30.6, sv_q_c1 = -0.8, sv_q_c2 = 0, sv_q_c3 = 0;
    parameter real sv_q4_c0 = -32, sv_q4_c1 = -0.8, sv_q4_c2 = 0, sv_q4_c3 = 0;
    // in-band share a of the gate's DC G, which the gate passes below the coupler corner, exp(poly)
    parameter real a_in_c0 = -1.4, a_in_c1 = 0, a_in_c2 = 0, a_in_c3 = 0;
    parameter real a_2_c0 = -1.0, a_2_c1 = 0, a_2_c2 = 0, a_2_c3 = 0;
    parameter real a_1_c0 = -1.0, a_1_c1 = 0, a_1_c2 = 0, a_1_c3 = 0;
    parameter real a_q_c0 = -1.7, a_q_c1 = 0, a_q_c2 = 0, a_q_c3 = 0;
    parameter real a_q4_c0 = -1.0, a_q4_c1 = 0, a_q4_c2 = 0, a_q4_c3 = 0;
    // input offsets, poly
    parameter real vos_in_c0 = 0, vos_in_c1 = 0, vos_in_c2 = 0, vos_in_c3 = 0;
    parameter real vos_2_c0 = 0, vos_2_c1 = 0, vos_2_c2 = 0, vos_2_c3 = 0;
    parameter real vos_1_c0 = 0, vos_1_c1 = 0, vos_1_c2 = 0, vos_1_c3 = 0;
    parameter real vos_q_c0 = 0, vos_q_c1 = 0, vos_q_c2 = 0, vos_q_c3 = 0;
    parameter real vos_q4_c0 = 0, vos_q4_c1 = 0, vos_q4_c2 = 0, vos_q4_c3 = 0;

    // The gain pins' segments share xgin's gate, so they add G, with xgin's lag and linear range,
    // and input capacitance, with a coupling cx to the input pins through the gate.
    parameter real g_gain_c0 = -12.3, g_gain_c1 = 0.8, g_gain_c2 = 0, g_gain_c3 = 0;
    parameter real cin_gain_c0 = 0.06e-12, cin_gain_c1 = 0, cin_gain_c2 = 0, cin_gain_c3 = 0;
    parameter real cx_gain_c0 = -0.015e-12, cx_gain_c1 = 0, cx_gain_c2 = 0, cx_gain_c3 = 0;

    // laws of the cell, the same in every instance at the same tail current
    // output conductance, poly
    parameter real go_c0 = 0, go_c1 = 0, go_c2 = 0, go_c3 = 0;
    // common-mode output conductance of the CMFB, exp(poly)
    parameter real gcm_c0 = -11, gcm_c1 = 1, gcm_c2 = 0, gcm_c3 = 0;
    // output capacitance to vss a side, poly
    parameter real cout_c0 = 0.15e-12, cout_c1 = 0, cout_c2 = 0, cout_c3 = 0;
    // supply current of one ota, exp(poly)
    parameter real supply_c0 = -10.7, supply_c1 = 1, supply_c2 = 0, supply_c3 = 0;
    // time constant of the coupler's pole, pseudo-resistance times the gate's capacitance, exp(poly)
    parameter real tauc_c0 = -7.1, tauc_c1 = 0, tauc_c2 = 0, tauc_c3 = 0;

    // section capacitance to vss of bp and lp a side, less the ota ports
    parameter real c_bp = 30e-15 from [0:inf);
    parameter real c_lp = 2.4e-12 from (0:inf);

    // width of the code pins' logic threshold
    parameter real bit_width = 0.02 from (0:inf);

    // DC shift at the gate of each instance, differential, such as a mismatch offset
    (* type="instance" *) parameter real shift_in = 0;
    (* type="instance" *) parameter real shift_2 = 0;
    (* type="instance" *) parameter real shift_1 = 0;
    (* type="instance" *) parameter real shift_q = 0;

    real scale, b0, b1, b2, b3, b4, b5, b6, c0, c1, c2, c3, c4, half;
    real i_fine, i_coarse, i_t, i_tq, l_t, l_q;
    real g_in, g_2, g_1, g_q, vl_in, vl_2, vl_1, vl_q, tau_in, tau_2, tau_1, tau_q;
    real cin_in, cin_2, cin_1, cin_q, sv_in, sv_2, sv_1, sv_q;
    real go, gcm, cout, supply, go_q, gcm_q, cout_q, supply_q;
    real i_in, i_2, i_1, i_q, v_cm_bp, v_cm_lp, offset_q;
    real a_in, a_2, a_1, a_q, vos_in, vos_2, vos_1, tauc, tauc_q, g_gain, ratio_gain, cin_gain, cx_gain;

    analog function real poly;
        input c0, c1, c2, c3, x;
        real c0, c1, c2, c3, x;
        begin
            poly = c0 + x * (c1 + x * (c2 + x * c3));
        end
    endfunction

    analog begin
        // reference and codes
        I(iref, vss) <+ V(iref, vss) * i_ref / v_ref;
        // floored, so that the first iterations of an operating point take no log of zero
        scale = max(V(iref, vss), 1e-3 * v_ref) / v_ref;
        half = 0.5 * V(vdd, vss);
        b0 = 0.5 * (1 + tanh((V(fc0, vss) - half) / bit_width));
        b1 = 0.5 * (1 + tanh((V(fc1, vss) - half) / bit_width));
        b2 = 0.5 * (1 + tanh((V(fc2, vss) - half) / bit_width));
        b3 = 0.5 * (1 + tanh((V(fc3, vss) - half) / bit_width));
        b4 = 0.5 * (1 + tanh((V(fc4, vss) - half) / bit_width));
        b5 = 0.5 * (1 + tanh((V(fc5, vss) - half) / bit_width));
        b6 = 0.5 * (1 + tanh((V(fc6, vss) - half) / bit_width));
        c0 = 0.5 * (1 + tanh((V(q0, vss) - half) / bit_width));
        c1 = 0.5 * (1 + tanh((V(q1, vss) - half) / bit_width));
        c2 = 0.5 * (1 + tanh((V(q2, vss) - half) / bit_width));
        c3 = 0.5 * (1 + tanh((V(q3, vss) - half) / bit_width));
        c4 = 0.5 * (1 + tanh((V(q4, vss) - half) / bit_width));

        // tail currents, the main one from the range that fc6 selects
        i_fine = i_fine_base + b0 * i_fine_bit0 + b1 * i_fine_bit1 + b2 * i_fine_bit2
                 + b3 * i_fine_bit3 + b4 * i_fine_bit4 + b5 * i_fine_bit5;
        i_coarse = i_coarse_base + b0 * i_coarse_bit0 + b1 * i_coarse_bit1 + b2 * i_coarse_bit2
                   + b3 * i_coarse_bit3 + b4 * i_coarse_bit4 + b5 * i_coarse_bit5;
        i_t = scale * ((1 - b6) * i_fine + b6 * i_coarse);
        i_tq = i_t * (r_q_base + c0 * r_q_bit0 + c1 * r_q_bit1 + c2 * r_q_bit2 + c3 * r_q_bit3)
               * pow(i_t / i_norm, q_exponent);
        l_t = ln(i_t / i_norm);
        l_q = ln(i_tq / i_norm);

        // xgin, xg2 and xg1 at I_T, xgq at I_Tq with the laws of the segments that q4 gives it
        g_in = exp(poly(g_in_c0, g_in_c1, g_in_c2, g_in_c3, l_t));
        g_2 = exp(poly(g_2_c0, g_2_c1, g_2_c2, g_2_c3, l_t));
        g_1 = exp(poly(g_1_c0, g_1_c1, g_1_c2, g_1_c3, l_t));
        g_q = (1 - c4) * exp(poly(g_q_c0, g_q_c1, g_q_c2, g_q_c3, l_q))
              + c4 * exp(poly(g_q4_c0, g_q4_c1, g_q4_c2, g_q4_c3, l_q));
        vl_in = exp(poly(vl_in_c0, vl_in_c1, vl_in_c2, vl_in_c3, l_t));
        vl_2 = exp(poly(vl_2_c0, vl_2_c1, vl_2_c2, vl_2_c3, l_t));
        vl_1 = exp(poly(vl_1_c0, vl_1_c1, vl_1_c2, vl_1_c3, l_t));
        vl_q = (1 - c4) * exp(poly(vl_q_c0, vl_q_c1, vl_q_c2, vl_q_c3, l_q))
               + c4 * exp(poly(vl_q4_c0, vl_q4_c1, vl_q4_c2, vl_q4_c3, l_q));
        tau_in = exp(poly(tau_in_c0, tau_in_c1, tau_in_c2, tau_in_c3, l_t));
        tau_2 = exp(poly(tau_2_c0, tau_2_c1, tau_2_c2, tau_2_c3, l_t));
        tau_1 = exp(poly(tau_1_c0, tau_1_c1, tau_1_c2, tau_1_c3, l_t));
        tau_q = (1 - c4) * exp(poly(tau_q_c0, tau_q_c1, tau_q_c2, tau_q_c3, l_q))
                + c4 * exp(poly(tau_q4_c0, tau_q4_c1, tau_q4_c2, tau_q4_c3, l_q));
        cin_in = poly(cin_in_c0, cin_in_c1, cin_in_c2, cin_in_c3, l_t);
        cin_2 = poly(cin_2_c0, cin_2_c1, cin_2_c2, cin_2_c3, l_t);
        cin_1 = poly(cin_1_c0, cin_1_c1, cin_1_c2, cin_1_c3, l_t);
        cin_q = (1 - c4) * poly(cin_q_c0, cin_q_c1, cin_q_c2, cin_q_c3, l_q)
                + c4 * poly(cin_q4_c0, cin_q4_c1, cin_q4_c2, cin_q4_c3, l_q);
        sv_in = exp(poly(sv_in_c0, sv_in_c1, sv_in_c2, sv_in_c3, l_t));
        sv_2 = exp(poly(sv_2_c0, sv_2_c1, sv_2_c2, sv_2_c3, l_t));
        sv_1 = exp(poly(sv_1_c0, sv_1_c1, sv_1_c2, sv_1_c3, l_t));
        sv_q = (1 - c4) * exp(poly(sv_q_c0, sv_q_c1, sv_q_c2, sv_q_c3, l_q))
               + c4 * exp(poly(sv_q4_c0, sv_q4_c1, sv_q4_c2, sv_q4_c3, l_q));
        a_in = exp(poly(a_in_c0, a_in_c1, a_in_c2, a_in_c3, l_t));
        a_2 = exp(poly(a_2_c0, a_2_c1, a_2_c2, a_2_c3, l_t));
        a_1 = exp(poly(a_1_c0, a_1_c1, a_1_c2, a_1_c3, l_t));
        a_q = (1 - c4) * exp(poly(a_q_c0, a_q_c1, a_q_c2, a_q_c3, l_q))
              + c4 * exp(poly(a_q4_c0, a_q4_c1, a_q4_c2, a_q4_c3, l_q));
        vos_in = poly(vos_in_c0, vos_in_c1, vos_in_c2, vos_in_c3, l_t);
        vos_2 = poly(vos_2_c0, vos_2_c1, vos_2_c2, vos_2_c3, l_t);
        vos_1 = poly(vos_1_c0, vos_1_c1, vos_1_c2, vos_1_c3, l_t);
        offset_q = (1 - c4) * poly(vos_q_c0, vos_q_c1, vos_q_c2, vos_q_c3, l_q)
                   + c4 * poly(vos_q4_c0, vos_q4_c1, vos_q4_c2, vos_q4_c3, l_q);
        g_gain = exp(poly(g_gain_c0, g_gain_c1, g_gain_c2, g_gain_c3, l_t));
        ratio_gain = g_gain / g_in;
        cin_gain = poly(cin_gain_c0, cin_gain_c1, cin_gain_c2, cin_gain_c3, l_t);
        cx_gain = poly(cx_gain_c0, cx_gain_c1, cx_gain_c2, cx_gain_c3, l_t);

        // cell laws at each tail current
        go = poly(go_c0, go_c1, go_c2, go_c3, l_t);
        gcm = exp(poly(gcm_c0, gcm_c1, gcm_c2, gcm_c3, l_t));
        cout = poly(cout_c0, cout_c1, cout_c2, cout_c3, l_t);
        supply = exp(poly(supply_c0, supply_c1, supply_c2, supply_c3, l_t));
        go_q = poly(go_c0, go_c1, go_c2, go_c3, l_q);
        gcm_q = exp(poly(gcm_c0, gcm_c1, gcm_c2, gcm_c3, l_q));
        cout_q = poly(cout_c0, cout_c1, cout_c2, cout_c3, l_q);
        supply_q = exp(poly(supply_c0, supply_c1, supply_c2, supply_c3, l_q));
        tauc = exp(poly(tauc_c0, tauc_c1, tauc_c2, tauc_c3, l_t));
        tauc_q = exp(poly(tauc_c0, tauc_c1, tauc_c2, tauc_c3, l_q));

        // input noise sources
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(sv_in, "xgin");
        I(noise_2) <+ V(noise_2);
        I(noise_2) <+ white_noise(sv_2, "xg2");
        I(noise_1) <+ V(noise_1);
        I(noise_1) <+ white_noise(sv_1, "xg1");
        I(noise_q) <+ V(noise_q);
        I(noise_q) <+ white_noise(sv_q, "xgq");

        // Coupler shelves. In band an instance sees v_in (xgin adds its gain pins' share), and below
        // the coupler corner the pseudo-resistors hold the gate at the input, which is v_in / a in
        // the same units. Each shelf node carries only the low-frequency difference,
        // v_shelf (1 + s tauc) = (1 / a - 1) v_in - (G_gain / G_in) v_gain, so that it stays small in band.
        I(shelf_in) <+ V(shelf_in) - ((1 / a_in - 1) * V(inp, inn) - ratio_gain * V(gainp, gainn)) + ddt(tauc * V(shelf_in));
        I(shelf_2) <+ V(shelf_2) - (1 / a_2 - 1) * V(bpp, bpn) + ddt(tauc * V(shelf_2));
        I(shelf_1) <+ V(shelf_1) - (1 / a_1 - 1) * V(lpp, lpn) + ddt(tauc * V(shelf_1));
        I(shelf_q) <+ V(shelf_q) - (1 / a_q - 1) * V(bpp, bpn) + ddt(tauc_q * V(shelf_q));

        // lagged inputs, v_lag (1 + s tau) = v_in + v_shelf + v_noise - V_os, with a gate's shift as shift / a
        I(lag_in) <+ V(lag_in) - (V(inp, inn) + ratio_gain * V(gainp, gainn) + V(shelf_in) + V(noise_in) - vos_in + shift_in / a_in)
                     + ddt(tau_in * V(lag_in));
        I(lag_2) <+ V(lag_2) - (V(bpp, bpn) + V(shelf_2) + V(noise_2) - vos_2 + shift_2 / a_2) + ddt(tau_2 * V(lag_2));
        I(lag_1) <+ V(lag_1) - (V(lpp, lpn) + V(shelf_1) + V(noise_1) - vos_1 + shift_1 / a_1) + ddt(tau_1 * V(lag_1));
        I(lag_q) <+ V(lag_q) - (V(bpp, bpn) + V(shelf_q) + V(noise_q) - offset_q + shift_q / a_q) + ddt(tau_q * V(lag_q));

        // transconductors, G V_L tanh(v / V_L) into each output a side
        i_in = g_in * vl_in * tanh(V(lag_in) / vl_in);
        i_2 = g_2 * vl_2 * tanh(V(lag_2) / vl_2);
        i_1 = g_1 * vl_1 * tanh(V(lag_1) / vl_1);
        i_q = g_q * vl_q * tanh(V(lag_q) / vl_q);

        // bp: xgin drives it, xg1 and xgq feed back with their outputs crossed
        I(bpp, vss) <+ -i_in + i_1 + i_q;
        I(bpn, vss) <+ i_in - i_1 - i_q;
        // lp: xg2
        I(lpp, vss) <+ -i_2;
        I(lpn, vss) <+ i_2;

        // differential output conductance, g_o a side
        I(bpp, bpn) <+ 0.5 * (2 * go + go_q) * V(bpp, bpn);
        I(lpp, lpn) <+ 0.5 * go * V(lpp, lpn);

        // CMFB of each output pair
        v_cm_bp = 0.5 * (V(bpp, vss) + V(bpn, vss)) - V(vcm, vss);
        v_cm_lp = 0.5 * (V(lpp, vss) + V(lpn, vss)) - V(vcm, vss);
        I(bpp, vss) <+ (2 * gcm + gcm_q) * v_cm_bp;
        I(bpn, vss) <+ (2 * gcm + gcm_q) * v_cm_bp;
        I(lpp, vss) <+ gcm * v_cm_lp;
        I(lpn, vss) <+ gcm * v_cm_lp;

        // capacitance a side: the section's own, the ota outputs and the ota inputs on each net
        I(inp, vss) <+ ddt(cin_in * V(inp, vss) + cx_gain * V(gainp, vss));
        I(inn, vss) <+ ddt(cin_in * V(inn, vss) + cx_gain * V(gainn, vss));
        I(gainp, vss) <+ ddt(cin_gain * V(gainp, vss) + cx_gain * V(inp, vss));
        I(gainn, vss) <+ ddt(cin_gain * V(gainn, vss) + cx_gain * V(inn, vss));
        I(bpp, vss) <+ ddt((c_bp + 2 * cout + cout_q + cin_2 + cin_q) * V(bpp, vss));
        I(bpn, vss) <+ ddt((c_bp + 2 * cout + cout_q + cin_2 + cin_q) * V(bpn, vss));
        I(lpp, vss) <+ ddt((c_lp + cout + cin_1) * V(lpp, vss));
        I(lpn, vss) <+ ddt((c_lp + cout + cin_1) * V(lpn, vss));

        // supply: dac_fc diode, dac_q copy and diode, four otas
        I(vdd, vss) <+ i_t + r_copy * i_t + i_tq + 3 * supply + supply_q;
    end
endmodule
