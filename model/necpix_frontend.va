`include "disciplines.vams"

module necpix_frontend(iin, th_global, th_local, pre_out, aout, disc_out, vdd, vss);
    inout iin, th_global, th_local, pre_out, aout, disc_out, vdd, vss;
    electrical iin, th_global, th_local, pre_out, aout, disc_out, vdd, vss;
    electrical waiting, stored, decision;

    // preamplifier
    parameter real cf = 13.7e-15 from (0:inf);
    parameter real idis = 20e-9 from (0:inf);
    parameter real rest_resistance = 1.3e6 from (0:inf);
    parameter real saturation_resistance = 10e6 from (0:inf);
    parameter real rise_time = 3e-9 from (0:inf);
    parameter real headroom = 0.3 from (0:inf);
    parameter real limit_width = 10e-3 from (0:inf);
    parameter real baseline = 0.78;
    parameter real input_resistance = 1e3 from (0:inf);

    // driver
    parameter real follower_gain = 0.9 from (0:inf);
    parameter real follower_offset = 0.35;

    // discriminator
    parameter real local_weight = 1.0 / 9 from [0:1];
    parameter real disc_offset = 0;
    parameter real hysteresis = 1.3e-3 from [0:inf);
    parameter real decision_time = 5e-9 from (0:inf);
    parameter real decision_width = 0.1e-3 from (0:inf);

    // threshold trim, a signed code; each step moves the trip at pre_out
    parameter integer trim_code = 0 from [-15:15];
    parameter real trim_step_up = 0.75e-3 from [0:inf);
    parameter real trim_step_down = 0.75e-3 from [0:inf);

    real collected, knee, discharge, transfer, level, swing, pulse, trim, trip, overdrive, target;

    analog begin
        // input held near vss; electrons leaving iin raise pre_out
        I(iin, vss) <+ V(iin, vss) / input_resistance;
        collected = -V(iin, vss) / input_resistance;

        // charge at the amplifier input moves onto cf with the rise time constant
        transfer = cf * V(waiting) / rise_time;
        I(waiting) <+ ddt(cf * V(waiting)) + transfer - collected;

        // feedback discharge: rest_resistance for small pulses, idis for large ones,
        // to which the feedback device's output resistance adds a slope; the floor
        // keeps the knee finite if saturation_resistance is set under rest_resistance
        knee = idis / max(1 / rest_resistance - 1 / saturation_resistance, 0.01 / rest_resistance);
        discharge = idis * (1 - exp(-V(stored) / knee)) + V(stored) / saturation_resistance;
        I(stored) <+ ddt(cf * V(stored)) + discharge - transfer;

        // headroom, a smooth clip over about limit_width
        level = (V(stored) - headroom) / limit_width;
        if (level > 0)
            swing = V(stored) - limit_width * (level + ln(1 + exp(-level)));
        else
            swing = V(stored) - limit_width * ln(1 + exp(level));
        pulse = baseline + swing;
        V(pre_out, vss) <+ pulse;

        // source follower
        V(aout, vss) <+ baseline - follower_offset + follower_gain * swing;

        // discriminator
        // decision is a state from 0 to 1 on a unit conductance; fed back through the
        // hysteresis it holds its side, and decision_time sets the delay.
        if (trim_code > 0)
            trim = trim_code * trim_step_up;
        else
            trim = trim_code * trim_step_down;
        trip = (1 - local_weight) * V(th_global, vss) + local_weight * V(th_local, vss) + disc_offset + trim;
        overdrive = pulse - trip + hysteresis * (V(decision) - 0.5);
        target = 0.5 * (1 + tanh(overdrive / decision_width));
        I(decision) <+ V(decision) - target + ddt(decision_time * V(decision));
        V(disc_out, vss) <+ V(vdd, vss) * V(decision);
    end
endmodule
