// Gerbera-Upmix behavioural model

`include "constants.vams"
`include "disciplines.vams"

module upmix_model(rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref, hl, lp, pd, vdd, vss);
    inout rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref, hl, lp, pd, vdd, vss;
    electrical rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref, hl, lp, pd, vdd, vss;
    electrical gate_p, gate_n;

    // High-linearity mode
    parameter real a1_hl = 1.0;            // V/V, RF to IF conversion, open circuit
    parameter real a3_hl = 0.0;            // 1/V^2, cubic term
    parameter real leak_hl = 0.0;          // V, LO amplitude at the IF, open circuit
    parameter real idd_hl = 20e-3;         // A, supply current
    parameter real r_out_hl = 25.0 from (0:inf);   // ohm a side, follower output resistance
    parameter real c_gate_hl = 0.25e-12 from [0:inf);  // F a side, core gate input capacitance
    parameter real g_gate_hl = 0.0;                    // S a side, core gate input conductance

    // Low-power mode
    parameter real a1_lp = 1.0;            // V/V
    parameter real a3_lp = 0.0;            // 1/V^2
    parameter real leak_lp = 0.0;          // V
    parameter real idd_lp = 7e-3;          // A
    parameter real r_out_lp = 40.0 from (0:inf);   // ohm a side
    parameter real c_gate_lp = 0.25e-12 from [0:inf);  // F a side
    parameter real g_gate_lp = 0.0;                    // S a side

    // Power-down
    parameter real idd_pd = 0.2e-3 from [0:inf);  // A, supply current, the gate dividers
    parameter real r_out_pd = 1e6 from (0:inf);    // ohm a side, IF pins with the followers off
    parameter real v_cm_pd = 1.66;                 // V, IF level with the followers off

    // LO switching
    parameter real v_k = 0.02 from (0:inf);        // V, knee of the commutating function

    // RF coupling of the input network, at its design values
    parameter real c_couple = 4.11e-12 from (0:inf);   // F a side, three 22.5 x 30 um MIM units at tt
    parameter real r_feed = 5.0e3 from (0:inf);        // ohm a side, feed resistor to the gate bias

    // Ports
    parameter real v_cm = 0.9;                     // V, IF common-mode level
    parameter real r_lo = 1e3 from (0:inf);        // ohm a side, LO input to ground
    parameter real r_ref = 6e3 from (0:inf);       // ohm, reference input
    parameter real v_mode = 0.1 from (0:inf);      // V, width of the mode blend

    real x, s, w, on, a1, a3, leak, r_out, c_gate, g_gate, y, level;

    analog begin
        // Mode weight, 1 in high-linearity and 0 in low-power
        w = 0.5 * (1.0 + tanh((V(hl, vss) - V(lp, vss)) / v_mode));

        // Power weight, 1 while pd is below half the supply and 0 in power-down
        on = 0.5 * (1.0 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / v_mode));
        a1 = w * a1_hl + (1.0 - w) * a1_lp;
        a3 = w * a3_hl + (1.0 - w) * a3_lp;
        leak = w * leak_hl + (1.0 - w) * leak_lp;
        r_out = on * (w * r_out_hl + (1.0 - w) * r_out_lp) + (1.0 - on) * r_out_pd;
        level = on * v_cm + (1.0 - on) * v_cm_pd;
        c_gate = w * c_gate_hl + (1.0 - w) * c_gate_lp;
        g_gate = w * g_gate_hl + (1.0 - w) * g_gate_lp;

        // RF coupling into the core gates
        I(rf_p, gate_p) <+ c_couple * ddt(V(rf_p, gate_p));
        I(rf_n, gate_n) <+ c_couple * ddt(V(rf_n, gate_n));
        I(gate_p, vss) <+ (1.0 / r_feed + g_gate) * V(gate_p, vss) + c_gate * ddt(V(gate_p, vss));
        I(gate_n, vss) <+ (1.0 / r_feed + g_gate) * V(gate_n, vss) + c_gate * ddt(V(gate_n, vss));

        // Mixing
        x = V(gate_p, gate_n);
        s = tanh(V(lo_p, lo_n) / v_k);
        y = on * ((`M_PI / 2.0) * (a1 * x + a3 * x * x * x) * s + (`M_PI / 4.0) * leak * s);

        // Output stage
        I(if_p, vss) <+ (V(if_p, vss) - level - y / 2.0) / r_out;
        I(if_n, vss) <+ (V(if_n, vss) - level + y / 2.0) / r_out;

        // Inputs and supply
        I(lo_p, vss) <+ V(lo_p, vss) / r_lo;
        I(lo_n, vss) <+ V(lo_n, vss) / r_lo;
        I(iref, vss) <+ V(iref, vss) / r_ref;
        I(vdd, vss) <+ on * (w * idd_hl + (1.0 - w) * idd_lp) + (1.0 - on) * idd_pd;
    end
endmodule
