// ----------------------------------------------------------------------------
// spread_profile_tb.sv   self-checking testbench of the spread profile
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module spread_profile_tb;

    localparam real    REF_PERIOD = 4.0;
    localparam longint ONE        = 64'd1 << 24;

    logic        ref_clk = 1'b0;
    logic        fb      = 1'b0;
    logic        rstb    = 1'b1;
    logic        parked  = 1'b0;

    // word from the reference side
    logic        load_toggle = 1'b0;
    logic [28:0] ratio       = {5'd16, 24'd0};
    logic        fractional  = 1'b0;
    logic [19:0] step        = '0;
    logic [12:0] half_period = 13'd3906;
    logic [3:0]  wake_trim   = '0;
    logic        run = 1'b0, drain = 1'b0, arm = 1'b0;
    logic        load_ack;

    logic [28:0] word;
    logic        word_fractional, hold, active;
    logic [4:0]  hold_mod, mod;

    spread_profile dut (.*);

    mash modulator (
        .fb         (fb),
        .rstb       (rstb),
        .load       (1'b1),
        .fractional (word_fractional),
        .ratio      (word),
        .hold       (hold),
        .hold_mod   (hold_mod),
        .mod        (mod)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    real fb_half = REF_PERIOD / 2;
    bit  fb_on   = 1'b1;

    always begin
        if (fb_on) begin
            #(fb_half) fb = 1'b1;
            #(fb_half) fb = 1'b0;
        end else
            @(fb_on);
    end

    `include "tb_checks.svh"

    // ---------------------------------------------------------------- helpers
    // A word is set on a reference edge with a toggle of load_toggle, and
    // held until load_ack follows.
    task automatic send(input logic [28:0] new_ratio, input logic new_fractional,
                        input logic [19:0] new_step, input logic [12:0] new_half,
                        input logic [3:0] new_trim, input logic new_run,
                        input logic new_drain, input logic new_arm);
        int waited;
        @(posedge ref_clk);
        ratio       <= new_ratio;
        fractional  <= new_fractional;
        step        <= new_step;
        half_period <= new_half;
        wake_trim   <= new_trim;
        run         <= new_run;
        drain       <= new_drain;
        arm         <= new_arm;
        load_toggle <= !load_toggle;
        waited = 0;
        do begin
            @(posedge ref_clk);
            waited++;
        end while (load_ack !== load_toggle && waited < 100);
        if (load_ack !== load_toggle)
            fail("word not acknowledged");
    endtask

    function automatic longint as_ratio(input int n_int, input longint fraction);
        return n_int * ONE + fraction;
    endfunction

    // ---------------------------------------------------------------- one spread period
    // Starting on the first climbing cycle, the word's mean over 2 H cycles is
    // N - step H / 2 and its least N - step H. The moduli stay in the MASH's
    // range around the least and the greatest word.
    task automatic spread_period(input string name, input int n_int, input longint fraction,
                                 input int new_step, input int new_half,
                                 output longint total, output longint least);
        longint value, nominal, mod_total;
        int     low_mod, high_mod;

        nominal = as_ratio(n_int, fraction);
        send(29'(nominal), 1'b0, 20'(new_step), 13'(new_half), 4'd0, 1'b0, 1'b0, 1'b0);
        send(29'(nominal), 1'b0, 20'(new_step), 13'(new_half), 4'd0, 1'b1, 1'b1, 1'b0);

        // first word below the nominal one
        do @(posedge fb); while (word == 29'(nominal));
        #0.1;

        total     = 0;
        mod_total = 0;
        least     = nominal;
        low_mod   = 31;
        high_mod  = 0;
        for (int k = 0; k < 2 * new_half; k++) begin
            value  = word;
            total += value;
            if (value < least)
                least = value;
            if (mod < low_mod)  low_mod  = mod;
            if (mod > high_mod) high_mod = mod;
            mod_total += mod;
            @(posedge fb);
            #0.1;
        end
        if (total * 2 != 2 * new_half * (2 * nominal - longint'(new_step) * new_half))
            fail($sformatf("%s: word sum %0d over a period, expected %0d", name, total,
                           new_half * (2 * nominal - longint'(new_step) * new_half)));
        if (least != nominal - longint'(new_step) * new_half)
            fail($sformatf("%s: least word %0d, expected %0d", name, least,
                           nominal - longint'(new_step) * new_half));
        if (low_mod < (least >> 24) - 1 || high_mod > (nominal >> 24) + (fraction == 0 ? 1 : 2))
            fail($sformatf("%s: moduli %0d to %0d", name, low_mod, high_mod));
        if (!word_fractional || !active)
            fail($sformatf("%s: fractional %b, active %b while spreading", name, word_fractional, active));
        cases++;
    endtask

    task automatic check_depth(input string name, input int n_int, input longint total,
                               input int half, input longint least);
        real nominal, mean;
        nominal = real'(n_int) * real'(ONE);
        mean    = real'(total) / (2.0 * half);
        if (mean - nominal * 0.9975 > 1.0 || mean - nominal * 0.9975 < -1.0)
            fail($sformatf("%s: mean %0.2f, N (1 - 0.0025) = %0.2f", name, mean, nominal * 0.9975));
        if (real'(least) - nominal * 0.995 > 2.0 || real'(least) - nominal * 0.995 < -2.0)
            fail($sformatf("%s: least %0d, 0.995 N = %0.2f", name, least, nominal * 0.995));
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        longint value, previous, sum;
        int     edges;

        #1 rstb = 1'b0;
        parked = 1'b1;
        #1 rstb = 1'b1;
        parked = 1'b0;
        if (mod !== 5'd16 || word !== {5'd16, 24'd0} || hold || active)
            fail("reset values");

        // integer word, fb slower and faster than ref
        fb_half = REF_PERIOD;
        send({5'd14, 24'd0}, 1'b0, '0, 13'd3906, 4'd0, 1'b0, 1'b0, 1'b0);
        repeat (3) @(posedge fb);
        #0.1;
        if (mod !== 5'd14 || word_fractional)
            fail($sformatf("integer word at fb = fref/2: mod %0d", mod));
        fb_half = REF_PERIOD / 3;
        send({5'd17, 24'd0}, 1'b0, '0, 13'd3906, 4'd0, 1'b0, 1'b0, 1'b0);
        repeat (3) @(posedge fb);
        #0.1;
        if (mod !== 5'd17)
            fail($sformatf("integer word at fb = 1.5 fref: mod %0d", mod));
        fb_half = REF_PERIOD / 2 * 1.013;
        cases++;

        // 0.5 % down-spread at N = 16.000 and 13.000 near 32 kHz: the mean
        // over a period is N (1 - 0.0025) within 1 LSB and the least 0.995 N
        // within 2 LSBs, for steps and half periods whose product is 0.005 N
        // to a few LSBs (the nominal 3906 cycles has no such step)
        spread_period("N = 16.000", 16, 0, 341, 3936, sum, value);
        check_depth("N = 16.000", 16, sum, 3936, value);
        spread_period("N = 13.000", 13, 0, 286, 3813, sum, value);
        check_depth("N = 13.000", 13, sum, 3813, value);
        spread_period("N = 16.000, 3906 cycles", 16, 0, 344, 3906, sum, value);
        spread_period("N = 14.3, short", 14, 5033165, 1000, 37, sum, value);

        // drain from partway up: back to N along the slope, then still
        send({5'd16, 24'd0}, 1'b0, 20'd344, 13'd3906, 4'd0, 1'b1, 1'b1, 1'b0);
        repeat (1000) @(posedge fb);
        send({5'd16, 24'd0}, 1'b0, 20'd344, 13'd3906, 4'd0, 1'b0, 1'b1, 1'b0);
        repeat (2) @(posedge fb);
        #0.1;
        previous = word;
        edges    = 0;
        while (active && edges < 5000) begin
            @(posedge fb);
            #0.1;
            value = word;
            if (value < previous)
                fail($sformatf("drain: word fell from %0d to %0d", previous, value));
            previous = value;
            edges++;
        end
        repeat (3) @(posedge fb);
        #0.1;
        if (active || word !== {5'd16, 24'd0} || edges > 1100)
            fail($sformatf("drain: active %b, word %h after %0d edges", active, word, edges));
        repeat (200) @(posedge fb);
        #0.1;
        if (word !== {5'd16, 24'd0} || mod !== 5'd16)
            fail("drain: spread started again");
        cases++;

        // a stop without drain clears the offset at once
        send({5'd16, 24'd0}, 1'b0, 20'd344, 13'd3906, 4'd0, 1'b1, 1'b1, 1'b0);
        repeat (500) @(posedge fb);
        send({5'd16, 24'd0}, 1'b0, 20'd344, 13'd3906, 4'd0, 1'b0, 1'b0, 1'b0);
        repeat (3) @(posedge fb);
        #0.1;
        if (word !== {5'd16, 24'd0} || active)
            fail($sformatf("stop: word %h, active %b", word, active));
        cases++;

        // wake hold: N_int less the trim until the divider stops and is
        // parked, then the MASH runs from zero on the first fb edge after wake
        send({5'd16, 24'd2097152}, 1'b1, '0, 13'd3906, 4'd3, 1'b0, 1'b0, 1'b0);
        repeat (100) @(posedge fb);
        send({5'd16, 24'd2097152}, 1'b1, '0, 13'd3906, 4'd3, 1'b0, 1'b0, 1'b1);
        repeat (2) @(posedge fb);
        #0.1;
        if (!hold || mod !== 5'd13)
            fail($sformatf("armed: hold %b, mod %0d", hold, mod));
        @(negedge fb);
        fb_on = 1'b0;
        #3;
        if (!hold || mod !== 5'd13)
            fail($sformatf("stopped: hold %b, mod %0d", hold, mod));
        #4 parked = 1'b1;
        #0.1;
        if (hold || mod !== 5'd13)
            fail($sformatf("parked: hold %b, mod %0d", hold, mod));
        #100 parked = 1'b0;
        #2 fb_on = 1'b1;
        @(posedge fb);
        #0.1;
        if (mod !== 5'd16)
            fail($sformatf("first modulus after wake %0d, expected 16", mod));
        sum = 16;
        for (int k = 2; k <= 64; k++) begin
            @(posedge fb);
            #0.1;
            sum += mod;
            if (sum * 8 - k * 129 > 7 || sum * 8 - k * 129 < -7)
                fail($sformatf("after wake: sum %0d over %0d cycles", sum, k));
        end
        cases++;

        // the trim stops at the shortest modulus
        send({5'd9, 24'd0}, 1'b0, '0, 13'd3906, 4'd5, 1'b0, 1'b0, 1'b1);
        repeat (2) @(posedge fb);
        #0.1;
        if (mod !== 5'd8)
            fail($sformatf("trim below 8: mod %0d", mod));
        parked = 1'b1;
        #1 parked = 1'b0;
        cases++;

        verdict("spread_profile_tb");
    end

endmodule
