// Behavioural model of palmic_preamp: three gain stages with tanh compression, the offset servo, noise and power-down.
// The default parameters are the model bench's fit from the block benches at tt_1v80_27c.

`include "disciplines.vams"
`include "constants.vams"

// OpenVAF gave wrong results for nested calls of an analog function, so the selector is a macro.
`define mix(l, low, high) ((low) + (l) * ((high) - (low)))

module palmic_preamp_model(vdd, vss, in_mic, in_pzo, out, sel, range, g3, g2, g1, g0, pd, fast);
    inout vdd, vss, out;
    input in_mic, in_pzo, sel, range, g3, g2, g1, g0, pd, fast;
    electrical vdd, vss, in_mic, in_pzo, out, sel, range, g3, g2, g1, g0, pd, fast;

    // input networks, gate side of the series switches
    electrical clamp_mic, clamp_pzo;
    // differential stage outputs, servo state, stage 3 input after its pole, input-referred noise
    electrical stage1, stage2, servo_state, stage3_in, noise_in;

    // logic pins
    (*type="instance"*) parameter real logic_width = 0.05 from (0:inf);
    (*type="instance"*) parameter real supply_min = 1.2 from (0:inf);

    // input DC path
    (*type="instance"*) parameter real r_series = 500 from (0:inf);
    (*type="instance"*) parameter real r_bias_mic = 100e3 from (0:inf);
    (*type="instance"*) parameter real r_bias_pzo = 1e6 from (0:inf);
    (*type="instance"*) parameter real c_gate = 2e-12 from [0:inf);
    (*type="instance"*) parameter real clamp_current = 1e-18 from (0:inf);
    (*type="instance"*) parameter real clamp_slope = 0.04 from (0:inf);

    // stage 1, per input
    (*type="instance"*) parameter real gain1_mic = 1.345 from (0:inf);
    (*type="instance"*) parameter real gain1_pzo = 1.345 from (0:inf);
    (*type="instance"*) parameter real vlin1 = 0.327 from (0:inf);
    (*type="instance"*) parameter real pole1_hz = 1.236e+06 from (0:inf);

    // stage 2, per range
    (*type="instance"*) parameter real gain2_range0 = 0.7412 from (0:inf);
    (*type="instance"*) parameter real gain2_range1 = 11.88 from (0:inf);
    (*type="instance"*) parameter real vlin2 = 0.4373 from (0:inf);
    (*type="instance"*) parameter real pole2_hz = 2.998e+05 from (0:inf);

    // Stage 3 tail: one unit current per group (g3 g2), times the group's units of the stage 3
    // line and the fine weight (g1 g0) over the first one. The counts are the DAC's devices and
    // are never fitted.
    (*type="instance"*) parameter real unit3_0 = 1.301e-07 from (0:inf);
    (*type="instance"*) parameter real unit3_1 = 1.301e-07 from (0:inf);
    (*type="instance"*) parameter real unit3_2 = 1.301e-07 from (0:inf);
    (*type="instance"*) parameter real unit3_3 = 1.301e-07 from (0:inf);
    (*type="instance"*) parameter real units3_0 = 9 from (0:inf);
    (*type="instance"*) parameter real units3_1 = 18 from (0:inf);
    (*type="instance"*) parameter real units3_2 = 36 from (0:inf);
    (*type="instance"*) parameter real units3_3 = 72 from (0:inf);
    (*type="instance"*) parameter real fine3_0 = 32 from (0:inf);
    (*type="instance"*) parameter real fine3_1 = 38 from (0:inf);
    (*type="instance"*) parameter real fine3_2 = 46 from (0:inf);
    (*type="instance"*) parameter real fine3_3 = 55 from (0:inf);
    // stage 3 pair's g_m / I_D per tail group (g3 g2) at 1 uA, and its slope against ln(I_t3 / 1 uA)
    (*type="instance"*) parameter real gm_id3_0 = 17.39 from (0:inf);
    (*type="instance"*) parameter real gm_id3_1 = 17.49 from (0:inf);
    (*type="instance"*) parameter real gm_id3_2 = 17.6 from (0:inf);
    (*type="instance"*) parameter real gm_id3_3 = 17.83 from (0:inf);
    (*type="instance"*) parameter real gm_id3_slope = -0.2416;
    // io into out, stage 3's pole
    (*type="instance"*) parameter real io3 = 1.055e-05 from [0:inf);
    (*type="instance"*) parameter real pole3_hz = 3.516e+06 from (0:inf);
    // Output limits: out where the p side has lost half its current, io's edge below vdd, each
    // with the e-fold width of the loss, and where the mirror's sink fades
    (*type="instance"*) parameter real ceiling3 = 1.324 from (0:inf);
    (*type="instance"*) parameter real ceiling3_width = 0.04554 from (0:inf);
    (*type="instance"*) parameter real headroom_io = 0.0583 from (0:inf);
    (*type="instance"*) parameter real headroom_io_width = 0.03891 from (0:inf);
    (*type="instance"*) parameter real floor3 = 0.1 from (0:inf);
    // output node
    (*type="instance"*) parameter real r_out = 1e9 from (0:inf);
    (*type="instance"*) parameter real c_out = 0.2e-12 from [0:inf);
    // DC offset at stage 3's input, added to o2p - o2n; zero for a nominal part
    (*type="instance"*) parameter real offset3 = 0;

    // offset servo
    (*type="instance"*) parameter real servo_hz = 11.84 from (0:inf);
    (*type="instance"*) parameter real servo_fast_hz = 3794 from (0:inf);
    (*type="instance"*) parameter real servo_dc_gain = 1e3 from (0:inf);
    // The servo holds out at rep_level. Its crossovers are fitted at code 31, where stage 3's gain
    // from o2 to out is servo_gain; in normal mode it divides by 2 per tail group below the top one.
    (*type="instance"*) parameter real rep_level = 0.5276 from (0:inf);
    (*type="instance"*) parameter real servo_gain = 6.906 from (0:inf);

    // input-referred noise, white density and flicker density at 1 Hz
    (*type="instance"*) parameter real noise_white = 3.204e-08 from [0:inf);
    (*type="instance"*) parameter real noise_flicker = 1.065e-06 from [0:inf);

    // supply current without stage 3's tail, and in power-down
    (*type="instance"*) parameter real i_core = 4.642e-05 from [0:inf);
    (*type="instance"*) parameter real i_standby = 2.32e-09 from [0:inf);

    real supply, half, on, level_sel, level_range, level_fast, level_pd;
    real l3, l2, l1, l0, tail3, gm_id3, vlin3, swing3, i_p, i_n, i_io, i_source, i_sink;
    real enable_mic, enable_pzo, gain1, gain2, stage1_in, servo_sense, servo_tau;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        // supply and logic levels
        supply = V(vdd, vss);
        half = 0.5 * supply;
        level_sel = level(V(sel, vss), half, logic_width);
        level_range = level(V(range, vss), half, logic_width);
        level_fast = level(V(fast, vss), half, logic_width);
        level_pd = level(V(pd, vss), half, logic_width);
        l3 = level(V(g3, vss), half, logic_width);
        l2 = level(V(g2, vss), half, logic_width);
        l1 = level(V(g1, vss), half, logic_width);
        l0 = level(V(g0, vss), half, logic_width);
        on = (1 - level_pd) * level(supply, supply_min, logic_width);

        // input networks: series resistor, bias resistor, clamps and gate capacitance
        I(in_mic, clamp_mic) <+ V(in_mic, clamp_mic) / r_series;
        I(clamp_mic, vss) <+ V(clamp_mic, vss) / r_bias_mic + c_gate * ddt(V(clamp_mic, vss));
        I(clamp_mic, vdd) <+ clamp_current * (limexp(V(clamp_mic, vdd) / clamp_slope) - 1);
        I(vss, clamp_mic) <+ clamp_current * (limexp(V(vss, clamp_mic) / clamp_slope) - 1);
        I(in_pzo, clamp_pzo) <+ V(in_pzo, clamp_pzo) / r_series;
        I(clamp_pzo, vss) <+ V(clamp_pzo, vss) / r_bias_pzo + c_gate * ddt(V(clamp_pzo, vss));
        I(clamp_pzo, vdd) <+ clamp_current * (limexp(V(clamp_pzo, vdd) / clamp_slope) - 1);
        I(vss, clamp_pzo) <+ clamp_current * (limexp(V(vss, clamp_pzo) / clamp_slope) - 1);

        // input-referred noise on a 1 S node
        I(noise_in, vss) <+ V(noise_in, vss);
        I(noise_in, vss) <+ white_noise(noise_white * noise_white, "white");
        I(noise_in, vss) <+ flicker_noise(noise_flicker * noise_flicker, 1, "flicker");

        // stage 1: input mux, muted while fast is high
        enable_mic = on * (1 - level_sel) * (1 - level_fast);
        enable_pzo = on * level_sel * (1 - level_fast);
        gain1 = `mix(level_sel, gain1_mic, gain1_pzo);
        stage1_in = enable_mic * V(clamp_mic, vss) + enable_pzo * V(clamp_pzo, vss) + V(noise_in, vss);
        I(stage1, vss) <+ V(stage1, vss) + ddt(V(stage1, vss)) / (`M_TWO_PI * pole1_hz)
                          - gain1 * vlin1 * tanh(stage1_in / vlin1);

        // stage 2 with the servo's correction at its output
        gain2 = `mix(level_range, gain2_range0, gain2_range1);
        I(stage2, vss) <+ V(stage2, vss) + ddt(V(stage2, vss)) / (`M_TWO_PI * pole2_hz)
                          - (gain2 * vlin2 * tanh(V(stage1, vss) / vlin2) - V(servo_state, vss));

        // Servo integrator on out against rep_level. Fast-settle switches capacitance, so the time
        // constant moves and the state stays continuous. Power-down resets the state.
        servo_sense = (V(out, vss) - rep_level)
                      / (servo_gain * `mix(level_fast, `mix(l3, `mix(l2, 0.125, 0.25), `mix(l2, 0.5, 1)), 1));
        servo_tau = `mix(level_fast, 1 / servo_hz, 1 / servo_fast_hz) / `M_TWO_PI;
        I(servo_state, vss) <+ servo_tau * ddt(V(servo_state, vss))
                               + V(servo_state, vss) * (1 / servo_dc_gain + 1e3 * (1 - on))
                               - on * servo_sense;

        // stage 3 tail by code, and its g_m / I_D by tail group and density
        tail3 = `mix(l3, `mix(l2, unit3_0 * units3_0, unit3_1 * units3_1), `mix(l2, unit3_2 * units3_2, unit3_3 * units3_3))
                * `mix(l1, `mix(l0, fine3_0, fine3_1), `mix(l0, fine3_2, fine3_3)) / fine3_0;
        gm_id3 = `mix(l3, `mix(l2, gm_id3_0, gm_id3_1), `mix(l2, gm_id3_2, gm_id3_3))
                 + gm_id3_slope * ln(tail3 / 1e-6);
        vlin3 = 2 / gm_id3;

        // Stage 3: the p side's drain current into out, the n side's mirrored out of it, and io
        // into out. The p side fades as its cascode and pair leave saturation near ceiling3, and the
        // tail it cannot pass is steered to the n side, because the tail is a current source. io
        // fades near vdd and the mirror's sink near vss.
        I(stage3_in, vss) <+ V(stage3_in, vss) + ddt(V(stage3_in, vss)) / (`M_TWO_PI * pole3_hz) - V(stage2, vss);
        swing3 = tanh((V(stage3_in, vss) + offset3) / vlin3);
        i_p = level(ceiling3, V(out, vss), 2 * ceiling3_width) * 0.5 * tail3 * (1 + swing3);
        i_n = tail3 - i_p;
        i_io = level(V(vdd, out), headroom_io, 2 * headroom_io_width) * io3;
        i_source = on * (i_io + i_p);
        i_sink = on * level(V(out, vss), floor3, logic_width) * i_n;
        I(vdd, out) <+ i_source;
        I(out, vss) <+ i_sink + V(out, vss) / r_out + c_out * ddt(V(out, vss));

        // supply current: the rest of the chain, and the part of stage 3's tail and io that does not reach out
        I(vdd, vss) <+ on * (i_core + tail3 + io3) - i_source + (1 - on) * i_standby;
    end
endmodule
