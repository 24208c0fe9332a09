// ----------------------------------------------------------------------------
// step_size_tb.sv   self-checking testbench of the band step's size
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module step_size_tb;

    logic       clk = 1'b0, rstb = 1'b1;
    logic [7:0] up_start         = 8'd33;
    logic [7:0] down_start       = 8'd31;
    logic [7:0] up_bound         = 8'd35;
    logic [7:0] down_bound       = 8'd29;
    logic [7:0] carry_up_bound   = 8'd67;
    logic [7:0] carry_down_bound = 8'd61;
    logic [3:0] carry_bit        = 4'd7;
    logic [3:0] up_guard         = 4'd3;
    logic [3:0] down_guard       = 4'd4;
    logic [3:0] pull             = 4'd6;
    logic       restart = 1'b0, up = 1'b1;
    logic [7:0] band = 8'd118, c1 = 8'd0;
    logic       take_before = 1'b0, take_after = 1'b0, take_drift = 1'b0;
    logic [2:0] decay = 3'd0;
    logic [7:0] neutral, learned_up, learned_down;

    step_size dut (.*);

    always #2 clk = ~clk;

    `include "tb_checks.svh"

    // ---------------------------------------------------------------- helpers
    task automatic take(input int which, input logic [7:0] code);
        @(negedge clk);
        c1          = code;
        take_before = which == 0;
        take_after  = which == 1;
        take_drift  = which == 2;
        @(negedge clk);
        {take_before, take_after, take_drift} = 3'b000;
    endtask

    task automatic restart_learning(input logic [7:0] up_value, input logic [7:0] down_value);
        @(negedge clk);
        up_start   = up_value;
        down_start = down_value;
        restart    = 1'b1;
        @(negedge clk);
        restart = 1'b0;
    endtask

    // neutral point after a first measurement, with the pull decayed by halvings
    task automatic expect_neutral(input string name, input logic [7:0] code, input int halvings,
                                  input logic [7:0] want);
        take(0, code);
        decay = 3'(halvings);
        #0.1;
        if (neutral !== want)
            fail($sformatf("%s: neutral %0d, expected %0d", name, neutral, want));
        decay = 3'd0;
        cases++;
    endtask

    // a whole step with its three measurements, then both learned steps
    task automatic expect_learned(input string name, input logic [7:0] first, input logic [7:0] second,
                                  input logic [7:0] third, input logic [7:0] want_up, input logic [7:0] want_down);
        take(0, first);
        take(1, second);
        take(2, third);
        #0.1;
        if (learned_up !== want_up || learned_down !== want_down)
            fail($sformatf("%s: learned %0d up, %0d down, expected %0d and %0d", name, learned_up, learned_down,
                           want_up, want_down));
        cases++;
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        #1 rstb = 1'b0;
        #1 rstb = 1'b1;
        restart_learning(8'd33, 8'd31);
        if (learned_up !== 8'd33 || learned_down !== 8'd31)
            fail("restart does not load the start steps");

        // ------------------------------------------------------------ neutral points
        // plain up: 33 + 3 = 36 capped at the up bound 35, pull ceil(35 x 6 / 64) = 4
        up   = 1'b1;
        band = 8'd118;
        expect_neutral("plain up", 8'd180, 0, 8'd141);
        expect_neutral("plain up, pull halved", 8'd180, 1, 8'd143);
        expect_neutral("plain up, pull gone", 8'd180, 3, 8'd145);

        // under the cap the learned up step and the guard set it: 30 + 3, pull 4
        restart_learning(8'd30, 8'd31);
        expect_neutral("learned under the cap", 8'd180, 0, 8'd143);

        // plain down: 31 - 4 = 27 raised to the down bound 29, no pull
        up = 1'b0;
        expect_neutral("plain down", 8'd70, 0, 8'd99);
        expect_neutral("plain down ignores decay", 8'd70, 2, 8'd99);
        restart_learning(8'd30, 8'd40);
        expect_neutral("learned down above the bound", 8'd70, 0, 8'd106);
        up = 1'b1;
        expect_neutral("the down step leaves the up step", 8'd180, 0, 8'd143);
        up = 1'b0;
        restart_learning(8'd33, 8'd2);
        expect_neutral("learned below the guard", 8'd70, 0, 8'd99);
        restart_learning(8'd33, 8'd31);

        // carries: 127 up and 128 down change bit 7, their own bounds
        up   = 1'b1;
        band = 8'd127;
        expect_neutral("carry up", 8'd180, 0, 8'd106);
        up   = 1'b0;
        band = 8'd128;
        expect_neutral("carry down", 8'd70, 0, 8'd131);

        // the same bands are plain with the carry bit at 8, carries with it at 0
        carry_bit = 4'd8;
        expect_neutral("carry bit 8", 8'd70, 0, 8'd99);
        carry_bit = 4'd0;
        band      = 8'd118;
        expect_neutral("carry bit 0", 8'd70, 0, 8'd131);
        carry_bit = 4'd3;
        band      = 8'd119;
        up        = 1'b1;
        expect_neutral("carry into bit 3", 8'd180, 0, 8'd106);
        band = 8'd120;
        expect_neutral("bit 3 stays on", 8'd180, 0, 8'd141);
        band = 8'd120;
        up   = 1'b0;
        expect_neutral("borrow from bit 3", 8'd70, 0, 8'd131);
        carry_bit = 4'd7;

        // ends of the vset range
        up   = 1'b1;
        band = 8'd118;
        expect_neutral("floor at code 0", 8'd20, 0, 8'd0);
        up = 1'b0;
        expect_neutral("ceiling at code 255", 8'd240, 0, 8'd255);

        // ------------------------------------------------------------ learned steps
        // a linear drift of 4 codes a spacing is taken out: 180 + 154 - 2 x 150 = 34
        up   = 1'b1;
        band = 8'd118;
        expect_learned("up with drift", 8'd180, 8'd150, 8'd154, 8'd34, 8'd31);
        // down, drifting the other way: 2 x 110 - 80 - 108 = 32, half way from 31
        up = 1'b0;
        expect_learned("down with drift", 8'd80, 8'd110, 8'd108, 8'd34, 8'd32);
        // a measurement above the up bound counts as the bound: 35
        restart_learning(8'd33, 8'd31);
        up = 1'b1;
        expect_learned("clamped high", 8'd200, 8'd150, 8'd150, 8'd34, 8'd31);
        // below the down bound counts as the bound: 29
        restart_learning(8'd33, 8'd31);
        up = 1'b0;
        expect_learned("clamped low", 8'd60, 8'd70, 8'd70, 8'd33, 8'd30);
        // a step that came out backwards teaches nothing
        restart_learning(8'd33, 8'd31);
        up = 1'b1;
        expect_learned("backwards", 8'd150, 8'd160, 8'd165, 8'd33, 8'd31);
        // a carry teaches nothing of plain steps
        band = 8'd127;
        expect_learned("carry", 8'd180, 8'd110, 8'd110, 8'd33, 8'd31);
        band = 8'd118;
        expect_learned("plain after a carry", 8'd180, 8'd150, 8'd150, 8'd32, 8'd31);

        verdict("step_size_tb");
    end

endmodule
