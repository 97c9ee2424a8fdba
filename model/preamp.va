`include "constants.vams"
`include "disciplines.vams"

module preamp_model(INP, INN, OUTP, OUTN, VDD, VSS);
    inout INP, INN, OUTP, OUTN, VDD, VSS;
    electrical INP, INN, OUTP, OUTN, VDD, VSS;
    electrical noise, slow, band, rail;

    // fitted at each corner from the schematic
    parameter real gain = 9.9 from (0:inf);                  // V/V, mid-band
    parameter real f_high_pass = 6.6e3 from (0:inf);         // Hz, bulk loop
    parameter real f_low_pass = 780e3 from (0:inf);          // Hz, capacitive loop
    parameter real noise_density = 19.1e-9 from [0:inf);     // V/rtHz, input-referred
    parameter real psrr_db = 58.0;                           // input-referred, from VDD
    parameter real supply_gain = 1.2;                        // each output per volt of VDD, in band

    // drawn values, not fitted: each pin's capacitors and its pseudo-resistor at tt
    parameter real input_cap = 5e-12 from [0:inf);
    parameter real input_res = 2.8e8 from (0:inf);

    real supply, signal, common, tau_high, tau_low;

    analog begin
        supply = V(VDD, VSS);
        tau_high = 1.0 / (`M_TWO_PI * f_high_pass);
        tau_low = 1.0 / (`M_TWO_PI * f_low_pass);

        // input-referred noise, a unit resistor carrying the noise current
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(noise_density * noise_density, "input");

        // VDD enters at the input through the rejection
        signal = V(INP, INN) + V(noise) + supply * pow(10.0, -psrr_db / 20.0);

        // bulk loop: the signal less its slow part
        I(slow) <+ V(slow) - signal;
        I(slow) <+ ddt(tau_high * V(slow));

        // capacitive loop: mid-band gain and one pole
        I(band) <+ V(band) - gain * (signal - V(slow));
        I(band) <+ ddt(tau_low * V(band));

        // outputs at mid-rail, where the bulk loop holds them below its crossover
        I(rail) <+ V(rail) - supply;
        I(rail) <+ ddt(tau_high * V(rail));
        common = supply / 2 + (supply_gain - 0.5) * (supply - V(rail));
        V(OUTP, VSS) <+ common + V(band) / 2;
        V(OUTN, VSS) <+ common - V(band) / 2;

        // pins: input capacitors, and the pseudo-resistors to mid-rail
        I(INP, VSS) <+ ddt(input_cap * V(INP, VSS)) + (V(INP, VSS) - supply / 2) / input_res;
        I(INN, VSS) <+ ddt(input_cap * V(INN, VSS)) + (V(INN, VSS) - supply / 2) / input_res;
    end
endmodule
