// ----------------------------------------------------------------------------
// lock_detect_tb.sv   self-checking testbench of the lock detector
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lock_detect_tb;

    localparam int  WIDTH        = 16;
    localparam real REF_PERIOD   = 4.0;
    localparam int  LOCK_CYCLES  = 1024;

    logic             ref_clk = 1'b0;
    logic             fb      = 1'b0;
    logic             rstb    = 1'b1;
    logic             run     = 1'b0;
    logic [WIDTH-1:0] count;
    logic             locked, lost;

    int  seed     = 7;

    fb_counter #(.WIDTH(WIDTH)) counter (
        .fb       (fb),
        .fb_rstb  (rstb),
        .ref_clk  (ref_clk),
        .ref_rstb (rstb),
        .count    (count)
    );

    lock_detect #(.WIDTH(WIDTH)) dut (
        .clk    (ref_clk),
        .rstb   (rstb),
        .run    (run),
        .count  (count),
        .locked (locked),
        .lost   (lost)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // ---------------------------------------------------------------- fb
    // Edge n falls at start + n period + jitter, jitter uniform in
    // +-jitter_ps, so a period and a phase can be set exactly. period can be
    // changed while fb runs, from the edge after.
    real    period    = REF_PERIOD;
    real    start     = 0.0;
    real    jitter_ps = 0.0;
    real    next_edge;
    longint index     = 0;
    bit     fb_on     = 1'b0;

    always begin
        if (!fb_on)
            @(fb_on);
        else begin
            start     = start + period;
            next_edge = start + (jitter_ps == 0.0 ? 0.0 :
                                 (real'($urandom(seed) % 2001) / 1000.0 - 1.0) * jitter_ps / 1000.0);
            #(next_edge - $realtime) fb = 1'b1;
            #(period / 4.0)          fb = 1'b0;
            index++;
        end
    end

    // ---------------------------------------------------------------- helpers
    `include "tb_checks.svh"

    task automatic restart(input real fb_period, input real phase, input real jitter);
        fb_on = 1'b0;
        run   = 1'b0;
        @(negedge ref_clk);
        rstb = 1'b0;
        @(negedge ref_clk);
        rstb = 1'b1;
        @(posedge ref_clk);
        period    = fb_period;
        jitter_ps = jitter;
        start     = $realtime + phase;
        fb_on     = 1'b1;
        repeat (8) @(posedge ref_clk);
        @(negedge ref_clk);
        run = 1'b1;
        cases++;
    endtask

    // cycles from now until locked, or -1 within limit
    task automatic wait_lock(input int limit, output int cycles);
        cycles = -1;
        for (int k = 0; k < limit; k++) begin
            @(posedge ref_clk);
            #0.1;
            if (locked) begin
                cycles = k + 1;
                break;
            end
        end
    endtask

    // locked must stay as wanted, and lost low, over a number of windows
    task automatic watch(input string name, input int windows, input bit want_locked);
        for (int k = 0; k < windows * 256; k++) begin
            @(posedge ref_clk);
            #0.1;
            if (locked !== want_locked || lost) begin
                fail($sformatf("%s: locked %b, lost %b after %0d cycles", name, locked, lost, k));
                break;
            end
        end
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        int  cycles;
        real slip;

        slip = REF_PERIOD / 400.0;

        // in lock, edges on the ref edges: four windows exactly, then held
        restart(REF_PERIOD, 0.0, 0.0);
        wait_lock(4 * LOCK_CYCLES, cycles);
        if (cycles < LOCK_CYCLES || cycles > LOCK_CYCLES + 2)
            fail($sformatf("edges on ref: lock after %0d cycles, expected %0d", cycles, LOCK_CYCLES));
        watch("edges on ref", 200, 1'b1);

        // in lock with MASH-like phase steps of up to 500 ps either way
        restart(REF_PERIOD, 0.0, 500.0);
        wait_lock(4 * LOCK_CYCLES, cycles);
        if (cycles < LOCK_CYCLES || cycles > LOCK_CYCLES + 2)
            fail($sformatf("jittered: lock after %0d cycles", cycles));
        watch("jittered", 200, 1'b1);

        // slipping one cycle in 400, slow and fast, at several phases
        for (int phase = 0; phase < 4; phase++) begin
            restart(REF_PERIOD + slip, phase * 1.0 + 0.3, 0.0);
            watch("slow by 1 in 400", 60, 1'b0);
            restart(REF_PERIOD - slip, phase * 1.0 + 0.3, 0.0);
            watch("fast by 1 in 400", 60, 1'b0);
        end

        // and with jitter on top
        restart(REF_PERIOD + slip, 0.0, 500.0);
        watch("slow by 1 in 400, jittered", 60, 1'b0);

        // loss: lock, then slip; lost within two slips and one cycle, once
        restart(REF_PERIOD, 1.1, 0.0);
        wait_lock(4 * LOCK_CYCLES, cycles);
        if (cycles < 0)
            fail("loss case: no lock");
        period = REF_PERIOD + slip;
        cycles = -1;
        for (int k = 0; k < 1000; k++) begin
            @(posedge ref_clk);
            #0.1;
            if (lost) begin
                cycles = k;
                break;
            end
        end
        if (cycles < 0 || cycles > 2 * 400 + 8)
            fail($sformatf("slip after lock: loss after %0d cycles", cycles));
        @(posedge ref_clk);
        #0.1;
        if (lost || locked)
            fail("lost is not a single pulse, or locked stayed high");

        // run low clears lock at once
        period = REF_PERIOD;
        wait_lock(8 * LOCK_CYCLES, cycles);
        @(negedge ref_clk);
        run = 1'b0;
        @(posedge ref_clk);
        #0.1;
        if (locked || lost)
            fail("run low: still locked");

        fb_on = 1'b0;
        verdict("lock_detect_tb");
    end

endmodule
