`include "disciplines.vams"
`include "constants.vams"

module bail_vco(vdd, vss, vsub, en, band1, band0, vctrl, clk);
    inout vdd, vss, vsub;
    input en, band1, band0, vctrl;
    output clk;
    electrical vdd, vss, vsub, en, band1, band0, vctrl, clk;
    electrical vp, phase;

    // V-to-I: vdd - vp = level + slope x + curve x^2 + cubic x^3, with x = vctrl - control_mid
    parameter real control_mid = 0.6;
    parameter real level0 = 0.39;
    parameter real slope0 = 0.1;
    parameter real curve0 = 0.0;
    parameter real cubic0 = 0.0;
    parameter real level1 = 0.41;
    parameter real slope1 = 0.1;
    parameter real curve1 = 0.0;
    parameter real cubic1 = 0.0;
    parameter real level2 = 0.43;
    parameter real slope2 = 0.1;
    parameter real curve2 = 0.0;
    parameter real cubic2 = 0.0;
    parameter real level3 = 0.45;
    parameter real slope3 = 0.1;
    parameter real curve3 = 0.0;
    parameter real cubic3 = 0.0;
    parameter real tau = 5n from (0:inf);

    // ring: ln(f / frequency_mid) = ring_slope y + ring_curve y^2 + ring_cubic y^3 + ring_quartic y^4,
    // with y = vdd - vp - drive_mid, and f scaled by the supply term
    parameter real drive_mid = 0.42;
    parameter real frequency_mid = 800M from (0:inf);
    parameter real ring_slope = 15;
    parameter real ring_curve = 0.0;
    parameter real ring_cubic = 0.0;
    parameter real ring_quartic = 0.0;
    parameter real supply_gain = 0.0;
    parameter real supply_mid = 1.2 from (0:inf);

    // output and logic levels
    parameter real sharpness = 4 from (0:inf);
    parameter real logic_width = 0.05 from (0:inf);

    real supply, high, low, x, y, settled, frequency, running, started;

    analog begin
        supply = V(vdd, vss);

        // band pins and enable as smooth weights
        high = 0.5 * (1 + tanh((V(band1, vss) - supply / 2) / logic_width));
        low = 0.5 * (1 + tanh((V(band0, vss) - supply / 2) / logic_width));
        running = 0.5 * (1 + tanh((V(en, vss) - supply / 2) / logic_width));

        // settled vdd - vp of the V-to-I
        x = V(vctrl, vss) - control_mid;
        settled = (1 - high) * (1 - low) * (level0 + x * (slope0 + x * (curve0 + x * cubic0)))
                + (1 - high) * low * (level1 + x * (slope1 + x * (curve1 + x * cubic1)))
                + high * (1 - low) * (level2 + x * (slope2 + x * (curve2 + x * cubic2)))
                + high * low * (level3 + x * (slope3 + x * (curve3 + x * cubic3)));

        // control path settling as a first-order lag on vdd - vp
        I(vp) <+ V(vdd, vp) - settled + tau * ddt(V(vdd, vp));

        // ring frequency, with the supply term
        y = V(vdd, vp) - drive_mid;
        frequency = frequency_mid * exp(y * (ring_slope + y * (ring_curve + y * (ring_cubic + y * ring_quartic))))
                  * (1 + supply_gain * (supply - supply_mid));

        // phase in cycles, its equation scaled by 1 ns to about an ampere. The rate is held at zero
        // in the operating point, where a leak of 1 pS (1000 s against the 1 ns scale) sets the phase.
        started = 1 - exp(-$abstime / 1p);
        I(phase) <+ ddt(1n * V(phase)) - 1n * started * running * frequency + 1p * V(phase);

        // clk rises at every whole cycle of phase and stays low while en is low
        V(clk, vss) <+ supply * running * 0.5 * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));
    end
endmodule
