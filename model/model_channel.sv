// ==============================================================================
// model_channel.sv  victim and crosstalk pulse superposition
// ==============================================================================
module model_channel
    import model_pkg::*;
(
    input  logic prbs31,
    input  real  ppm,
    input  real  sj_uipp,
    input  real  sj_hz,
    input  real  aggressor1_ui,
    input  real  aggressor2_ui,
    input  real  start_s
);
    timeunit 1ns;
    timeprecision 1fs;

    localparam int SOURCES   = 3;
    localparam int NODES     = 4;
    localparam int STEPS     = 128;            // table points a UI
    localparam int MAX_TAPS  = 64 * STEPS;

    model_far_end far_end (
        .prbs31        (prbs31),
        .ppm           (ppm),
        .sj_uipp       (sj_uipp),
        .sj_hz         (sj_hz),
        .aggressor1_ui (aggressor1_ui),
        .aggressor2_ui (aggressor2_ui),
        .start_s       (start_s)
    );

    real ui_s;
    real dt_s;                       // table step, ui_s / STEPS
    real per_dt;
    int  length;
    real span_s;
    real taps[SOURCES][NODES][MAX_TAPS];
    real dc_v[SOURCES];              // pad level of a long run of +1
    real peak_s[NODES];              // victim pulse peak at each node

    // ------------------------------------------------------------------------
    // Pulse tables
    // ------------------------------------------------------------------------
    // The files are resampled to STEPS points a UI. Each pole is applied on
    // that grid exactly for a signal linear between points:
    // y[k] = a y[k-1] + c x[k] + (1 - a - c) x[k-1], a = exp(-dt/tau),
    // c = 1 - (tau/dt)(1 - a).
    function automatic void one_pole(input int source, input int from, input int to, input real pole_hz);
        real tau;
        real a;
        real c;
        real previous_in;
        real previous_out;
        tau = 1.0 / (6.283185307179586 * pole_hz);
        a = $exp(-dt_s / tau);
        c = 1.0 - tau / dt_s * (1.0 - a);
        previous_in  = 0.0;
        previous_out = 0.0;
        for (int k = 0; k < length; k++) begin
            previous_out = a * previous_out + c * taps[source][from][k] + (1.0 - a - c) * previous_in;
            previous_in  = taps[source][from][k];
            taps[source][to][k] = previous_out;
        end
    endfunction

    // The amplifier's own node, read only by its eye. The buffer's input
    // impedance rises with frequency, so the node peaks while the cascade stays
    // flat: H = (1 + s/wz) / (1 + s/wp) / (1 + s/wa)^2 from the pads, where
    // the shelf is k - (k - 1) wp / (s + wp) with k = wp / wz. The decision
    // node serves as scratch before it is filled.
    function automatic void amp_node(input int source);
        real k;
        k = params_value("amp_load_pole_hz", 0) / params_value("amp_load_zero_hz", 0);
        assert (k >= 1.0) else model_fault("channel: the amplifier's load zero lies above its pole");
        one_pole(source, NODE_PAD, NODE_DEC, params_value("amp_load_pole_hz", 0));
        for (int i = 0; i < length; i++)
            taps[source][NODE_AMP][i] = k * taps[source][NODE_PAD][i] - (k - 1.0) * taps[source][NODE_DEC][i];
        one_pole(source, NODE_AMP, NODE_DEC, params_value("amp_node_pole_hz", 0));
        one_pole(source, NODE_DEC, NODE_AMP, params_value("amp_node_pole_hz", 0));
    endfunction

    function automatic real file_sample(input string name, input real at_s, input real file_dt_s, input int count);
        real position;
        int  k;
        position = at_s / file_dt_s;
        k = $rtoi(position);
        if (k + 1 >= count)
            return 0.0;
        return params_pulse(name, k) + (position - k) * (params_pulse(name, k + 1) - params_pulse(name, k));
    endfunction

    initial begin
        string names[SOURCES];
        real   file_dt_s;
        real   file_span_s;
        real   peak_v;

        names     = '{"pulse_victim", "pulse_fext1", "pulse_fext2"};
        ui_s      = params_value("ui_s", 0);
        file_dt_s = params_value("pulse_dt_s", 0);
        dt_s      = ui_s / STEPS;
        per_dt    = 1.0 / dt_s;

        // room for the poles to decay after the longest file
        file_span_s = 0.0;
        for (int s = 0; s < SOURCES; s++)
            if ((params_pulse_length(names[s]) - 1) * file_dt_s > file_span_s)
                file_span_s = (params_pulse_length(names[s]) - 1) * file_dt_s;
        length = $rtoi(file_span_s / dt_s) + 4 * STEPS;
        if (length > MAX_TAPS) begin
            model_fault($sformatf("channel: pulses span %g s, more than %0d UI", file_span_s, MAX_TAPS / STEPS - 4));
            length = MAX_TAPS;
        end
        span_s = (length - 2) * dt_s;

        for (int s = 0; s < SOURCES; s++) begin
            int count;
            count   = params_pulse_length(names[s]);
            dc_v[s] = 0.0;
            peak_v  = 0.0;
            for (int k = 0; k < count; k++) begin
                dc_v[s] += params_pulse(names[s], k) * file_dt_s / ui_s;
                if (magnitude(params_pulse(names[s], k)) > peak_v)
                    peak_v = magnitude(params_pulse(names[s], k));
            end
            if (s == 0)
                assert (magnitude(params_pulse(names[s], count - 1)) <= 0.02 * peak_v)
                    else model_fault($sformatf("channel: %s ends above 2%% of its peak", names[s]));
            for (int k = 0; k < length; k++)
                taps[s][NODE_PAD][k] = file_sample(names[s], k * dt_s, file_dt_s, count);
            // cascade to the buffer: the amplifier pole, then the buffer pole
            one_pole(s, NODE_PAD, NODE_AMP, params_value("amp_pole_hz", 0));
            one_pole(s, NODE_AMP, NODE_BUF, params_value("buf_pole_hz", 0));
            amp_node(s);
            for (int k = 0; k < length; k++)
                taps[s][NODE_DEC][k] = taps[s][NODE_BUF][k];
        end

        for (int node = 0; node < NODES; node++) begin
            int best;
            best = 0;
            for (int k = 1; k < length; k++)
                if (taps[0][node][k] > taps[0][node][best])
                    best = k;
            peak_s[node] = best * dt_s;
            if (node == NODE_PAD)
                assert (taps[0][node][best] > 0.0)
                    else model_fault("channel: the victim pulse has no positive peak");
        end
    end

    // The decision node is the buffer node averaged over a sampler's
    // aperture, sum_i w_i p(u + tau_i). A bit that starts within the
    // aperture's lead is left out, which the channel delay makes harmless.
    function automatic void set_aperture(input real offset_s[3], input real weight[3]);
        real peak_v;
        real lead_v;
        for (int s = 0; s < SOURCES; s++)
            for (int k = 0; k < length; k++) begin
                real sum;
                sum = 0.0;
                for (int i = 0; i < 3; i++)
                    sum += weight[i] * pulse_at(s, NODE_BUF, k * dt_s + offset_s[i]);
                taps[s][NODE_DEC][k] = sum;
            end
        begin
            int best;
            best = 0;
            for (int k = 1; k < length; k++)
                if (taps[0][NODE_DEC][k] > taps[0][NODE_DEC][best])
                    best = k;
            peak_s[NODE_DEC] = best * dt_s;
        end
        peak_v = pulse_at(0, NODE_BUF, peak_s[NODE_BUF]);
        lead_v = pulse_at(0, NODE_BUF, offset_s[2]);
        assert (magnitude(lead_v) < 1e-3 * peak_v)
            else model_fault("channel: the victim pulse starts within the sampler aperture");
    endfunction

    // ------------------------------------------------------------------------
    // Superposition
    // ------------------------------------------------------------------------
    function automatic real pulse_at(input int source, input int node, input real age_s);
        real position;
        int  k;
        if (age_s < 0.0 || age_s >= span_s)
            return 0.0;
        position = age_s * per_dt;
        k = $rtoi(position);
        return taps[source][node][k] + (position - k) * (taps[source][node][k + 1] - taps[source][node][k]);
    endfunction

    // v(t) = sum over sources and bits of b_n p(t - t_n)
    function automatic real linear(input int node, input real time_s);
        real    sum;
        real    age_s;
        real    position;
        int     newest;
        int     oldest;
        int     slot;
        int     k;
        far_end.advance(time_s);
        newest = int'(far_end.generated) - 1;
        oldest = far_end.oldest_kept();
        sum = 0.0;
        for (int s = 0; s < SOURCES; s++) begin
            for (int n = newest; n >= oldest; n--) begin
                slot  = n & (far_end.HISTORY - 1);
                age_s = time_s - far_end.start_time[s][slot];
                if (age_s >= span_s)
                    break;
                if (age_s < 0.0)
                    continue;
                position = age_s * per_dt;
                k = $rtoi(position);
                sum += far_end.level[s][slot]
                     * (taps[s][node][k] + (position - k) * (taps[s][node][k + 1] - taps[s][node][k]));
            end
        end
        assert (oldest == 0 || time_s - far_end.start_time[0][oldest & (far_end.HISTORY - 1)] >= span_s)
            else model_fault("channel: bit history shorter than the pulse");
        return sum;
    endfunction

    // Same sum on the fixed patterns, victim bit n starting at n UI
    function automatic real pattern_linear(input int node, input real time_s, input real aggressor_ui,
                                           input int first, input int last);
        real sum;
        sum = 0.0;
        for (int n = first; n <= last; n++) begin
            sum += far_end.pattern_level(0, n) * pulse_at(0, node, time_s - n * ui_s);
            sum += far_end.pattern_level(1, n) * pulse_at(1, node, time_s - (n + aggressor_ui) * ui_s);
            sum += far_end.pattern_level(2, n) * pulse_at(2, node, time_s - (n + aggressor_ui) * ui_s);
        end
        return sum;
    endfunction

    // ------------------------------------------------------------------------
    // Figures for the other models
    // ------------------------------------------------------------------------
    function automatic real dc_level(input int source);
        return dc_v[source];
    endfunction

    function automatic real peak_delay_s(input int node);
        return peak_s[node];
    endfunction

    function automatic real pulse_span_s();
        return span_s;
    endfunction

endmodule
