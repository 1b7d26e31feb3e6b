// ------------------------------------------------------------------------------
// vco.va   behavioural model of the VCO macro
// ------------------------------------------------------------------------------
// Capacitances and conductances are per side, to ground (the half circuit of
// the differential tank). The amplitude is the differential peak.

`include "constants.vams"
`include "disciplines.vams"

module vco_model(vdd, vss, en, vtune, b0, b1, b2, b3, outp, outn, div8, freq, enq, ip, in, qp, qn);

inout vdd, vss, en, vtune, b0, b1, b2, b3, outp, outn, div8, freq;
input enq;
output ip, in, qp, qn;
electrical vdd, vss, en, vtune, b0, b1, b2, b3, outp, outn, div8, freq;
electrical enq, ip, in, qp, qn;

// tank phase and divider phase in cycles, envelope as ln(A / 1 V)
electrical phase, count, envelope;

// ------------------------------------------------------------------------------
// Parameters
// ------------------------------------------------------------------------------
// Defaults are the model bench's fit at tt (1.2 V, 27 C) on the extracted
// core, so that the model runs alone. Other corners pass theirs in a .model
// card.

// inductor, differential
parameter real l_diff       = 4.0e-9       from (0:inf);
parameter real rs_diff      = 6.5          from [0:inf);

// fixed capacitance and its supply slope
parameter real vdd_ref      = 1.2          from (0:inf);
parameter real c_fix        = 1.559e-12    from (0:inf);
parameter real c_fix_vdd    = -11e-15;

// bank bits, each at a logic level
parameter real c_bit0       = 43.82e-15    from [0:inf);
parameter real c_bit1       = 88.27e-15    from [0:inf);
parameter real c_bit2       = 175.9e-15    from [0:inf);
parameter real c_bit3       = 345.7e-15    from [0:inf);

// Varactor: change of capacitance from vtune_ref at five VTUNE nodes and
// the amplitude a_ref, joined by monotone cubic (Fritsch-Carlson) segments.
// c_fix holds the varactor at vtune_ref, which must be one of the nodes.
parameter real vtune_ref    = 0.6;
parameter real vtune_min    = 0.0;
parameter real vtune_max    = 1.2;
parameter real vtune0       = 0.1;
parameter real vtune1       = 0.35;
parameter real vtune2       = 0.6;
parameter real vtune3       = 0.85;
parameter real vtune4       = 1.1;
parameter real c_var0       = 75.45e-15;
parameter real c_var1       = 40.83e-15;
parameter real c_var2       = 0.0;
parameter real c_var3       = -35.42e-15;
parameter real c_var4       = -47.54e-15;

// the same nodes at a second, smaller amplitude a_var
parameter real a_var        = 1.057        from (0:inf);
parameter real c_var_low0   = 88.01e-15;
parameter real c_var_low1   = 47.11e-15;
parameter real c_var_low2   = 0.0;
parameter real c_var_low3   = -24.8e-15;
parameter real c_var_low4   = -26.3e-15;

// large-signal change of the capacitance with amplitude about a_ref
parameter real a_ref        = 1.267        from (0:inf);
parameter real c_amp        = -1.929e-15;

// Harmonic pull 1/2 (g / (w C))^2, with g quadratic in the share of the
// bank that is on
parameter real g_harm       = 3.212e-3;
parameter real g_harm_bank  = 1.067e-3;
parameter real g_harm_bank2 = -1.094e-3;

// Device-side negative conductance at a_ref and its slopes. It balances the
// inductor and bank loss at the steady amplitude.
parameter real g_neg        = 2.555e-3     from (0:inf);
parameter real g_neg_vtune  = -0.09295e-3;
parameter real g_neg_amp    = -6.889e-3    from (-inf:0);
parameter real q_bank       = 40.9         from (0:inf);

// small-signal negative conductance, sets the growth
parameter real g_small      = 10.91e-3     from (0:inf);

// envelope after EN falls, seed and divider threshold
parameter real tau_off      = 1.0e-9       from (0:inf);
parameter real a_seed       = 1.0e-3       from (0:inf);
parameter real a_clock      = 0.2          from (0:inf);

// drains sit this far below VDD (head resistor drop)
parameter real v_head       = 0.6131;

