// orthoband-lna behavioural model

`include "disciplines.vams"
`include "constants.vams"

module orthoband_lna(rfin, vout, pwr_n, pre, vdda, vss);
    inout rfin, vout, pwr_n, pre, vdda, vss;
    electrical rfin, vout, pwr_n, pre, vdda, vss;

    // Input network: C_sh || (R_sh + L_sh) || (L_g to gate, C_g || (R_se + L_se + C_se))
    parameter real c_shunt = 140f from (0:inf);
    parameter real l_shunt = 1.7n from (0:inf);
    parameter real r_shunt = 9 from [0:inf);
    parameter real l_gate = 0.3n from (0:inf);
    parameter real c_gate = 200f from (0:inf);
    parameter real r_series = 90 from [0:inf);
    parameter real l_series = 1.3n from (0:inf);
    parameter real c_series = 170f from (0:inf);

    // Band-pass gain from rfin to the open-circuit output, four second-order sections
    // h(s) = sum of (b1*S + b0)/(S^2 + a1*S + a0), with S = s/(2*pi*f_norm)
    parameter real f_norm = 10G from (0:inf);
    parameter real a0_1 = 1, a1_1 = 0.1, b0_1 = 0, b1_1 = 0;
    parameter real a0_2 = 1, a1_2 = 0.1, b0_2 = 0, b1_2 = 0;
    parameter real a0_3 = 1, a1_3 = 0.1, b0_3 = 0, b1_3 = 0;
    parameter real a0_4 = 1, a1_4 = 0.1, b0_4 = 0, b1_4 = 0;

    // Output: soft limit, then Thevenin source with Z_out = R_out || C_out
    parameter real v_limit = 1 from (0:inf);
    parameter real v_out_dc = 0.6;
    parameter real r_out = 250 from (0:inf);
    parameter real c_out = 100f from [0:inf);

    // Input-referred white noise, V^2/Hz at rfin
    parameter real noise_density = 0 from [0:inf);

    // Enable settling, driven by pwr_n and pre
    parameter real level_precharge = 1 from [0:inf);
    parameter real tau_precharge = 1n from (0:inf);
    parameter real tau_release = 10n from (0:inf);
    parameter real tau_off = 1n from (0:inf);
    parameter real share_tail = 0 from [0:1];
    parameter real tau_tail = 10n from (0:inf);
    parameter real v_switch_width = 30m from (0:inf);
    parameter real i_supply = 9m from [0:inf);
    parameter real i_off = 0 from [0:inf);

    // Internal nodes
    electrical gate, shunt_current, gate_current, series_current, series_charge;
    electrical sense;
    electrical x1a, x1b, x2a, x2b, x3a, x3b, x4a, x4b;
    electrical bias, tail;

    real tau_norm, u, y, on, precharging, target, rate, settled, v_open;

    analog begin
        tau_norm = 1/(2*`M_PI*f_norm);

        // Input network, inductors as gyrators: V(node) holds the branch current
        I(rfin, vss) <+ c_shunt*ddt(V(rfin, vss));
        I(rfin, vss) <+ V(shunt_current);
        I(shunt_current) <+ V(rfin, vss) - r_shunt*V(shunt_current) - l_shunt*ddt(V(shunt_current));
        I(rfin, vss) <+ V(gate_current);
        I(gate_current) <+ V(rfin, gate) - l_gate*ddt(V(gate_current));
        I(gate, vss) <+ c_gate*ddt(V(gate, vss)) - V(gate_current);
        I(gate, vss) <+ V(series_current);
        I(series_current) <+ V(gate, vss) - r_series*V(series_current) - l_series*ddt(V(series_current)) - V(series_charge);
        I(series_charge) <+ c_series*ddt(V(series_charge)) - V(series_current);

        // Noisy input: V(sense) = V(rfin) + e_n
        I(sense) <+ V(sense) - V(rfin, vss);
        I(sense) <+ white_noise(noise_density, "input");
        u = V(sense);

        // Band-pass sections: tau*x_a' = x_b, tau*x_b' = u - a0*x_a - a1*x_b
        I(x1a) <+ tau_norm*ddt(V(x1a)) - V(x1b);
        I(x1b) <+ tau_norm*ddt(V(x1b)) + a0_1*V(x1a) + a1_1*V(x1b) - u;
        I(x2a) <+ tau_norm*ddt(V(x2a)) - V(x2b);
        I(x2b) <+ tau_norm*ddt(V(x2b)) + a0_2*V(x2a) + a1_2*V(x2b) - u;
        I(x3a) <+ tau_norm*ddt(V(x3a)) - V(x3b);
        I(x3b) <+ tau_norm*ddt(V(x3b)) + a0_3*V(x3a) + a1_3*V(x3b) - u;
        I(x4a) <+ tau_norm*ddt(V(x4a)) - V(x4b);
        I(x4b) <+ tau_norm*ddt(V(x4b)) + a0_4*V(x4a) + a1_4*V(x4b) - u;
        y = b0_1*V(x1a) + b1_1*V(x1b) + b0_2*V(x2a) + b1_2*V(x2b)
          + b0_3*V(x3a) + b1_3*V(x3b) + b0_4*V(x4a) + b1_4*V(x4b);

        // Enable: smooth steps at half of vdda
        on = 1/(1 + exp((V(pwr_n, vss) - V(vdda, vss)/2)/v_switch_width));
        precharging = on/(1 + exp((V(vdda, vss)/2 - V(pre, vss))/v_switch_width));
        target = on - precharging*(1 - level_precharge);
        rate = (on - precharging)/tau_release + precharging/tau_precharge + (1 - on)/tau_off;

        // Bias state, 1 when settled: bias' = rate*(target - bias), in nanoseconds
        I(bias) <+ 1n*ddt(V(bias)) - 1n*rate*(target - V(bias));

        // Slow tail of the bias: tail' = (bias - tail)/tau_tail while on, fast when off
        I(tail) <+ 1n*ddt(V(tail)) - 1n*(on/tau_tail + (1 - on)/tau_off)*(V(bias) - V(tail));
        settled = (1 - share_tail)*V(bias) + share_tail*V(tail);

        // Output through the soft limit, then Thevenin with Z_out = R_out || C_out
        v_open = settled*(v_out_dc + v_limit*tanh(y/v_limit));
        I(vout, vss) <+ (V(vout, vss) - v_open)/r_out + c_out*ddt(V(vout, vss) - v_open);

        // Supply current
        I(vdda, vss) <+ i_off + i_supply*settled;
    end
endmodule
