// Receiver front end behavioural model

`include "constants.vams"
`include "disciplines.vams"

module rx_frontend(pd, tia_out, rep_out, out, vddd, vss);
    inout pd, tia_out, rep_out, out, vddd, vss;
    electrical pd, tia_out, rep_out, out, vddd, vss;
    electrical swing, rate, decision;
    branch (pd, vss) sense;

    // Input
    parameter real sense_resistance = 1e3 from (0:inf);      // reads the photocurrent from its source (ohm)

    // TIA
    parameter real zt = 2.9e3 from (0:inf);                  // small-signal transimpedance (ohm)
    parameter real pole_freq = 1.1e9 from (0:inf);           // natural frequency of the pole pair (Hz)
    parameter real pole_q = 0.8 from (0:inf);                // quality factor of the pole pair
    parameter real knee = 0.1 from (0:inf);                  // swing at which the triode feedback takes over (V)
    parameter real linear_share = 0.3 from [0:1);            // share of zt left above the knee
    parameter real dark_level = 0.6;                         // tia_out and rep_out with no light (V)

    // Threshold
    parameter integer code = 42 from [0:63];                 // calibration code
    parameter integer half = 1 from [0:1];                   // half-unit source
    parameter real dac_step = 1e-6 from (0:inf);             // DAC step, input-referred (A)
    parameter real offset = 0;                               // replica against TIA, input-referred (A)

    // Slicer
    parameter real slicer_gain = 1e4 from (0:inf);           // small-signal gain at the trip point (V/V)
    parameter real slicer_pole = 4e9 from (0:inf);           // (Hz)

    real photocurrent, drive, omega, threshold, vin, level, target;

    // The tanh term saturates at the knee, where the triode NMOS takes over the
    // feedback, and the linear share of zt carries on above it
    analog function real compress;
        input current, gain, limit, share;
        real current, gain, limit, share;
        begin
            compress = limit * tanh((1 - share) * gain * current / limit) + share * gain * current;
        end
    endfunction

    analog begin
        // Sense the photocurrent
        I(sense) <+ V(sense) / sense_resistance;
        photocurrent = V(sense) / sense_resistance;

        // Filter the compressed swing: swing'' / omega^2 + swing' / (q omega) + swing = drive
        drive = compress(photocurrent, zt, knee, linear_share);
        omega = `M_TWO_PI * pole_freq;
        I(rate) <+ V(rate) - ddt(V(swing)) / omega;
        I(swing) <+ ddt(V(rate)) / omega + V(rate) / pole_q + V(swing) - drive;
        V(tia_out, vss) <+ dark_level - V(swing);

        // Hold the replica at the dark level less the threshold
        threshold = dac_step * (code - 32 + 0.5 * half) + offset;
        V(rep_out, vss) <+ dark_level - compress(threshold, zt, knee, linear_share);

        // Slice to vddd through one pole. The floor on the level keeps the first
        // iterations of the operating point finite while vddd is still at zero.
        vin = V(rep_out, vss) - V(tia_out, vss);
        level = max(0.5 * V(vddd, vss), 1e-3);
        target = level * (1 + tanh(slicer_gain * vin / level));
        I(decision) <+ ddt(V(decision)) / (`M_TWO_PI * slicer_pole) + V(decision) - target;
        V(out, vss) <+ V(decision);
    end
endmodule
