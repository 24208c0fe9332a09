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
    // Both stages are summed at once, so that the second carry does not wait
    // for the first sum at the highest fb. acc1 + acc2 + word_frac holds the
    // second stage's sum in its low 24 bits and the two carries, added, in
    // its top two, and the three words meet in a carry-save row ahead of one
    // carry-propagate add. carry2 is those top two bits less the first carry.
    logic [23:0] acc1, acc2;
    logic        carry2_last;
    logic [24:0] sum1;
    logic [23:0] save_sum, save_carry;
    logic [25:0] total;
    logic        carry2;

    assign sum1       = {1'b0, acc1} + {1'b0, word_frac};
    assign save_sum   = acc1 ^ acc2 ^ word_frac;
    assign save_carry = (acc1 & acc2) | (acc1 & word_frac) | (acc2 & word_frac);
    assign total      = {2'b00, save_sum} + {1'b0, save_carry, 1'b0};
    assign carry2     = sum1[24] ? total[25] : total[24];

    // ---------------------------------------------------------------- modulus
    // N_int from 9 to 29 keeps mod within the divider's 8 to 31. Outside
    // that range the 5-bit sum wraps. The candidates come from registers
    // alone, so the carries only select one.
    logic [4:0] mod_base, mod_next;

    assign mod_base = word_int - {4'd0, carry2_last};
    assign mod_next = total[25] ? mod_base + 5'd2 : total[24] ? mod_base + 5'd1 : mod_base;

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
            acc2        <= total[23:0];
            carry2_last <= carry2;
            mod         <= mod_next;
        end else begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            mod         <= word_int;
        end
    end

endmodule
