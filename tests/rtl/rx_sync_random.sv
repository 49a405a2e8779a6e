// ==============================================================================
// rx_sync_random.sv  synchroniser model with a random extra capture cycle
// ==============================================================================
`timescale 1ns / 1ps

// Compiled in place of rtl/rx_sync.sv. At each rise, each bit takes either
// the input now or the input as it was at the previous rise, as a capture
// flop that went metastable and settled either way would. The draws come
// from one fixed-seed generator shared by every instance.
package rx_sync_random_seed;
    integer seed = 20251;
endpackage

module rx_sync #(
    parameter int               WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] capture;
    logic [WIDTH-1:0] previous;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            capture  <= RESET;
            previous <= RESET;
            q        <= RESET;
        end else begin
            for (int i = 0; i < WIDTH; i++)
                capture[i] <= ($random(rx_sync_random_seed::seed) & 1) ? d[i] : previous[i];
            previous <= d;
            q        <= capture;
        end
    end

endmodule
