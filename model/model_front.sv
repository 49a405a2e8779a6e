// ==============================================================================
// model_front.sv  amplifier and buffer with coupling zero and limits
// ==============================================================================
module model_front
    import model_pkg::*;
(
    input  logic            prbs31,
    input  real             ppm,
    input  real             sj_uipp,
    input  real             sj_hz,
    input  real             aggressor1_ui,
    input  real             aggressor2_ui,
    input  real             start_s,
    input  longint unsigned seed
);
    timeunit 1ns;
    timeprecision 1fs;

    model_channel channel (
        .prbs31        (prbs31),
        .ppm           (ppm),
        .sj_uipp       (sj_uipp),
        .sj_hz         (sj_hz),
        .aggressor1_ui (aggressor1_ui),
        .aggressor2_ui (aggressor2_ui),
        .start_s       (start_s)
    );

    real amp_gain;
    real amp_limit_v;
    real buf_gain;
    real buf_limit_v;
    real noise_pad_v;
    real hold;                       // exp(-UI / tau) of the coupling zero
    real wander_v;
    longint wander_next;
    longint unsigned noise_state;

    initial begin
        real tau_s;
        amp_gain    = params_value("amp_gain", 0);
        amp_limit_v = params_value("amp_limit_v", 0);
        buf_gain    = params_value("buf_gain", 0);
        buf_limit_v = params_value("buf_limit_v", 0);
        noise_pad_v = params_value("front_noise_v", 0) / (amp_gain * buf_gain);
        if (params_value("amp_zero_hz", 0) > 0.0) begin
            tau_s = 1.0 / (6.283185307179586 * params_value("amp_zero_hz", 0));
            hold  = $exp(-params_value("ui_s", 0) / tau_s);
        end else begin
            hold  = 1.0;
        end
        wander_v    = 0.0;
        wander_next = 0;
        noise_state = seed_state(seed, 1);
    end

    // ------------------------------------------------------------------------
    // Coupling zero
    // ------------------------------------------------------------------------
    // The high-pass removes the low-passed pad level w from the signal. The
    // corner is far below the bit rate, so w moves once a bit:
    // w[n] = h w[n-1] + (1 - h) sum_s b_s[n] dc_s.
    function automatic void update_wander(input real time_s);
        channel.far_end.advance(time_s);
        while (wander_next < channel.far_end.count()
               && channel.far_end.start_of(0, wander_next) <= time_s) begin
            real level;
            level = 0.0;
            for (int s = 0; s < 3; s++)
                level += channel.far_end.level_of(s, wander_next) * channel.dc_level(s);
            wander_v = hold * wander_v + (1.0 - hold) * level;
            wander_next++;
        end
    endfunction

    function automatic real wander();
        return wander_v;
    endfunction

    // rms of w for random data on all three sources
    function automatic real wander_sigma();
        real power;
        power = 0.0;
        for (int s = 0; s < 3; s++)
            power += channel.dc_level(s) ** 2;
        return $sqrt(power * (1.0 - hold) / (1.0 + hold));
    endfunction

    // ------------------------------------------------------------------------
    // Signal chain
    // ------------------------------------------------------------------------
    // Pad-referred linear signal after the poles up to a node. Both poles are
    // applied before either limit, which is exact while neither limits.
    function automatic real linear(input int node, input real time_s);
        real value;
        value = channel.linear(node, time_s);
        return (node == NODE_PAD) ? value : value - wander_v;
    endfunction

    function automatic real amp_output(input real x);
        return amp_limit_v * $tanh(amp_gain * x / amp_limit_v);
    endfunction

    function automatic real sampler_input(input real x);
        return buf_limit_v * $tanh(buf_gain * amp_output(x) / buf_limit_v);
    endfunction

    // the pad-referred x that gives v at the sampler input
    function automatic real pad_referred(input real v);
        real amp_v;
        assert (magnitude(v) < buf_limit_v) else model_fault("front: level beyond the buffer limit");
        amp_v = buf_limit_v / buf_gain * $atanh(v / buf_limit_v);
        assert (magnitude(amp_v) < amp_limit_v) else model_fault("front: level beyond the amplifier limit");
        return amp_limit_v / amp_gain * $atanh(amp_v / amp_limit_v);
    endfunction

    // d(sampler input)/dx
    function automatic real chain_slope(input real x);
        real amp_v;
        real amp_slope;
        amp_v     = amp_output(x);
        amp_slope = amp_gain * (1.0 - $tanh(amp_gain * x / amp_limit_v) ** 2);
        return buf_gain * (1.0 - $tanh(buf_gain * amp_v / buf_limit_v) ** 2) * amp_slope;
    endfunction

    // ------------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------------
    function automatic real noise();
        return noise_pad_v * gaussian(noise_state);
    endfunction

    function automatic real noise_sigma();
        return noise_pad_v;
    endfunction

endmodule
