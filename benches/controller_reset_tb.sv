// Power-up reset test of cal_ctrl in Icarus. Every input starts unknown and every register is
// left at Icarus's X. The clock then starts, rst_n is asserted and released with the clock
// running, and every output bit still unknown after the synchroniser is counted, at both clock
// edges, until well after the calibration has ended. The radio's gain request stays unknown
// until the middle of the calibration and then takes both values.

`timescale 1ns / 1ps

module controller_reset_tb;

    localparam real PERIOD = 50.0;
    localparam real RESOLVE = 10.0;
    localparam integer WATCH_EDGES = 2 * 120;
    localparam real GAIN_HIGH_AT = 20.3;    // cycles after reset release
    localparam real GAIN_LOW_AT = 80.3;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       comp_out = 1'bx;
    logic       gain_low = 1'bx;
    logic [3:0] bank;
    logic       bank_half, det_en, det_rst, smp_a, smp_b, comp_clk, tone_req, tone_hi, cal_done;
    logic       core_gain_low;

    cal_ctrl dut (.*);

    integer unknown_outputs = 0;
    integer decisions = 0;

    function automatic logic [13:0] outputs();
        return {core_gain_low, bank, bank_half, det_en, det_rst, smp_a, smp_b, comp_clk, tone_req,
                tone_hi, cal_done};
    endfunction

    function automatic integer unknown_bits(input logic [13:0] value);
        integer count;
        count = 0;
        for (integer i = 0; i < 14; i = i + 1)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count = count + 1;
        return count;
    endfunction

    // clock, started after a while at X
    initial begin
        #(2.3 * PERIOD);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // comparator
    // The comparator's SR latch powers up in a state of its own and keeps it while the detector
    // is off, so comp_out stays X until the first decision has resolved. Decisions then
    // alternate, so that both values reach the bank.
    always @(posedge comp_clk) begin
        comp_out = 1'bx;
        decisions = decisions + 1;
        comp_out <= #(RESOLVE) decisions[0];
    end

    initial begin
        integer count;

        // reset with the clock running, released between edges
        #(5.4 * PERIOD);
        rst_n = 1'b0;
        #(4.0 * PERIOD);
        rst_n = 1'b1;

        // gain request from the radio, off the clock edges
        fork
            #(GAIN_HIGH_AT * PERIOD) gain_low = 1'b1;
            #(GAIN_LOW_AT * PERIOD) gain_low = 1'b0;
        join_none

        // after the synchroniser, both edges of each cycle
        repeat (2) @(posedge clk);
        repeat (WATCH_EDGES) begin
            @(clk);
            #1;
            count = unknown_bits(outputs());
            if (count != 0)
                $display("%0d unknown output bits at %0.1f ns: %b", count, $realtime, outputs());
            unknown_outputs = unknown_outputs + count;
        end

        // A run that never finished its calibration has not shown what it was meant to, so it ends
        // without its figure.
        if (cal_done !== 1'b1) begin
            $display("FAIL cal_done did not rise in the %0d cycles watched", WATCH_EDGES / 2);
            $finish;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
