// Geobal behavioural model

`include "constants.vams"
`include "disciplines.vams"

module geobal(rfin, outp, outm, vss);
    inout rfin, outp, outm, vss;
    electrical rfin, outp, outm, vss;
    electrical lag;

    // block gains referred to the source EMF E
    parameter real lna_gain_db = 14.0;         // v(vbin)/(E/2)
    parameter real lna_phase_deg = 0.0 from (-360:360);
    parameter real balun_gain_db = 0.0;        // vd/(sqrt(2) v(vbin))
    parameter real balun_phase_deg = 0.0 from (-360:360);

    // split of outp against outm
    parameter real imbalance_db = 0.0;         // 20 log abs(v(outp)/v(outm))
    parameter real phase_error_deg = 0.0 from (-180:180];  // angle of -v(outp)/v(outm)

    // c of G(A) = G0 (1 + c A^2), A the EMF amplitude, 1/V^2, negative when the gain compresses
    parameter real cubic = 0.0;

    parameter real freq = 5.2e9 from (0:inf);
    parameter real r_in = 50.0 from (0:inf);
    parameter real r_out = 50.0 from (0:inf);

    real sds21, phase, ratio, error, sum_re, sum_im, sum_mag, sum_arg;
    real p_mag, p_arg, m_mag, m_arg, p_real, p_quad, m_real, m_quad;
    real tau, u, y;

    analog begin
        // differential gain vd/E and its phase at freq
        sds21 = pow(10.0, (lna_gain_db + balun_gain_db) / 20.0);
        phase = (lna_phase_deg + balun_phase_deg) * `M_PI / 180.0;

        // outp = -r outm with r = ratio exp(j error), so outm = -vd/(1 + r) and outp = r vd/(1 + r)
        ratio = pow(10.0, imbalance_db / 20.0);
        error = phase_error_deg * `M_PI / 180.0;
        sum_re = 1.0 + ratio * cos(error);
        sum_im = ratio * sin(error);
        sum_mag = sqrt(sum_re * sum_re + sum_im * sum_im);
        sum_arg = atan2(sum_im, sum_re);
        p_mag = sds21 / sqrt(2.0) * ratio / sum_mag;
        p_arg = phase + error - sum_arg;
        m_mag = sds21 / sqrt(2.0) / sum_mag;
        m_arg = phase + `M_PI - sum_arg;

        // Split each output gain into a part in phase with y and a part on the all-pass, which
        // lags y by exactly 90 degrees at freq, so any phase comes out with a bounded time constant.
        p_real = p_mag * cos(p_arg);
        p_quad = -p_mag * sin(p_arg);
        m_real = m_mag * cos(m_arg);
        m_quad = -m_mag * sin(m_arg);
        tau = 1.0 / (2.0 * `M_PI * freq);

        // 50 ohm input
        I(rfin, vss) <+ V(rfin, vss) / r_in;

        // cubic term on u = E/2 of a matched source, so 16/3 turns c into the coefficient of u^3
        u = V(rfin, vss);
        y = u + 16.0 / 3.0 * cubic * u * u * u;

        // first-order low-pass y/(1 + s tau), whose 2 lag - y is the all-pass (1 - s tau)/(1 + s tau)
        I(lag, vss) <+ (V(lag, vss) - y) / r_in;
        I(lag, vss) <+ tau * ddt(V(lag, vss)) / r_in;

        // outputs as Norton sources, v = E (real y + quad all-pass) into 50 ohm
        I(outp, vss) <+ V(outp, vss) / r_out - 4.0 / r_out * (p_real * y + p_quad * (2.0 * V(lag, vss) - y));
        I(outm, vss) <+ V(outm, vss) / r_out - 4.0 / r_out * (m_real * y + m_quad * (2.0 * V(lag, vss) - y));
    end
endmodule