// logic thresholds and output shaping
parameter real v_logic      = 0.02         from (0:inf);
parameter real div_edge     = 10.0         from (0:inf);
parameter real cycle_steps  = 16.0         from (0:inf);

// ------------------------------------------------------------------------------
// Logic level, 0 to 1, about half the supply
// ------------------------------------------------------------------------------

analog function real level;
    input v, supply, width;
    real v, supply, width;
    begin
        level = 0.5 * (1.0 + tanh((v - 0.5 * supply) / width));
    end
endfunction

real supply, enable, v, x, c_var, c_var_swing, c_bank, c_ref, c_side, f_ref, f_tank, pull, f;
real share, g_tank, a_ss, tau, ln_a, amp, clocked, ln_seed, ln_ss;
real quad, half_cycle, i_level, q_level;

// Fritsch-Carlson slope at an inner node from its two secants
analog function real inner_slope;
    input h0, h1, d0, d1;
    real h0, h1, d0, d1;
    begin
        if (d0 * d1 <= 0.0)
            inner_slope = 0.0;
        else
            inner_slope = 3.0 * (h0 + h1) / ((2.0 * h1 + h0) / d0 + (h1 + 2.0 * h0) / d1);
    end
endfunction

// Cubic Hermite segment from (xa, ya, ma) to (xb, yb, mb)
analog function real hermite;
    input v, xa, xb, ya, yb, ma, mb;
    real v, xa, xb, ya, yb, ma, mb;
    real h, t;
    begin
        h = xb - xa;
        t = (v - xa) / h;
        hermite = (2.0 * t * t * t - 3.0 * t * t + 1.0) * ya
                + (t * t * t - 2.0 * t * t + t) * h * ma
                + (-2.0 * t * t * t + 3.0 * t * t) * yb
                + (t * t * t - t * t) * h * mb;
    end
endfunction

// Varactor curve through five nodes, straight beyond the end nodes
analog function real varactor;
    input v, x0, x1, x2, x3, x4, y0, y1, y2, y3, y4;
    real v, x0, x1, x2, x3, x4, y0, y1, y2, y3, y4;
    real d0, d1, d2, d3, m0, m1, m2, m3, m4;
    begin
        d0 = (y1 - y0) / (x1 - x0);
        d1 = (y2 - y1) / (x2 - x1);
        d2 = (y3 - y2) / (x3 - x2);
        d3 = (y4 - y3) / (x4 - x3);
        m0 = d0;
        m1 = inner_slope(x1 - x0, x2 - x1, d0, d1);
        m2 = inner_slope(x2 - x1, x3 - x2, d1, d2);
        m3 = inner_slope(x3 - x2, x4 - x3, d2, d3);
        m4 = d3;
        if (v < x0)
            varactor = y0 + m0 * (v - x0);
        else if (v < x1)
            varactor = hermite(v, x0, x1, y0, y1, m0, m1);
        else if (v < x2)
            varactor = hermite(v, x1, x2, y1, y2, m1, m2);
        else if (v < x3)
            varactor = hermite(v, x2, x3, y2, y3, m2, m3);
        else if (v < x4)
            varactor = hermite(v, x3, x4, y3, y4, m3, m4);
        else
            varactor = y4 + m4 * (v - x4);
    end
endfunction

