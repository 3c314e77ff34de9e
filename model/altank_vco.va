`include "constants.vams"
`include "disciplines.vams"

`define VAR_POINTS 21
`define TUNE_POINTS 9
`define PAIR_POINTS 5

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
    parameter real g_core = 0.8e-3;
    parameter real i_fund = 1.5e-3 from (0:inf);
    parameter real c_bank1 = 0.13e-12 from [0:inf);
    parameter real c_bank2 = 0.26e-12 from [0:inf);
    parameter real c_bank3 = 0.39e-12 from [0:inf);
    parameter real g_bank1 = 0;
    parameter real g_bank2 = 0;
    parameter real g_bank3 = 0;

    // the pair's capacitance against swing, above its value at pair_start,
    // at swings pair_step apart; it grows once the devices reach triode, so
    // the end segments carry on past the table
    parameter real pair_start = 0.4;
    parameter real pair_step = 0.2 from (0:inf);
    parameter real c_pair0 = 0;
    parameter real c_pair1 = 0;
    parameter real c_pair2 = 0;
    parameter real c_pair3 = 0;
    parameter real c_pair4 = 0;

    // varactor, one side, against gate to channel voltage: the step into
    // inversion and a slower rise in strong inversion
    parameter real cv_min = 0 from [0:inf);
    parameter real cv_delta = 0.6e-12 from [0:inf);
    parameter real cv_v0 = 0.5;
    parameter real cv_vs = 0.2 from (0:inf);
    parameter real cv_delta2 = 0 from [0:inf);
    parameter real cv_v02 = 0.8;
    parameter real cv_vs2 = 0.3 from (0:inf);

    // varactor pair's small-signal conductance, differential, above its
    // floor, at f_ac against gate to channel voltage from v_table in
    // steps of v_table_step; it is a series loss, so it scales with f^2
    parameter real f_ac = 2.44e9 from (0:inf);
    parameter real v_table = -0.45;
    parameter real v_table_step = 0.1 from (0:inf);
    parameter real g_var0 = 0;
    parameter real g_var1 = 0;
    parameter real g_var2 = 0;
    parameter real g_var3 = 0;
    parameter real g_var4 = 0;
    parameter real g_var5 = 0;
    parameter real g_var6 = 0;
    parameter real g_var7 = 0;
    parameter real g_var8 = 0;
    parameter real g_var9 = 0;
    parameter real g_var10 = 0;
    parameter real g_var11 = 0;
    parameter real g_var12 = 0;
    parameter real g_var13 = 0;
    parameter real g_var14 = 0;
    parameter real g_var15 = 0;
    parameter real g_var16 = 0;
    parameter real g_var17 = 0;
    parameter real g_var18 = 0;
    parameter real g_var19 = 0;
    parameter real g_var20 = 0;

    // what the core running free adds to the loss and to the capacitance
    // beyond the terms above, at each code, at tune levels from tune_start
    // in steps of tune_step, zero at mid tune
    parameter real tune_start = 0.2;
    parameter real tune_step = 0.1 from (0:inf);
    parameter real g_tune0_0 = 0;
    parameter real g_tune0_1 = 0;
    parameter real g_tune0_2 = 0;
    parameter real g_tune0_3 = 0;
    parameter real g_tune0_4 = 0;
    parameter real g_tune0_5 = 0;
    parameter real g_tune0_6 = 0;
    parameter real g_tune0_7 = 0;
    parameter real g_tune0_8 = 0;
    parameter real g_tune1_0 = 0;
    parameter real g_tune1_1 = 0;
    parameter real g_tune1_2 = 0;
    parameter real g_tune1_3 = 0;
    parameter real g_tune1_4 = 0;
    parameter real g_tune1_5 = 0;
    parameter real g_tune1_6 = 0;
    parameter real g_tune1_7 = 0;
    parameter real g_tune1_8 = 0;
    parameter real g_tune2_0 = 0;
    parameter real g_tune2_1 = 0;
    parameter real g_tune2_2 = 0;
    parameter real g_tune2_3 = 0;
    parameter real g_tune2_4 = 0;
    parameter real g_tune2_5 = 0;
    parameter real g_tune2_6 = 0;
    parameter real g_tune2_7 = 0;
    parameter real g_tune2_8 = 0;
    parameter real g_tune3_0 = 0;
    parameter real g_tune3_1 = 0;
    parameter real g_tune3_2 = 0;
    parameter real g_tune3_3 = 0;
    parameter real g_tune3_4 = 0;
    parameter real g_tune3_5 = 0;
    parameter real g_tune3_6 = 0;
    parameter real g_tune3_7 = 0;
    parameter real g_tune3_8 = 0;
    parameter real c_tune0_0 = 0;
    parameter real c_tune0_1 = 0;
    parameter real c_tune0_2 = 0;
    parameter real c_tune0_3 = 0;
    parameter real c_tune0_4 = 0;
    parameter real c_tune0_5 = 0;
    parameter real c_tune0_6 = 0;
    parameter real c_tune0_7 = 0;
    parameter real c_tune0_8 = 0;
    parameter real c_tune1_0 = 0;
    parameter real c_tune1_1 = 0;
    parameter real c_tune1_2 = 0;
    parameter real c_tune1_3 = 0;
    parameter real c_tune1_4 = 0;
    parameter real c_tune1_5 = 0;
    parameter real c_tune1_6 = 0;
    parameter real c_tune1_7 = 0;
    parameter real c_tune1_8 = 0;
    parameter real c_tune2_0 = 0;
    parameter real c_tune2_1 = 0;
    parameter real c_tune2_2 = 0;
    parameter real c_tune2_3 = 0;
    parameter real c_tune2_4 = 0;
    parameter real c_tune2_5 = 0;
    parameter real c_tune2_6 = 0;
    parameter real c_tune2_7 = 0;
    parameter real c_tune2_8 = 0;
    parameter real c_tune3_0 = 0;
    parameter real c_tune3_1 = 0;
    parameter real c_tune3_2 = 0;
    parameter real c_tune3_3 = 0;
    parameter real c_tune3_4 = 0;
    parameter real c_tune3_5 = 0;
    parameter real c_tune3_6 = 0;
    parameter real c_tune3_7 = 0;
    parameter real c_tune3_8 = 0;

    // steps of the first-harmonic average and of the amplitude iteration
    parameter integer points = 64 from [8:1024];
    parameter integer passes = 24 from [1:200];

    real var_table[0:`VAR_POINTS - 1];
    real tune_g_table[0:`TUNE_POINTS - 1];
    real tune_c_table[0:`TUNE_POINTS - 1];
    real pair_table[0:`PAIR_POINTS - 1];
    real code, c_bank, g_bank, v_gate, c_var, g_var, c_side, g_side, theta, weight;
    real position, share, c_tank, c_pair, c_tune, w0, a, target, g_tank, g_tune, f;
    integer pass, k, index;

    analog begin
        pair_table[0] = c_pair0;
        pair_table[1] = c_pair1;
        pair_table[2] = c_pair2;
        pair_table[3] = c_pair3;
        pair_table[4] = c_pair4;
        var_table[0] = g_var0;
        var_table[1] = g_var1;
        var_table[2] = g_var2;
        var_table[3] = g_var3;
        var_table[4] = g_var4;
        var_table[5] = g_var5;
        var_table[6] = g_var6;
        var_table[7] = g_var7;
        var_table[8] = g_var8;
        var_table[9] = g_var9;
        var_table[10] = g_var10;
        var_table[11] = g_var11;
        var_table[12] = g_var12;
        var_table[13] = g_var13;
        var_table[14] = g_var14;
        var_table[15] = g_var15;
        var_table[16] = g_var16;
        var_table[17] = g_var17;
        var_table[18] = g_var18;
        var_table[19] = g_var19;
        var_table[20] = g_var20;

        code = (V(b1) > vdd / 2 ? 2 : 0) + (V(b0) > vdd / 2 ? 1 : 0);
        c_bank = code == 1 ? c_bank1 : code == 2 ? c_bank2 : code == 3 ? c_bank3 : 0;
        g_bank = code == 1 ? g_bank1 : code == 2 ? g_bank2 : code == 3 ? g_bank3 : 0;
        tune_g_table[0] = code == 1 ? g_tune1_0 : code == 2 ? g_tune2_0 : code == 3 ? g_tune3_0
            : g_tune0_0;
        tune_g_table[1] = code == 1 ? g_tune1_1 : code == 2 ? g_tune2_1 : code == 3 ? g_tune3_1
            : g_tune0_1;
        tune_g_table[2] = code == 1 ? g_tune1_2 : code == 2 ? g_tune2_2 : code == 3 ? g_tune3_2
            : g_tune0_2;
        tune_g_table[3] = code == 1 ? g_tune1_3 : code == 2 ? g_tune2_3 : code == 3 ? g_tune3_3
            : g_tune0_3;
        tune_g_table[4] = code == 1 ? g_tune1_4 : code == 2 ? g_tune2_4 : code == 3 ? g_tune3_4
            : g_tune0_4;
        tune_g_table[5] = code == 1 ? g_tune1_5 : code == 2 ? g_tune2_5 : code == 3 ? g_tune3_5
            : g_tune0_5;
        tune_g_table[6] = code == 1 ? g_tune1_6 : code == 2 ? g_tune2_6 : code == 3 ? g_tune3_6
            : g_tune0_6;
        tune_g_table[7] = code == 1 ? g_tune1_7 : code == 2 ? g_tune2_7 : code == 3 ? g_tune3_7
            : g_tune0_7;
        tune_g_table[8] = code == 1 ? g_tune1_8 : code == 2 ? g_tune2_8 : code == 3 ? g_tune3_8
            : g_tune0_8;
        tune_c_table[0] = code == 1 ? c_tune1_0 : code == 2 ? c_tune2_0 : code == 3 ? c_tune3_0
            : c_tune0_0;
        tune_c_table[1] = code == 1 ? c_tune1_1 : code == 2 ? c_tune2_1 : code == 3 ? c_tune3_1
            : c_tune0_1;
        tune_c_table[2] = code == 1 ? c_tune1_2 : code == 2 ? c_tune2_2 : code == 3 ? c_tune3_2
            : c_tune0_2;
        tune_c_table[3] = code == 1 ? c_tune1_3 : code == 2 ? c_tune2_3 : code == 3 ? c_tune3_3
            : c_tune0_3;
        tune_c_table[4] = code == 1 ? c_tune1_4 : code == 2 ? c_tune2_4 : code == 3 ? c_tune3_4
            : c_tune0_4;
        tune_c_table[5] = code == 1 ? c_tune1_5 : code == 2 ? c_tune2_5 : code == 3 ? c_tune3_5
            : c_tune0_5;
        tune_c_table[6] = code == 1 ? c_tune1_6 : code == 2 ? c_tune2_6 : code == 3 ? c_tune3_6
            : c_tune0_6;
        tune_c_table[7] = code == 1 ? c_tune1_7 : code == 2 ? c_tune2_7 : code == 3 ? c_tune3_7
            : c_tune0_7;
        tune_c_table[8] = code == 1 ? c_tune1_8 : code == 2 ? c_tune2_8 : code == 3 ? c_tune3_8
            : c_tune0_8;

        // large-signal loss and capacitance, piecewise in vtune and held past the table's ends
        position = min(max((V(vtune) - tune_start) / tune_step, 0), `TUNE_POINTS - 1);
        index = min(floor(position), `TUNE_POINTS - 2);
        share = position - index;
        g_tune = tune_g_table[index] + share * (tune_g_table[index + 1] - tune_g_table[index]);
        c_tune = tune_c_table[index] + share * (tune_c_table[index + 1] - tune_c_table[index]);

        // amplitude and frequency depend on each other through the varactor's
        // averages and the spiral's parallel loss, so iterate from small
        // signal; the step is damped, because near the loss peak the loss
        // changes fast with swing
        a = 0;
        f = 0;
        for (pass = 0; pass < passes; pass = pass + 1) begin

            // varactor: C-V and conductance weighted by sin^2 over one cycle
            c_var = 0;
            g_var = 0;
            for (k = 0; k < points; k = k + 1) begin
                theta = `M_PI * (k + 0.5) / points;
                weight = sin(theta) * sin(theta);
                v_gate = vdd - V(vtune) + 0.5 * a * cos(theta);
                c_side = cv_min + 0.5 * cv_delta * (1 + tanh((v_gate - cv_v0) / cv_vs))
                    + 0.5 * cv_delta2 * (1 + tanh((v_gate - cv_v02) / cv_vs2));
                c_var = c_var + c_side * weight;
                position = min(max((v_gate - v_table) / v_table_step, 0), `VAR_POINTS - 1);
                index = min(floor(position), `VAR_POINTS - 2);
                share = position - index;
                g_side = var_table[index] + share * (var_table[index + 1] - var_table[index]);
                g_var = g_var + g_side * weight;
            end
            c_var = 0.5 * (2 * c_var / points);
            g_var = 2 * g_var / points;

            position = (a - pair_start) / pair_step;
            index = min(max(floor(position), 0), `PAIR_POINTS - 2);
            share = position - index;
            c_pair = pair_table[index] + share * (pair_table[index + 1] - pair_table[index]);

            // resonance of R + jwL against the tank's capacitance
            c_tank = c_fix + c_bank + c_var + c_pair + c_tune + c_par;
            w0 = sqrt(max(1 / (l_tank * c_tank) - r_series * r_series / (l_tank * l_tank), 1e12));
            f = w0 / (2 * `M_PI);

            // current-limited swing on the tank's parallel loss
            g_tank = r_series / (r_series * r_series + w0 * w0 * l_tank * l_tank) + g_core + g_bank
                + g_var * (f / f_ac) * (f / f_ac) + g_tune;
            g_tank = max(g_tank, 1e-6);
            target = i_fund / g_tank;
            a = pass == 0 ? target : a + 0.6 * (target - a);
        end

        V(freq) <+ f / 1e9;
        V(amp) <+ a;
    end
endmodule
