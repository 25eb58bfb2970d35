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
    parameter real oip3_dbm = 10.0;
    parameter real z0 = 50.0 from (0:inf);

    real w1, w2, gain, vip3, c3, vlimit, x, y, t0;

    analog begin
        w1 = 2 * `M_PI * f1;
        w2 = 2 * `M_PI * f2;
        gain = pow(10, gain_db / 20);
        t0 = 290;

        // output intercept as a peak voltage on the load, y = x - c3 x^3
        vip3 = sqrt(2 * z0 * 1e-3 * pow(10, oip3_dbm / 10));
        c3 = 4 / (3 * vip3 * vip3);
        vlimit = 1 / sqrt(3 * c3);

        // matched input, noiseless, with the added noise as a current of temperature (F - 1) T0
        I(in, gnd) <+ V(in, gnd) / z0;
        I(in, gnd) <+ white_noise(4 * `P_K * t0 * (pow(10, nf_db / 10) - 1) / z0, "added");

        // two band-pass resonators of unit peak gain, y'' + (w/q) y' + w^2 y = (w/q) x'
        I(y1) <+ ddt(V(y1)) / w1 + V(y1) / q1_factor + V(q1) - V(in, gnd) / q1_factor;
        I(q1) <+ ddt(V(q1)) / w1 - V(y1);
        I(y2) <+ ddt(V(y2)) / w2 + V(y2) / q2_factor + V(q2) - V(y1) / q2_factor;
        I(q2) <+ ddt(V(q2)) / w2 - V(y2);

        // cubic up to its turning point, flat beyond it
        x = gain * V(y2);
        if (abs(x) < vlimit)
            y = x - c3 * x * x * x;
        else
            y = (x > 0 ? 1 : -1) * 2 * vlimit / 3;

        // Thevenin output, 2 y behind z0, so the matched load sees y
        I(out, gnd) <+ (V(out, gnd) - 2 * y) / z0;
    end
endmodule
