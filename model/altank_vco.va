`include "constants.vams"
`include "disciplines.vams"

module altank_vco(vtune, b1, b0, freq, amp);
    inout vtune, b1, b0, freq, amp;
    electrical vtune, b1, b0, freq, amp;

    parameter real vdd = 1.2 from (0:inf);

    // spiral pair, differential: L in series with its loss, self-capacitance across
    parameter real l_tank = 3.0e-9 from (0:inf);
    parameter real r_series = 4.6 from [0:inf);
    parameter real c_par = 0.1e-12 from [0:inf);

    // core at the oscillation amplitude, differential
    parameter real c_fix = 1.0e-12 from [0:inf);
    parameter real g_core = 0.8e-3 from [0:inf);
    parameter real i_fund = 1.5e-3 from (0:inf);
    parameter real c_bank1 = 0.13e-12 from [0:inf);
    parameter real c_bank2 = 0.26e-12 from [0:inf);
    parameter real c_bank3 = 0.39e-12 from [0:inf);
    parameter real g_bank1 = 0;
    parameter real g_bank2 = 0;
    parameter real g_bank3 = 0;

    // what the small-signal C-V misses at the real swing, and the
    // varactor's loss, both against vtune as parabolas about mid-range
    parameter real c_var1 = 0;
    parameter real c_var2 = 0;
    parameter real g_var1 = 0;
    parameter real g_var2 = 0;
    parameter real vtune_mid = 0.6;

    // each code's own departure from the common loss parabola: the varactor's
    // loss at a tune end moves with the code's frequency and swing
    parameter real g_var1_code0 = 0;
    parameter real g_var2_code0 = 0;
    parameter real g_var1_code1 = 0;
    parameter real g_var2_code1 = 0;
    parameter real g_var1_code2 = 0;
    parameter real g_var2_code2 = 0;
    parameter real g_var1_code3 = 0;
    parameter real g_var2_code3 = 0;

    // varactor, one side, against gate to channel voltage: the step into
    // inversion and a slower rise in strong inversion
    parameter real cv_min = 0 from [0:inf);
    parameter real cv_delta = 0.6e-12 from [0:inf);
    parameter real cv_v0 = 0.5;
    parameter real cv_vs = 0.2 from (0:inf);
    parameter real cv_delta2 = 0 from [0:inf);
    parameter real cv_v02 = 0.8;
    parameter real cv_vs2 = 0.3 from (0:inf);

    // steps of the first-harmonic average and of the amplitude iteration
    parameter integer points = 64 from [8:1024];
    parameter integer passes = 12 from [1:100];

    real code, c_bank, g_bank, v_gate, c_var, c_side, theta, weight, c_tank;
    real w0, a, g_tank, g_tune, c_tune, dv, f, g_code1, g_code2;
    integer pass, k;

    analog begin
        code = (V(b1) > vdd / 2 ? 2 : 0) + (V(b0) > vdd / 2 ? 1 : 0);
        c_bank = code == 1 ? c_bank1 : code == 2 ? c_bank2 : code == 3 ? c_bank3 : 0;
        g_bank = code == 1 ? g_bank1 : code == 2 ? g_bank2 : code == 3 ? g_bank3 : 0;
        g_code1 = code == 1 ? g_var1_code1 : code == 2 ? g_var1_code2 : code == 3 ? g_var1_code3
            : g_var1_code0;
        g_code2 = code == 1 ? g_var2_code1 : code == 2 ? g_var2_code2 : code == 3 ? g_var2_code3
            : g_var2_code0;
        dv = V(vtune) - vtune_mid;
        c_tune = c_var1 * dv + c_var2 * dv * dv;
        g_tune = (g_var1 + g_code1) * dv + (g_var2 + g_code2) * dv * dv;

        // amplitude and frequency depend on each other through the varactor's
        // average and the spiral's parallel loss, so iterate from small signal
        a = 0;
        f = 0;
        for (pass = 0; pass < passes; pass = pass + 1) begin

            // varactor: C-V weighted by sin^2 over one cycle, two sides in series
            c_var = 0;
            for (k = 0; k < points; k = k + 1) begin
                theta = `M_PI * (k + 0.5) / points;
                weight = sin(theta) * sin(theta);
                v_gate = vdd - V(vtune) + 0.5 * a * cos(theta);
                c_side = cv_min + 0.5 * cv_delta * (1 + tanh((v_gate - cv_v0) / cv_vs))
                    + 0.5 * cv_delta2 * (1 + tanh((v_gate - cv_v02) / cv_vs2));
                c_var = c_var + c_side * weight;
            end
            c_var = 0.5 * (2 * c_var / points);

            // resonance of R + jwL against the tank's capacitance
            c_tank = c_fix + c_bank + c_var + c_tune + c_par;
            w0 = sqrt(max(1 / (l_tank * c_tank) - r_series * r_series / (l_tank * l_tank), 1e12));
            f = w0 / (2 * `M_PI);

            // current-limited swing on the tank's parallel loss
            g_tank = r_series / (r_series * r_series + w0 * w0 * l_tank * l_tank) + g_core + g_bank
                + g_tune;
            g_tank = max(g_tank, 1e-6);
            a = i_fund / g_tank;
        end

        V(freq) <+ f / 1e9;
        V(amp) <+ a;
    end
endmodule
