// matchtrim laser driver, behavioural model of the channel

`include "disciplines.vams"

module laser_driver(inp, inn, out, iref, mod0, mod1, mod2, mod3, mod4, mod5,
                    bias0, bias1, bias2, bias3, bias4, bias5, vdd, vddh, vss);
    inout inp, inn, out, iref, mod0, mod1, mod2, mod3, mod4, mod5;
    inout bias0, bias1, bias2, bias3, bias4, bias5, vdd, vddh, vss;
    electrical inp, inn, out, iref, mod0, mod1, mod2, mod3, mod4, mod5;
    electrical bias0, bias1, bias2, bias3, bias4, bias5, vdd, vddh, vss;
    electrical centre, front1, front2, front3, drive, gate, path;

    // input termination
    parameter real r_term = 50 from (0:inf);
    parameter real v_centre = 0.9;

    // front end: the receiver's pole, the amplifier's limiting, its two stages' poles (volts differential)
    parameter real front_amplitude = 0.4 from (0:inf);
    parameter real front_gain = 10 from (0:inf);
    parameter real front_tau = 20e-12 from (0:inf);

    // pre-driver: the pair limits, then two poles (volts, dummy gate minus out gate)
    parameter real gate_amplitude = 0.7 from (0:inf);
    parameter real gate_gain = 3 from (0:inf);
    parameter real gate_tau = 30e-12 from (0:inf);

    // steering of the tail by the gate difference, then the pole of the main path
    parameter real steer_voltage = 0.2 from (0:inf);
    parameter real steer_share = 1 from (0:inf);
    parameter real path_tau = 20e-12 from (0:inf);

    // code pins, and the DACs: bits summed in unit counts, then the output mirror's compression
    parameter real code_threshold = 0.5 from (0:1);
    parameter real code_width = 0.03 from (0:inf);
    parameter real mod_base = 0;
    parameter real mod_unit = 100e-6 from (0:inf);
    parameter real mod_droop = 0;
    parameter real mod_power = 0.25 from (0:inf);
    parameter real mod_weight0 = 1, mod_weight1 = 2, mod_weight2 = 4;
    parameter real mod_weight3 = 8, mod_weight4 = 16, mod_weight5 = 32;
    parameter real bias_base = 0;
    parameter real bias_unit = 100e-6 from (0:inf);
    parameter real bias_droop = 0;
    parameter real bias_power = 0.25 from (0:inf);
    parameter real bias_weight0 = 1, bias_weight1 = 2, bias_weight2 = 4;
    parameter real bias_weight3 = 8, bias_weight4 = 16, bias_weight5 = 32;
    parameter real keep = 1.7e-3;

    // reference pin, a resistor with the fitted voltage at the fitted current
    parameter real iref_fit = 100e-6 from (0:inf);
    parameter real v_iref = 0.6 from (0:inf);

    // feed-forward from the opposite gate, and the out node's own capacitance
    parameter real c_forward = 0.6e-12 from [0:inf);
    parameter real c_out = 0.5e-12 from [0:inf);

    // compliance: the out current falls as the cascode leaves saturation
    parameter real v_knee = 2.6;
    parameter real v_soft = 0.05 from (0:inf);

    // quiescent supply currents, less what leaves through out
    parameter real i_vdd = 0 from [0:inf);
    parameter real i_vddh = 0 from [0:inf);

    real scale, level, summed, tail, bias, steer, current;

    analog function real bit;
        input pin, supply, threshold, width;
        real pin, supply, threshold, width;
        bit = 0.5 * (1 + tanh((pin - threshold * supply) / width));
    endfunction

    analog begin
        // reference current sets every current
        I(iref, vss) <+ V(iref, vss) * iref_fit / v_iref;
        scale = V(iref, vss) / v_iref;

        // termination to a decoupled centre
        I(inp, centre) <+ V(inp, centre) / r_term;
        I(inn, centre) <+ V(inn, centre) / r_term;
        I(centre, vss) <+ V(centre, vss) - v_centre;

        // front end
        I(front1, vss) <+ V(front1, vss) - front_gain * V(inp, inn);
        I(front1, vss) <+ front_tau * ddt(V(front1, vss));
        I(front2, vss) <+ V(front2, vss) - front_amplitude * tanh(V(front1, vss) / front_amplitude);
        I(front2, vss) <+ front_tau * ddt(V(front2, vss));
        I(front3, vss) <+ V(front3, vss) - V(front2, vss);
        I(front3, vss) <+ front_tau * ddt(V(front3, vss));

        // pre-driver
        I(drive, vss) <+ V(drive, vss) - gate_amplitude * tanh(gate_gain * V(front3, vss) / gate_amplitude);
        I(drive, vss) <+ gate_tau * ddt(V(drive, vss));
        I(gate, vss) <+ V(gate, vss) - V(drive, vss);
        I(gate, vss) <+ gate_tau * ddt(V(gate, vss));

        // main path: share of the tail steered to out
        I(path, vss) <+ V(path, vss) - tanh(V(gate, vss) / steer_voltage);
        I(path, vss) <+ path_tau * ddt(V(path, vss));

        // DACs
        level = V(vdd, vss);
        summed = mod_weight0 * bit(V(mod0, vss), level, code_threshold, code_width)
            + mod_weight1 * bit(V(mod1, vss), level, code_threshold, code_width)
            + mod_weight2 * bit(V(mod2, vss), level, code_threshold, code_width)
            + mod_weight3 * bit(V(mod3, vss), level, code_threshold, code_width)
            + mod_weight4 * bit(V(mod4, vss), level, code_threshold, code_width)
            + mod_weight5 * bit(V(mod5, vss), level, code_threshold, code_width);
        tail = mod_base + mod_unit * summed / (1 + mod_droop * pow(summed + 1e-9, mod_power));
        summed = bias_weight0 * bit(V(bias0, vss), level, code_threshold, code_width)
            + bias_weight1 * bit(V(bias1, vss), level, code_threshold, code_width)
            + bias_weight2 * bit(V(bias2, vss), level, code_threshold, code_width)
            + bias_weight3 * bit(V(bias3, vss), level, code_threshold, code_width)
            + bias_weight4 * bit(V(bias4, vss), level, code_threshold, code_width)
            + bias_weight5 * bit(V(bias5, vss), level, code_threshold, code_width);
        bias = bias_base + bias_unit * summed / (1 + bias_droop * pow(summed + 1e-9, bias_power));

        // out: bias, keep-alive and the steered tail, with the compliance
        steer = 0.5 * tail * (1 + steer_share * V(path, vss));
        current = scale * (bias + keep + steer) / (1 + limexp((V(out, vss) - v_knee) / v_soft));
        I(vddh, out) <+ current;

        // the dummy gate rises by half the gate difference as out turns on
        I(vss, out) <+ c_forward * ddt(0.5 * V(gate, vss));
        I(out, vss) <+ c_out * ddt(V(out, vss));

        // supplies
        I(vdd, vss) <+ scale * i_vdd;
        I(vddh, vss) <+ scale * i_vddh;
    end
endmodule
