// ----------------------------------------------------------------------------
// lock_detect_tb.sv   self-checking testbench of the lock detector
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lock_detect_tb;

    localparam int  WIDTH        = 16;
    localparam real REF_PERIOD   = 4.0;
    localparam int  LOCK_CYCLES  = 1024;
    localparam int  WINDOW       = 256;
    localparam real RING_STEP_PS = 250.0;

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
    // Edge n falls at start + n period plus a displacement, so a period and a
    // phase can be set exactly. period can be changed while fb runs, from the
    // edge after, and skip drops the next edge. The displacement is the sum of
    // a uniform jitter of +-jitter_ps, whole steps of step_ps up to +-steps
    // (the modulator's phase in ring periods) and a triangle of +-wander_ps
    // over wander_cycles edges (the loop following the spread profile).
    real    period        = REF_PERIOD;
    real    start         = 0.0;
    real    jitter_ps     = 0.0;
    real    step_ps       = 0.0;
    int     steps         = 0;
    real    wander_ps     = 0.0;
    int     wander_cycles = 7812;
    real    next_edge;
    longint index         = 0;
    bit     fb_on         = 1'b0;
    bit     skip          = 1'b0;

    // lag of each edge behind the reference edge it belongs to, against the
    // lag held in lock: the first edge half a period away without the
    // displacement, and the first a whole period away with it
    real origin, lock_lag, half_time, slip_time;

    function automatic real displacement(input longint n);
        real place, total;
        total = 0.0;
        if (jitter_ps != 0.0)
            total += (real'($urandom(seed) % 2001) / 1000.0 - 1.0) * jitter_ps / 1000.0;
        if (steps != 0)
            total += real'(int'($urandom(seed) % (2 * steps + 1)) - steps) * step_ps / 1000.0;
        if (wander_ps != 0.0) begin
            place  = real'(n % wander_cycles) / real'(wander_cycles);
            total += (4.0 * (place < 0.5 ? place : 1.0 - place) - 1.0) * wander_ps / 1000.0;
        end
        return total;
    endfunction

    always begin
        if (!fb_on)
            @(fb_on);
        else begin
            start = start + period;
            if (skip) begin
                start = start + period;
                skip  = 1'b0;
            end
            next_edge = start + displacement(index);
            track_slip(start - origin - (index + 1) * REF_PERIOD, next_edge - origin - (index + 1) * REF_PERIOD);
            #(next_edge - $realtime) fb = 1'b1;
            #(period / 4.0)          fb = 1'b0;
            index++;
        end
    end

    task automatic track_slip(input real mean_lag, input real lag);
        if (half_time < 0.0 && (mean_lag - lock_lag >= REF_PERIOD / 2.0 || lock_lag - mean_lag >= REF_PERIOD / 2.0))
            half_time = next_edge;
        if (slip_time < 0.0 && (lag - lock_lag >= REF_PERIOD || lock_lag - lag >= REF_PERIOD))
            slip_time = next_edge;
    endtask

    // ---------------------------------------------------------------- helpers
    `include "tb_checks.svh"

    task automatic restart(input real fb_period, input real phase, input real jitter);
        fb_on = 1'b0;
        run   = 1'b0;
        repeat (2) @(posedge ref_clk);
        @(negedge ref_clk);
        rstb = 1'b0;
        @(negedge ref_clk);
        rstb = 1'b1;
        @(posedge ref_clk);
        period    = fb_period;
        jitter_ps = jitter;
        origin    = $realtime;
        start     = $realtime + phase;
        lock_lag  = phase;
        half_time = -1.0;
        slip_time = -1.0;
        index     = 0;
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

    // The modulator's steps and the spread profile's wander, set before a restart
    task automatic dither(input int new_steps, input real new_wander_ps);
        steps     = new_steps;
        step_ps   = RING_STEP_PS;
        wander_ps = new_wander_ps;
    endtask

    // lost must pulse once, not before the phase has moved half a period and
    // within a window of the first edge a whole period from its lag in lock
    task automatic expect_loss(input string name);
        real loss_time;
        loss_time = -1.0;
        for (int k = 0; k < 4 * WINDOW; k++) begin
            @(posedge ref_clk);
            #0.1;
            if (lost) begin
                loss_time = $realtime;
                break;
            end
        end
        if (loss_time < 0.0) begin
            fail($sformatf("%s: no loss", name));
            return;
        end
        if (half_time < 0.0 || loss_time < half_time)
            fail($sformatf("%s: loss before the phase moved half a period", name));
        else if (slip_time >= 0.0 && loss_time - slip_time > WINDOW * REF_PERIOD)
            fail($sformatf("%s: loss %0.0f cycles after the first slip", name, (loss_time - slip_time) / REF_PERIOD));
        @(posedge ref_clk);
        #0.1;
        if (lost || locked)
            fail($sformatf("%s: lost is not a single pulse, or locked stayed high", name));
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
        int  cycles, base_high, base_low;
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

        // loss without dither: the reads hold one value in lock, so both
        // neighbours stay allowed and the loss comes within two slips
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

        // in lock with the modulator's steps of one ring period up to +-1 and
        // +-4, and the spread profile's wander, on either side of the edge
        for (int place = -1; place <= 1; place++)
            for (int size = 1; size <= 4; size += 3) begin
                dither(size, 300.0);
                restart(REF_PERIOD, place * 0.2, 0.0);
                wait_lock(4 * LOCK_CYCLES, cycles);
                if (cycles < LOCK_CYCLES || cycles > LOCK_CYCLES + 2)
                    fail($sformatf("steps of +-%0d, wander: lock after %0d cycles", size, cycles));
                watch($sformatf("steps of +-%0d at %0.1f ns, wander", size, place * 0.2), 200, 1'b1);
            end

        // one missing fb edge, caught within a window whichever pair the
        // base fell on
        base_high = 0;
        base_low  = 0;
        for (int place = -2; place <= 2; place++)
            for (int size = 1; size <= 4; size += 3)
                if (place != 0) begin
                    dither(size, 0.0);
                    restart(REF_PERIOD, place * 0.1, 0.0);
                    wait_lock(4 * LOCK_CYCLES, cycles);
                    if (cycles < 0)
                        fail("missing edge: no lock");
                    if (dut.seen_low && !dut.seen_high)
                        base_high++;
                    if (dut.seen_high && !dut.seen_low)
                        base_low++;
                    skip = 1'b1;
                    expect_loss($sformatf("missing edge at %0.1f ns, steps of +-%0d", place * 0.1, size));
                end
        if (base_high == 0 || base_low == 0)
            fail($sformatf("missing edge: base high %0d times and low %0d times", base_high, base_low));

        // a slip of 1 in 400 either way after lock, with steps of +-1
        for (int place = -1; place <= 1; place += 2) begin
            dither(1, 0.0);
            restart(REF_PERIOD, place * 0.1, 0.0);
            wait_lock(4 * LOCK_CYCLES, cycles);
            if (cycles < 0)
                fail("slow by 1 in 400: no lock");
            period = REF_PERIOD + slip;
            expect_loss($sformatf("slow by 1 in 400 at %0.1f ns", place * 0.1));
            restart(REF_PERIOD, place * 0.1, 0.0);
            wait_lock(4 * LOCK_CYCLES, cycles);
            if (cycles < 0)
                fail("fast by 1 in 400: no lock");
            period = REF_PERIOD - slip;
            expect_loss($sformatf("fast by 1 in 400 at %0.1f ns", place * 0.1));
        end

        fb_on = 1'b0;
        verdict("lock_detect_tb");
    end

endmodule
