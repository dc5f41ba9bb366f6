// Receiver front end behavioural model

`include "constants.vams"
`include "disciplines.vams"

module rx_frontend(pd, tia_out, rep_out, out, vddd, vss);
    inout pd, tia_out, rep_out, out, vddd, vss;
    electrical pd, tia_out, rep_out, out, vddd, vss;
    electrical stage_in, stage_out, amplified1, amplified2, amplified3, amplified4, amplified5, limited, decision;
    branch (pd, vss) sense;

    // Input
    parameter real sense_resistance = 1e3 from (0:inf);      // reads the photocurrent from its source (ohm)

    // TIA stage at its dark operating point
    parameter real transconductance = 4.2e-3 from (0:inf);   // inverter, NMOS and PMOS together (S)
    parameter real output_conductance = 0.24e-3 from [0:inf);
    parameter real feedback_conductance = 0.31e-3 from (0:inf);  // Rf and Mf in parallel (S)
    parameter real input_capacitance = 117e-15 from (0:inf);     // photodiode, inverter input and wiring on pd (F)
    parameter real feedback_capacitance = 12e-15 from [0:inf);   // pd to tia_out (F)
    parameter real output_capacitance = 23e-15 from (0:inf);     // inverter output, slicer input and wiring (F)
    parameter real dark_level = 0.6;                             // tia_out and rep_out with no light (V)

    // Compression
    parameter real knee_current = 35e-6 from (0:inf);        // photocurrent at which Mf takes over (A)
    parameter real linear_share = 0.3 from [0:1);            // share of the small-signal gain left above the knee

    // Threshold
    parameter integer code = 42 from [0:63];                 // calibration code
    parameter integer half = 1 from [0:1];                   // half-unit source
    parameter real dac_step = 1e-6 from (0:inf);             // DAC step, input-referred (A)
    parameter real offset = 0;                               // replica against TIA, input-referred (A)

    // Limiting post-amplifier, rep_out - tia_out to limp - limm
    parameter real limiter_gain = 5 from (0:inf);            // small-signal gain (V/V)
    parameter real limiter_high = 0.4 from (0:inf);          // output at full limiting, positive side (V)
    parameter real limiter_low = 0.6 from (0:inf);           // output at full limiting, negative side (V)
    parameter real limiter_pole1 = 2e9 from (0:inf);         // (Hz)
    parameter real limiter_pole2 = 0 from [0:inf);           // 0 leaves the pole out (Hz)
    parameter real limiter_pole3 = 0 from [0:inf);           // 0 leaves the pole out (Hz)
    parameter real limiter_pole4 = 0 from [0:inf);           // 0 leaves the pole out (Hz)
    parameter real limiter_pole5 = 0 from [0:inf);           // 0 leaves the pole out (Hz)

    // Converter and output inverters, limp - limm to out
    parameter real converter_gain = 3e3 from (0:inf);        // small-signal gain at the trip point (V/V)
    parameter real converter_pole = 4e9 from (0:inf);        // (Hz)

    real photocurrent, drive, zt_dc, threshold, vin, tau1, tau2, tau3, tau4, tau5, level, target;

    // The tanh term saturates where the triode NMOS takes over the feedback, and the
    // linear share of the photocurrent carries on above it
    analog function real compress;
        input current, knee, share;
        real current, knee, share;
        begin
            compress = knee * tanh((1 - share) * current / knee) + share * current;
        end
    endfunction

    analog begin
        // Sense the photocurrent
        I(sense) <+ V(sense) / sense_resistance;
        photocurrent = V(sense) / sense_resistance;
        drive = compress(photocurrent, knee_current, linear_share);

        // Run the shunt-feedback stage. The photocurrent enters the inverter input, and Rf,
        // Mf and the gate-drain overlap feed tia_out back to it. Node voltages are swings from dark.
        I(stage_in, vss) <+ input_capacitance * ddt(V(stage_in, vss)) - drive;
        I(stage_in, stage_out) <+ feedback_conductance * V(stage_in, stage_out)
                                  + feedback_capacitance * ddt(V(stage_in, stage_out));
        I(stage_out, vss) <+ transconductance * V(stage_in, vss) + output_conductance * V(stage_out, vss)
                             + output_capacitance * ddt(V(stage_out, vss));
        V(tia_out, vss) <+ dark_level + V(stage_out, vss);

        // Hold the replica at the stage's DC response to the threshold
        zt_dc = (transconductance - feedback_conductance)
                / (feedback_conductance * (transconductance + output_conductance));
        threshold = dac_step * (code - 32 + 0.5 * half) + offset;
        V(rep_out, vss) <+ dark_level - zt_dc * compress(threshold, knee_current, linear_share);

        // Amplify through the post-amplifier's poles
        vin = V(rep_out, vss) - V(tia_out, vss);
        tau1 = 1 / (`M_TWO_PI * limiter_pole1);
        tau2 = limiter_pole2 > 0 ? 1 / (`M_TWO_PI * limiter_pole2) : 0;
        tau3 = limiter_pole3 > 0 ? 1 / (`M_TWO_PI * limiter_pole3) : 0;
        tau4 = limiter_pole4 > 0 ? 1 / (`M_TWO_PI * limiter_pole4) : 0;
        tau5 = limiter_pole5 > 0 ? 1 / (`M_TWO_PI * limiter_pole5) : 0;
        I(amplified1, vss) <+ V(amplified1, vss) + tau1 * ddt(V(amplified1, vss)) - limiter_gain * vin;
        I(amplified2, vss) <+ V(amplified2, vss) + tau2 * ddt(V(amplified2, vss)) - V(amplified1, vss);
        I(amplified3, vss) <+ V(amplified3, vss) + tau3 * ddt(V(amplified3, vss)) - V(amplified2, vss);
        I(amplified4, vss) <+ V(amplified4, vss) + tau4 * ddt(V(amplified4, vss)) - V(amplified3, vss);
        I(amplified5, vss) <+ V(amplified5, vss) + tau5 * ddt(V(amplified5, vss)) - V(amplified4, vss);

        // Limit at its own level on each side, because the first pair's resistor tail
        // loses current as tia_out falls. Both halves have the slope of the gain at zero.
        level = V(amplified5, vss) > 0 ? limiter_high : limiter_low;
        V(limited, vss) <+ level * tanh(V(amplified5, vss) / level);

        // Convert to vddd through one pole. The floor on the level keeps the first
        // iterations of the operating point finite while vddd is still at zero.
        level = max(0.5 * V(vddd, vss), 1e-3);
        target = level * (1 + tanh(converter_gain * V(limited, vss) / level));
        I(decision, vss) <+ ddt(V(decision, vss)) / (`M_TWO_PI * converter_pole) + V(decision, vss) - target;
        V(out, vss) <+ V(decision, vss);
    end
endmodule
