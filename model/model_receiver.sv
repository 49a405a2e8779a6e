// ==============================================================================
// model_receiver.sv  channel to deserialiser, evaluated at the sampler clocks
// ==============================================================================
module model_receiver
    import model_pkg::*;
(
    input  logic            ck0,
    input  logic            ck90,
    input  logic            ck180,
    input  logic            ck270,
    input  longint          cycle,
    input  logic            ck156,
    input  longint          origin,
    input  logic            prbs31,
    input  real             ppm,
    input  real             sj_uipp,
    input  real             sj_hz,
    input  real             aggressor1_ui,
    input  real             aggressor2_ui,
    input  real             start_s,
    input  longint unsigned seed,
    input  logic [1:0]      record,            // [0] phases, [1] margins too
    output logic [15:0]     q,
    output real             phase_ui,          // latest data sample against the bit centre
    output longint          decisions,         // data decisions made
    output longint          decision_errors    // of which differ from the bit sent
);
    timeunit 1ns;
    timeprecision 1fs;

    localparam int OFFSETS   = 33;             // bathtub grid, -0.5 to 0.5 UI
    localparam int EYE_BITS  = 2000;
    localparam int EYE_STEPS = 64;             // phases a UI, as in the lane's eye

    // ------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------
    model_front front (
        .prbs31        (prbs31),
        .ppm           (ppm),
        .sj_uipp       (sj_uipp),
        .sj_hz         (sj_hz),
        .aggressor1_ui (aggressor1_ui),
        .aggressor2_ui (aggressor2_ui),
        .start_s       (start_s),
        .seed          (seed)
    );

    model_sampler #(.INDEX(0)) d0 (.seed(seed));
    model_sampler #(.INDEX(1)) e0 (.seed(seed));
    model_sampler #(.INDEX(2)) d1 (.seed(seed));
    model_sampler #(.INDEX(3)) e1 (.seed(seed));

    model_deser deser (
        .ck0    (ck0),
        .cycle  (cycle),
        .ck156  (ck156),
        .origin (origin),
        .q      (q)
    );

    real  ui_s;
    real  threshold_v[4];            // pad-referred decision thresholds
    real  sigma_v[4];                // pad-referred noise of each decision
    logic prepared;

    initial begin
        ui_s            = params_value("ui_s", 0);
        phase_ui        = 0.0;
        decisions       = 0;
        decision_errors = 0;
        prepared        = 1'b0;
    end

    // Thresholds need the front end's parameters, so they are found at the
    // first decision rather than in an initial block of unknown order.
    function automatic void prepare();
        real sampler_v[4];
        real sampler_sigma_v[4];
        real offset_s[3];
        real weight[3];
        for (int point = 0; point < 3; point++) begin
            offset_s[point] = d0.aperture_time_s(point);
            weight[point]   = d0.aperture_weight(point);
        end
        front.channel.set_aperture(offset_s, weight);

        sampler_v[0]       = d0.threshold_v();
        sampler_v[1]       = e0.threshold_v();
        sampler_v[2]       = d1.threshold_v();
        sampler_v[3]       = e1.threshold_v();
        sampler_sigma_v[0] = d0.noise_sigma_v();
        sampler_sigma_v[1] = e0.noise_sigma_v();
        sampler_sigma_v[2] = d1.noise_sigma_v();
        sampler_sigma_v[3] = e1.noise_sigma_v();
        for (int j = 0; j < 4; j++) begin
            threshold_v[j] = front.pad_referred(sampler_v[j]);
            sigma_v[j] = $sqrt(front.noise_sigma() ** 2
                               + (sampler_sigma_v[j] / front.chain_slope(threshold_v[j])) ** 2);
        end
        prepared = 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // Sampler input
    // ------------------------------------------------------------------------
    // Pad-referred linear signal at the buffer output averaged over the
    // aperture, which every sampler shares.
    function automatic real aperture_linear(input real time_s);
        return front.linear(NODE_DEC, time_s);
    endfunction

    function automatic logic decide(input int sampler, input real v);
        case (sampler)
            0:       return d0.decide(v);
            1:       return e0.decide(v);
            2:       return d1.decide(v);
            default: return e1.decide(v);
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Data decisions
    // ------------------------------------------------------------------------
    // The bit decided is the one whose victim pulse peaks at the buffer output
    // within half a UI of the clock edge. The phase is measured from that peak.
    function automatic void check_data(input int sampler, input real time_s, input logic decided);
        longint n;
        real    centre_s;
        real    unit_s;
        real    sent;
        real    margins[OFFSETS];
        real    delay_s;
        logic   correct;

        unit_s  = front.channel.far_end.unit_interval_s();
        delay_s = front.channel.peak_delay_s(NODE_DEC);
        n = front.channel.far_end.count() - 1;
        while (n > 0 && front.channel.far_end.start_of(0, n) + delay_s > time_s + 0.5 * unit_s)
            n--;
        centre_s = front.channel.far_end.start_of(0, n) + delay_s;
        phase_ui = (time_s - centre_s) / unit_s;
        sent     = front.channel.far_end.level_of(0, n);
        correct  = (decided == (sent > 0.0));
        decisions++;
        if (!correct)
            decision_errors++;
        if (record == 2'b00)
            return;
        if (!record[1]) begin
            record_decision(sampler, phase_ui, 0.0, 0.0, sigma_v[sampler], front.wander_sigma(), int'(correct));
            return;
        end

        // wander is left out here, because the estimate adds it as a Gaussian
        for (int k = 0; k < OFFSETS; k++) begin
            real shift_s;
            shift_s = (k - (OFFSETS - 1) / 2) * unit_s / (OFFSETS - 1);
            margins[k] = sent * (aperture_linear(time_s + shift_s) + front.wander() - threshold_v[sampler]);
            record_margin(k, margins[k]);
        end
        record_decision(sampler, phase_ui, margins[(OFFSETS - 1) / 2], -sent * front.wander(),
                        sigma_v[sampler], front.wander_sigma(), int'(correct));
    endfunction

    // ------------------------------------------------------------------------
    // Sampling instants
    // ------------------------------------------------------------------------
    function automatic void sample(input int sampler);
        real  time_s;
        real  x;
        logic decided;
        if (!prepared)
            prepare();
        time_s = now_s();
        front.update_wander(time_s);
        x = aperture_linear(time_s);
        decided = decide(sampler, front.sampler_input(x + front.noise()));
        deser.store(sampler, cycle, decided);
        if (sampler == 0 || sampler == 2)
            check_data(sampler, time_s, decided);
    endfunction

    always @(posedge ck0)   sample(0);
    always @(posedge ck90)  sample(1);
    always @(posedge ck180) sample(2);
    always @(posedge ck270) sample(3);

    // ------------------------------------------------------------------------
    // Eye scan
    // ------------------------------------------------------------------------
    // The lane's patterns at the nominal rate with no jitter or wander, folded
    // at 64 phases a UI over +-1 UI around each node's victim pulse peak.
    export "DPI-C" function eye_scan;

    function automatic void eye_scan(input real aggressor_ui);
        int  back;
        int  first;
        real centre_s;
        real time_s;
        real x;
        real v;
        back  = int'($ceil(front.channel.pulse_span_s() / ui_s)) + 2;
        first = back + 1;
        assert (first + EYE_BITS + 2 < front.channel.far_end.PATTERN_BITS)
            else model_fault("receiver: pulses too long for the eye scan's patterns");
        for (int node = 0; node < 3; node++) begin
            centre_s = front.channel.peak_delay_s(node);
            for (int k = first; k < first + EYE_BITS; k++) begin
                for (int p = 0; p < 2 * EYE_STEPS; p++) begin
                    time_s = k * ui_s + centre_s + real'(p - EYE_STEPS) / EYE_STEPS * ui_s;
                    x = front.channel.pattern_linear(node, time_s, aggressor_ui, k - back, k + 2);
                    v = (node == NODE_PAD) ? x : (node == NODE_AMP) ? front.amp_output(x) : front.sampler_input(x);
                    record_eye(node, k - first, p, v, int'(front.channel.far_end.pattern_level(0, k) > 0.0));
                end
            end
        end
    endfunction

endmodule
