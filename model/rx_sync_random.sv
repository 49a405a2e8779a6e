// ==============================================================================
// rx_sync_random.sv  synchroniser with a seeded random extra capture cycle
// ==============================================================================
package rx_sync_random_pkg;
    import model_pkg::*;

    import "DPI-C" function longint unsigned lane_seed();

    longint unsigned state = 0;

    // One generator for every synchroniser, started from the lane's seed
    function automatic logic late();
        if (state == 0)
            state = seed_state(lane_seed(), 20);
        return uniform(state) < 0.5;
    endfunction
endpackage

// Compiled in place of rtl/rx_sync.sv for the logic bench. At each rise each
// bit takes either its input now or its input at the previous rise, as a
// capture flop that went metastable may settle either way.
module rx_sync #(
    parameter int               WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);
    timeunit 1ns;
    timeprecision 1fs;

    logic [WIDTH-1:0] capture;
    logic [WIDTH-1:0] previous;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            capture  <= RESET;
            previous <= RESET;
            q        <= RESET;
        end else begin
            for (int i = 0; i < WIDTH; i++)
                capture[i] <= (d[i] != previous[i] && rx_sync_random_pkg::late()) ? previous[i] : d[i];
            previous <= d;
            q        <= capture;
        end
    end

endmodule
