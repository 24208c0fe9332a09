// ----------------------------------------------------------------------------
// mash_tb.sv   self-checking testbench of the MASH modulator
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module mash_tb;

    localparam logic [4:0] RESET_INT      = 5'd16;
    localparam longint     ONE            = 64'd1 << 24;
    localparam int         INTEGER_CYCLES = 64;
    localparam int         IDLE_CYCLES    = 4;
    localparam int         REPORT_LIMIT   = 10;
    localparam int         RUN_IN_CYCLES  = 37;
    localparam int         HOLD_CYCLES    = 3;

    logic        fb = 1'b0;
    logic        rstb;
    logic        load;
    logic        fractional;
    logic [28:0] ratio;
    logic        hold = 1'b0;
    logic [4:0]  hold_mod;
    logic [4:0]  mod;

    int     failures = 0;
    int     seed     = 1;
    int     cases    = 0;
    longint cycles   = 0;

    mash #(.RESET_INT(RESET_INT)) dut (
        .fb         (fb),
        .rstb       (rstb),
        .load       (load),
        .fractional (fractional),
        .ratio      (ratio),
        .hold       (hold),
        .hold_mod   (hold_mod),
        .mod        (mod)
    );

    always #2 fb = ~fb;

    // ---------------------------------------------------------------- helpers
    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("  %s", message);
    endtask

    task automatic verdict();
        if (cases == 0)
            fail("no cases read");
        if (failures == 0) begin
            $display("PASS mash_tb: %0d cases, %0d fractional cycles", cases, cycles);
            $finish(0);
        end
        $display("FAIL mash_tb: %0d failures, %0d cases read", failures, cases);
        $fatal(1);
    endtask

    task automatic abandon(input string message);
        fail(message);
        verdict();
    endtask

    // Inputs other than the loaded word are randomised so that a word taken
    // without load shows up as a range or mean error.
    task automatic scramble();
        ratio      = $random(seed);
        fractional = $random(seed);
    endtask

    // ---------------------------------------------------------------- reset
    task automatic reset_test();
        rstb       = 1'b0;
        load       = 1'bx;
        fractional = 1'bx;
        ratio      = 'x;
        #1;
        if (mod !== RESET_INT)
            fail($sformatf("reset with fb stopped: mod = %b", mod));

        repeat (3) begin
            @(negedge fb);
            if (mod !== RESET_INT)
                fail($sformatf("reset with fb running: mod = %b", mod));
        end
    endtask

    // ---------------------------------------------------------------- one word
    // From reset, the error of the summed output of a MASH 1-1 against
    // K(N_int + F/2^24) is -(acc2[K] - acc2[K-1])/2^24, inside (-1, 1), so it
    // is zero whenever K F is a multiple of 2^24. Its running sum is
    // -acc2[K]/2^24, inside (-1, 0], which a first-order modulator misses.
    // With via_hold the sequence starts instead from a hold after a run-in,
    // and must be the same as from reset.
    task automatic run_case(input int line, input int n_int, input int fraction, input longint count,
                            input bit via_hold);
        longint sum, error, second;
        logic [4:0] low, high, held;

        low  = n_int - 1;
        high = n_int + 2;

        // reset, then idle with the word lines scrambled
        @(negedge fb);
        rstb  = 1'b0;
        load  = 1'bx;
        ratio = 'x;
        @(negedge fb);
        rstb = 1'b1;
        load = 1'b0;
        repeat (IDLE_CYCLES) begin
            scramble();
            @(negedge fb);
            if (mod !== RESET_INT)
                fail($sformatf("line %0d: mod %b before load, word taken without load", line, mod));
        end

        // load in fractional mode
        load       = 1'b1;
        ratio      = {n_int[4:0], fraction[23:0]};
        fractional = 1'b1;
        @(negedge fb);
        load = 1'b0;

        // run-in, then hold at a modulus of its own
        if (via_hold) begin
            repeat (RUN_IN_CYCLES) begin
                scramble();
                @(negedge fb);
            end
            held     = n_int - 3;
            hold     = 1'b1;
            hold_mod = held;
            repeat (HOLD_CYCLES) begin
                scramble();
                @(negedge fb);
                if (mod !== held)
                    fail($sformatf("line %0d: mod %b under hold, not %0d", line, mod, held));
            end
            hold     = 1'b0;
            hold_mod = 'x;
        end

        // fractional sequence from reset or hold
        sum    = 0;
        error  = 0;
        second = 0;
        for (longint k = 1; k <= count; k++) begin
            scramble();
            @(negedge fb);
            if ($isunknown(mod)) begin
                fail($sformatf("line %0d: mod %b unknown at cycle %0d", line, mod, k));
                break;
            end
            if (mod < low || mod > high)
                fail($sformatf("line %0d: mod %0d outside %0d..%0d at cycle %0d", line, mod, low, high, k));
            sum   += mod;
            error  = sum * ONE - k * (n_int * ONE + fraction);
            if (error <= -ONE || error >= ONE)
                fail($sformatf("line %0d: sum error %0.6f at cycle %0d, bound is 1", line,
                               real'(error) / real'(ONE), k));
            second += error;
            if (second <= -ONE || second > 0)
                fail($sformatf("line %0d: second sum %0.6f at cycle %0d, bound is (-1, 0]", line,
                               real'(second) / real'(ONE), k));
        end
        if ((count * fraction) % ONE == 0 && error != 0)
            fail($sformatf("line %0d: sum over %0d cycles off by %0.6f, must be exact", line, count,
                           real'(error) / real'(ONE)));
        cycles += count;

        // integer mode with the same word
        load       = 1'b1;
        ratio      = {n_int[4:0], fraction[23:0]};
        fractional = 1'b0;
        @(negedge fb);
        load = 1'b0;
        repeat (INTEGER_CYCLES) begin
            scramble();
            @(negedge fb);
            if (mod !== n_int[4:0])
                fail($sformatf("line %0d: integer mode gives %b, not %0d", line, mod, n_int));
        end
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        string  path, text, extra;
        int     file, line, fields, n_int, fraction;
        longint count;

        reset_test();

        if (!$value$plusargs("cases=%s", path))
            path = "tests/cases/mash_words.txt";
        file = $fopen(path, "r");
        if (file == 0)
            abandon($sformatf("cannot open case file %s", path));

        line = 0;
        while (!$feof(file)) begin
            text = "";
            line++;
            if ($fgets(text, file) == 0) begin
                if ($feof(file))
                    break;
                abandon($sformatf("%s line %0d unreadable", path, line));
            end
            if (text.len() == 0 || text[0] == "#" || text[0] == "\n")
                continue;
            extra  = "";
            fields = $sscanf(text, "%d %d %d %s", n_int, fraction, count, extra);
            if (fields != 3)
                abandon($sformatf("%s line %0d unreadable: %s", path, line, text));
            if (n_int < 9 || n_int > 29 || fraction < 0 || fraction >= ONE || count < 1)
                abandon($sformatf("%s line %0d out of range: %s", path, line, text));
            run_case(line, n_int, fraction, count, 1'b0);
            run_case(line, n_int, fraction, count, 1'b1);
            cases++;
        end
        $fclose(file);
        verdict();
    end

endmodule
