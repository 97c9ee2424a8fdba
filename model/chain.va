`include "constants.vams"
`include "disciplines.vams"

module chain_model(INP, INN, GAIN0, GAIN1, VP, VN, ENVF, REFF, DOUT, VDD, VSS);
    inout INP, INN, GAIN0, GAIN1, VP, VN, ENVF, REFF, DOUT, VDD, VSS;
    electrical INP, INN, GAIN0, GAIN1, VP, VN, ENVF, REFF, DOUT, VDD, VSS;
    electrical noise, slow, band, power, level, state;

    // vga, fitted at each corner from the schematic
    parameter real gain_12 = 4.0 from (0:inf);               // V/V, mid-band, each setting
    parameter real gain_24 = 15.8 from (0:inf);
    parameter real gain_36 = 63.1 from (0:inf);
    parameter real gain_48 = 251 from (0:inf);
    parameter real f_high_pass = 10e3 from (0:inf);          // Hz, coupling of the stages
    parameter real f_low_pass = 450e3 from (0:inf);          // Hz, all stages together
    parameter real noise_12 = 80e-9 from [0:inf);            // V/rtHz, input-referred, each setting
    parameter real noise_24 = 80e-9 from [0:inf);
    parameter real noise_36 = 80e-9 from [0:inf);
    parameter real noise_48 = 80e-9 from [0:inf);
    parameter real output_common = 0.42 from (0:inf);        // V, VP and VN at idle

    // detector and its replica, fitted
    parameter real square_slope = 2.0 from (0:inf);          // ENV - REF per V^2 of mean square input, near idle
    parameter real clamp = 45e-3 from (0:inf);               // V, ENV - REF on a clipping input
    parameter real idle_offset = 0;                          // V, ENV - REF with no input

    // filter and comparator, fitted
    parameter real f_filter = 2.1e3 from (0:inf);            // Hz, ENVF - REFF
    parameter real filter_common = 0.18 from (0:inf);        // V, ENVF and REFF at idle
    parameter real trip_level = 12e-3;                       // V of ENVF - REFF that sets DOUT
    parameter real release_level = 9e-3;                     // V of ENVF - REFF that clears it

    // not fitted: the VGA output's differential limit, the detector's averaging pole and the
    // comparator's speed and decision width, each far from the figures compared
    parameter real swing = 0.7 from (0:inf);                 // V, peak of VP - VN
    parameter real f_detector = 20e3 from (0:inf);           // Hz, mean square of the input
    parameter real comparator_delay = 2e-6 from (0:inf);     // s
    parameter real decision_width = 0.2e-3 from (0:inf);     // V

    real supply, code, gain, density, signal, limited, threshold;

    analog begin
        supply = V(VDD, VSS);

        // gain setting, static levels on the pins
        code = (V(GAIN0, VSS) > supply / 2 ? 1 : 0) + (V(GAIN1, VSS) > supply / 2 ? 2 : 0);
        case (code)
            0: begin gain = gain_12; density = noise_12; end
            1: begin gain = gain_24; density = noise_24; end
            2: begin gain = gain_36; density = noise_36; end
            default: begin gain = gain_48; density = noise_48; end
        endcase

        // vga input noise, a unit resistor carrying the noise current
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(density * density, "vga_input");

        // vga: coupling high-pass, one pole, then the output limit
        signal = V(INP, INN) + V(noise);
        I(slow) <+ V(slow) - signal;
        I(slow) <+ ddt(V(slow) / (`M_TWO_PI * f_high_pass));
        I(band) <+ V(band) - gain * (signal - V(slow));
        I(band) <+ ddt(V(band) / (`M_TWO_PI * f_low_pass));
        limited = swing * tanh(V(band) / swing);
        V(VP, VSS) <+ output_common + limited / 2;
        V(VN, VSS) <+ output_common - limited / 2;

        // detector: mean square of the VGA output
        I(power) <+ V(power) - limited * limited;
        I(power) <+ ddt(V(power) / (`M_TWO_PI * f_detector));

        // ENV - REF compressed into the clamp, then the filter
        I(level) <+ V(level) - idle_offset - clamp * tanh(square_slope * max(V(power), 0) / clamp);
        I(level) <+ ddt(V(level) / (`M_TWO_PI * f_filter));
        V(ENVF, VSS) <+ filter_common + V(level) / 2;
        V(REFF, VSS) <+ filter_common - V(level) / 2;

        // comparator: the threshold falls from trip to release once DOUT is high
        threshold = trip_level - (trip_level - release_level) * V(state);
        I(state) <+ V(state) - 0.5 * (1 + tanh((V(level) - threshold) / decision_width));
        I(state) <+ ddt(comparator_delay * V(state));
        V(DOUT, VSS) <+ supply * V(state);
    end
endmodule
