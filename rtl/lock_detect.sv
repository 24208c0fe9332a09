// ----------------------------------------------------------------------------
// lock_detect.sv   cumulative fb minus ref count lock detector
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// expected advances by one every reference cycle from the fb count taken at
// the base, so count - expected is the cumulative fb - ref count since then.
// It is checked on every cycle, which is stricter than at the window ends
// alone. The synchronised count can read one edge early or late, so a loop
// in lock reads -1 to +1 and never 2.
//
// In lock fb sits on the reference edge, so the reads take 0 and one of -1
// and +1. Once -1 has been read, +1 lies a whole cycle away from the pair and
// is taken as a slip, and likewise the other way. Before either has been read
// the base may lie on either side, and both stay allowed.
module lock_detect #(
    parameter int WIDTH   = 16,
    parameter int WINDOW  = 256,
    parameter int WINDOWS = 4
) (
    input  logic             clk,
    input  logic             rstb,
    input  logic             run,
    input  logic [WIDTH-1:0] count,
    output logic             locked,
    output logic             lost
);

    localparam int TIMER_WIDTH = $clog2(WINDOW);
    localparam int GOOD_WIDTH  = $clog2(WINDOWS + 1);

    localparam logic [TIMER_WIDTH-1:0] WINDOW_LAST = TIMER_WIDTH'(WINDOW - 1);
    localparam logic [GOOD_WIDTH-1:0]  GOOD_LAST   = GOOD_WIDTH'(WINDOWS - 1);

    logic [WIDTH-1:0]       expected, error;
    logic [TIMER_WIDTH-1:0] timer;
    logic [GOOD_WIDTH-1:0]  good;
    logic                   read_low, read_high, seen_low, seen_high, in_step;

    assign error     = count - expected;
    assign read_low  = error == '1;
    assign read_high = error == WIDTH'(1);
    assign in_step   = error == '0 ||
                       (read_low  && (seen_low  || !seen_high)) ||
                       (read_high && (seen_high || !seen_low));

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            expected  <= '0;
            timer     <= '0;
            good      <= '0;
            seen_low  <= 1'b0;
            seen_high <= 1'b0;
            locked    <= 1'b0;
            lost      <= 1'b0;
        end else if (!run || !in_step) begin
            // new base
            expected  <= count + 1'b1;
            timer     <= '0;
            good      <= '0;
            seen_low  <= 1'b0;
            seen_high <= 1'b0;
            locked    <= 1'b0;
            lost      <= run && locked;
        end else begin
            expected  <= expected + 1'b1;
            timer     <= timer == WINDOW_LAST ? '0 : timer + 1'b1;
            seen_low  <= seen_low  || read_low;
            seen_high <= seen_high || read_high;
            lost      <= 1'b0;
            if (timer == WINDOW_LAST && !locked) begin
                good <= good + 1'b1;
                if (good == GOOD_LAST)
                    locked <= 1'b1;
            end
        end
    end

endmodule
