// ----------------------------------------------------------------------------
// synchroniser.sv   two-flop synchroniser
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Each bit is taken on its own, so a bus passed through here must change in
// one bit at a time (a Gray count) or be a level that stays put for several
// cycles of clk.
module synchroniser #(
    parameter int               WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rstb,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            first <= RESET;
            q     <= RESET;
        end else begin
            first <= d;
            q     <= first;
        end
    end

endmodule
