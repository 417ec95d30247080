// Small-signal model of rajah-hush, its gain, match and output noise against the trim code.
`include "constants.vams"
`include "disciplines.vams"

module rajah_hush(rf_in, rf_out);
    inout rf_in, rf_out;
    electrical rf_in, rf_out;
    electrical x, y, a, c2;

    // TRIM CODE AND DAC
    parameter integer code = 0 from [0:15];
    parameter real i2_0 = 2.5e-3 from (0:inf);        // M2 current at code 0 (A)
    parameter real step0 = 0.17e-3 from [0:inf);      // I2 added by bit 0 (A)
    parameter real step1 = 0.34e-3 from [0:inf);      // I2 added by bit 1 (A)
    parameter real step2 = 0.68e-3 from [0:inf);      // I2 added by bit 2 (A)
    parameter real step3 = 1.36e-3 from [0:inf);      // I2 added by bit 3 (A)

    // INPUT
    parameter real cpad = 0.3e-12 from [0:inf);       // wiring at rf_in (F)
    parameter real cin = 10e-12 from (0:inf);         // input DC block (F)
    parameter real cx = 0.2e-12 from [0:inf);         // Mi's gate and wiring at x (F)

    // MATCHING STAGE
    parameter real rf = 480 from (0:inf);             // feedback resistor Rf (ohm)
    parameter real cfb = 0.05e-12 from (-inf:inf);    // x to y beside Rf, Mi's Cgd (F)
    parameter real gmi = 26e-3 from (0:inf);          // Mi (S)
    parameter real rl = 530 from (0:inf);             // load at y, Mi and Mp in parallel (ohm)
    parameter real cy = 0.2e-12 from [0:inf);         // devices and wiring at y (F)

    // DIVIDER
    parameter real cf1 = 0.12e-12 from (0:inf);       // a to y (F)
    parameter real cf2 = 3.6e-12 from (0:inf);        // x to a (F)
    parameter real ca_0 = 0.8e-12 from [0:inf);       // M2's gate and wiring at a, code 0 (F)
    parameter real ca_slope = 0 from (-inf:inf);      // Ca against I2 (F/A)
    parameter real rbias = 100e3 from (0:inf);        // M2's gate bias at a (ohm)

    // CANCELLING STAGE
    parameter real gm2_0 = 35e-3 from (0:inf);        // M2 into rf_out at code 0 (S)
    parameter real n = 0.6 from (0:2];                // exponent of gm2 against I2
    parameter real tau2 = 20e-12 from [0:inf);        // pole of M2 and its cascode (s)
    parameter real k3 = 0.95 from (0:1.5];            // C3 divider, g3 over y
    parameter real kout = 0.0 from (-1:1);            // g3 over rf_out, Cgs3
    parameter real gm3_0 = 6e-3 from (0:inf);         // M3 at code 0 (S)
    parameter real gm3_slope = 0 from (-inf:inf);     // gm3 against I2 (S/A)
    parameter real go_0 = 7e-3 from (0:inf);          // conductance at rf_out at code 0 (S)
    parameter real go_slope = 0 from (-inf:inf);      // conductance at rf_out against I2 (S/A)
    parameter real co = 0.34e-12 from [0:inf);        // capacitance at rf_out without the mixer (F)

    // OUTPUT NOISE AT 1 GHZ, CURRENTS INTO RF_OUT
    parameter real target = 8.7 from (0:inf);         // null ratio k3 Avc*
    parameter real noise_mi = 0 from [0:inf);         // Mi and Mp per unit of (gm2/gm3 - target)^2 (A^2/Hz)
    parameter real noise_mi_floor = 0 from [0:inf);   // Mi and Mp at the null (A^2/Hz)
    parameter real noise_rf_0 = 0 from [0:inf);       // Rf at code 0 (A^2/Hz)
    parameter real noise_rf_slope = 0 from (-inf:inf); // Rf against I2 (A^2/Hz/A)
    parameter real noise_m2_0 = 0 from [0:inf);       // M2 and M2c at code 0 (A^2/Hz)
    parameter real noise_m2_slope = 0 from (-inf:inf); // M2 and M2c against I2 (A^2/Hz/A)
    parameter real noise_inj_0 = 0 from [0:inf);      // injector and bias at code 0 (A^2/Hz)
    parameter real noise_inj_slope = 0 from (-inf:inf); // injector and bias against I2 (A^2/Hz/A)
    parameter real noise_m3_0 = 0 from [0:inf);       // M3 at code 0 (A^2/Hz)
    parameter real noise_m3_slope = 0 from (-inf:inf); // M3 against I2 (A^2/Hz/A)

    real i2, gm2, gm3, go, ca, rise, ratio;

    analog begin
        // DAC
        i2 = i2_0 + step0 * (code % 2) + step1 * ((code / 2) % 2) + step2 * ((code / 4) % 2)
             + step3 * ((code / 8) % 2);
        rise = i2 - i2_0;
        gm2 = gm2_0 * pow(i2 / i2_0, n);
        gm3 = gm3_0 + gm3_slope * rise;
        go = go_0 + go_slope * rise;
        ca = ca_0 + ca_slope * rise;
        ratio = gm2 / gm3;

        // INPUT
        I(rf_in) <+ cpad * ddt(V(rf_in));
        I(rf_in, x) <+ cin * ddt(V(rf_in, x));
        I(x) <+ cx * ddt(V(x));

        // MATCHING STAGE
        I(x, y) <+ V(x, y) / rf + cfb * ddt(V(x, y));
        I(y) <+ gmi * V(x) + V(y) / rl + cy * ddt(V(y));

        // DIVIDER
        I(x, a) <+ cf2 * ddt(V(x, a));
        I(a, y) <+ cf1 * ddt(V(a, y));
        I(a) <+ V(a) / rbias + ca * ddt(V(a));

        // CANCELLING STAGE
        // c2 follows a one pole later, on a branch of its own that carries no circuit current
        I(c2) <+ V(c2) - V(a) + tau2 * ddt(V(c2));
        I(rf_out) <+ gm2 * V(c2) - gm3 * (k3 * V(y) + kout * V(rf_out));
        I(rf_out) <+ go * V(rf_out) + co * ddt(V(rf_out));

        // OUTPUT NOISE
        I(rf_out) <+ white_noise(noise_mi * (ratio - target) * (ratio - target) + noise_mi_floor, "mi");
        I(rf_out) <+ white_noise(max(noise_rf_0 + noise_rf_slope * rise, 0), "rf");
        I(rf_out) <+ white_noise(max(noise_m2_0 + noise_m2_slope * rise, 0), "m2");
        I(rf_out) <+ white_noise(max(noise_inj_0 + noise_inj_slope * rise, 0), "injector");
        I(rf_out) <+ white_noise(max(noise_m3_0 + noise_m3_slope * rise, 0), "m3");
    end
endmodule
