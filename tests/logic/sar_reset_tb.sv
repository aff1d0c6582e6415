`timescale 1ns / 1ps

module sar_reset_tb;

    localparam realtime MIN_DONE_NS = 340.0;  // synchroniser, wait and six steps
    localparam realtime MAX_DONE_NS = 380.0;

    logic       clk = 1'b0;
    logic       clk_running = 1'b1;
    logic       en;
    logic       bias_ok;
    logic       dec = 1'b0;
    logic [5:0] target = 6'd41;

    wire  [5:0] code;
    wire  [7:0] seg;
    wire  [7:0] fine;
    wire        strobe;
    wire        cal_done;
    wire        request = en & bias_ok;

    int unsigned unknown_outputs = 0;
    int unsigned failures = 0;
    int unsigned strobe_count = 0;
    realtime     start_time = 0.0;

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

    // Comparator with its SR latch: decides while strobe is high, holds after
    always @(posedge strobe) dec <= #1 (code <= target);

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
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
        if (!request)
            fail("cal_done raised in reset");
        if (strobe_count != 6)
            fail($sformatf("cal_done after %0d strobes", strobe_count));
        if ($realtime - start_time < MIN_DONE_NS || $realtime - start_time > MAX_DONE_NS)
            fail($sformatf("cal_done %0.1f ns after the start", $realtime - start_time));
        $display("cal_done %0.1f ns after the start, code %0d", $realtime - start_time, code);
    end

    // SAMPLING
    // Samples fall half way between the 1 ns stimulus grid to stay clear of
    // the clock edges and the input changes.
    initial begin
        #0.5;
        forever begin
            // Icarus 13 takes if ($isunknown(...)) even when it returns 0
            if ((^{code, seg, fine, strobe, cal_done}) === 1'bx) begin
                if (unknown_outputs < 10)
                    $display("UNKNOWN at %0.1f ns: code %b seg %b fine %b strobe %b cal_done %b",
                             $realtime, code, seg, fine, strobe, cal_done);
                unknown_outputs++;
            end else begin
                if ($countones(seg) != 1 || $countones(fine) != 1)
                    fail($sformatf("selects not one-hot: seg %b fine %b", seg, fine));
                if (seg !== 8'd1 << code[5:3] || fine !== 8'd1 << code[2:0])
                    fail($sformatf("selects seg %b fine %b for code %0d", seg, fine, code));
            end
            if (!request && (code !== 6'd32 || cal_done !== 1'b0 || strobe !== 1'b0))
                fail($sformatf("in reset: code %0d cal_done %b strobe %b", code, cal_done, strobe));
            if (!request && (seg !== 8'b0001_0000 || fine !== 8'b0000_0001))
                fail($sformatf("in reset: seg %b fine %b", seg, fine));
            if (request && strobe_count == 0 && code !== 6'd32)
                fail($sformatf("code %0d during the start-up wait", code));
            #1;
        end
    end

    task automatic wait_done(input logic [5:0] expected);
        realtime limit;
        #1;
        limit = start_time + MAX_DONE_NS + 20.0;
        while (!cal_done && $realtime < limit)
            #1;
        if (!cal_done)
            fail("cal_done missing");
        else if (code !== expected)
            fail($sformatf("final code %0d, expected %0d", code, expected));
    endtask

    task automatic wait_until(input realtime when);
        if (when > $realtime)
            #(when - $realtime);
    endtask

    task automatic pulse_en_low(input realtime width);
        en = 1'b0;
        #(width);
        en = 1'b1;
    endtask

    // STIMULUS
    // Pulses start 2 ns after a clk edge, so they fall between edges.
    initial begin
        // bias_ok late with en high from the start
        // Assigned here rather than at the declarations, because a declaration
        // initialiser makes no event at time zero and the reset would miss it.
        en = 1'b1;
        bias_ok = 1'b0;
        wait_until(703.0);
        bias_ok = 1'b1;
        wait_done(6'd41);

        // 5 ns en low pulses after cal_done and mid-search
        target = 6'd22;
        wait_until(1202.0);
        pulse_en_low(5.0);
        wait_until(1362.0);
        if (cal_done !== 1'b0 || strobe_count != 1)
            fail("search not in its second step before the pulse");
        pulse_en_low(5.0);
        wait_done(6'd22);

        // en low with clk stopped after cal_done
        wait_until(1805.0);
        clk_running = 1'b0;
        target = 6'd50;
        wait_until(1832.0);
        pulse_en_low(5.0);
        #1;
        if (cal_done !== 1'b0 || code !== 6'd32)
            fail("en low with clk stopped did not clear the search");
        wait_until(1935.0);
        if (cal_done !== 1'b0 || code !== 6'd32)
            fail("search moved with clk stopped");
        start_time = $realtime;  // the search starts with the clock
        clk_running = 1'b1;
        wait_done(6'd50);

        #50;
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        if (unknown_outputs != 0 || failures != 0)
            $fatal(1, "sar_cal reset test failed");
        $finish;
    end

endmodule
