// ----------------------------------------------------------------------------
// filter_code_tb.sv   self-checking testbench of the vset code search
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module filter_code_tb;

    localparam int  VSET_SETTLE = 4;
    localparam real DECISION    = 3.0;
    localparam int  COMPARE_SPAN = VSET_SETTLE + 3;

    logic       clk = 1'b0;
    logic       rstb = 1'b1;
    logic       enable = 1'b1;
    logic       measure = 1'b0;
    logic       compare = 1'b0;
    logic [7:0] compare_code = 8'd0;
    logic [7:0] idle_code = 8'd128;
    logic       above = 1'b0;
    logic       vcomp_clk, vcomp_swap, done, c1_above;
    logic [7:0] vset_code, result;

    filter_code #(.VSET_SETTLE(VSET_SETTLE)) dut (.*);

    always #2 clk = ~clk;

    `include "tb_checks.svh"

    // ---------------------------------------------------------------- comparator
    // C1 and the offset are in vset codes. above is unknown while the
    // comparator decides, and then held until its next clock.
    real c1 = 100.0, offset = 0.0;
    int  comparisons = 0;

    always @(posedge vcomp_clk) begin
        above = 1'bx;
        above <= #(DECISION) vcomp_swap ? (vset_code + offset > c1) : (c1 + offset > vset_code);
        comparisons++;
    end

    // ---------------------------------------------------------------- handshake
    // vcomp_clk rises VSET_SETTLE cycles after vset_code and vcomp_swap were
    // set, and stays high one cycle.
    logic [7:0] last_code = 8'd0;
    logic       last_swap = 1'b0, clk_was = 1'b0;
    int         since = 0;

    always @(posedge clk) begin
        #0.1;
        if (vset_code !== last_code || vcomp_swap !== last_swap) begin
            if (vcomp_clk || clk_was)
                fail($sformatf("vset_code or swap moved around vcomp_clk at %0t", $time));
            since     = 0;
            last_code = vset_code;
            last_swap = vcomp_swap;
        end else
            since++;
        if (vcomp_clk && !clk_was && since != VSET_SETTLE)
            fail($sformatf("vcomp_clk rose %0d cycles after the code", since));
        if (vcomp_clk && clk_was)
            fail("vcomp_clk high two cycles");
        clk_was = vcomp_clk;
    end

    // ---------------------------------------------------------------- helpers
    task automatic run_measure(input real level, input real vos, output logic [7:0] code, output int cycles);
        c1          = level;
        offset      = vos;
        comparisons = 0;
        @(negedge clk);
        measure = 1'b1;
        @(negedge clk);
        measure = 1'b0;
        cycles = 1;
        while (!done && cycles < 400) begin
            @(negedge clk);
            cycles++;
        end
        code = result;
        if (!done)
            fail($sformatf("measure at %0.2f: no result", level));
        else if (comparisons != 16)
            fail($sformatf("measure at %0.2f: %0d comparisons", level, comparisons));
        cases++;
    endtask

    task automatic run_compare(input real level, input logic [7:0] code, input logic want);
        c1     = level;
        offset = 0.0;
        @(negedge clk);
        compare      = 1'b1;
        compare_code = code;
        @(negedge clk);
        compare = 1'b0;
        repeat (COMPARE_SPAN) @(negedge clk);
        if (!done || c1_above !== want)
            fail($sformatf("compare %0.2f with %0d: done %b, above %b", level, code, done, c1_above));
        cases++;
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        logic [7:0] code;
        int         cycles, seed;
        real        level, vos, error, sum;

        #1 rstb = 1'b0;
        #1 rstb = 1'b1;

        // idle code passes through
        repeat (2) @(negedge clk);
        if (vset_code !== 8'd128 || vcomp_swap || vcomp_clk)
            fail("idle outputs");
        idle_code = 8'd77;
        @(negedge clk);
        if (vset_code !== 8'd77)
            fail("idle code not followed");

        // known answers, offsets of both signs cancelled
        run_measure(100.3,  0.0, code, cycles);
        if (code !== 8'd100) fail($sformatf("100.3 gives %0d", code));
        if (cycles != 16 * COMPARE_SPAN + 1) fail($sformatf("measure took %0d cycles", cycles));
        run_measure(100.3,  3.4, code, cycles);
        if (code !== 8'd100) fail($sformatf("100.3 with +3.4 gives %0d", code));
        run_measure(57.8,  -2.7, code, cycles);
        if (code !== 8'd58)  fail($sformatf("57.8 with -2.7 gives %0d", code));
        run_measure(0.2,    0.0, code, cycles);
        if (code !== 8'd0)   fail($sformatf("0.2 gives %0d", code));
        run_measure(254.9,  0.0, code, cycles);
        if (code !== 8'd254) fail($sformatf("254.9 gives %0d", code));
        run_measure(300.0,  0.0, code, cycles);
        if (code !== 8'd255) fail($sformatf("300 gives %0d", code));
        @(negedge clk);
        if (vset_code !== 8'd77)
            fail("vset_code does not return to the idle code");

        // across the range with offsets up to 4 codes: within one code
        seed = 11;
        sum  = 0.0;
        for (int k = 0; k < 64; k++) begin
            level = 2.0 + 250.0 * ($urandom(seed) % 10000) / 10000.0;
            vos   = 8.0 * ($urandom(seed) % 10000) / 10000.0 - 4.0;
            run_measure(level, vos, code, cycles);
            error = code - level;
            sum  += error;
            if (error > 1.0 || error < -1.0)
                fail($sformatf("%0.3f with offset %0.3f gives %0d", level, vos, code));
        end
        if (sum / 64.0 > 0.5 || sum / 64.0 < -0.5)
            fail($sformatf("mean error %0.3f codes", sum / 64.0));

        // single comparisons against a code
        run_compare(121.5, 8'd120, 1'b1);
        run_compare(118.0, 8'd120, 1'b0);
        run_compare(20.5,  8'd20,  1'b1);

        // enable low abandons a search
        @(negedge clk);
        measure = 1'b1;
        @(negedge clk);
        measure = 1'b0;
        repeat (20) @(negedge clk);
        enable = 1'b0;
        repeat (200) begin
            @(negedge clk);
            if (done || vcomp_clk)
                fail("search went on with enable low");
        end
        if (vset_code !== 8'd77)
            fail("enable low: vset_code not back to the idle code");
        enable = 1'b1;

        verdict("filter_code_tb");
    end

endmodule
