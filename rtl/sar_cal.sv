// Successive-approximation search of the 6-bit phase trim code after enable.
`timescale 1ns / 1ps

module sar_cal (
    input  wire       clk,
    input  wire       en,
    input  wire       bias_ok,
    input  wire       dec,
    output reg  [5:0] code,
    output reg  [7:0] seg,   // one-hot of code[5:3]
    output reg  [7:0] fine,  // one-hot of code[2:0]
    output wire       strobe,
    output reg        cal_done
);

    localparam logic [5:0] MID_CODE = 6'd32;

    // RESET SYNCHRONISER
    wire       clear_n = en & bias_ok;
    reg  [1:0] sync;
    wire       reset_n = sync[1];

    always_ff @(negedge clk or negedge clear_n)
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};

    // SEARCH STATE
    reg  [1:0] wait_count;
    reg        searching;
    reg        deciding;  // second cycle of a step, comparator strobed
    reg  [5:0] trial;     // one-hot bit under test

    // The DAC selects are registered from the next code rather than decoded
    // from code, so a step that changes two code bits cannot glitch a select.
    wire [5:0] next_code = (code & ~trial) | (dec ? trial : 6'd0) | (trial >> 1);

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            wait_count <= 2'd0;
            searching  <= 1'b0;
            deciding   <= 1'b0;
            trial      <= 6'b100000;
            code       <= MID_CODE;
            seg        <= 8'd1 << MID_CODE[5:3];
            fine       <= 8'd1 << MID_CODE[2:0];
            cal_done   <= 1'b0;
        end else if (searching) begin
            deciding <= !deciding;
            if (deciding) begin
                code      <= next_code;
                seg       <= 8'd1 << next_code[5:3];
                fine      <= 8'd1 << next_code[2:0];
                trial     <= trial >> 1;
                searching <= !trial[0];
            end
        end else if (trial != 6'd0) begin
            wait_count <= wait_count + 2'd1;
            searching  <= (wait_count == 2'd2);
        end else begin
            cal_done <= 1'b1;
        end

    // STROBE
    // The strobe is clk gated by deciding, which only changes on a falling
    // edge. The pulse is therefore free of glitches and covers the high half
    // cycle before the decision is registered.
    assign strobe = deciding & clk;

endmodule
