// ----------------------------------------------------------------------------
// registers_tb.sv   self-checking testbench of the register bus
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module registers_tb;

    logic        clk  = 1'b0;
    logic        rstb = 1'b1;
    logic        write = 1'b0;
    logic [3:0]  address = 4'h0;
    logic [31:0] write_data = 32'h0;
    logic [31:0] read_data;

    logic        enable, standby, fractional, spread_en, track_en, band_override, recalibrate;
    logic [28:0] ratio;
    logic [19:0] spread_step;
    logic [12:0] half_period;
    logic [3:0]  icp, wake_trim;
    logic [7:0]  upper_code, lower_code, band_step, mid_code, override_band;
    logic [7:0]  up_bound, down_bound, carry_up_bound, carry_down_bound, down_start, preset_cycles;
    logic [3:0]  carry_bit, up_guard, down_guard, pull, halving_cycles, lead_cycles;

    logic [7:0]  band = 8'hA5, filter_code = 8'h3C, learned_step = 8'h5E;
    logic        locked = 1'b1, calibration_failed = 1'b0, track_bottom = 1'b1;
    logic        track_top = 1'b0, lock_lost_seen = 1'b1;
    logic [3:0]  state = 4'h9;
    logic [15:0] steps_taken = 16'hBEEF;
    logic [7:0]  learned_down = 8'h4D;

    registers dut (.*);

    always #2 clk = ~clk;

    `include "tb_checks.svh"

    // ---------------------------------------------------------------- helpers
    task automatic bus_write(input logic [3:0] where, input logic [31:0] value);
        @(negedge clk);
        write      = 1'b1;
        address    = where;
        write_data = value;
        @(negedge clk);
        write      = 1'b0;
        write_data = 32'h0;
    endtask

    task automatic expect_read(input string name, input logic [3:0] where, input logic [31:0] value);
        address = where;
        #0.1;
        if (read_data !== value)
            fail($sformatf("%s: read %h at 0x%h, expected %h", name, read_data, where, value));
        cases++;
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        #1 rstb = 1'b0;
        #1 rstb = 1'b1;

        // reset values
        expect_read("reset control", 4'h0, 32'h0000_0000);
        expect_read("reset ratio",   4'h1, 32'h1000_0000);
        expect_read("reset spread",  4'h2, 32'h0000_0000);
        expect_read("reset profile", 4'h3, 32'd3906);
        expect_read("reset loop",    4'h4, 32'h0000_0008);
        expect_read("reset window",  4'h5, 32'h8000_0000);
        expect_read("reset band",    4'h6, 32'h0000_0000);
        expect_read("reset bounds",  4'h9, 32'h00FF_00FF);
        expect_read("reset step",    4'hA, 32'h0000_0800);
        expect_read("reset preset",  4'hB, 32'h0000_1020);
        if (icp !== 4'd8 || mid_code !== 8'd128 || ratio !== 29'h1000_0000 || half_period !== 13'd3906)
            fail("reset outputs");

        // status words from their inputs
        expect_read("status",  4'h7, 32'h0915_3CA5);
        expect_read("learned", 4'h8, 32'hBEEF_005E);
        expect_read("learned down", 4'hC, 32'h0000_004D);

        // every writable bit, then a pattern of its own
        bus_write(4'h0, 32'hFFFF_FEFF);
        expect_read("control ones", 4'h0, 32'h0000_003F);
        bus_write(4'h1, 32'hFFFF_FFFF);
        expect_read("ratio ones",   4'h1, 32'h1FFF_FFFF);
        bus_write(4'h2, 32'hFFFF_FFFF);
        expect_read("spread ones",  4'h2, 32'h000F_FFFF);
        bus_write(4'h3, 32'hFFFF_FFFF);
        expect_read("profile ones", 4'h3, 32'h0000_1FFF);
        bus_write(4'h4, 32'hFFFF_FFFF);
        expect_read("loop ones",    4'h4, 32'h0000_00FF);
        bus_write(4'h6, 32'hFFFF_FFFF);
        expect_read("band ones",    4'h6, 32'h0000_00FF);
        bus_write(4'h9, 32'hFFFF_FFFF);
        expect_read("bounds ones",  4'h9, 32'hFFFF_FFFF);
        bus_write(4'hA, 32'hFFFF_FFFF);
        expect_read("step ones",    4'hA, 32'h00FF_FFFF);
        bus_write(4'hB, 32'hFFFF_FFFF);
        expect_read("preset ones",  4'hB, 32'h0000_FFFF);

        bus_write(4'h0, 32'h0000_0015);
        if ({band_override, track_en, spread_en, fractional, standby, enable} !== 6'b010101)
            fail("control bits");
        bus_write(4'h1, 32'h0F12_3456);
        if (ratio !== 29'h0F12_3456)
            fail($sformatf("ratio %h", ratio));
        bus_write(4'h2, 32'h0000_0158);
        if (spread_step !== 20'h158)
            fail($sformatf("spread step %h", spread_step));
        bus_write(4'h3, 32'h0000_0F42);
        if (half_period !== 13'h0F42)
            fail($sformatf("half period %h", half_period));
        bus_write(4'h4, 32'h0000_0039);
        if (icp !== 4'h9 || wake_trim !== 4'h3)
            fail($sformatf("icp %h, wake trim %h", icp, wake_trim));
        bus_write(4'h5, 32'h8C1E_6AA0);
        if (upper_code !== 8'hA0 || lower_code !== 8'h6A || band_step !== 8'h1E || mid_code !== 8'h8C)
            fail("window fields");
        expect_read("window", 4'h5, 32'h8C1E_6AA0);
        bus_write(4'h6, 32'h0000_0042);
        if (override_band !== 8'h42)
            fail($sformatf("override band %h", override_band));
        bus_write(4'h9, 32'h3D43_1D23);
        if (up_bound !== 8'h23 || down_bound !== 8'h1D || carry_up_bound !== 8'h43 || carry_down_bound !== 8'h3D)
            fail("bounds fields");
        bus_write(4'hA, 32'h0064_371F);
        if (down_start !== 8'h1F || carry_bit !== 4'h7 || up_guard !== 4'h3 || down_guard !== 4'h4 || pull !== 4'h6)
            fail("step fields");
        bus_write(4'hB, 32'h0000_2417);
        if (preset_cycles !== 8'h17 || halving_cycles !== 4'h4 || lead_cycles !== 4'h2)
            fail("preset fields");
        cases++;

        // read-only and unused addresses take no write
        bus_write(4'h7, 32'hFFFF_FFFF);
        bus_write(4'h8, 32'hFFFF_FFFF);
        bus_write(4'hC, 32'hFFFF_FFFF);
        for (int where = 13; where < 16; where++) begin
            bus_write(4'(where), 32'hFFFF_FFFF);
            expect_read("unused", 4'(where), 32'h0);
        end
        expect_read("status after write",  4'h7, 32'h0915_3CA5);
        expect_read("learned after write", 4'h8, 32'hBEEF_005E);
        expect_read("learned down after write", 4'hC, 32'h0000_004D);
        expect_read("bounds kept",         4'h9, 32'h3D43_1D23);
        expect_read("control kept",        4'h0, 32'h0000_0015);
        expect_read("ratio kept",          4'h1, 32'h0F12_3456);

        // recalibrate is one cycle high and the other bits are written with it
        @(negedge clk);
        write      = 1'b1;
        address    = 4'h0;
        write_data = 32'h0000_0101;
        @(negedge clk);
        write = 1'b0;
        if (!recalibrate || !enable || standby)
            fail("recalibrate not taken");
        expect_read("recalibrate read", 4'h0, 32'h0000_0101);
        @(negedge clk);
        if (recalibrate)
            fail("recalibrate held");
        expect_read("recalibrate cleared", 4'h0, 32'h0000_0001);

        // status follows its inputs
        calibration_failed = 1'b1;
        track_top          = 1'b1;
        locked             = 1'b0;
        expect_read("status changed", 4'h7, 32'h091E_3CA5);

        verdict("registers_tb");
    end

endmodule
