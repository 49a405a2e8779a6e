// ==============================================================================
// model_refclk.sv  bench reference clock with its own ppm
// ==============================================================================
module model_refclk
    import model_pkg::*;
(
    input  real  ppm,
    input  real  first_rise_s,
    output logic refclk
);
    timeunit 1ns;
    timeprecision 1fs;

    // The reference is 8 ring cycles, 1 / (16 ui_s), at 0 ppm.
    initial begin
        real edge_s;
        real nominal_s;
        nominal_s = 16.0 * params_value("ui_s", 0);
        refclk    = 1'b0;
        edge_s    = first_rise_s;
        forever begin
            #((edge_s - now_s()) / NS);
            refclk = ~refclk;
            edge_s = edge_s + 0.5 * nominal_s / (1.0 + ppm * 1e-6);
        end
    end

endmodule
