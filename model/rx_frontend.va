// Receiver front end behavioural model, parameters from the block runs of the model bench
`include "constants.vams"
`include "disciplines.vams"

module rx_frontend(vdd, vss, pd, pdr, outp, outn);
    inout vdd, vss, pd, pdr, outp, outn;
    electrical vdd, vss, pd, pdr, outp, outn;

    // Internal states. Currents are carried as volts across r_scale, so that
    // every node sits near a volt and the solver's voltage tolerance fits it.
    electrical input_rl, tia_x, tia_y, tia_z, tia_e, pair;
    electrical coil_p, coil_n, shunt_p, shunt_n, coil_ip, coil_in, ota_in, gate;
    parameter real r_scale = 1e3;

    // input: c_in beside the loop's R + L at the summing node, held at v_in;
    // the dummy's c_dummy returns to pdr, so cathode ripple on pd and pdr cancels
    parameter real v_in = 0.8;
    parameter real c_in = 300e-15 from [0:inf);
    parameter real r_in = 200 from (0:inf);
    parameter real l_in = 5e-9 from [0:inf);
    parameter real c_dummy = 150e-15 from [0:inf);

    // input, large signal: once the TIA's output reaches its floor, pd sits
    // v_floor plus the drop across Rf (r_f) and its clamp, which takes over
    // past i_clamp with the slope r_clamp; below, once the output reaches its
    // ceiling, pd sits v_ceiling plus Rf's drop. Each turn is v_turn wide,
    // the clamp's i_turn wide.
    parameter real v_floor = 0.2;
    parameter real v_ceiling = 1.45;
    parameter real r_f = 1500 from (0:inf);
    parameter real i_clamp = 350e-6 from (0:inf);
    parameter real r_clamp = 200 from (0:inf);
    parameter real i_turn = 150e-6 from (0:inf);
    parameter real v_turn = 0.05 from (0:inf);

    // input-referred noise of the TIA: in_white, and en on the input
    // capacitance with the photodiode's, c_in + c_pd
    (*type="instance"*) parameter real c_pd = 150e-15 from [0:inf);
    parameter real in_white = 7e-12 from [0:inf);
    parameter real en = 1e-9 from [0:inf);

    // TIA, input current to the tap difference, small signal:
    // z_tia (1 + s/wz) / ((1 + s/(q w0) + s^2/w0^2) (1 + s/wp))
    parameter real z_tia = 1000 from (0:inf);
    parameter real f_tia = 2e9 from (0:inf);
    parameter real q_tia = 0.7 from (0:inf);
    parameter real fz_tia = 1e14 from (0:inf);
    parameter real fp_tia = 1e14 from (0:inf);

    // TIA, large signal: a tanh bend of i_bend_tia with an even term k2_tia,
    // whose distortion rises as the loop gain falls, by
    // (1 + s/w_hd) / (1 + s/w_hd_top); then the swing clips at v_hi_tia above
    // and v_lo_tia below, with sharpness m_tia
    parameter real i_bend_tia = 1e-3 from (0:inf);
    parameter real k2_tia = 0;
    parameter real f_hd = 1e14 from (0:inf);
    parameter real f_hd_top = 1e15 from (0:inf);
    parameter real v_hi_tia = 1 from (0:inf);
    parameter real v_lo_tia = 1 from (0:inf);
    parameter real m_tia = 4 from [1:inf);

    // post-amplifier, each side: gm with its own pole into r_load, then the
    // coil (r_coil + s l_coil beside c_coil in series with r_shunt, and the
    // damper r_damp across it) to the output common mode. r_pair and c_out
    // are the output node's own resistance and capacitance; the load on the
    // pin comes on top.
    // Large signal: a tanh bend of v_bend_pa with an even term k2_pa at the
    // input, and each side's drive, gm/2 of the input in small signal,
    // clipped at the tail's limits i_hi and i_lo.
    parameter real gm = 5e-3 from (0:inf);
    parameter real f_gm = 1e14 from (0:inf);
    parameter real v_bend_pa = 1 from (0:inf);
    parameter real k2_pa = 0;
    parameter real i_hi = 1e-3 from (0:inf);
    parameter real i_lo = 1e-3 from (0:inf);
    parameter real m_pa = 4 from [1:inf);
    parameter real r_load = 330 from (0:inf);
    parameter real c_out = 80e-15 from (0:inf);
    parameter real r_pair = 2e3 from (0:inf);
    parameter real r_coil = 3 from [0:inf);
    parameter real l_coil = 5e-9 from (0:inf);
    parameter real c_coil = 400e-15 from (0:inf);
    parameter real r_shunt = 3 from [0:inf);
    parameter real r_damp = 1e12 from (0:inf);

    // offset loop: integrator of the differential output (unity at f_int, DC
    // gain a_int, sign loop_sign), resting at v_gate0 and held at the OTA's
    // rails, the top set by an anti-windup where anti_windup is 1; the gate
    // filter; and the main sink's current against its gate voltage: a
    // square-law device of beta_s over r_s, vth_s and slope factor n_s, whose
    // current clips with sharpness m_top_s as the device leaves saturation,
    // at i_top_s with its drain at v_in and in proportion to its drain below
    // and above. v_os is the output offset.
    parameter real f_int = 1e5 from (0:inf);
    parameter real a_int = 1e4 from (0:inf);
    parameter real loop_sign = 1;
    parameter real f_gate = 2.6e6 from (0:inf);
    parameter real v_gate0 = 0.65;
    parameter real v_rail_hi = 1.8;
    parameter real v_rail_lo = 0;
    parameter real anti_windup = 0 from [0:1];
    parameter real vth_s = 0.5;
    parameter real beta_s = 5e-3 from (0:inf);
    parameter real r_s = 450 from (0:inf);
    parameter real n_s = 1.3 from (0:inf);
    parameter real i_top_s = 1e-3 from (0:inf);
    parameter real m_top_s = 4 from [1:inf);
    parameter real v_os = 0;

    // sink noise, following its transconductance g_s: a white floor
    // in_sink0, channel noise 4kT gamma_s g_s, and the gate's noise
    // (OTA and filter) k_gate g_s^2 / f^a_gate
    parameter real in_sink0 = 0 from [0:inf);
    parameter real gamma_s = 1 from [0:inf);
    parameter real k_gate = 0 from [0:inf);
    parameter real a_gate = 2 from [0:4];

    // outputs and supply
    parameter real v_cm = 1.3;
    parameter real i_dd = 6e-3;

    real w_tia, w_z, w_p, w_hd, w_hd_top, w_gm, w_int, w_gate;
    real i_tia, x, v_lin, v_bent, v_tap, v_in_pa, y_pa, drive, v_od;
    real phi, i_sink, i_sink0, g_s;
    real i_in, v_loop, v_up, v_down, v_int, i_top;

    // smooth max(v, 0) over a width w
    analog function real softplus;
        input v, w;
        real v, w;
        begin
            if (v > 0)
                softplus = v + w * ln(1 + exp(-v / w));
            else
                softplus = w * ln(1 + exp(v / w));
        end
    endfunction

    // v held hard between v_lo and v_hi, with corners w wide
    analog function real hold;
        input v, v_lo, v_hi, w;
        real v, v_lo, v_hi, w;
        begin
            hold = v_lo + softplus(v - v_lo, w) - softplus(v - v_hi, w);
        end
    endfunction

    // clip of sharpness m at v_hi above and v_lo below
    analog function real clip;
        input v, v_hi, v_lo, m;
        real v, v_hi, v_lo, m;
        begin
            if (v > 0)
                clip = v / pow(1 + pow(v / v_hi, m), 1 / m);
            else
                clip = v / pow(1 + pow(-v / v_lo, m), 1 / m);
        end
    endfunction

    analog function real sink_current;
        input v_g, vth, beta, r_s, n, phi, i_top, m_top;
        real v_g, vth, beta, r_s, n, phi, i_top, m_top, v_ov, v_root, i_square;
        begin
            v_ov = 2 * n * phi * ln(1 + exp((v_g - vth) / (2 * n * phi)));
            v_root = sqrt(1 + 2 * beta * r_s * v_ov);
            i_square = beta / 2 * pow((v_root - 1) / (beta * r_s), 2);
            sink_current = i_square / pow(1 + pow(i_square / i_top, m_top), 1 / m_top);
        end
    endfunction

    analog begin
        w_tia = `M_TWO_PI * f_tia;
        w_z = `M_TWO_PI * fz_tia;
        w_p = `M_TWO_PI * fp_tia;
        w_hd = `M_TWO_PI * f_hd;
        w_hd_top = `M_TWO_PI * f_hd_top;
        w_gm = `M_TWO_PI * f_gm;
        w_int = `M_TWO_PI * f_int;
        w_gate = `M_TWO_PI * f_gate;
        phi = $vt($temperature);

        // input pin: the loop's R + L, then the static law past the TIA's
        // output range, as the larger of the loop's and the floor's, the
        // smaller of the loop's and the ceiling's
        i_in = V(input_rl) / r_scale;
        v_loop = v_in + r_in * i_in;
        v_up = v_floor + r_f * i_in - (r_f - r_clamp) * softplus(i_in - i_clamp, i_turn);
        v_down = v_ceiling + r_f * i_in;
        I(pd, vss) <+ c_in * ddt(V(pd, vss));
        I(pd, vss) <+ i_in;
        I(input_rl) <+ V(pd, vss) - v_loop - softplus(v_up - v_loop, v_turn)
            + softplus(v_loop - v_down, v_turn) - l_in * ddt(i_in);
        I(pdr, vss) <+ c_dummy * ddt(V(pdr, vss));
        i_tia = i_in + c_in * ddt(V(pd, vss)) - c_dummy * ddt(V(pdr, vss));

        // TIA input-referred noise; the en term is a current density of
        // en w (c_in + c_pd), a spectrum rising as f^2
        I(pd, vss) <+ white_noise(in_white * in_white, "input_white");
        I(pd, vss) <+ flicker_noise(pow(en * `M_TWO_PI * (c_in + c_pd), 2), -2, "input_en");

        // TIA, linear: the real pole, then the biquad; the zero adds (w0/wz)
        // of the biquad's derivative state
        I(tia_z) <+ ddt(V(tia_z)) / w_p + V(tia_z) - z_tia * i_tia;
        I(tia_x) <+ ddt(V(tia_x)) / w_tia - V(tia_y);
        I(tia_y) <+ ddt(V(tia_y)) / w_tia + V(tia_y) / q_tia + V(tia_x) - V(tia_z);
        v_lin = V(tia_x) + w_tia / w_z * V(tia_y);

        // TIA, large signal: the bend's distortion, raised where the loop gain
        // falls, then the clip
        x = v_lin / z_tia;
        v_bent = z_tia * i_bend_tia * tanh((x + k2_tia * x * x) / i_bend_tia);
        I(tia_e) <+ ddt(V(tia_e)) / w_hd_top + V(tia_e) - (v_bent - v_lin) - ddt(v_bent - v_lin) / w_hd;
        v_tap = clip(v_lin + V(tia_e), v_hi_tia, v_lo_tia, m_tia);

        // post-amplifier drive, the pair's pole acting on it
        v_in_pa = v_tap + k2_pa * v_tap * v_tap;
        y_pa = gm / 2 * v_bend_pa * tanh(v_in_pa / v_bend_pa);
        drive = clip(y_pa, i_hi, i_lo, m_pa);
        I(pair) <+ ddt(V(pair)) / w_gm + V(pair) - r_scale * drive;

        // each side's load: the pin itself, R_L, the coil node, the coil's shunt
        // and its current
        I(outp, vss) <+ c_out * ddt(V(outp, vss)) + (V(outp, vss) - v_cm) / r_pair;
        I(outp, vss) <+ V(outp, coil_p) / r_load - V(pair) / r_scale;
        I(coil_p) <+ V(coil_ip) / r_scale - V(outp, coil_p) / r_load + V(coil_p, shunt_p) / r_shunt;
        I(coil_p) <+ (V(coil_p) - v_cm) / r_damp;
        I(shunt_p) <+ c_coil * ddt(V(shunt_p)) - V(coil_p, shunt_p) / r_shunt;
        I(coil_ip) <+ V(coil_p) - v_cm - (r_coil * V(coil_ip) + l_coil * ddt(V(coil_ip))) / r_scale;

        I(outn, vss) <+ c_out * ddt(V(outn, vss)) + (V(outn, vss) - v_cm) / r_pair;
        I(outn, vss) <+ V(outn, coil_n) / r_load + V(pair) / r_scale;
        I(coil_n) <+ V(coil_in) / r_scale - V(outn, coil_n) / r_load + V(coil_n, shunt_n) / r_shunt;
        I(coil_n) <+ (V(coil_n) - v_cm) / r_damp;
        I(shunt_n) <+ c_coil * ddt(V(shunt_n)) - V(coil_n, shunt_n) / r_shunt;
        I(coil_in) <+ V(coil_n) - v_cm - (r_coil * V(coil_in) + l_coil * ddt(V(coil_in))) / r_scale;

        v_od = V(outp, outn);

        // offset loop: the OTA's output is a_int times its input, held at its
        // rails; its input follows the output's difference through R_int and
        // C_int, and while the output is held it winds up towards that
        // difference, from where it must return before the output leaves
        // the rail. An anti-windup instead draws on the input once the output
        // reaches the top, so the input stays put and the output leaves at once.
        v_int = hold(v_gate0 + a_int * V(ota_in), v_rail_lo, v_rail_hi, 1e-3);
        I(ota_in) <+ ddt(V(ota_in) + v_int) / w_int + V(ota_in) - loop_sign * (v_od - v_os);
        I(ota_in) <+ anti_windup * 1e3 * softplus(v_gate0 + a_int * V(ota_in) - v_rail_hi, 1e-3);
        I(gate) <+ ddt(V(gate)) / w_gate + V(gate) - v_int;

        // main sink: overdrive through the weak-to-strong inversion
        // interpolation, the square law under r_s, then the clip as the device
        // leaves saturation, at a ceiling that follows its drain, pd; it adds
        // to pd the current above its level at rest
        i_top = i_top_s * softplus(V(pd, vss), 0.01) / v_in;
        i_sink = sink_current(V(gate), vth_s, beta_s, r_s, n_s, phi, i_top, m_top_s);
        i_sink0 = sink_current(v_gate0, vth_s, beta_s, r_s, n_s, phi, i_top_s, m_top_s);
        I(pd, vss) <+ i_sink - i_sink0;
        g_s = ddx(i_sink, V(gate));

        // sink noise
        I(pd, vss) <+ white_noise(in_sink0 * in_sink0 + 4 * `P_K * $temperature * gamma_s * g_s, "sink_white");
        I(pd, vss) <+ flicker_noise(k_gate * g_s * g_s, a_gate, "sink_gate");

        // supply
        I(vdd, vss) <+ i_dd;
    end
endmodule
