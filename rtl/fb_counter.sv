// ----------------------------------------------------------------------------
// fb_counter.sv   Gray count of fb read in the reference domain
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// 16 bits hold 1024 reference cycles of fb up to 64 fref. The fastest trial
// band of a search (about 9.3 GHz at ff_cold over modulus 8) gives 4.7 fref.
module fb_counter #(
    parameter int WIDTH = 16
) (
    input  logic             fb,
    input  logic             fb_rstb,
    input  logic             ref_clk,
    input  logic             ref_rstb,
    output logic [WIDTH-1:0] count
);

    // ---------------------------------------------------------------- fb domain
    // gray is a register of its own, so that the reference domain never sees
    // the glitches of the increment.
    logic [WIDTH-1:0] binary, binary_next, gray;

    assign binary_next = binary + 1'b1;

    always_ff @(posedge fb or negedge fb_rstb) begin
        if (!fb_rstb) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // ---------------------------------------------------------------- reference domain
    logic [WIDTH-1:0] gray_sampled, decoded;

    synchroniser #(.WIDTH(WIDTH)) gray_sync (
        .clk  (ref_clk),
        .rstb (ref_rstb),
        .d    (gray),
        .q    (gray_sampled)
    );

    for (genvar i = 0; i < WIDTH; i++) begin : decode
        assign decoded[i] = ^gray_sampled[WIDTH-1:i];
    end

    always_ff @(posedge ref_clk or negedge ref_rstb) begin
        if (!ref_rstb)
            count <= '0;
        else
            count <= decoded;
    end

endmodule
