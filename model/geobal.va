// Geobal behavioural model

`include "constants.vams"
`include "disciplines.vams"

module geobal(rfin, outp, outm, lowgain, vss);
    inout rfin, outp, outm, vss;
    input lowgain;
    electrical rfin, outp, outm, lowgain, vss;
    electrical lag;

    // high gain, block gains referred to the source EMF E
    parameter real lna_gain_db = 14.0;         // v(vbin)/(E/2)
    parameter real lna_phase_deg = 0.0 from (-360:360);
    parameter real balun_gain_db = 0.0;        // vd/(sqrt(2) v(vbin))
    parameter real balun_phase_deg = 0.0 from (-360:360);

    // high gain, split of outp against outm
    parameter real imbalance_db = 0.0;         // 20 log abs(v(outp)/v(outm))
    parameter real phase_error_deg = 0.0 from (-180:180];  // angle of -v(outp)/v(outm)

    // c of G(A) = G0 (1 + c A^2), A the EMF amplitude, 1/V^2, negative when the gain compresses
    parameter real cubic = 0.0;

    // low gain, the same figures
    parameter real lowgain_lna_gain_db = 2.0;
    parameter real lowgain_lna_phase_deg = 0.0 from (-360:360);
    parameter real lowgain_balun_gain_db = 0.0;
    parameter real lowgain_balun_phase_deg = 0.0 from (-360:360);
    parameter real lowgain_imbalance_db = 0.0;
    parameter real lowgain_phase_error_deg = 0.0 from (-180:180];
    parameter real lowgain_cubic = 0.0;

    // lowgain input, switching at half the 1.2 V supply
    parameter real lowgain_threshold = 0.6;
    parameter real lowgain_width = 0.05 from (0:inf);

    parameter real freq = 5.2e9 from (0:inf);
    parameter real r_in = 50.0 from (0:inf);
    parameter real r_out = 50.0 from (0:inf);

    real weight, mixed_cubic, high_db, high_deg, low_db, low_deg, tau, u, y;
    real p_real, p_quad, m_real, m_quad;

    // One output's gain at freq, its part in phase with y (quadrature 0) or on the all-pass (1).
    // outp = -r outm with r = ratio exp(j error), so outm = -vd/(1 + r) and outp = r vd/(1 + r).
    analog function real tap;
        input gain_db, phase_deg, split_db, split_deg, plus, quadrature;
        real gain_db, phase_deg, split_db, split_deg, plus, quadrature;
        real sds21, phase, ratio, error, sum_re, sum_im, sum_mag, sum_arg, magnitude, angle;
        begin
            sds21 = pow(10.0, gain_db / 20.0);
            phase = phase_deg * `M_PI / 180.0;
            ratio = pow(10.0, split_db / 20.0);
            error = split_deg * `M_PI / 180.0;
            sum_re = 1.0 + ratio * cos(error);
            sum_im = ratio * sin(error);
            sum_mag = sqrt(sum_re * sum_re + sum_im * sum_im);
            sum_arg = atan2(sum_im, sum_re);
            if (plus > 0.5) begin
                magnitude = sds21 / sqrt(2.0) * ratio / sum_mag;
                angle = phase + error - sum_arg;
            end else begin
                magnitude = sds21 / sqrt(2.0) / sum_mag;
                angle = phase + `M_PI - sum_arg;
            end
            if (quadrature > 0.5)
                tap = -magnitude * sin(angle);
            else
                tap = magnitude * cos(angle);
        end
    endfunction

    analog begin
        // OpenVAF has no events, so the set follows a tanh weight of V(lowgain), which keeps the
        // derivatives continuous for Newton. Each end holds its own set within 1e-10. The output
        // gains and the cubic term are blended rather than the dB figures, because they enter
        // the outputs linearly.
        weight = 0.5 * (1.0 + tanh((V(lowgain, vss) - lowgain_threshold) / lowgain_width));
        mixed_cubic = (1.0 - weight) * cubic + weight * lowgain_cubic;

        // Split each output gain into a part in phase with y and a part on the all-pass, which
        // lags y by exactly 90 degrees at freq, so any phase comes out with a bounded time constant.
        high_db = lna_gain_db + balun_gain_db;
        high_deg = lna_phase_deg + balun_phase_deg;
        low_db = lowgain_lna_gain_db + lowgain_balun_gain_db;
        low_deg = lowgain_lna_phase_deg + lowgain_balun_phase_deg;
        p_real = (1.0 - weight) * tap(high_db, high_deg, imbalance_db, phase_error_deg, 1.0, 0.0)
                 + weight * tap(low_db, low_deg, lowgain_imbalance_db, lowgain_phase_error_deg, 1.0, 0.0);
        p_quad = (1.0 - weight) * tap(high_db, high_deg, imbalance_db, phase_error_deg, 1.0, 1.0)
                 + weight * tap(low_db, low_deg, lowgain_imbalance_db, lowgain_phase_error_deg, 1.0, 1.0);
        m_real = (1.0 - weight) * tap(high_db, high_deg, imbalance_db, phase_error_deg, 0.0, 0.0)
                 + weight * tap(low_db, low_deg, lowgain_imbalance_db, lowgain_phase_error_deg, 0.0, 0.0);
        m_quad = (1.0 - weight) * tap(high_db, high_deg, imbalance_db, phase_error_deg, 0.0, 1.0)
                 + weight * tap(low_db, low_deg, lowgain_imbalance_db, lowgain_phase_error_deg, 0.0, 1.0);
        tau = 1.0 / (2.0 * `M_PI * freq);

        // 50 ohm input
        I(rfin, vss) <+ V(rfin, vss) / r_in;

        // cubic term on u = E/2 of a matched source, so 16/3 turns c into the coefficient of u^3
        u = V(rfin, vss);
        y = u + 16.0 / 3.0 * mixed_cubic * u * u * u;

        // first-order low-pass y/(1 + s tau), whose 2 lag - y is the all-pass (1 - s tau)/(1 + s tau)
        I(lag, vss) <+ (V(lag, vss) - y) / r_in;
        I(lag, vss) <+ tau * ddt(V(lag, vss)) / r_in;

        // outputs as Norton sources, v = E (real y + quad all-pass) into 50 ohm
        I(outp, vss) <+ V(outp, vss) / r_out - 4.0 / r_out * (p_real * y + p_quad * (2.0 * V(lag, vss) - y));
        I(outm, vss) <+ V(outm, vss) / r_out - 4.0 / r_out * (m_real * y + m_quad * (2.0 * V(lag, vss) - y));
    end
endmodule
