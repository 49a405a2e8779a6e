// ==============================================================================
// rx_regs.sv  host register block on refclk
// ==============================================================================
`timescale 1ns / 1ps

module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic        wr,
    input  logic [31:0] wdata,
    output logic [31:0] rdata,

    output logic        start,
    output logic        prbs31,
    output logic        manual,
    output logic [4:0]  manual_band,
    output logic [6:0]  manual_fine,
    output logic [4:0]  start_band,
    output logic [15:0] target,
    output logic [11:0] tolerance,
    output logic [3:0]  band_log2,
    output logic [3:0]  fine_log2,
    output logic [3:0]  final_log2,
    output logic [3:0]  repeats,
    output logic [3:0]  lock_log2,
    output logic [11:0] acq_length,
    output logic [1:0]  kp_acq,
    output logic [1:0]  kp_track,
    output logic [7:0]  threshold_acq,
    output logic [7:0]  threshold_track,
    output logic [7:0]  ring_start_timeout,
    output logic [11:0] step_timeout,
    output logic [11:0] lock_timeout,

    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        timeout,
    input  logic [2:0]  timeout_step,
    input  logic [4:0]  band,
    input  logic [6:0]  fine,
    input  logic [3:0]  searches,
    input  logic        tracking,
    input  logic        voting,
    input  logic [6:0]  band_step,
    input  logic [17:0] count,
    input  logic [3:0]  count_log2,
    input  logic [15:0] errors,
    input  logic        in_sync
);

    // ------------------------------------------------------------------------
    // Addresses and reset values
    // ------------------------------------------------------------------------
    localparam logic [3:0] CONTROL  = 4'd0;
    localparam logic [3:0] TARGET   = 4'd1;
    localparam logic [3:0] WINDOWS  = 4'd2;
    localparam logic [3:0] LOOP     = 4'd3;
    localparam logic [3:0] TIMEOUTS = 4'd4;
    localparam logic [3:0] STATUS   = 4'd5;
    localparam logic [3:0] COUNT    = 4'd6;
    localparam logic [3:0] ERRORS   = 4'd7;

    // 1.25 Gb/s on a 78.125 MHz reference
    localparam logic [31:0] CONTROL_RESET  = {12'd0, 5'd16, 7'd64, 5'd16, 1'b0, 1'b0, 1'b0};
    localparam logic [31:0] TARGET_RESET   = {4'd0, 12'd8, 16'd4096};
    localparam logic [31:0] WINDOWS_RESET  = {12'd0, 4'd8, 4'd3, 4'd10, 4'd8, 4'd6};
    localparam logic [31:0] LOOP_RESET     = {8'd32, 8'd8, 2'd1, 2'd3, 12'd625};
    localparam logic [31:0] TIMEOUTS_RESET = {12'd128, 12'd80, 8'd4};

    localparam logic [31:0] CONTROL_MASK  = 32'h000F_FFFF;
    localparam logic [31:0] TARGET_MASK   = 32'h0FFF_FFFF;
    localparam logic [31:0] WINDOWS_MASK  = 32'h000F_FFFF;

    // ------------------------------------------------------------------------
    // Writable registers
    // ------------------------------------------------------------------------
    logic [31:0] control;
    logic [31:0] target_word;
    logic [31:0] windows;
    logic [31:0] loop_word;
    logic [31:0] timeouts;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control     <= CONTROL_RESET;
            target_word <= TARGET_RESET;
            windows     <= WINDOWS_RESET;
            loop_word   <= LOOP_RESET;
            timeouts    <= TIMEOUTS_RESET;
        end else if (wr) begin
            case (addr)
                CONTROL:  control     <= wdata & CONTROL_MASK;
                TARGET:   target_word <= wdata & TARGET_MASK;
                WINDOWS:  windows     <= wdata & WINDOWS_MASK;
                LOOP:     loop_word   <= wdata;
                TIMEOUTS: timeouts    <= wdata;
                default: ;
            endcase
        end
    end

    assign start              = control[0];
    assign prbs31             = control[1];
    assign manual             = control[2];
    assign manual_band        = control[7:3];
    assign manual_fine        = control[14:8];
    assign start_band         = control[19:15];
    assign target             = target_word[15:0];
    assign tolerance          = target_word[27:16];
    assign band_log2          = windows[3:0];
    assign fine_log2          = windows[7:4];
    assign final_log2         = windows[11:8];
    assign repeats            = windows[15:12];
    assign lock_log2          = windows[19:16];
    assign acq_length         = loop_word[11:0];
    assign kp_acq             = loop_word[13:12];
    assign kp_track           = loop_word[15:14];
    assign threshold_acq      = loop_word[23:16];
    assign threshold_track    = loop_word[31:24];
    assign ring_start_timeout = timeouts[7:0];
    assign step_timeout       = timeouts[19:8];
    assign lock_timeout       = timeouts[31:20];

    // ------------------------------------------------------------------------
    // Read
    // ------------------------------------------------------------------------
    logic [15:0] count_held;

    assign count_held = (count > 18'hFFFF) ? 16'hFFFF : count[15:0];

    always_comb begin
        case (addr)
            CONTROL:  rdata = control;
            TARGET:   rdata = target_word;
            WINDOWS:  rdata = windows;
            LOOP:     rdata = loop_word;
            TIMEOUTS: rdata = timeouts;
            STATUS:   rdata = {5'd0, voting, tracking, searches, fine, band, timeout_step, timeout, lock, state};
            COUNT:    rdata = {5'd0, band_step, count_log2, count_held};
            ERRORS:   rdata = {15'd0, in_sync, errors};
            default:  rdata = '0;
        endcase
    end

endmodule
