// ----------------------------------------------------------------------------
// reset_clean.sv   reset-test case with every output known
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Stands in for beatspread_logic in the reset test's own test. Every output
// is a reset flop or a read of one, so the test must count 0.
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

    logic [31:0] value;

    always_ff @(posedge ref_clk or negedge rstb)
        if (!rstb)
            value <= '0;
        else if (reg_write)
            value <= reg_write_data;

    always_ff @(posedge fb or negedge rstb)
        if (!rstb)
            mod <= 5'd16;
        else
            mod <= mod;

    always_ff @(posedge ref_clk or negedge rstb)
        if (!rstb)
            {vcomp_clk, vcomp_swap, bias_en, dco_en, band, divider_rstb, pump_en, icp,
             preset, vset_en, vset_code, buffer_en, dcc_en, locked, alarm} <= '0;
        else
            vcomp_clk <= above;

    assign reg_read_data = reg_address == 4'h0 ? value : 32'h0;

endmodule
