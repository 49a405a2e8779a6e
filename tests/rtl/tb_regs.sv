// ==============================================================================
// tb_regs.sv  register reset values, writes and field positions
// ==============================================================================
`timescale 1ns / 1ps

module tb_regs;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  addr  = '0;
    logic        wr    = 1'b0;
    logic [31:0] wdata = '0;
    logic [31:0] rdata;

    logic        start;
    logic        prbs31;
    logic        manual;
    logic [4:0]  manual_band;
    logic [6:0]  manual_fine;
    logic [4:0]  start_band;
    logic [15:0] target;
    logic [11:0] tolerance;
    logic [3:0]  band_log2;
    logic [3:0]  fine_log2;
    logic [3:0]  final_log2;
    logic [3:0]  repeats;
    logic [3:0]  lock_log2;
    logic [11:0] acq_length;
    logic [1:0]  kp_acq;
    logic [1:0]  kp_track;
    logic [7:0]  threshold_acq;
    logic [7:0]  threshold_track;
    logic [7:0]  ring_start_timeout;
    logic [11:0] step_timeout;
    logic [11:0] lock_timeout;

    logic [3:0]  state        = '0;
    logic        lock         = 1'b0;
    logic        timeout      = 1'b0;
    logic [2:0]  timeout_step = '0;
    logic [4:0]  band         = '0;
    logic [6:0]  fine         = '0;
    logic [3:0]  searches     = '0;
    logic        tracking     = 1'b0;
    logic        voting       = 1'b0;
    logic [6:0]  band_step    = '0;
    logic [17:0] count        = '0;
    logic [3:0]  count_log2   = '0;
    logic [15:0] errors       = '0;
    logic        in_sync      = 1'b0;

    int passed = 0;
    int failed = 0;

    rx_regs dut (.*);

    always #6.4 clk = ~clk;

    task automatic check(input string name, input logic condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (rdata %h)", name, rdata);
        end
    endtask

    task automatic write(input logic [3:0] where, input logic [31:0] value);
        @(negedge clk);
        addr  = where;
        wdata = value;
        wr    = 1'b1;
        @(negedge clk);
        wr = 1'b0;
    endtask

    // rdata is combinational, so a read needs no clock
    task automatic expect_word(input string name, input logic [3:0] where, input logic [31:0] want);
        addr = where;
        #0.1;
        check(name, rdata === want);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        #20;
        rst_n = 1'b1;
        @(negedge clk);

        // reset values, 1.25 Gb/s on a 78.125 MHz reference
        expect_word("CONTROL reset", 4'd0, 32'h0008_4080);
        expect_word("TARGET reset", 4'd1, 32'h0008_1000);
        expect_word("WINDOWS reset", 4'd2, 32'h0008_3A86);
        expect_word("LOOP reset", 4'd3, 32'h2008_7271);
        expect_word("TIMEOUTS reset", 4'd4, 32'h0800_5004);
        check("reset fields", !start && !prbs31 && !manual && manual_band == 5'd16
                              && manual_fine == 7'd64 && start_band == 5'd16
                              && target == 16'd4096 && tolerance == 12'd8
                              && band_log2 == 4'd6 && fine_log2 == 4'd8 && final_log2 == 4'd10
                              && repeats == 4'd3 && lock_log2 == 4'd8
                              && acq_length == 12'd625 && kp_acq == 2'd3 && kp_track == 2'd1
                              && threshold_acq == 8'd8 && threshold_track == 8'd32
                              && ring_start_timeout == 8'd4 && step_timeout == 12'd80
                              && lock_timeout == 12'd128);
        expect_word("address 9 reads 0", 4'd9, 32'd0);
        expect_word("address 15 reads 0", 4'd15, 32'd0);

        // CONTROL fields
        write(4'd0, 32'hFFFF_FFFF);
        expect_word("CONTROL keeps bits 19:0", 4'd0, 32'h000F_FFFF);
        write(4'd0, {12'd0, 5'd21, 7'd99, 5'd7, 1'b1, 1'b0, 1'b1});
        check("CONTROL fields", start && !prbs31 && manual && manual_band == 5'd7
                                && manual_fine == 7'd99 && start_band == 5'd21);
        write(4'd0, 32'h0000_0002);
        check("CONTROL prbs31 alone", !start && prbs31 && !manual && manual_band == 0
                                      && manual_fine == 0 && start_band == 0);

        // TARGET fields
        write(4'd1, 32'hFFFF_FFFF);
        expect_word("TARGET keeps bits 27:0", 4'd1, 32'h0FFF_FFFF);
        write(4'd1, {4'd0, 12'd1234, 16'd54321});
        check("TARGET fields", target == 16'd54321 && tolerance == 12'd1234);

        // WINDOWS fields
        write(4'd2, 32'hFFFF_FFFF);
        expect_word("WINDOWS keeps bits 19:0", 4'd2, 32'h000F_FFFF);
        write(4'd2, {12'd0, 4'd9, 4'd2, 4'd12, 4'd7, 4'd5});
        check("WINDOWS fields", band_log2 == 4'd5 && fine_log2 == 4'd7 && final_log2 == 4'd12
                                && repeats == 4'd2 && lock_log2 == 4'd9);

        // LOOP fields
        write(4'd3, {8'd201, 8'd17, 2'd2, 2'd0, 12'd4000});
        expect_word("LOOP readback", 4'd3, {8'd201, 8'd17, 2'd2, 2'd0, 12'd4000});
        check("LOOP fields", acq_length == 12'd4000 && kp_acq == 2'd0 && kp_track == 2'd2
                             && threshold_acq == 8'd17 && threshold_track == 8'd201);

        // TIMEOUTS fields
        write(4'd4, {12'd3001, 12'd2002, 8'd203});
        expect_word("TIMEOUTS readback", 4'd4, {12'd3001, 12'd2002, 8'd203});
        check("TIMEOUTS fields", ring_start_timeout == 8'd203 && step_timeout == 12'd2002
                                 && lock_timeout == 12'd3001);

        // no write without wr, and none to read-only registers
        @(negedge clk);
        addr  = 4'd3;
        wdata = 32'h1234_5678;
        @(negedge clk);
        expect_word("no write without wr", 4'd3, {8'd201, 8'd17, 2'd2, 2'd0, 12'd4000});
        write(4'd5, 32'hFFFF_FFFF);
        write(4'd6, 32'hFFFF_FFFF);
        write(4'd7, 32'hFFFF_FFFF);
        expect_word("STATUS ignores writes", 4'd5, 32'd0);
        expect_word("COUNT ignores writes", 4'd6, 32'd0);
        expect_word("ERRORS ignores writes", 4'd7, 32'd0);
        expect_word("other registers untouched", 4'd4, {12'd3001, 12'd2002, 8'd203});

        // STATUS fields, each one alone
        state = 4'd9;
        expect_word("STATUS state", 4'd5, 32'h0000_0009);
        state = '0;
        lock  = 1'b1;
        expect_word("STATUS lock", 4'd5, 32'h0000_0010);
        lock    = 1'b0;
        timeout = 1'b1;
        expect_word("STATUS timeout", 4'd5, 32'h0000_0020);
        timeout      = 1'b0;
        timeout_step = 3'd6;
        expect_word("STATUS timeout_step", 4'd5, (32'd6 << 6));
        timeout_step = '0;
        band         = 5'd31;
        expect_word("STATUS band", 4'd5, (32'd31 << 9));
        band = '0;
        fine = 7'd127;
        expect_word("STATUS fine", 4'd5, (32'd127 << 14));
        fine     = '0;
        searches = 4'd15;
        expect_word("STATUS searches", 4'd5, (32'd15 << 21));
        searches = '0;
        tracking = 1'b1;
        expect_word("STATUS tracking", 4'd5, (32'd1 << 25));
        tracking = 1'b0;
        voting   = 1'b1;
        expect_word("STATUS voting", 4'd5, (32'd1 << 26));
        voting = 1'b0;

        // COUNT, held at 0xFFFF above 16 bits, and the band step
        count      = 18'd4097;
        count_log2 = 4'd10;
        expect_word("COUNT", 4'd6, {12'd0, 4'd10, 16'd4097});
        count = 18'h1_2345;
        expect_word("COUNT held at 0xFFFF", 4'd6, {12'd0, 4'd10, 16'hFFFF});
        count      = '0;
        count_log2 = '0;
        band_step  = 7'd127;
        expect_word("COUNT band_step", 4'd6, (32'd127 << 20));
        band_step = 7'd37;
        count     = 18'd5;
        expect_word("COUNT band_step beside the count", 4'd6, {5'd0, 7'd37, 4'd0, 16'd5});

        // ERRORS
        errors  = 16'h8001;
        in_sync = 1'b1;
        expect_word("ERRORS", 4'd7, 32'h0001_8001);

        // asynchronous reset
        #3;
        rst_n = 1'b0;
        #0.1;
        expect_word("reset is asynchronous, LOOP", 4'd3, 32'h2008_7271);
        expect_word("reset is asynchronous, CONTROL", 4'd0, 32'h0008_4080);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_regs failed");
        $finish(0);
    end

endmodule
