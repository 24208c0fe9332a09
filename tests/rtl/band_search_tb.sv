// ----------------------------------------------------------------------------
// band_search_tb.sv   self-checking testbench of the band search
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module band_search_tb;

    localparam int  WIDTH        = 16;
    localparam real REF_PERIOD   = 4.0;
    localparam int  START_CYCLES = 64;
    localparam int  TRIAL_SPAN   = 8 + 256;
    localparam int  FINAL_SPAN   = 8 + 1024;
    localparam int  TOLERANCE    = 12;
    localparam int  TIME_LIMIT   = 20000;

    logic             ref_clk = 1'b0;
    logic             fb      = 1'b0;
    logic             rstb    = 1'b1;
    logic             start   = 1'b0;
    logic             run     = 1'b0;
    logic             override = 1'b0;
    logic [7:0]       override_band = 8'd0;
    logic             step_up = 1'b0;
    logic             step_down = 1'b0;
    logic [WIDTH-1:0] count;
    logic [7:0]       band;
    logic             done, outside, miss;


    fb_counter #(.WIDTH(WIDTH)) counter (
        .fb       (fb),
        .fb_rstb  (rstb),
        .ref_clk  (ref_clk),
        .ref_rstb (rstb),
        .count    (count)
    );

    band_search #(.WIDTH(WIDTH), .START_CYCLES(START_CYCLES), .TOLERANCE(TOLERANCE)) dut (
        .clk           (ref_clk),
        .rstb          (rstb),
        .start         (start),
        .run           (run),
        .override      (override),
        .override_band (override_band),
        .step_up       (step_up),
        .step_down     (step_down),
        .count         (count),
        .band          (band),
        .done          (done),
        .outside       (outside),
        .miss          (miss)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // ---------------------------------------------------------------- oscillator and divider
    // The ring's frequency grows by one step a band from eight steps at band
    // 0 (the fine ring), plus carry steps from band 128 up, and target is the
    // band, fractional, that meets fref. Above top times fref the divider
    // keeps only a share kept of its edges, so it reads slow.
    real target = 100.3, carry = 0.0, top = 100.0, kept = 1.0;

    function automatic real true_ratio(input int b);
        return (b + 8.0 + (b >= 128 ? carry : 0.0)) / (target + 8.0);
    endfunction

    function automatic real read_ratio(input int b);
        real r;
        r = true_ratio(b);
        return r > top ? r * kept : r;
    endfunction

    always begin
        #(REF_PERIOD / read_ratio(int'(band)) / 2.0) fb = 1'b1;
        #(REF_PERIOD / read_ratio(int'(band)) / 2.0) fb = 1'b0;
    end

    // ---------------------------------------------------------------- helpers
    `include "tb_checks.svh"

    function automatic real distance(input int b);
        real d;
        d = true_ratio(b) - 1.0;
        return d < 0.0 ? -d : d;
    endfunction

    // ---------------------------------------------------------------- one search
    // Cycles between band changes. The queue is the module's, because a
    // queue local to an automatic task crashes Icarus 13.
    int spans [$];

    // expect: 0 the nearest band, 1 outside, 2 miss, 3 never a wrong band,
    // 4 no search (override)
    task automatic search(input string name, input int expect_result);
        int  cycles, held;
        logic [7:0] last;

        @(negedge ref_clk);
        start = 1'b1;
        run   = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;

        spans.delete();
        cycles = 0;
        held   = 0;
        last   = band;
        while (!done && cycles < TIME_LIMIT) begin
            @(posedge ref_clk);
            #0.1;
            cycles++;
            held++;
            if (band !== last) begin
                spans.push_back(held);
                held = 0;
                last = band;
            end
        end
        @(negedge ref_clk);
        run = 1'b0;
        cases++;

        if (!done) begin
            fail($sformatf("%s: no result in %0d cycles", name, TIME_LIMIT));
            return;
        end

        if (expect_result == 4)
            return;

        // preset wait, then eight trials and the finals
        if (spans.size() < 8)
            fail($sformatf("%s: %0d band changes", name, spans.size()));
        else begin
            if (spans[0] != START_CYCLES)
                fail($sformatf("%s: first trial after %0d cycles", name, spans[0]));
            for (int k = 1; k < 8; k++)
                if (spans[k] != TRIAL_SPAN)
                    fail($sformatf("%s: trial %0d lasted %0d cycles", name, k, spans[k]));
        end

        // a band declared good is within the tolerance
        if (!outside && !miss && distance(band) * 1024.0 > TOLERANCE + 2)
            fail($sformatf("%s: band %0d accepted at %0.4f fref", name, band, true_ratio(band)));

        case (expect_result)
            0: begin
                if (outside || miss)
                    fail($sformatf("%s: outside %b, miss %b at band %0d", name, outside, miss, band));
                for (int b = int'(band) - 1; b <= int'(band) + 1; b += 2)
                    if (b >= 0 && b <= 255 && (distance(b) + 2.0 / 1024.0) < distance(band))
                        fail($sformatf("%s: band %0d kept, band %0d nearer", name, band, b));
            end
            1: if (!outside || miss)
                   fail($sformatf("%s: outside %b, miss %b at band %0d", name, outside, miss, band));
            2: if (!miss || outside)
                   fail($sformatf("%s: miss %b, outside %b at band %0d", name, miss, outside, band));
            default: ;
        endcase
    endtask

    task automatic table_case(input string name, input real new_target, input real new_carry,
                              input real new_top, input real new_kept, input int expect_result);
        target = new_target;
        carry  = new_carry;
        top    = new_top;
        kept   = new_kept;
        search(name, expect_result);
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        @(negedge ref_clk);
        rstb = 1'b0;
        @(negedge ref_clk);
        rstb = 1'b1;

        // targets across the range
        table_case("band 100.3",          100.3, 0.0, 100.0, 1.0,  0);
        table_case("band 128.6",          128.6, 0.0, 100.0, 1.0,  0);
        table_case("band 214.3",          214.3, 0.0, 100.0, 1.0,  0);
        table_case("band 2",                2.0, 0.0, 100.0, 1.0,  0);
        table_case("band 254.6",          254.6, 0.0, 100.0, 1.0,  0);
        table_case("band 255",            255.0, 0.0, 100.0, 1.0,  0);
        table_case("two-step carry",      127.4, 2.0, 100.0, 1.0,  0);

        // targets outside the bands, and one between two wide bands
        table_case("above band 255",      270.0, 0.0, 100.0, 1.0,  1);
        table_case("below band 0",         -1.0, 0.0, 100.0, 1.0,  1);
        table_case("between wide bands",   20.5, 0.0, 100.0, 1.0,  2);
        table_case("between bands 0, 1",    0.7, 0.0, 100.0, 1.0,  2);

        // dividers that drop edges above 1.1, 1.05 and 1.5 fref
        table_case("halving above 1.1",   100.3, 0.0, 1.1,   0.5,  2);
        table_case("quarter above 1.05",  100.3, 0.0, 1.05,  0.75, 3);
        table_case("halving above 1.5",   100.3, 0.0, 1.5,   0.5,  0);

        // override
        target = 100.3;
        top    = 100.0;
        override      = 1'b1;
        override_band = 8'd77;
        search("override", 4);
        if (band !== 8'd77 || outside || miss)
            fail($sformatf("override: band %0d, outside %b, miss %b", band, outside, miss));
        override = 1'b0;

        // tracking steps, stopping at the ends
        @(negedge ref_clk);
        step_up = 1'b1;
        @(negedge ref_clk);
        step_up = 1'b0;
        if (band !== 8'd78)
            fail($sformatf("step up from 77 gave %0d", band));
        override_band = 8'd255;
        override      = 1'b1;
        search("override 255", 4);
        override = 1'b0;
        @(negedge ref_clk);
        step_up = 1'b1;
        @(negedge ref_clk);
        step_up   = 1'b0;
        step_down = 1'b1;
        if (band !== 8'd255)
            fail($sformatf("step up from 255 gave %0d", band));
        @(negedge ref_clk);
        step_down = 1'b0;
        if (band !== 8'd254)
            fail($sformatf("step down from 255 gave %0d", band));

        // run low abandons a search
        @(negedge ref_clk);
        start = 1'b1;
        run   = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        repeat (500) @(negedge ref_clk);
        run = 1'b0;
        repeat (3000) begin
            @(posedge ref_clk);
            #0.1;
            if (done)
                fail("done after run fell");
        end

        verdict("band_search_tb");
    end

endmodule
