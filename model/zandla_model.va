// zandla behavioural model: gain cell, line section, choke, termination and gate bias

`include "disciplines.vams"
`include "constants.vams"

// Gain cell
// The channel's voltage v, on the channel capacitance behind the channel
// resistance, sets the drain current i = gm v + gm2 v^2 + gm3 v^3. It reaches the drain
// through a right-half-plane zero and a pole, which stand for the channel's
// delay and the cascode node. All voltages are small-signal, about the bias.
module zandla_cell(g, d);
    inout g, d;
    electrical g, d, x, y, q;

    parameter real gm = 45m from (0:inf);
    parameter real gm2 = 0;
    parameter real gm3 = 0;
    parameter real gate_capacitance = 350f from [0:inf);
    parameter real channel_capacitance = 250f from (0:inf);
    parameter real channel_resistance = 40 from (0:inf);
    parameter real zero_time = 0 from [0:inf);
    parameter real pole_time = 0 from [0:inf);
    parameter real drain_conductance = 0 from [0:inf);
    parameter real drain_capacitance = 250f from (0:inf);
    parameter real drain_resistance = 1 from (0:inf);
    parameter real feedback_capacitance = 0 from [0:inf);
    parameter real gamma = 1 from [0:inf);

    real v, current;

    analog begin
        // gate
        I(g) <+ ddt(gate_capacitance * V(g));
        I(g, x) <+ V(g, x) / channel_resistance;
        I(x) <+ ddt(channel_capacitance * V(x));
        I(g, d) <+ ddt(feedback_capacitance * V(g, d));

        // drain current, into the drain as in an NMOS; q carries it as 1 V per A
        v = V(x);
        current = gm * v + gm2 * v * v + gm3 * v * v * v;
        I(q) <+ V(q) + ddt(pole_time * V(q)) - current + ddt(zero_time * current);
        I(d) <+ V(q);

        // drain
        I(d) <+ drain_conductance * V(d);
        I(d, y) <+ V(d, y) / drain_resistance;
        I(y) <+ ddt(drain_capacitance * V(y));

        // channel noise
        I(d) <+ white_noise(4 * `P_K * $temperature * gamma * gm, "drain");
    end
endmodule

// Line section: inductor with the series resistance for its quality factor
module zandla_line_section(a, b);
    inout a, b;
    electrical a, b;
    branch (a, b) coil;

    (*type="instance"*) parameter real inductance = 1.9n from (0:inf);
    parameter real quality = 10 from (0:inf);
    parameter real quality_frequency = 5G from (0:inf);

    real resistance;

    analog begin
        resistance = `M_TWO_PI * quality_frequency * inductance / quality;
        V(coil) <+ resistance * I(coil) + ddt(inductance * I(coil));
        V(coil) <+ white_noise(4 * `P_K * $temperature * resistance, "series");
    end
endmodule

// Drain choke: series resistance, and a parallel one for its quality factor
module zandla_choke(a, b);
    inout a, b;
    electrical a, b, m;
    branch (a, m) coil;

    parameter real inductance = 1u from (0:inf);
    parameter real series_resistance = 1 from (0:inf);
    parameter real quality = 10 from (0:inf);
    parameter real quality_frequency = 5G from (0:inf);

    real parallel_resistance;

    analog begin
        parallel_resistance = quality * `M_TWO_PI * quality_frequency * inductance;
        V(coil) <+ ddt(inductance * I(coil));
        I(m, b) <+ V(m, b) / series_resistance;
        I(a, b) <+ V(a, b) / parallel_resistance;
        I(m, b) <+ white_noise(4 * `P_K * $temperature / series_resistance, "series");
        I(a, b) <+ white_noise(4 * `P_K * $temperature / parallel_resistance, "parallel");
    end
endmodule

// Line termination at its trimmed code, to its AC return. The triode units
// give its current square and cubic terms.
module zandla_termination(t, r);
    inout t, r;
    electrical t, r;

    parameter real conductance = 20m from (0:inf);
    parameter real quadratic = 0;
    parameter real cubic = 0;
    parameter real capacitance = 0 from [0:inf);

    real v;

    analog begin
        v = V(t, r);
        I(t, r) <+ conductance * v + quadratic * v * v + cubic * v * v * v + ddt(capacitance * v);
        I(t, r) <+ white_noise(4 * `P_K * $temperature * conductance, "thermal");
    end
endmodule

// Gate bias: what VGB sees to ground besides TERM_G. The decoupling is a
// capacitance, and the bias block drives VGB with a conductance that its
// follower loop loses above the loop's natural frequency, as a second-order
// low-pass: Y = j w C + G / (1 + j (w / w0) / Q - (w / w0)^2). Node p carries
// the low-passed voltage and q its derivative over w0. It makes no noise,
// since the decoupling shorts the bias block's noise in the band.
module zandla_gate_bias(b);
    inout b;
    electrical b, p, q;

    parameter real capacitance = 200p from (0:inf);
    parameter real conductance = 20m from (0:inf);
    parameter real loop_frequency = 60M from (0:inf);
    parameter real loop_quality = 0.5 from (0:inf);

    real omega;

    analog begin
        omega = `M_TWO_PI * loop_frequency;
        I(b) <+ ddt(capacitance * V(b));

        // bias loop
        I(p) <+ V(q) - ddt(V(p)) / omega;
        I(q) <+ V(p) + V(q) / loop_quality + ddt(V(q)) / omega - V(b);
        I(b) <+ conductance * V(p);
    end
endmodule
