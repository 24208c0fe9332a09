// ----------------------------------------------------------------------------
// fb_counter_tb.sv   self-checking testbench of the fb counter
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fb_counter_tb;

    localparam int  WIDTH        = 16;
    localparam real REF_PERIOD   = 4.0;
    localparam int  LATENCY      = 3;

    logic             ref_clk = 1'b0;
    logic             fb      = 1'b0;
    logic             rstb    = 1'b1;
    logic [WIDTH-1:0] count;

    longint  edges    = 0;
    longint  seen [$];
    real     fb_half  = 2.0;
    bit      fb_on    = 1'b0;
    bit      checking = 1'b0;

    fb_counter #(.WIDTH(WIDTH)) dut (
        .fb       (fb),
        .fb_rstb  (rstb),
        .ref_clk  (ref_clk),
        .ref_rstb (rstb),
        .count    (count)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    always begin
        if (fb_on) begin
            #(fb_half) fb = 1'b1;
            #(fb_half) fb = 1'b0;
        end else
            @(fb_on);
    end

    // ---------------------------------------------------------------- helpers
    `include "tb_checks.svh"

    // ---------------------------------------------------------------- references
    // The counter is advanced with a nonblocking assignment, so a ref edge at
    // the same instant as an fb edge reads it before that edge, as the
    // synchroniser's first flop does.
    always @(posedge fb)
        if (rstb)
            edges <= edges + 1;

    // One bit of the Gray word changes on each fb edge. The bits are summed
    // by hand, because $countones of an expression miscounts in Icarus 13.
    logic [WIDTH-1:0] gray_last;

    function automatic int changed_bits(input logic [WIDTH-1:0] a, input logic [WIDTH-1:0] b);
        int total = 0;
        for (int i = 0; i < WIDTH; i++)
            total += int'(a[i] !== b[i]);
        return total;
    endfunction

    always @(posedge fb) begin
        #0.01;
        if (rstb && checking && changed_bits(dut.gray, gray_last) != 1)
            fail($sformatf("gray %h after %h at %0t", dut.gray, gray_last, $time));
        gray_last = dut.gray;
    end

    // count after edge k is the fb count taken at edge k - 2
    always @(posedge ref_clk) begin
        seen.push_back(edges);
        if (seen.size() > LATENCY) begin
            if (checking && count !== WIDTH'(seen[0]))
                fail($sformatf("count %0d, expected %0d at %0t", count, WIDTH'(seen[0]), $time));
            void'(seen.pop_front());
        end
    end

    // ---------------------------------------------------------------- one case
    task automatic run_case(input real ratio, input real phase, input int cycles);
        longint first, last;

        checking = 1'b0;
        fb_on    = 1'b0;
        @(negedge ref_clk);
        rstb = 1'b0;
        fb   = 1'b0;
        seen.delete();
        edges = 0;
        repeat (2) @(negedge ref_clk);
        if (count !== '0)
            fail($sformatf("count %h in reset", count));
        rstb      = 1'b1;
        gray_last = '0;
        fb_half   = REF_PERIOD / ratio / 2.0;

        @(posedge ref_clk);
        #(phase + 3.0 * REF_PERIOD);
        fb_on = 1'b1;
        repeat (LATENCY) @(posedge ref_clk);
        checking = 1'b1;

        // a window of 1024 cycles reads the fb edges in it
        @(posedge ref_clk);
        first = count;
        repeat (cycles) @(posedge ref_clk);
        last = count;
        if (last - first < 0 && ratio * cycles < 60000)
            fail($sformatf("ratio %0.3f: count went back", ratio));
        cases++;
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        // fb against ref from half to the fastest trial band, which wraps
        run_case(0.5,   1.3,  2048);
        run_case(0.99,  0.0,  2048);
        run_case(1.01,  0.7,  2048);
        run_case(1.5,   2.2,  2048);
        run_case(4.7,   0.4, 15000);

        // fb edges on ref edges and swept 320 ps either side of them
        for (int offset = -320; offset <= 320; offset += 40)
            run_case(1.0, (offset < 0 ? REF_PERIOD : 0.0) + offset / 1000.0, 300);

        checking = 1'b0;
        verdict("fb_counter_tb");
    end

endmodule
