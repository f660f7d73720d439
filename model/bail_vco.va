`include "disciplines.vams"
`include "constants.vams"

// Frequency of the VCO as two block curves joined at vp. The V-to-I sets vdd - vp from vctrl
// in each band, and the ring runs at a frequency set by vdd - vp and the supply.

module bail_vco(vdd, vss, vsub, en, band1, band0, vctrl, clk);
    inout vdd, vss, vsub;
    input en, band1, band0, vctrl;
    output clk;
    electrical vdd, vss, vsub, en, band1, band0, vctrl, clk;
    electrical vp, phase;

    // V-to-I: vdd - vp = level + slope x + curve x^2, with x = vctrl - control_mid
    parameter real control_mid = 0.6;
    parameter real level0 = 0.40;
    parameter real slope0 = 0.30;
    parameter real curve0 = 0.0;
    parameter real level1 = 0.43;
    parameter real slope1 = 0.30;
    parameter real curve1 = 0.0;
    parameter real level2 = 0.46;
    parameter real slope2 = 0.30;
    parameter real curve2 = 0.0;
    parameter real level3 = 0.49;
    parameter real slope3 = 0.30;
    parameter real curve3 = 0.0;
    parameter real tau = 10n from (0:inf);

    // ring: 1/f = period_mid + period_slope y + period_curve y^2 + period_cubic y^3,
    // with y = vdd - vp - drive_mid, scaled by the supply term
    parameter real drive_mid = 0.45;
    parameter real period_mid = 1.25n from (0:inf);
    parameter real period_slope = -5n;
    parameter real period_curve = 0.0;
    parameter real period_cubic = 0.0;
    parameter real supply_gain = 0.0;
    parameter real supply_mid = 1.2 from (0:inf);

    // output and logic levels
    parameter real sharpness = 4 from (0:inf);
    parameter real logic_width = 0.05 from (0:inf);
    parameter real phase_capacitance = 1f from (0:inf);

    real supply, high, low, x, y, settled, period, frequency, running;

    analog begin
        supply = V(vdd, vss);

        // band pins and enable as smooth weights
        high = 0.5 * (1 + tanh((V(band1, vss) - supply / 2) / logic_width));
        low = 0.5 * (1 + tanh((V(band0, vss) - supply / 2) / logic_width));
        running = 0.5 * (1 + tanh((V(en, vss) - supply / 2) / logic_width));

        // settled vdd - vp of the V-to-I
        x = V(vctrl, vss) - control_mid;
        settled = (1 - high) * (1 - low) * (level0 + slope0 * x + curve0 * x * x)
                + (1 - high) * low * (level1 + slope1 * x + curve1 * x * x)
                + high * (1 - low) * (level2 + slope2 * x + curve2 * x * x)
                + high * low * (level3 + slope3 * x + curve3 * x * x);

        // control path settling as a first-order lag on vdd - vp
        I(vp) <+ V(vdd, vp) - settled + tau * ddt(V(vdd, vp));

        // ring period, with the supply term
        y = V(vdd, vp) - drive_mid;
        period = period_mid + y * (period_slope + y * (period_curve + y * period_cubic));
        frequency = (1 + supply_gain * (supply - supply_mid)) / max(period, 1p);

        // phase in cycles on an internal capacitor; the operating point starts it at zero
        if (analysis("static"))
            V(phase) <+ 0;
        else
            I(phase) <+ ddt(phase_capacitance * V(phase)) - phase_capacitance * running * frequency;

        // clk rises at every whole cycle of phase and stays low while en is low
        V(clk, vss) <+ supply * running * 0.5 * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));
    end
endmodule
