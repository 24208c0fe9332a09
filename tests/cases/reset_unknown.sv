// ----------------------------------------------------------------------------
// reset_unknown.sv   reset-test case with 13 unknown output bits
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Stands in for beatspread_logic in the reset test's own test, which must
// count exactly 13 unknown output bits: band (8, a flop with no reset),
// vcomp_clk (1, undriven), mod[4:3] (2, no reset), locked (1, no reset,
// known from the fourth cycle after release, so only early samples see it)
// and reg_read_data[0] (1, unknown only while the address is 0x9).
module beatspread_logic (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        rstb,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data,
    input  logic        above,
    output logic        vcomp_clk,
    output logic        vcomp_swap,
    output logic        bias_en,
    output logic        dco_en,
    output logic [7:0]  band,
    output logic        divider_rstb,
    output logic [4:0]  mod,
    output logic        pump_en,
    output logic [3:0]  icp,
    output logic        preset,
    output logic        vset_en,
    output logic [7:0]  vset_code,
    output logic        buffer_en,
    output logic        dcc_en,
    output logic        locked,
    output logic        alarm
);

    logic [1:0] count;
    logic       stray;

    assign vcomp_clk = 1'bz;

    always_ff @(posedge ref_clk)
        band <= band;

    always_ff @(posedge fb or negedge rstb)
        if (!rstb)
            mod[2:0] <= 3'd0;
        else
            mod[2:0] <= mod[2:0];

    always_ff @(posedge fb)
        mod[4:3] <= mod[4:3];

    always_ff @(posedge ref_clk or negedge rstb)
        if (!rstb)
            count <= '0;
        else if (count != 2'd3)
            count <= count + 1'b1;

    always_ff @(posedge ref_clk)
        locked <= count == 2'd3 ? 1'b0 : locked;

    always_ff @(posedge ref_clk or negedge rstb)
        if (!rstb)
            {vcomp_swap, bias_en, dco_en, divider_rstb, pump_en, icp, preset, vset_en,
             vset_code, buffer_en, dcc_en, alarm} <= '0;
        else
            vcomp_swap <= above;

    always_ff @(posedge ref_clk)
        stray <= stray;

    assign reg_read_data = reg_address == 4'h9 ? {31'd0, stray} : 32'h0;

endmodule
