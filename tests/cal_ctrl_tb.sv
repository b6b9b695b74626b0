// Icarus testbench of cal_ctrl with an ideal comparator, one run for each balance code.

`timescale 1ns / 1ps

module cal_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] balance;        // comparator reads 1 while the bank code is above it
    logic [3:0] bank;
    logic       bank_half, det_en, det_rst, smp_a, smp_b, comp_clk, tone_req, tone_hi, cal_done;
    logic       comp_out;
    logic       gain_low = 1'b1;   // low gain asked for from the start
    logic       core_gain_low;

    integer failures = 0;
    integer edges;
    logic [12:0] first_half;
    logic        first_half_gain;

    cal_ctrl dut (.*);

    always #25 clk = ~clk;

    assign comp_out = {1'b0, bank} > balance;

    // expected {det_rst, smp_a, smp_b, tone_req, tone_hi, comp_clk} in the first half of steps 1 to 7
    function automatic logic [5:0] pattern(input integer step);
        case (step)
            1:       return 6'b110000;
            2, 3:    return 6'b010100;
            4:       return 6'b101010;
            5, 6:    return 6'b001110;
            7:       return 6'b000010;
            default: return 6'b000000;
        endcase
    endfunction

    function automatic logic [12:0] all_outputs();
        return {bank, bank_half, det_en, det_rst, smp_a, smp_b, comp_clk, tone_req, tone_hi, cal_done};
    endfunction

    // core_gain_low one cycle after cal_done, and two after gain_low falls in cycle 44
    function automatic logic gain_expected(input integer cycle);
        return cycle >= 37 && cycle <= 45;
    endfunction

    function automatic logic step_seven(input integer cycle);
        return cycle >= 8 && cycle <= 35 && (cycle - 8) % 7 == 6;
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL balance %0d edge %0d: %s", balance, edges, what);
    endtask

    task automatic check_cycle(input integer cycle);
        logic [12:0] outputs;
        outputs = all_outputs();
        if ($isunknown(outputs))
            fail("unknown output");
        else if (cycle <= 1) begin
            if (outputs !== 13'b0000_0100_0000_0)
                fail($sformatf("settling outputs %b", outputs));
        end else if (cycle <= 7) begin
            if (!det_en || cal_done || bank_half || bank !== 4'b1000)
                fail("det_en, cal_done, bank_half or the trial bit wrong in the trial without a decision");
            if ({det_rst, smp_a, smp_b, tone_req, tone_hi, comp_clk} !== pattern(cycle - 1))
                fail($sformatf("cycle %0d strobes %b", cycle, {det_rst, smp_a, smp_b, tone_req, tone_hi, comp_clk}));
        end else if (cycle <= 35) begin
            if (!det_en || cal_done || bank_half)
                fail("det_en, cal_done or bank_half wrong during the search");
            if ({det_rst, smp_a, smp_b, tone_req, tone_hi, comp_clk} !== pattern((cycle - 8) % 7 + 1))
                fail($sformatf("cycle %0d strobes %b", cycle, {det_rst, smp_a, smp_b, tone_req, tone_hi, comp_clk}));
        end else begin
            if (bank !== balance[3:0] && !(balance > 15 && bank === 4'hf))
                fail($sformatf("final code %0d", bank));
            if (outputs[8:0] !== 9'b1_0000_0001)
                fail($sformatf("final outputs %b", outputs[8:0]));
        end
        if (core_gain_low !== gain_expected(cycle))
            fail($sformatf("core_gain_low %b in cycle %0d", core_gain_low, cycle));
    endtask

    initial begin
        for (integer b = 0; b <= 16; b = b + 1) begin
            balance = b[4:0];
            rst_n = 1'b0;
            repeat (3) @(posedge clk);
            #1;
            if ({bank, bank_half, det_en, det_rst, smp_a, smp_b, comp_clk, tone_req, tone_hi, cal_done,
                 core_gain_low} !== 14'b0)
                fail("outputs not 0 in reset");
            gain_low = 1'b1;

            // reset release and synchroniser
            #9 rst_n = 1'b1;
            edges = 0;
            repeat (2) begin
                @(posedge clk);
                edges = edges + 1;
                #1 if (det_en !== 1'b0) fail("started before the synchroniser");
            end

            // comp_clk alone moves at the falling edge, and only in step 7
            for (integer cycle = 1; cycle <= 36 + 20; cycle = cycle + 1) begin
                @(posedge clk);
                edges = edges + 1;
                #1 check_cycle(cycle);
                first_half = all_outputs();
                first_half_gain = core_gain_low;
                @(negedge clk);
                #1 if (all_outputs() !== (first_half | {9'b0, step_seven(cycle), 3'b0}))
                    fail($sformatf("cycle %0d second half %b after %b", cycle, all_outputs(), first_half));
                if (core_gain_low !== first_half_gain)
                    fail($sformatf("core_gain_low moved at the falling edge of cycle %0d", cycle));
                if (cycle == 44)
                    gain_low = 1'b0;
            end
        end

        if (failures == 0)
            $display("PASS");
        else
            $display("FAILURES %0d", failures);
        $finish;
    end

endmodule
