`include "constants.vams"
`include "disciplines.vams"

module dco(en, coarse0, coarse1, coarse2, coarse3, coarse4, coarse5,
           fine0, fine1, fine2, fine3, fine4, fine5, fine6,
           ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, ph8, ph9);
    input en, coarse0, coarse1, coarse2, coarse3, coarse4, coarse5;
    input fine0, fine1, fine2, fine3, fine4, fine5, fine6;
    output ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, ph8, ph9;
    electrical en, coarse0, coarse1, coarse2, coarse3, coarse4, coarse5;
    electrical fine0, fine1, fine2, fine3, fine4, fine5, fine6;
    electrical ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, ph8, ph9;
    electrical xf, yf;

    // FITTED FREQUENCY LAW
    parameter real f_band = 3.9424e9 from (0:inf);   // frequency of the fitted band at fine 0
    parameter real k_fine = 0.9e6 from [0:inf);      // Hz per fine LSB, when no bit weights are given
    parameter real coarse_step = 67e6;               // Hz per coarse band
    parameter integer band = 32 from [0:63];         // fitted band
    parameter real f_floor = 0.5e9 from (0:inf);

    // Weights of fine bits 0 to 6 in the fitted band, each bit's step from fine 0. They add in period, as the
    // ring's load does. A negative weight0 selects the line k_fine*fine.
    parameter real weight0 = -1;
    parameter real weight1 = 0;
    parameter real weight2 = 0;
    parameter real weight3 = 0;
    parameter real weight4 = 0;
    parameter real weight5 = 0;
    parameter real weight6 = 0;

    // OUTPUTS AND START
    parameter real vdd = 0.7 from (0:inf);
    parameter real vlogic = 0.7 from (0:inf);        // high level of the code and enable inputs
    parameter real edge_gain = 5 from (0:inf);       // limiter gain, sets the phase edge rate
    parameter real theta_rest = 0.15708;             // phase held while disabled (rad)
    parameter real settle = 0.2 from (0:inf);        // amplitude loop rate against the angular frequency

    // Trapezoidal integration turns a rotation of w*h a step into 2*atan(w*h/2), which is
    // 330 ppm slow at 100 steps a cycle. Give the deck's maximum step here to predistort w.
    parameter real tstep = 0 from [0:inf);

    // With f_frame the pair turns in a frame that rotates at f_frame, and the outputs are turned back
    // by 2*pi*f_frame*$abstime. The pair then moves only at the offset frequency, so a long step
    // costs no frequency error even where breakpoints make the steps unequal. tstep is not used then.
    parameter real f_frame = 0 from [0:inf);

    real code_coarse, fine_hz, fine_s, f_coarse, enable, freq, omega, rate, radius2, s, turn;
    real c0, s0, frame, x, y;

    analog begin
        code_coarse = V(coarse0) + 2*V(coarse1) + 4*V(coarse2) + 8*V(coarse3)
                    + 16*V(coarse4) + 32*V(coarse5);
        code_coarse = code_coarse / vlogic;
        enable = min(max(V(en) / vlogic, 0.0), 1.0);
        f_coarse = max(f_band + coarse_step*(code_coarse - band), f_floor);

        // FINE LAW
        if (weight0 < 0) begin
            fine_hz = k_fine * (V(fine0) + 2*V(fine1) + 4*V(fine2) + 8*V(fine3)
                                  + 16*V(fine4) + 32*V(fine5) + 64*V(fine6));
            freq = f_coarse + fine_hz / vlogic;
        end else begin
            fine_s = (1/f_band - 1/(f_band + weight0))*V(fine0) + (1/f_band - 1/(f_band + weight1))*V(fine1)
                   + (1/f_band - 1/(f_band + weight2))*V(fine2) + (1/f_band - 1/(f_band + weight3))*V(fine3)
                   + (1/f_band - 1/(f_band + weight4))*V(fine4) + (1/f_band - 1/(f_band + weight5))*V(fine5)
                   + (1/f_band - 1/(f_band + weight6))*V(fine6);
            freq = 1 / max(1/f_coarse - fine_s / vlogic, 0.1/f_coarse);
        end
        freq = max(freq, f_floor);
        omega = `M_TWO_PI * freq;
        if (tstep > 0 && f_frame == 0)
            omega = 2.0 * tan(omega * tstep / 2.0) / tstep;

        // QUADRATURE CORE
        frame = `M_TWO_PI * f_frame * $abstime;
        turn = enable*omega - `M_TWO_PI * f_frame;
        rate = settle * `M_TWO_PI * f_band;
        radius2 = V(xf)*V(xf) + V(yf)*V(yf);
        c0 = cos(theta_rest - frame);
        s0 = sin(theta_rest - frame);
        I(xf) <+ 1e-12 * ddt(V(xf));
        I(xf) <+ -1e-12 * (-turn*V(yf) + rate*(1 - radius2)*V(xf) + 2*rate*(1 - enable)*(c0 - V(xf)));
        I(yf) <+ 1e-12 * ddt(V(yf));
        I(yf) <+ -1e-12 * (turn*V(xf) + rate*(1 - radius2)*V(yf) + 2*rate*(1 - enable)*(s0 - V(yf)));
        x = V(xf)*cos(frame) - V(yf)*sin(frame);
        y = V(xf)*sin(frame) + V(yf)*cos(frame);

        // TEN PHASES
        s = y*cos(0.0) - x*sin(0.0);
        V(ph0) <+ vdd * 0.5 * (1 + tanh(edge_gain * s));
        s = y*cos(0.2*`M_PI) - x*sin(0.2*`M_PI);
        V(ph1) <+ vdd * 0.5 * (1 + tanh(edge_gain * s));
        s = y*cos(0.4*`M_PI) - x*sin(0.4*`M_PI);
        V(ph2) <+ vdd * 0.5 * (1 + tanh(edge_gain * s));
        s = y*cos(0.6*`M_PI) - x*sin(0.6*`M_PI);
        V(ph3) <+ vdd * 0.5 * (1 + tanh(edge_gain * s));
        s = y*cos(0.8*`M_PI) - x*sin(0.8*`M_PI);
        V(ph4) <+ vdd * 0.5 * (1 + tanh(edge_gain * s));
        s = y*cos(1.0*`M_PI) - x*sin(1.0*`M_PI);
        V(ph5) <+ vdd * 0.5 * (1 + tanh(edge_gain * s));
        s = y*cos(1.2*`M_PI) - x*sin(1.2*`M_PI);
        V(ph6) <+ vdd * 0.5 * (1 + tanh(edge_gain * s));
        s = y*cos(1.4*`M_PI) - x*sin(1.4*`M_PI);
        V(ph7) <+ vdd * 0.5 * (1 + tanh(edge_gain * s));
        s = y*cos(1.6*`M_PI) - x*sin(1.6*`M_PI);
        V(ph8) <+ vdd * 0.5 * (1 + tanh(edge_gain * s));
        s = y*cos(1.8*`M_PI) - x*sin(1.8*`M_PI);
        V(ph9) <+ vdd * 0.5 * (1 + tanh(edge_gain * s));
    end
endmodule
