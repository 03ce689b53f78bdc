// Squall-tank behavioural model, pin for pin with the squall_tank subcircuit; defaults from the model
// bench at typical
`include "constants.vams"
`include "disciplines.vams"

// smooth logic level and smooth minimum
`define level(v, supply, width) (0.5 * (1.0 + tanh(((v) - 0.5 * (supply)) / (width))))
`define soft_min(a, b, e) (0.5 * ((a) + (b) - sqrt(((a) - (b)) * ((a) - (b)) + (e) * (e))))

module squall_tank_vco(outp, outn, tankp, tankn, code0, code1, code2, vt, pd, pre, ready, vdd, vss);
    inout outp, outn, tankp, tankn, code0, code1, code2, vt, pd, pre, ready, vdd, vss;
    electrical outp, outn, tankp, tankn, code0, code1, code2, vt, pd, pre, ready, vdd, vss;

    // unit phasor, envelope and its target, tank common mode, output enable
    electrical quad_x, quad_y, log_envelope, target, common, enable;

    // coil, differential, series loss and shunt capacitance
    parameter real l_coil = 1.0e-9 from (0:inf);
    parameter real r_coil = 5.236 from [0:inf);
    parameter real c_coil = 0.0 from [0:inf);

    // tank capacitance, differential: core, buffer and wiring in oscillation, then the bank at each code
    parameter real c_fixed = 112.1e-15 from [0:inf);
    parameter real c_bank0 = 70.15e-15 from [0:inf);
    parameter real c_bank1 = 79.32e-15 from [0:inf);
    parameter real c_bank2 = 88.50e-15 from [0:inf);
    parameter real c_bank3 = 97.68e-15 from [0:inf);
    parameter real c_bank4 = 106.85e-15 from [0:inf);
    parameter real c_bank5 = 116.03e-15 from [0:inf);
    parameter real c_bank6 = 125.21e-15 from [0:inf);
    parameter real c_bank7 = 134.39e-15 from [0:inf);

    // varactor, large-signal C-V, a generalised logistic in VT:
    // c_var_min + c_var_span / (1 + exp(-(VT - v_var_mid) / v_var_width))^c_var_shape
    parameter real c_var_min = 44.74e-15 from [0:inf);
    parameter real c_var_span = 21.19e-15 from [0:inf);
    parameter real v_var_mid = 0.402;
    parameter real v_var_width = 0.0866 from (0:inf);
    parameter real c_var_shape = 2.93 from (0:inf);

    // envelope: growth once the loops have woken, reaching 2% of its peak t_start after PD falls, the peak
    // that the amplitude loop's maximum current gives, then its settling to the amplitude
    parameter real amplitude = 0.446 from (0:inf);
    parameter real amplitude_start = 0.815 from (0:inf);
    parameter real t_start = 31.8e-9 from (0:inf);
    parameter real tau_grow = 0.26e-9 from (0:inf);
    parameter real tau_settle = 24e-9 from (0:inf);
    parameter real tau_track = 0.3e-9 from (0:inf);
    parameter real tau_park = 1e-9 from (0:inf);
    parameter real tau_phasor = 0.2e-9 from (0:inf);

    // tank common mode, running and parked
    parameter real v_common = 0.659;
    parameter real v_park = 1.2;
    parameter real tau_common = 18.2e-9 from (0:inf);
    parameter real r_tank = 10.0 from (0:inf);

    // outputs, as shares of VDD, once READY is high
    parameter real out_high = 0.90;
    parameter real out_low = 0.21;
    parameter real v_out_edge = 0.05 from (0:inf);
    parameter real tau_out = 0.3e-9 from (0:inf);
    parameter real r_out = 200.0 from (0:inf);

    // supply current: power-down, precharge, running, and the output stage once READY is high
    parameter real i_pd = 9.6e-9;
    parameter real i_pre = 1.72e-3;
    parameter real i_run = 2.40e-3;
    parameter real i_outputs = 0.66e-3;

    // logic threshold width
    parameter real v_logic = 0.03 from (0:inf);

    // readable in ngspice as @instance[name]
    (*desc="oscillation frequency", units="Hz"*) real frequency;
    (*desc="tank envelope, differential peak", units="V"*) real envelope;
    (*desc="tank capacitance, differential", units="F"*) real c_tank;
    (*desc="bank capacitance, differential", units="F"*) real c_bank;
    (*desc="varactor capacitance, differential", units="F"*) real c_var;

    real supply, pd_on, pre_on, ready_on, b0, b1, b2, c_total, omega_sq, omega;
    real x, y, radius_sq, tank, awake, log_seed, rate, reached, swing, scale;

    analog begin
        supply = V(vdd, vss);
        pd_on = `level(V(pd, vss), supply, v_logic);
        pre_on = `level(V(pre, vss), supply, v_logic);
        ready_on = `level(V(ready, vss), supply, v_logic);

        // bank by code, weighted so that a code edge is continuous
        b0 = `level(V(code0, vss), supply, v_logic);
        b1 = `level(V(code1, vss), supply, v_logic);
        b2 = `level(V(code2, vss), supply, v_logic);
        c_bank = (1 - b2) * ((1 - b1) * ((1 - b0) * c_bank0 + b0 * c_bank1)
                + b1 * ((1 - b0) * c_bank2 + b0 * c_bank3))
            + b2 * ((1 - b1) * ((1 - b0) * c_bank4 + b0 * c_bank5)
                + b1 * ((1 - b0) * c_bank6 + b0 * c_bank7));

        // varactor
        c_var = c_var_min + c_var_span
            * pow(1.0 + exp(-min(max((V(vt, vss) - v_var_mid) / v_var_width, -40.0), 40.0)), -c_var_shape);

        // resonance of the coil's admittance 1/(r + jwL) + jwCc against the tank: Im(Y) = 0
        c_tank = c_fixed + c_bank + c_var;
        c_total = c_tank + c_coil;
        omega_sq = (l_coil - c_total * r_coil * r_coil) / (c_total * l_coil * l_coil);
        omega = sqrt(max(omega_sq, 1.0));
        frequency = omega / (2.0 * `M_PI);

        // The envelope is integrated as its logarithm, which grows at 1/tau_grow from PD falling, so that its
        // seed sets the start. It grows until it meets its target and then follows it. The target holds the
        // peak until the envelope has grown, and then settles to the amplitude. The start does not wait for
        // PRE: at typical the tank grows while PRE is still high.
        scale = 1e-12;
        awake = 1.0 - pd_on;
        log_seed = ln(0.02 * amplitude_start) - t_start / tau_grow;
        envelope = exp(V(log_envelope));
        reached = min(1.0, pow(envelope / max(V(target), 1e-6), 2));
        I(target) <+ scale * (ddt(V(target)) - pd_on * (amplitude_start - V(target)) / tau_park
            - awake * reached * (amplitude - V(target)) / tau_settle);
        // the tracking rate is capped before the smooth minimum, which would cancel away the growth rate
        // against a tracking rate of some 1e80/s while the envelope is still at its seed
        rate = `soft_min(1.0 / tau_grow, min((V(target) / envelope - 1.0) / tau_track, 10.0 / tau_grow),
            0.05 / tau_grow);
        I(log_envelope) <+ scale * (ddt(V(log_envelope)) - awake * rate
            - pd_on * (log_seed - V(log_envelope)) / tau_park);

        // Unit phasor turning at omega, held on the unit circle, so the tank waveform is integrated like an LC
        // tank and its frequency reads the same under the bench's integration. The small constant push moves
        // it off the origin, where the operating point leaves it.
        x = V(quad_x);
        y = V(quad_y);
        radius_sq = x * x + y * y;
        I(quad_x) <+ scale * (ddt(x) + omega * y - (1.0 - radius_sq) * x / tau_phasor - 1e-3 * omega);
        I(quad_y) <+ scale * (ddt(y) - omega * x - (1.0 - radius_sq) * y / tau_phasor);
        tank = envelope * x;

        // tank pins around their common mode
        I(common) <+ scale * (ddt(V(common))
            - ((1.0 - pd_on) * v_common + pd_on * v_park - V(common)) / tau_common);
        I(tankp, vss) <+ (V(tankp, vss) - V(common) - 0.5 * tank) / r_tank;
        I(tankn, vss) <+ (V(tankn, vss) - V(common) + 0.5 * tank) / r_tank;

        // buffer outputs, parked low until READY
        I(enable) <+ scale * (ddt(V(enable)) - ((1.0 - pd_on) * ready_on - V(enable)) / tau_out);
        swing = 0.5 * (out_high - out_low) * tanh(tank / v_out_edge);
        I(outp, vss) <+ (V(outp, vss) - supply * V(enable) * (0.5 * (out_high + out_low) + swing)) / r_out;
        I(outn, vss) <+ (V(outn, vss) - supply * V(enable) * (0.5 * (out_high + out_low) - swing)) / r_out;

        // supply current
        I(vdd, vss) <+ pd_on * i_pd + (1.0 - pd_on) * (pre_on * i_pre + (1.0 - pre_on) * i_run)
            + V(enable) * i_outputs;
    end
endmodule
