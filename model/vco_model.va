// Behavioural LC oscillator with its divide-by-16 and divide-by-4 chain, fitted per band and corner.

`include "disciplines.vams"
`include "constants.vams"

module vco_model(vctrl, vss, fb, pre, perr, offset);
    inout vctrl, vss, fb, pre, perr, offset;
    electrical vctrl, vss, fb, pre, perr, offset;
    electrical phase, tuned, slow;

    // f(VCTRL) = f0 + f1 x + f2 x^2 + f3 x^3 with x = VCTRL - vcenter, straight beyond vlow and vhigh,
    // plus V(offset) in GHz: the step to another band, whose curve takes this band's shape
    parameter real f0 = 4.0e9 from (0:inf);
    parameter real f1 = 160e6;
    parameter real f2 = 0;
    parameter real f3 = 0;
    parameter real vcenter = 0.9;
    parameter real vlow = 0.4;
    parameter real vhigh = 1.4;

    // Tuning lag of the varactor slices: a direct share of a VCTRL step, the rest through a first-order lag
    parameter real lag_direct = 1 from [0:1];
    parameter real lag_time = 0 from [0:inf);

    // VCTRL input capacitance C = c0 + c1 x + c2 x^2 at once, and s0 + s1 x + s2 x^2 more behind the slices' lag
    parameter real c0 = 0.3e-12 from [0:inf);
    parameter real c1 = 0;
    parameter real c2 = 0;
    parameter real s0 = 0 from [0:inf);
    parameter real s1 = 0;
    parameter real s2 = 0;

    parameter real ratio = 16 from (0:inf);
    parameter real prescale = 4 from (0:inf);
    parameter real divider_delay = 0 from [0:inf);
    parameter real prescaler_delay = 0 from [0:inf);

    // Phase reference: REF rising edges at reference_edge + k / reference_frequency
    parameter real reference_frequency = 250e6 from (0:inf);
    parameter real reference_edge = 0;
    parameter real error_start = 0;

    parameter real vdd = 1.8 from (0:inf);
    parameter real edge_gain = 25 from (0:inf);

    real x, xs, f, q, qs;
    real fnominal, excess, phase_fb, phase_pre;

    analog function real frequency;
        input v, a0, a1, a2, a3, vc, vl, vh;
        real v, a0, a1, a2, a3, vc, vl, vh, xl, xh, xv;
        begin
            xv = v - vc;
            xl = vl - vc;
            xh = vh - vc;
            if (v < vl)
                frequency = a0 + xl * (a1 + xl * (a2 + xl * a3)) + (xv - xl) * (a1 + xl * (2 * a2 + 3 * a3 * xl));
            else if (v > vh)
                frequency = a0 + xh * (a1 + xh * (a2 + xh * a3)) + (xv - xh) * (a1 + xh * (2 * a2 + 3 * a3 * xh));
            else
                frequency = a0 + xv * (a1 + xv * (a2 + xv * a3));
        end
    endfunction

    analog begin
        fnominal = ratio * reference_frequency;
        // TUNING LAG
        I(tuned, vss) <+ lag_time * ddt(V(tuned, vss)) + V(tuned, vss) - V(vctrl, vss);
        f = frequency(lag_direct * V(vctrl, vss) + (1 - lag_direct) * V(tuned, vss), f0, f1, f2, f3, vcenter, vlow, vhigh)
            + 1e9 * V(offset, vss);

        // INPUT CAPACITANCE
        x = V(vctrl, vss) - vcenter;
        q = x * (c0 + x * (c1 / 2 + x * c2 / 3));
        I(vctrl, vss) <+ ddt(q);
        // The slow part charges through a resistance of lag_time / s0, so it sees VCTRL behind the lag.
        xs = V(slow, vss) - vcenter;
        qs = xs * (s0 + xs * (s1 / 2 + xs * s2 / 3));
        if (s0 > 0 && lag_time > 0) begin
            I(vctrl, slow) <+ V(vctrl, slow) * s0 / lag_time;
            I(slow, vss) <+ ddt(qs);
        end else
            I(slow, vss) <+ V(slow, vss) - V(vctrl, vss);

        // PHASE
        // The node holds the oscillator phase in cycles less fnominal * t, so it stays small and keeps
        // full precision over long runs. At t = 0 it is set so that FB lags REF by error_start.
        if ($abstime == 0)
            I(phase) <+ V(phase) - (fnominal * (-reference_edge - error_start) + divider_delay * f);
        else
            I(phase) <+ ddt(V(phase)) - (f - fnominal);

        // OUTPUTS
        // Divider delays enter as phase lags of delay * f, the first-order form of a delay.
        excess = V(phase);
        phase_fb = reference_frequency * $abstime + (excess - divider_delay * f) / ratio;
        phase_pre = (reference_frequency * $abstime + (excess - (divider_delay + prescaler_delay) * f) / ratio) / prescale;
        V(fb, vss) <+ vdd / 2 * (1 + tanh(edge_gain * sin(`M_TWO_PI * (phase_fb - floor(phase_fb)))));
        V(pre, vss) <+ vdd / 2 * (1 + tanh(edge_gain * sin(`M_TWO_PI * (phase_pre - floor(phase_pre)))));

        // FB lag behind REF at the detector in ns, from the integrated phase
        V(perr, vss) <+ 1e9 * (reference_frequency * ($abstime - reference_edge) - phase_fb) / reference_frequency;
    end
endmodule
