// ==============================================================================
// model_sampler.sv  StrongARM decision with offset, noise and aperture
// ==============================================================================
module model_sampler
    import model_pkg::*;
#(
    parameter int INDEX = 0          // d0, e0, d1, e1
) (
    input  longint unsigned seed
);
    timeunit 1ns;
    timeprecision 1fs;

    real offset_v;
    real noise_v;
    real aperture_s;
    longint unsigned noise_state;

    initial begin
        offset_v    = params_value("sampler_offset_v", INDEX);
        noise_v     = params_value("sampler_noise_v", 0);
        aperture_s  = params_value("sampler_aperture_s", 0);
        noise_state = seed_state(seed, 10 + INDEX);
    end

    // ------------------------------------------------------------------------
    // Aperture
    // ------------------------------------------------------------------------
    // The input is averaged over a window of aperture_s centred on the clock
    // edge, by Simpson's rule on three points.
    function automatic real aperture_time_s(input int point);
        return (point - 1) * 0.5 * aperture_s;
    endfunction

    function automatic real aperture_weight(input int point);
        return (point == 1) ? 4.0 / 6.0 : 1.0 / 6.0;
    endfunction

    // ------------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------------
    // q = 1 when v + offset + n > 0, so the threshold on v is -offset.
    function automatic logic decide(input real v);
        return (v + offset_v + noise_v * gaussian(noise_state)) > 0.0;
    endfunction

    function automatic real threshold_v();
        return -offset_v;
    endfunction

    function automatic real noise_sigma_v();
        return noise_v;
    endfunction

endmodule
