`include "disciplines.vams"
`include "constants.vams"

module calmodel(en, code5, code4, code3, code2, code1, code0,
                bias_ok, trim_i, trim_q, phase, amp, det, cmp);

    input en, code5, code4, code3, code2, code1, code0;
    output bias_ok, trim_i, trim_q, phase, amp, det, cmp;
    electrical en, code5, code4, code3, code2, code1, code0;
    electrical bias_ok, trim_i, trim_q, phase, amp, det, cmp;

    // LAG STATES
    electrical b, trim_i_lag, trim_q_lag, phase_lag, amp_lag, det_lag;

    parameter real vdd = 1.2 from (0:inf);
    parameter real tau_bias = 10e-9 from (0:inf);
    parameter real dac_v0 = 0.05;
    parameter real dac_lsb = 4.7e-3;
    parameter real tau_dac = 3e-9 from (0:inf);
    parameter real ph0 = 5;                     // deg
    parameter real ph1 = 40;                    // deg/V
    parameter real ph2 = 0;                     // deg/V^2
    parameter real ph3 = -60;                   // deg/V^3
    parameter real ph4 = 0;                     // deg/V^4
    parameter real ph5 = 0;                     // deg/V^5
    parameter real tau_phase = 1e-9 from (0:inf);
    parameter real amp_final = 0.8 from (0:inf);
    parameter real amp_seed = 1e-3 from [0:inf);
    parameter real tau_grow = 3e-9 from (0:inf);
    parameter real tau_off = 5e-9 from (0:inf);
    parameter real det_offset = 0.5e-3;
    parameter real det_gain = -5e-3;            // V/deg
    parameter real tau_det = 5e-9 from (0:inf);
    parameter real cmp_offset = 0;
    parameter real cmp_res = 20e-6 from (0:inf);

    analog function real level;
        input v, supply;
        real v, supply;
        level = 0.5*(1 + tanh((v - supply/2)/(0.02*supply)));
    endfunction

    analog function real smooth_step;
        input x;
        real x;
        smooth_step = 0.5*(1 + tanh(x/0.02));
    endfunction

    real code, g, x, a, phase_target, det_target, growth;

    analog begin
        // CODE BITS
        code = 32*level(V(code5), vdd) + 16*level(V(code4), vdd) + 8*level(V(code3), vdd)
             + 4*level(V(code2), vdd) + 2*level(V(code1), vdd) + level(V(code0), vdd);

        // BIAS
        I(b) <+ V(b) - level(V(en), vdd) + tau_bias*ddt(V(b));
        g = smooth_step(V(b) - 0.7);
        V(bias_ok) <+ vdd*g;

        // TRIM DAC
        I(trim_i_lag) <+ V(trim_i_lag) - (dac_v0 + dac_lsb*code) + tau_dac*ddt(V(trim_i_lag));
        I(trim_q_lag) <+ V(trim_q_lag) - (dac_v0 + dac_lsb*(64 - code)) + tau_dac*ddt(V(trim_q_lag));
        V(trim_i) <+ V(trim_i_lag);
        V(trim_q) <+ V(trim_q_lag);

        // COUPLING-PATH PHASE
        x = V(trim_i_lag) - V(trim_q_lag);
        phase_target = 90 + ph0 + ph1*x + ph2*x**2 + ph3*x**3 + ph4*x**4 + ph5*x**5;
        I(phase_lag) <+ V(phase_lag) - phase_target + tau_phase*ddt(V(phase_lag));
        V(phase) <+ V(phase_lag);

        // START-UP ENVELOPE
        // The rate equation is multiplied by tau_grow to give its residual the
        // scale of a voltage, as in the other states.
        a = V(amp_lag);
        growth = g*(a + amp_seed)/tau_grow*(1 - (a/amp_final)**2) - (1 - g)*a/tau_off;
        I(amp_lag) <+ tau_grow*(ddt(V(amp_lag)) - growth);
        V(amp) <+ V(amp_lag);

        // DETECTOR
        det_target = det_offset + det_gain*(a/amp_final)*(V(phase_lag) - 90);
        I(det_lag) <+ V(det_lag) - det_target + tau_det*ddt(V(det_lag));
        V(det) <+ V(det_lag);

        // COMPARATOR INPUT STAGE
        V(cmp) <+ vdd*0.5*(1 + tanh((V(det_lag) + cmp_offset)/cmp_res));
    end

endmodule
