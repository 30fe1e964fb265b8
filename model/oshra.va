`include "constants.vams"
`include "disciplines.vams"

module oshra_lna(rfin, rfout, pd, charge);
    inout rfin, rfout;
    input pd, charge;
    electrical rfin, rfout, pd, charge;
    electrical input_noise, rising_noise, middle_noise;
    electrical low1, band1, low2, band2;
    electrical wake;
    branch (rfin) input_inductor;

    // input and output impedance
    parameter real rin = 48.2 from (0:inf);
    parameter real lin = 6.14e-9 from (0:inf);
    parameter real cin = 0.201e-12 from [0:inf);
    parameter real rout = 26.7 from (0:inf);
    parameter real cout = 0.475e-12 from [0:inf);

    // rational gain from rfin to the open-circuit output
    // a negative zero frequency puts that zero in the right half plane
    parameter real gain = 0.00902;
    parameter real fz1 = -46e9 exclude 0;
    parameter real fz2 = 3.52e6 exclude 0;
    parameter real fp1 = 6.06e9 from (0:inf);
    parameter real qp1 = 0.829 from (0:inf);
    parameter real fp2 = 4.42e9 from (0:inf);
    parameter real qp2 = 2.25 from (0:inf);

    // cubic term on the open-circuit output, in 1/V^2
    parameter real a3 = -3.66 from (-inf:0];

    // noise densities in V/rtHz: white at the input, rising in proportion to frequency at the
    // input (given at f_rise), and white between the pole pairs
    parameter real en = 0.283e-9 from [0:inf);
    parameter real en_rise = 0 from [0:inf);
    parameter real en_middle = 4.0e-9 from [0:inf);
    localparam real f_rise = 1e9;

    // wake-up: logic threshold, gain during the charge window, time constants
    parameter real vth = 0.6;
    parameter real vwidth = 0.03 from (0:inf);
    parameter real plateau = 0.646 from [0:1];
    parameter real tau_charge = 9.0e-9 from (0:inf);
    parameter real tau_run = 0.945e-9 from (0:inf);

    // the wake node runs on a 1 ns scale so that its conductance stays near 1 S
    localparam real time_scale = 1e-9;

    real wz1, wz2, wp1, wp2;
    real drive, middle, filtered, peak, limited;
    real powered_down, charging, target, tau;

    analog begin
        wz1 = `M_TWO_PI * fz1;
        wz2 = `M_TWO_PI * fz2;
        wp1 = `M_TWO_PI * fp1;
        wp2 = `M_TWO_PI * fp2;

        // input impedance
        I(rfin) <+ V(rfin) / rin + cin * ddt(V(rfin));
        V(input_inductor) <+ lin * ddt(I(input_inductor));

        // noise sources across 1 ohm
        I(input_noise) <+ V(input_noise);
        I(input_noise) <+ white_noise(en * en, "input");
        I(rising_noise) <+ V(rising_noise);
        // a power density of en_rise^2 (f / f_rise)^2, written as flicker noise of exponent -2
        I(rising_noise) <+ flicker_noise(en_rise * en_rise / (f_rise * f_rise), -2, "rising");
        I(middle_noise) <+ V(middle_noise);
        I(middle_noise) <+ white_noise(en_middle * en_middle, "middle");

        // first pole pair with both zeros
        // low1 is the drive through the pole pair and band1 its slope over wp1, so that the
        // numerator is a weighted sum of low1, band1 and the second slope
        drive = V(rfin) + V(input_noise) + V(rising_noise);
        I(low1) <+ ddt(V(low1)) / wp1 - V(band1);
        I(band1) <+ ddt(V(band1)) / wp1 - (drive - V(low1) - V(band1) / qp1);
        middle = gain * (V(low1) + wp1 * (1 / wz1 + 1 / wz2) * V(band1)
                         + wp1 * wp1 / (wz1 * wz2) * (drive - V(low1) - V(band1) / qp1));

        // second pole pair
        I(low2) <+ ddt(V(low2)) / wp2 - V(band2);
        I(band2) <+ ddt(V(band2)) / wp2 - (middle + V(middle_noise) - V(low2) - V(band2) / qp2);
        filtered = V(low2);

        // cubic, held at its peak beyond the turning point
        limited = filtered;
        if (a3 < 0) begin
            peak = sqrt(-1 / (3 * a3));
            limited = min(max(filtered, -peak), peak);
        end

        // wake-up filter
        powered_down = 0.5 * (1 + tanh((V(pd) - vth) / vwidth));
        charging = 0.5 * (1 + tanh((V(charge) - vth) / vwidth));
        target = (1 - powered_down) * (charging * plateau + 1 - charging);
        tau = charging * tau_charge + (1 - charging) * tau_run;
        I(wake) <+ time_scale * ddt(V(wake)) + time_scale / tau * (V(wake) - target);

        // output
        I(rfout) <+ (V(rfout) - V(wake) * (limited + a3 * limited * limited * limited)) / rout
                    + cout * ddt(V(rfout));
    end
endmodule
