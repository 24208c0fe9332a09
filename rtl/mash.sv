// ----------------------------------------------------------------------------
// mash.sv   second-order MASH 1-1 divider modulus generator
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The hold ports default to off for instances that do not use them, such as
// the loop bench's co-simulation.
module mash #(
    parameter logic [4:0] RESET_INT = 5'd16
) (
    input  logic        fb,
    input  logic        rstb,
    input  logic        load,
    input  logic        fractional,
    input  logic [28:0] ratio,
    input  logic        hold     = 1'b0,
    input  logic [4:0]  hold_mod = RESET_INT,
    output logic [4:0]  mod
);

    // ---------------------------------------------------------------- word
    // The mode bit is taken with the word, because both arrive from the
    // reference domain and must change on the same fb edge.
    logic [4:0]  word_int;
    logic [23:0] word_frac;
    logic        word_fractional;

    always_ff @(posedge fb or negedge rstb) begin
        if (!rstb) begin
            word_int        <= RESET_INT;
            word_frac       <= '0;
            word_fractional <= 1'b0;
        end else if (load) begin
            word_int        <= ratio[28:24];
            word_frac       <= ratio[23:0];
            word_fractional <= fractional;
        end
    end

    // ---------------------------------------------------------------- accumulators
    logic [23:0] acc1, acc2;
    logic        carry2_last;
    logic [24:0] sum1, sum2;

    assign sum1 = {1'b0, acc1} + {1'b0, word_frac};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[23:0]};

    // ---------------------------------------------------------------- modulus
    // N_int from 9 to 29 keeps mod within the divider's 8 to 31. Outside
    // that range the 5-bit sum wraps.
    logic [4:0] mod_next;

    assign mod_next = word_int + {4'd0, sum1[24]} + {4'd0, sum2[24]} - {4'd0, carry2_last};

    always_ff @(posedge fb or negedge rstb) begin
        if (!rstb) begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            mod         <= RESET_INT;
        end else if (hold) begin
            // wake modulus, accumulators from zero after it
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            mod         <= hold_mod;
        end else if (word_fractional) begin
            acc1        <= sum1[23:0];
            acc2        <= sum2[23:0];
            carry2_last <= sum2[24];
            mod         <= mod_next;
        end else begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            mod         <= word_int;
        end
    end

endmodule
