// ----------------------------------------------------------------------------
// beatspread_logic_tb.sv   wiring testbench of the logic top module
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// fb is a fixed clock at fref that does not follow the band, so every
// search reads flat and must fail, and the override band locks at once.
// The closed loop is the logic bench's, around the model.
module beatspread_logic_tb;

    localparam real REF_PERIOD  = 4.0;
    localparam int  SEARCH_SPAN = 64 + 8 * 264 + 1032 + 16 * 264;

    localparam logic [3:0] LOCKED = 4'd4, STANDBY = 4'd9, FAILED = 4'd10;

    logic        ref_clk = 1'b0;
    logic        fb      = 1'b0;
    logic        rstb    = 1'b1;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = 4'h0;
    logic [31:0] reg_write_data = 32'h0;
    logic [31:0] reg_read_data;
    logic        above;
    logic        vcomp_clk, vcomp_swap, bias_en, dco_en, divider_rstb, pump_en;
    logic        preset, vset_en, buffer_en, dcc_en, locked, alarm;
    logic [7:0]  band, vset_code;
    logic [4:0]  mod;
    logic [3:0]  icp;

    beatspread_logic dut (.*);

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    `include "tb_checks.svh"

    // ---------------------------------------------------------------- divider stand-in
    // fb runs at fref, 1.3 ns after ref, while divider_rstb is high, and
    // stops low as the divider does.
    always @(posedge ref_clk) begin
        #1.3;
        if (divider_rstb) begin
            fb = 1'b1;
            #(REF_PERIOD / 2) fb = 1'b0;
        end
    end

    // ---------------------------------------------------------------- comparator stand-in
    // C1 at 97.3 vset codes, offset 2.2 codes
    real c1 = 97.3, offset = 2.2;

    always @(posedge vcomp_clk)
        above <= #1.0 vcomp_swap ? (vset_code + offset > c1) : (c1 + offset > vset_code);

    // ---------------------------------------------------------------- gate
    bit gate_held = 1'b0;

    always @(posedge ref_clk) begin
        #0.1;
        if (dut.search_start)
            gate_held = 1'b1;
        if (locked)
            gate_held = 1'b0;
        if (gate_held && (buffer_en || dcc_en))
            fail($sformatf("gate open between a search and lock at %0t", $time));
    end

    // ---------------------------------------------------------------- helpers
    task automatic bus_write(input logic [3:0] where, input logic [31:0] value);
        @(negedge ref_clk);
        reg_write      = 1'b1;
        reg_address    = where;
        reg_write_data = value;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic bus_read(input logic [3:0] where, output logic [31:0] value);
        @(negedge ref_clk);
        reg_address = where;
        #0.1 value = reg_read_data;
    endtask

    task automatic wait_state(input string name, input logic [3:0] want, input int limit);
        logic [31:0] status;
        for (int k = 0; k < limit; k += 16) begin
            bus_read(4'h7, status);
            if (status[27:24] == want)
                break;
            repeat (15) @(negedge ref_clk);
        end
        if (status[27:24] !== want)
            fail($sformatf("%s: state %0d, expected %0d", name, status[27:24], want));
        cases++;
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        logic [31:0] value;
        int          low, high;

        above = 1'b0;
        #1 rstb = 1'b0;
        #10 rstb = 1'b1;

        // words, then enable with spread and tracking off
        bus_write(4'h1, {3'b000, 5'd16, 24'd0});
        bus_write(4'h2, 32'd344);
        bus_write(4'h4, 32'h0000_0059);
        bus_write(4'h5, 32'h8C14_50B4);
        bus_write(4'h6, 32'd120);
        bus_read(4'h4, value);
        if (value !== 32'h59 || icp !== 4'd9)
            fail($sformatf("loop register %h, icp %0d", value, icp));
        bus_write(4'h0, 32'h0000_0001);
        repeat (4) @(negedge ref_clk);
        if (!bias_en || !vset_en || !preset || dco_en || vset_code !== 8'h8C)
            fail("start-up outputs");

        // a flat fb count fails every search, then the override locks
        wait_state("failed", FAILED, 4 * SEARCH_SPAN + 2000);
        bus_read(4'h7, value);
        if (!value[17] || !alarm || buffer_en || dco_en)
            fail($sformatf("after failed searches: status %h, alarm %b", value, alarm));

        bus_write(4'h0, 32'h0000_0121);
        wait_state("locked on the override band", LOCKED, 3000);
        if (band !== 8'd120 || !locked || !buffer_en || !dcc_en || alarm)
            fail($sformatf("override: band %0d, locked %b, alarm %b", band, locked, alarm));

        // spread on: moduli 14 to 17 at N = 16.000
        bus_write(4'h0, 32'h0000_0029);
        low  = 31;
        high = 0;
        repeat (8000) begin
            @(posedge fb);
            #0.1;
            if (mod < low)  low  = mod;
            if (mod > high) high = mod;
        end
        if (low != 14 || high != 17)
            fail($sformatf("spread moduli %0d to %0d, expected 14 to 17", low, high));

        // standby: filter code near C1 with the offset cancelled, then the
        // ring and divider stop with the wake modulus 16 - 5
        bus_write(4'h0, 32'h0000_002B);
        wait_state("standby", STANDBY, 30000);
        bus_read(4'h7, value);
        if (value[15:8] !== 8'd97 || dco_en || divider_rstb || buffer_en || pump_en || !preset)
            fail($sformatf("standby: filter code %0d, dco %b, divider %b", value[15:8], dco_en,
                           divider_rstb));
        if (mod !== 5'd11 || vset_code !== 8'd97)
            fail($sformatf("standby: mod %0d, vset %0d", mod, vset_code));

        // wake: all on one edge, first modulus 11, then 16
        repeat (100) @(negedge ref_clk);
        bus_write(4'h0, 32'h0000_0029);
        @(posedge dco_en);
        if (!divider_rstb || !pump_en || preset || !buffer_en)
            fail("wake not on one edge");
        @(posedge fb);
        #0.1;
        if (mod !== 5'd16)
            fail($sformatf("modulus after the first wake period %0d", mod));
        wait_state("locked after wake", LOCKED, 3000);

        verdict("beatspread_logic_tb");
    end

endmodule
