`include "constants.vams"
`include "disciplines.vams"

module lna(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical y1, q1, y2, q2;

    parameter real gain_db = 14.0;
    parameter real f1 = 26e9 from (0:inf);
    parameter real q1_factor = 2.0 from (0:inf);
    parameter real f2 = 31e9 from (0:inf);
    parameter real q2_factor = 2.0 from (0:inf);
    parameter real nf_db = 2.5 from [0:inf);
    parameter real c3 = 10.0 from (0:inf);
    parameter real c5 = 0.0;
    parameter real z0 = 50.0 from (0:inf);

    real w1, w2, gain, discriminant, xlimit, x, y, t0;

    analog begin
        w1 = 2 * `M_PI * f1;
        w2 = 2 * `M_PI * f2;
        gain = pow(10, gain_db / 20);
        t0 = 290;

        // first turning point of y = x - c3 x^3 - c5 x^5, where 1 - 3 c3 x^2 - 5 c5 x^4 = 0;
        // a negative c5 can leave none, and the input is then held where the slope is back at 1
        discriminant = 9 * c3 * c3 + 20 * c5;
        if (discriminant >= 0)
            xlimit = sqrt(2 / (3 * c3 + sqrt(discriminant)));
        else
            xlimit = sqrt(-3 * c3 / (5 * c5));

        // matched input, noiseless, with the added noise as a current of temperature (F - 1) T0
        I(in, gnd) <+ V(in, gnd) / z0;
        I(in, gnd) <+ white_noise(4 * `P_K * t0 * (pow(10, nf_db / 10) - 1) / z0, "added");

        // two band-pass resonators of unit peak gain, y'' + (w/q) y' + w^2 y = (w/q) x'
        I(y1) <+ ddt(V(y1)) / w1 + V(y1) / q1_factor + V(q1) - V(in, gnd) / q1_factor;
        I(q1) <+ ddt(V(q1)) / w1 - V(y1);
        I(y2) <+ ddt(V(y2)) / w2 + V(y2) / q2_factor + V(q2) - V(y1) / q2_factor;
        I(q2) <+ ddt(V(q2)) / w2 - V(y2);

        // odd polynomial up to its limit, flat beyond it
        x = min(max(gain * V(y2), -xlimit), xlimit);
        y = x * (1 - c3 * x * x - c5 * x * x * x * x);

        // Thevenin output, 2 y behind z0, so the matched load sees y
        I(out, gnd) <+ (V(out, gnd) - 2 * y) / z0;
    end
endmodule
