// Successive-approximation controller for the tank's capacitor bank. After reset it lets the
// detector settle for a cycle and runs one trial of B3 without a decision, then tries each bank
// bit from B3 to B0 in seven cycles, sampling the 2.40 GHz level on CA and the 2.48 GHz level on
// CB, and clears the trial bit when comp_out reads 1 (VA > VB). The last cycle closes the
// half-LSB unit, raises cal_done and powers the detector down until the next reset. The core is
// held in high gain from reset until cal_done, and after that core_gain_low follows the radio's
// asynchronous gain_low through a two-flop synchroniser, within two clock cycles.

`timescale 1ns / 1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_out,
    input  logic       gain_low,
    output logic [3:0] bank,
    output logic       bank_half,
    output logic       det_en,
    output logic       det_rst,
    output logic       smp_a,
    output logic       smp_b,
    output logic       comp_clk,
    output logic       tone_req,
    output logic       tone_hi,
    output logic       cal_done,
    output logic       core_gain_low
);

    // reset release synchroniser
    logic [1:0] sync;
    logic       ready;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign ready = sync[1];

    // sequence counters
    logic       settled;    // detector enabled for a cycle
    logic [2:0] step;       // cycle within a bit, 1 to 7, or 0 outside the search
    logic [1:0] bit_index;
    logic       primed;     // the trial without a decision is done

    logic       last;
    logic [2:0] next_step;
    logic [1:0] next_bit;

    assign last = (step == 3'd7) && (bit_index == 2'd0);

    // B3 is tried twice and decided on the second trial. The comparator's input pair couples
    // each held capacitor to the other's swing, so CA's level at the decision depends on what CB
    // held while CA was sampled. After one trial CB holds almost its final level. A single
    // priming sample on CB alone left about 0.6 mV of offset at tt.
    always_comb begin
        if (step == 3'd7)
            next_step = last ? 3'd0 : 3'd1;
        else if (step == 3'd6 && !primed)
            next_step = 3'd1;
        else if (step == 3'd0)
            next_step = settled ? 3'd1 : 3'd0;
        else
            next_step = step + 3'd1;
    end

    assign next_bit = (step == 3'd7) ? bit_index - 2'd1 : bit_index;

    // comparator clock
    // comp_clk rises on the falling edge in step 7, half a period after SMP_B opens, to keep
    // clear of the switch's charge step. Only one input of the AND moves at any clock edge,
    // so comp_clk cannot glitch.
    logic decide_step;
    logic decide_late;

    always_ff @(negedge clk or negedge ready)
        if (!ready)
            decide_late <= 1'b0;
        else
            decide_late <= decide_step;

    assign comp_clk = decide_step && decide_late;

    // registered outputs
    always_ff @(posedge clk or negedge ready)
        if (!ready) begin
            settled     <= 1'b0;
            step        <= 3'd0;
            bit_index   <= 2'd3;
            primed      <= 1'b0;
            bank        <= 4'b0000;
            bank_half   <= 1'b0;
            det_en      <= 1'b0;
            det_rst     <= 1'b0;
            smp_a       <= 1'b0;
            smp_b       <= 1'b0;
            decide_step <= 1'b0;
            tone_req    <= 1'b0;
            tone_hi     <= 1'b0;
            cal_done    <= 1'b0;
        end else if (!cal_done) begin
            settled     <= 1'b1;
            step        <= next_step;
            bit_index   <= next_bit;
            if (step == 3'd6)
                primed <= 1'b1;

            // bit decision and next trial
            if (step == 3'd7)
                bank[bit_index] <= ~comp_out;
            if (next_step == 3'd1)
                bank[next_bit] <= 1'b1;

            det_en      <= !last;
            det_rst     <= (next_step == 3'd1) || (next_step == 3'd4);
            smp_a       <= (next_step >= 3'd1) && (next_step <= 3'd3);
            smp_b       <= (next_step >= 3'd4) && (next_step <= 3'd6);
            tone_req    <= (next_step == 3'd2) || (next_step == 3'd3) ||
                           (next_step == 3'd5) || (next_step == 3'd6);
            // tone_hi moves only into steps 1 and 4, while the tone is off, so the generator
            // retunes before the tone is requested.
            tone_hi     <= (next_step >= 3'd4);
            decide_step <= (next_step == 3'd7);
            bank_half   <= last;
            cal_done    <= last;
        end

    // gain step
    // The second stage is cleared until cal_done, so calibration always runs in high gain. Both
    // stages reset on ready, which rst_n clears at once, so core_gain_low falls with the reset.
    logic gain_sync;

    always_ff @(posedge clk or negedge ready)
        if (!ready) begin
            gain_sync     <= 1'b0;
            core_gain_low <= 1'b0;
        end else begin
            gain_sync     <= gain_low;
            core_gain_low <= gain_sync && cal_done;
        end

endmodule
