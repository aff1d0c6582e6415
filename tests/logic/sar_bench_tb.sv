`timescale 1ns / 1ps

module sar_bench_tb;

    localparam realtime MIN_DONE_NS = 340.0;   // synchroniser, wait and six steps
    localparam realtime MAX_DONE_NS = 380.0;
    localparam realtime FIRST_STEP_NS = 100.0;  // from the falling edge before en rises
    localparam realtime STEP_NS = 40.0;
    localparam realtime STOP_NS = 200.0;        // ten whole clk cycles
    localparam realtime GUARD_NS = 500000.0;

    // LOOP STAND-IN
    localparam real MID_PHASE_DEG = 90.0;
    localparam real SPAN_DEG = 17.0;
    localparam real WIDTH_CODES = 22.0;
    localparam real OFFSET_DEG = 0.6;

    logic       clk = 1'b0;
    logic       clk_running = 1'b1;
    logic       en;
    logic       bias_ok;
    logic       dec = 1'b0;
    real        error_deg = 0.0;
    real        offset_deg = 0.0;

    wire  [5:0] code;
    wire  [7:0] seg;
    wire  [7:0] fine;
    wire        strobe;
    wire        cal_done;
    wire        request = en & bias_ok;

    int unsigned unknown_outputs = 0;
    int unsigned failures = 0;
    int unsigned cases = 0;
    int unsigned strobe_count = 0;
    realtime     start_time = 0.0;
    realtime     first_edge = 0.0;  // falling edge before the last rise of en
    string       case_name = "initial reset";
    logic  [5:0] done_code = 6'd32;
    logic  [5:0] sweep_code [0:63];

    sar_cal dut (
        .clk      (clk),
        .en       (en),
        .bias_ok  (bias_ok),
        .dec      (dec),
        .code     (code),
        .seg      (seg),
        .fine     (fine),
        .strobe   (strobe),
        .cal_done (cal_done)
    );

    always #10 if (clk_running) clk = !clk;

    function automatic real phase_deg(input int trim_code);
        return MID_PHASE_DEG + error_deg + SPAN_DEG * $tanh(real'(trim_code - 32) / WIDTH_CODES);
    endfunction

    function automatic logic decides(input int trim_code);
        return phase_deg(trim_code) < MID_PHASE_DEG + offset_deg;
    endfunction

    // Reference by brute force over the stand-in, not over the RTL
    function automatic int reference_code();
        int result;
        result = 0;
        for (int trim_code = 0; trim_code < 64; trim_code++)
            if (decides(trim_code))
                result = trim_code;
        return result;
    endfunction

    // Error term that puts the 90 degree crossing half way above trim_code
    function automatic real error_for(input int trim_code);
        return -SPAN_DEG * $tanh((trim_code + 0.5 - 32.0) / WIDTH_CODES);
    endfunction

    // Comparator with its SR latch: decides on the rise of strobe, holds after
    always @(posedge strobe) dec <= #1 decides(code);

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns, %s: %s", $realtime, case_name, message);
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        cases++;
    endtask

    // RUN TRACKING
    always @(request) begin
        strobe_count = 0;
        if (request) start_time = $realtime;
    end

    always @(posedge strobe) begin
        strobe_count++;
        if (strobe_count > 6 || cal_done)
            fail("strobe after the sixth step");
    end

    always @(posedge cal_done) begin
        done_code = code;
        if (!request)
            fail("cal_done raised in reset");
        if (strobe_count != 6)
            fail($sformatf("cal_done after %0d strobes", strobe_count));
        if ($realtime - start_time < MIN_DONE_NS || $realtime - start_time > MAX_DONE_NS)
            fail($sformatf("cal_done %0.1f ns after the start", $realtime - start_time));
        $display("%s: cal_done %0.1f ns after the start, code %0d",
                 case_name, $realtime - start_time, code);
    end

    // SAMPLING
    // Samples fall half way between the 1 ns stimulus grid to stay clear of
    // the clock edges and the input changes. en is low from time zero, so
    // every sample follows the first reset.
    initial begin
        #0.5;
        forever begin
            // Icarus 13 takes if ($isunknown(...)) even when it returns 0
            if ((^{code, seg, fine, strobe, cal_done}) === 1'bx) begin
                if (unknown_outputs < 10)
                    $display("UNKNOWN at %0.1f ns, %s: code %b seg %b fine %b strobe %b cal_done %b",
                             $realtime, case_name, code, seg, fine, strobe, cal_done);
                unknown_outputs++;
            end else begin
                if ($countones(seg) != 1 || $countones(fine) != 1)
                    fail($sformatf("selects not one-hot: seg %b fine %b", seg, fine));
                if (seg !== 8'd1 << code[5:3] || fine !== 8'd1 << code[2:0])
                    fail($sformatf("selects seg %b fine %b for code %0d", seg, fine, code));
            end
            if (!request && (code !== 6'd32 || cal_done !== 1'b0 || strobe !== 1'b0))
                fail($sformatf("in reset: code %0d cal_done %b strobe %b", code, cal_done, strobe));
            if (request && strobe_count == 0 && code !== 6'd32)
                fail($sformatf("code %0d during the start-up wait", code));
            if (cal_done === 1'b1 && code !== done_code)
                fail($sformatf("code %0d after cal_done at code %0d", code, done_code));
            #1;
        end
    end

    initial begin
        #(GUARD_NS);
        $fatal(1, "sar_bench did not reach its end");
    end

    // STIMULUS TASKS
    task automatic wait_until(input realtime when);
        if (when > $realtime)
            #(when - $realtime);
    endtask

    // en falls and rises 2 ns after falling edges, and the stand-in changes
    // only while en is low.
    task automatic start_search(input real error, input real offset);
        @(negedge clk);
        #2;
        en = 1'b0;
        error_deg = error;
        offset_deg = offset;
        @(negedge clk);
        #2;
        en = 1'b1;
        first_edge = $realtime - 2.0;
    endtask

    task automatic wait_done(input int expected, output logic [5:0] final_code);
        realtime limit;
        #1;
        limit = start_time + MAX_DONE_NS + 20.0;
        while (cal_done !== 1'b1 && $realtime < limit)
            #1;
        final_code = code;
        if (cal_done !== 1'b1)
            fail("cal_done missing");
        else if (code !== expected[5:0])
            fail($sformatf("final code %0d, expected %0d", code, expected));
        #40;
    endtask

    // Time into the search of a quarter clk cycle of a step, 1 ns late to
    // stay off the edges
    function automatic realtime step_time(input int step, input int quarter);
        return FIRST_STEP_NS + (step - 1) * STEP_NS + quarter * 5.0 + 1.0;
    endfunction

    task automatic check_strobes_before(input int expected);
        if (strobe_count != expected)
            fail($sformatf("%0d strobes before the event, expected %0d", strobe_count, expected));
    endtask

    task automatic stop_clock_and_hold(input logic done_level);
        logic [23:0] held;
        clk_running = 1'b0;
        held = {code, seg, fine, strobe, cal_done};
        repeat (int'(STOP_NS)) begin
            #1;
            if ({code, seg, fine, strobe, cal_done} !== held)
                fail($sformatf("outputs moved with clk stopped: code %0d strobe %b cal_done %b",
                               code, strobe, cal_done));
            if (cal_done !== done_level)
                fail($sformatf("cal_done %b with clk stopped", cal_done));
        end
        clk_running = 1'b1;
    endtask

    // CASES
    int         target;
    int         second_target;
    int         expected;
    int         width_ns;
    int         step;
    int         at_ns;
    logic [5:0] final_code;
    logic [5:0] hold_code;

    initial begin
        en = 1'b0;
        bias_ok = 1'b1;
        #30;

        // every final code
        for (int code_index = 0; code_index < 64; code_index++) begin
            begin_case($sformatf("code_%0d", code_index));
            start_search(error_for(code_index), 0.0);
            expected = reference_code();
            if (expected != code_index)
                fail($sformatf("reference gives code %0d", expected));
            wait_done(expected, sweep_code[code_index]);
        end

        begin_case("phase_above_90_at_every_code");
        start_search(20.0, 0.0);
        wait_done(reference_code(), final_code);

        begin_case("phase_below_90_at_every_code");
        start_search(-20.0, 0.0);
        wait_done(reference_code(), final_code);

        // comparator offset of both signs
        for (int offset_index = 0; offset_index < 10; offset_index++) begin
            real offset;
            target = 6 + 13 * (offset_index / 2);
            offset = offset_index % 2 ? -OFFSET_DEG : OFFSET_DEG;
            begin_case($sformatf("offset_%0s0.6_code_%0d", offset > 0.0 ? "+" : "-", target));
            start_search(error_for(target), offset);
            expected = reference_code();
            if ((offset > 0.0 && expected <= target) || (offset < 0.0 && expected >= target))
                fail($sformatf("reference code %0d does not move with the offset", expected));
            wait_done(expected, final_code);
            if (int'(final_code) - int'(sweep_code[target]) != expected - target)
                fail($sformatf("offset moved the code by %0d, expected %0d",
                               int'(final_code) - int'(sweep_code[target]), expected - target));
        end

        // en low pulses at each quarter cycle of steps 1, 3 and 6
        for (int width_index = 0; width_index < 3; width_index++)
            for (int step_index = 0; step_index < 3; step_index++)
                for (int quarter = 0; quarter < 8; quarter++) begin
                    width_ns = width_index == 0 ? 2 : width_index == 1 ? 5 : 15;
                    step = step_index == 0 ? 1 : step_index == 1 ? 3 : 6;
                    target = (11 * quarter + 23 * step_index + 5 * width_index + 3) % 64;
                    second_target = (target + 29) % 64;
                    begin_case($sformatf("en_low_%0dns_step_%0d_quarter_%0d", width_ns, step, quarter));
                    start_search(error_for(target), 0.0);
                    wait_until(first_edge + step_time(step, quarter));
                    check_strobes_before(step - 1 + (quarter >= 6));
                    en = 1'b0;
                    error_deg = error_for(second_target);
                    #(width_ns);
                    en = 1'b1;
                    wait_done(reference_code(), final_code);
                end

        // en low pulses after cal_done
        for (int width_index = 0; width_index < 3; width_index++) begin
            width_ns = width_index == 0 ? 2 : width_index == 1 ? 5 : 15;
            target = 17 + 9 * width_index;
            begin_case($sformatf("en_low_%0dns_after_cal_done", width_ns));
            start_search(error_for(target), 0.0);
            wait_done(reference_code(), final_code);
            #7;
            en = 1'b0;
            error_deg = error_for(63 - target);
            #(width_ns);
            en = 1'b1;
            wait_done(reference_code(), final_code);
        end

        // bias_ok low mid-search
        for (int bias_index = 0; bias_index < 5; bias_index++) begin
            int low_ns;
            case (bias_index)
                0: begin at_ns = 25;                      low_ns = 30;  end  // synchroniser
                1: begin at_ns = 75;                      low_ns = 50;  end  // start-up wait
                2: begin at_ns = step_time(2, 0);         low_ns = 10;  end
                3: begin at_ns = step_time(4, 6);         low_ns = 100; end  // strobe high
                default: begin at_ns = step_time(6, 7);   low_ns = 25;  end
            endcase
            target = 40 - 7 * bias_index;
            begin_case($sformatf("bias_low_%0dns_at_%0dns", low_ns, at_ns));
            start_search(error_for(target), 0.0);
            wait_until(first_edge + at_ns);
            bias_ok = 1'b0;
            error_deg = error_for(63 - target);
            #(low_ns);
            bias_ok = 1'b1;
            wait_done(reference_code(), final_code);
        end

        // clk stopped mid-search
        for (int stop_index = 0; stop_index < 14; stop_index++) begin
            case (stop_index)
                0: at_ns = 25;  // synchroniser
                1: at_ns = 75;  // start-up wait, clk high
                default: at_ns = step_time(stop_index < 6 ? 1 : stop_index < 10 ? 3 : 6,
                                           2 * ((stop_index - 2) % 4) + 1);
            endcase
            target = (37 + 19 * stop_index) % 64;
            begin_case($sformatf("clk_stopped_at_%0dns", at_ns));
            start_search(error_for(target), 0.0);
            wait_until(first_edge + at_ns);
            stop_clock_and_hold(1'b0);
            start_time = start_time + STOP_NS;
            wait_done(reference_code(), final_code);
        end

        // clk stopped after cal_done, low then high
        for (int level = 0; level < 2; level++) begin
            begin_case($sformatf("clk_stopped_%0s_after_cal_done", level ? "high" : "low"));
            target = 12 + 40 * level;
            start_search(error_for(target), 0.0);
            wait_done(reference_code(), final_code);
            if (level)
                @(posedge clk);
            else
                @(negedge clk);
            #1;
            stop_clock_and_hold(1'b1);
            #100;
            if (cal_done !== 1'b1 || code !== final_code)
                fail("search moved after the clk restarted");
        end

        begin_case("en_low_with_clk_stopped_after_cal_done");
        target = 50;
        start_search(error_for(target), 0.0);
        wait_done(reference_code(), final_code);
        @(negedge clk);
        #5;
        clk_running = 1'b0;
        #22;
        en = 1'b0;
        error_deg = error_for(9);
        #5;
        en = 1'b1;
        hold_code = code;
        #(STOP_NS);
        if (cal_done !== 1'b0 || code !== 6'd32 || hold_code !== 6'd32)
            fail("en low with clk stopped did not hold the search in reset");
        start_time = $realtime;  // the search starts with the clock
        clk_running = 1'b1;
        wait_done(reference_code(), final_code);

        #50;
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
