// Self-checking bench of cal_ctrl around a behavioural model of the calibration loop. A tone
// generator, a peak detector with its two hold capacitors and a comparator with an offset close
// the loop, with band-edge gains read from a table for each scenario. Every scenario is
// calibrated at several comparator offsets while the radio's gain request toggles, and four runs
// are reset midway, three in the calibration and one after it. Each run is checked for its final
// code, its timing, a quiet controller afterwards and core_gain_low against the request.

`timescale 1ns / 1ps

module controller_tb;

    localparam real PERIOD = 50.0;          // 20 MHz
    localparam real V0_MV = -150.0;
    localparam real SLOPE_MV_DB = 17.0;
    localparam real RESOLVE = 10.0;
    localparam real TONE_DELAY = 1.0;
    localparam real RESET_DELAY = 0.5;
    localparam real CAL_TIME_MAX = 2000.0;
    localparam integer MAX_SCENARIOS = 32;
    localparam integer QUIET_CYCLES = 400;
    localparam integer CAL_GAIN_CHANGES = 5;     // least toggles of gain_low in a calibration
    localparam integer QUIET_GAIN_CHANGES = 50;  // and after cal_done

    // rising clock edges from reset release to cal_done: two in the synchroniser, one that
    // enables the detector, one that starts the trial, six of the trial without a decision and
    // seven for each bit
    localparam integer DONE_EDGE = 2 + 1 + 1 + 6 + 4 * 7;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       comp_out;
    logic [3:0] bank;
    logic       bank_half, det_en, det_rst, smp_a, smp_b, comp_clk, tone_req, tone_hi, cal_done;
    logic       gain_low = 1'b0;
    logic       core_gain_low;

    cal_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // gain tables
    string  names[$];
    real    gain_db[0:MAX_SCENARIOS * 64 - 1];
    bit     filled[0:MAX_SCENARIOS * 64 - 1];

    function automatic integer gain_index(input integer scenario, input integer code,
                                          input integer half, input integer high_edge);
        return ((scenario * 16 + code) * 2 + half) * 2 + high_edge;
    endfunction

    function automatic real level_mv(input integer scenario, input integer code,
                                     input integer half, input integer high_edge);
        return V0_MV + SLOPE_MV_DB * gain_db[gain_index(scenario, code, half, high_edge)];
    endfunction

    // run state and failure log
    integer failures = 0;
    integer scenario = 0;
    real    offset_mv = 0.0;
    bit     running = 1'b0;
    bit     watching = 1'b0;
    bit     toggled = 1'b0;
    realtime release_time, done_time, smp_b_open_time;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL %s, offset %0.1f mV: %s", names[scenario], offset_mv, what);
    endtask

    // tone generator
    // tone_req and tone_hi travel together so the generator never sees one without the other
    logic [1:0] tone = 2'b00;

    always @(tone_req, tone_hi)
        tone <= #(TONE_DELAY) {tone_req, tone_hi};

    always @(tone_hi)
        if (running) begin
            #0.001;
            if (tone_req !== 1'b0)
                fail("tone_hi moved while tone_req was high");
        end

    // detector
    // Unknown bits are found by a reduction XOR, because Icarus 13 reports every concatenation
    // as unknown under $isunknown.
    real hold_mv = 0.0;
    real ca_mv = 0.0;
    real cb_mv = 0.0;
    logic emptied = 1'b0;

    // The reset switch takes a moment to empty H, while a sampling switch opens at once. This
    // keeps the level on CA when SMP_A opens at the edge that raises DET_RST.
    always @(det_rst)
        emptied <= #(RESET_DELAY) det_rst;

    always @(tone, bank, bank_half, det_en, emptied)
        if (det_en !== 1'b1 || emptied === 1'b1)
            hold_mv = 0.0;
        else if (tone[1] === 1'b1) begin
            if (^{bank, bank_half, tone[0]} === 1'bx) begin
                if (running)
                    fail("bank or tone_hi unknown while the tone is on");
                hold_mv = 0.0;
            end else
                hold_mv = level_mv(scenario, bank, bank_half, tone[0]);
        end

    always @(hold_mv, smp_a)
        if (smp_a === 1'b1)
            ca_mv = hold_mv;

    always @(hold_mv, smp_b)
        if (smp_b === 1'b1)
            cb_mv = hold_mv;

    always @(negedge smp_b)
        smp_b_open_time = $realtime;

    // comparator
    // Its output latch holds no valid level while the comparator is powered down or resolving.
    always @(det_en)
        if (det_en !== 1'b1)
            comp_out = 1'bx;

    always @(posedge comp_clk) begin
        if (running) begin
            if (det_en !== 1'b1)
                fail("comp_clk rose with the comparator powered down");
            if ({smp_a, smp_b, det_rst, tone_req} !== 4'b0000)
                fail("comp_clk rose with a sampling switch, the reset or the tone on");
            if ($realtime - smp_b_open_time < PERIOD / 2 - 0.01)
                fail($sformatf("comp_clk rose %0.2f ns after SMP_B opened", $realtime - smp_b_open_time));
        end
        comp_out = 1'bx;
        comp_out <= #(RESOLVE) (ca_mv - cb_mv > offset_mv);
    end

    // expected result
    // The search clears a trial bit when VA - VB exceeds the offset. Where the codes whose
    // difference does not exceed it are 0 to k, the search ends at k, the number of such codes
    // from 1 to 15. A table need not be monotonic for that, but it must cross the offset once.
    function automatic real difference_mv(input integer code);
        return level_mv(scenario, code, 0, 0) - level_mv(scenario, code, 0, 1);
    endfunction

    function automatic bit crosses_once();
        bit above;
        above = 1'b0;
        for (integer code = 1; code < 16; code = code + 1) begin
            if (difference_mv(code) > offset_mv)
                above = 1'b1;
            else if (above)
                return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic integer expected_code();
        integer count;
        count = 0;
        for (integer code = 1; code < 16; code = code + 1)
            if (difference_mv(code) <= offset_mv)
                count = count + 1;
        return count;
    endfunction

    // output watch
    function automatic logic [12:0] outputs();
        return {bank, bank_half, det_en, det_rst, smp_a, smp_b, comp_clk, tone_req, tone_hi, cal_done};
    endfunction

    always @(bank, bank_half, det_en, det_rst, smp_a, smp_b, comp_clk, tone_req, tone_hi, cal_done)
        if (watching && !toggled) begin
            toggled = 1'b1;
            fail($sformatf("outputs moved to %b after cal_done", outputs()));
        end

    always @(posedge cal_done)
        done_time = $realtime;

    // radio's gain request
    // While gain_toggling is set, gain_low toggles after two to six rising clock edges, at a
    // phase that moves through the period. It never moves within 3 ns of a rising edge, so every
    // change is sampled at a known edge and its pulses last at least two edges.
    bit     gain_toggling = 1'b0;
    integer gain_changes = 0;

    function automatic integer gain_interval(input integer index);
        case (index % 8)
            0:       return 2;
            1:       return 3;
            2:       return 5;
            3:       return 2;
            4:       return 4;
            5:       return 3;
            6:       return 2;
            default: return 6;
        endcase
    endfunction

    function automatic real gain_phase(input integer index);
        case (index % 7)
            0:       return 7.0;
            1:       return 31.0;
            2:       return 18.0;
            3:       return 44.0;
            4:       return 3.5;
            5:       return 26.0;
            default: return 46.5;
        endcase
    endfunction

    always begin
        wait (gain_toggling);
        repeat (gain_interval(gain_changes)) @(posedge clk);
        #(gain_phase(gain_changes));
        if (gain_toggling) begin
            gain_low = ~gain_low;
            gain_changes = gain_changes + 1;
        end
    end

    // gain step watch
    // After each rising edge core_gain_low must equal gain_low as sampled at that edge or at the
    // one before, so every change shows within two cycles and nothing else moves it. For the
    // first two edges of cal_done it may still be 0, and without cal_done it must be 0. It may
    // move only at a rising edge, or fall with the reset.
    bit      gain_watch = 1'b0;
    logic    gain_before = 1'b0;       // gain_low at the previous rising edge
    integer  done_edges = 0;           // rising edges since cal_done rose
    realtime rise_time = -1.0;
    realtime gain_move_time = -1.0;

    always @(posedge clk) begin
        rise_time = $realtime;
        #1;
        if (gain_watch) begin
            if (cal_done !== 1'b1) begin
                done_edges = 0;
                if (core_gain_low !== 1'b0)
                    fail($sformatf("core_gain_low %b before cal_done", core_gain_low));
            end else begin
                if (core_gain_low !== gain_low && core_gain_low !== gain_before &&
                    !(done_edges < 2 && core_gain_low === 1'b0))
                    fail($sformatf({"core_gain_low %b, %0d edges after cal_done, with gain_low %b ",
                                    "at this edge and %b at the one before"},
                                   core_gain_low, done_edges, gain_low, gain_before));
                done_edges = done_edges + 1;
            end
        end
        gain_before = gain_low;
    end

    always @(core_gain_low)
        if (gain_watch) begin
            // A reset asserted at a clock edge may move it twice in one time step, so moves in
            // reset are left to the check below.
            if (rst_n === 1'b1 && $realtime != rise_time)
                fail($sformatf("core_gain_low moved to %b between clock edges", core_gain_low));
            if (rst_n === 1'b1 && $realtime == gain_move_time)
                fail($sformatf("core_gain_low moved twice at %0.3f ns", $realtime));
            gain_move_time = $realtime;
        end

    always @(negedge rst_n)
        if (gain_watch) begin
            #0.1;
            if (core_gain_low !== 1'b0)
                fail($sformatf("core_gain_low %b 0.1 ns after rst_n fell", core_gain_low));
        end

    // reset
    task automatic hold_reset(input real phase);
        running = 1'b0;
        rst_n = 1'b0;
        #1;
        gain_watch = 1'b1;
        if (outputs() !== 13'b0)
            fail($sformatf("outputs %b with rst_n asserted", outputs()));
        repeat (3) @(posedge clk);
        #(phase);
        rst_n = 1'b1;
        release_time = $realtime;
        running = 1'b1;
    endtask

    // one calibration
    // gain_low toggles throughout, or is held high where held_high is set.
    task automatic calibrate(input real phase, input integer cut_edge, input bit held_high);
        integer edges;
        integer expected;
        bit     done;
        integer changes_at_release;
        integer changes_at_done;

        expected = expected_code();
        gain_toggling = !held_high;
        if (held_high)
            gain_low = 1'b1;
        hold_reset(phase);

        // reset in mid-calibration or after cal_done, then a whole calibration
        if (cut_edge > 0) begin
            repeat (cut_edge) @(posedge clk);
            #(phase);
            if (cut_edge > DONE_EDGE + 2 && core_gain_low !== gain_low)
                fail($sformatf("core_gain_low %b with gain_low %b before the reset", core_gain_low,
                               gain_low));
            hold_reset(phase);
        end
        changes_at_release = gain_changes;

        edges = 0;
        done = 1'b0;
        while (!done && edges < 2 * DONE_EDGE) begin
            @(posedge clk);
            edges = edges + 1;
            #1;
            if (^outputs() === 1'bx)
                fail($sformatf("unknown output at edge %0d: %b", edges, outputs()));
            if (bank_half !== cal_done)
                fail($sformatf("bank_half %b with cal_done %b at edge %0d", bank_half, cal_done, edges));
            done = cal_done === 1'b1;
        end

        if (!done) begin
            fail($sformatf("no cal_done within %0d edges", edges));
            running = 1'b0;
            return;
        end
        if (edges != DONE_EDGE)
            fail($sformatf("cal_done rose at edge %0d after release, not %0d", edges, DONE_EDGE));
        if (done_time - release_time > CAL_TIME_MAX)
            fail($sformatf("calibration took %0.1f ns", done_time - release_time));
        changes_at_done = gain_changes;
        if (!held_high && changes_at_done - changes_at_release < CAL_GAIN_CHANGES)
            fail($sformatf("gain_low toggled %0d times in the calibration",
                           changes_at_done - changes_at_release));

        $display("%s, offset %0.1f mV: code %0d in %0.1f ns", names[scenario], offset_mv, bank,
                 done_time - release_time);

        // final state
        if (bank !== expected[3:0])
            fail($sformatf("final code %0d, expected %0d", bank, expected));
        if ({det_en, det_rst, smp_a, smp_b, comp_clk, tone_req} !== 6'b0)
            fail($sformatf("detector or tone still active after cal_done: %b", outputs()));

        toggled = 1'b0;
        watching = 1'b1;
        repeat (QUIET_CYCLES) @(posedge clk);
        watching = 1'b0;
        running = 1'b0;

        if (!held_high && gain_changes - changes_at_done < QUIET_GAIN_CHANGES)
            fail($sformatf("gain_low toggled %0d times after cal_done", gain_changes - changes_at_done));
        if (held_high && core_gain_low !== 1'b1)
            fail($sformatf("core_gain_low %b at the end with gain_low held high", core_gain_low));
    endtask

    // table file, as written by benches/controller.py
    task automatic read_tables(input string path);
        integer file, count, code, half, index, found;
        string  line, name;
        real    gain_240, gain_248;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("FAIL cannot open the gain tables %s", path);
            $finish;
        end
        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            count = $sscanf(line, "%s %d %d %f %f", name, code, half, gain_240, gain_248);
            if (count != 5 || $isunknown(code) || $isunknown(half) || code < 0 || code > 15 ||
                half < 0 || half > 1) begin
                $display("FAIL unreadable table line: %s", line);
                $finish;
            end
            found = -1;
            foreach (names[i])
                if (names[i] == name)
                    found = i;
            if (found < 0) begin
                if (names.size() == MAX_SCENARIOS) begin
                    $display("FAIL more than %0d scenarios", MAX_SCENARIOS);
                    $finish;
                end
                names.push_back(name);
                found = names.size() - 1;
            end
            index = gain_index(found, code, half, 0);
            if (filled[index]) begin
                $display("FAIL %s code %0d half %0d given twice", name, code, half);
                $finish;
            end
            gain_db[index] = gain_240;
            gain_db[index + 1] = gain_248;
            filled[index] = 1'b1;
            filled[index + 1] = 1'b1;
        end
        $fclose(file);

        if (names.size() == 0) begin
            $display("FAIL no scenario in %s", path);
            $finish;
        end
        foreach (names[i])
            for (integer entry = 0; entry < 64; entry = entry + 1)
                if (!filled[i * 64 + entry]) begin
                    $display("FAIL %s lacks code %0d half %0d", names[i], entry / 4, (entry / 2) % 2);
                    $finish;
                end
    endtask

    // offsets of both signs, in mV
    function automatic real stimulus_offset(input integer index);
        case (index)
            0:       return -3.0;
            1:       return -1.0;
            2:       return 0.0;
            3:       return 1.0;
            default: return 3.0;
        endcase
    endfunction

    // release phases after a rising edge, in ns, in both halves of the clock
    function automatic real release_phase(input integer run);
        case (run % 4)
            0:       return 3.0;
            1:       return 17.0;
            2:       return 29.0;
            default: return 44.0;
        endcase
    endfunction

    // runs
    initial begin
        string  path;
        integer run;

        if (!$value$plusargs("tables=%s", path)) begin
            $display("FAIL no +tables= given");
            $finish;
        end
        read_tables(path);

        run = 0;
        foreach (names[s]) begin
            scenario = s;
            for (integer index = 0; index < 5; index = index + 1) begin
                offset_mv = stimulus_offset(index);
                if (!crosses_once()) begin
                    fail("the band-edge difference crosses the offset more than once");
                    continue;
                end
                calibrate(release_phase(run), 0, 1'b0);
                run = run + 1;
            end
        end

        // Resets cut the trial without a decision, a tone at 2.40 GHz in bit 2 and the
        // decision of bit 1, and a fourth comes six edges after cal_done, in low gain. Each
        // calibration after them must end as a whole one does. gain_low is held high, so
        // core_gain_low must fall with each reset and rise only after the next cal_done.
        scenario = names.size() / 2;
        offset_mv = 0.0;
        if (crosses_once()) begin
            calibrate(release_phase(0), 6, 1'b1);
            calibrate(release_phase(1), 19, 1'b1);
            calibrate(release_phase(2), 30, 1'b1);
            calibrate(release_phase(3), DONE_EDGE + 6, 1'b1);
        end else
            fail("the band-edge difference crosses the offset more than once");

        $display("failures = %0d", failures);
        $finish;
    end

    // A hung run ends here without the last line, which the bench's driver reports as a failure.
    initial begin
        #(PERIOD * 200000);
        $display("FAIL the bench ran past its cycle limit");
        $finish;
    end

endmodule