// Zero-phase frequency of the inductor with its series loss across C / 2
analog function real zero_phase;
    input l, r, c;
    real l, r, c;
    begin
        zero_phase = sqrt(max(2.0 / (l * c) - pow(r / l, 2), 1.0)) / `M_TWO_PI;
    end
endfunction

analog begin
    supply = V(vdd, vss);
    enable = level(V(en, vss), supply, v_logic);

    // tank capacitance at a_ref
    v = min(max(V(vtune, vss), vtune_min), vtune_max);
    x = v - vtune_ref;
    c_var = varactor(v, vtune0, vtune1, vtune2, vtune3, vtune4,
                     c_var0, c_var1, c_var2, c_var3, c_var4);
    c_bank = c_bit0 * level(V(b0, vss), supply, v_logic)
           + c_bit1 * level(V(b1, vss), supply, v_logic)
           + c_bit2 * level(V(b2, vss), supply, v_logic)
           + c_bit3 * level(V(b3, vss), supply, v_logic);
    c_ref = c_fix + c_fix_vdd * (supply - vdd_ref) + c_bank + c_var;

    // steady amplitude where the pair's conductance meets the tank loss
    f_ref = zero_phase(l_diff, rs_diff, c_ref);
    g_tank = 2.0 * rs_diff / pow(`M_TWO_PI * f_ref * l_diff, 2)
           + `M_TWO_PI * f_ref * c_bank / q_bank;
    a_ss = a_ref + (g_tank - g_neg - g_neg_vtune * x) / g_neg_amp;
    a_ss = min(max(a_ss, 0.1 * a_ref), 2.0 * a_ref);
    tau = 2.0 * c_ref / max(g_small - g_tank, 1e-6);

    // varactor at the steady amplitude, along the line through both node sets
    c_var_swing = c_var + (a_ss - a_ref) / (a_var - a_ref)
                * (varactor(v, vtune0, vtune1, vtune2, vtune3, vtune4,
                            c_var_low0, c_var_low1, c_var_low2, c_var_low3, c_var_low4) - c_var);

    // zero-phase frequency at the steady amplitude, less the Groszkowski pull
    c_side = c_ref - c_var + c_var_swing + c_amp * (a_ss - a_ref);
    f_tank = zero_phase(l_diff, rs_diff, c_side);
    share = c_bank / max(c_bit0 + c_bit1 + c_bit2 + c_bit3, 1e-18);
    pull = 0.5 * pow(max(g_harm + share * (g_harm_bank + share * g_harm_bank2), 0.0)
                     / (`M_TWO_PI * f_tank * c_side), 2);
    f = f_tank * (1.0 - pull);

    // The envelope is integrated as its logarithm, so it can neither stall at
    // zero nor turn negative. EN low relaxes it towards the seed, starting at
    // a ring-down of tau_off.
    ln_a = V(envelope);
    amp = limexp(ln_a);
    ln_seed = ln(a_seed);
    ln_ss = ln(a_ss);
    I(envelope) <+ tau * ddt(V(envelope))
                 - enable * (1.0 - pow(amp / a_ss, 2))
                 + (1.0 - enable) * tau / tau_off * (ln_a - ln_seed) / max(ln_ss - ln_seed, 1.0);

    // The divider counts only once the swing can clock the buffer, so DIV8
    // stops and holds with EN low.
    clocked = 0.5 * (1.0 + tanh((amp - a_clock) / (0.1 * a_clock)));

    // Phases in cycles, scaled to 1 ns. The operating point holds them at
    // zero, because a phase has no DC solution. ngspice flags its transient
    // operating point as neither static nor ic, so time zero marks it.
    if ($abstime <= 0.0) begin
        I(phase) <+ V(phase);
        I(count) <+ V(count);
    end else begin
        I(phase) <+ 1e-9 * (ddt(V(phase)) - f);
        I(count) <+ 1e-9 * (ddt(V(count)) - f * clocked);
    end

    $bound_step(1.0 / (cycle_steps * f));

    // outputs
    V(outp, vss) <+ supply - v_head + 0.5 * amp * cos(`M_TWO_PI * V(phase));
    V(outn, vss) <+ supply - v_head - 0.5 * amp * cos(`M_TWO_PI * V(phase));
    V(div8, vss) <+ supply * 0.5 * (1.0 - tanh(div_edge * cos(`M_TWO_PI * V(count) / 8.0)));
    V(freq, vss) <+ 1e-9 * f;

    // The quadrature stage counts on the divider phase, so I and Q hold with
    // EN low as DIV8 does. Q lags I by half a tank cycle.
    quad = level(V(enq, vss), supply, v_logic);
    half_cycle = `M_PI * V(count);
    i_level = 0.5 * (1.0 + tanh(div_edge * sin(half_cycle)));
    q_level = 0.5 * (1.0 - tanh(div_edge * cos(half_cycle)));
    V(ip, vss) <+ supply * quad * i_level;
    V(in, vss) <+ supply * quad * (1.0 - i_level);
    V(qp, vss) <+ supply * quad * q_level;
    V(qn, vss) <+ supply * quad * (1.0 - q_level);
end

endmodule
