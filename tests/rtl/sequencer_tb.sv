// ----------------------------------------------------------------------------
// sequencer_tb.sv   self-checking testbench of the sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;

    localparam int BIAS_CYCLES           = 8;
    localparam int LOCK_WAIT_CYCLES      = 64;
    localparam int SEARCH_ATTEMPTS       = 3;
    localparam int TRACK_INTERVAL        = 32;
    localparam int VSET_SETTLE           = 4;
    localparam int STEP_SETTLE_CYCLES    = 16;
    localparam int STANDBY_SETTLE_CYCLES = 16;
    localparam int ARM_CYCLES            = 4;
    localparam int SEARCH_CYCLES         = 20;
    localparam int MEASURE_CYCLES        = 12;
    localparam int DRAIN_CYCLES          = 20;

    localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, SEARCH = 4'd2, LOCK_WAIT = 4'd3, LOCKED = 4'd4,
                           TRACK = 4'd5, SPREAD_STOP = 4'd6, FILTER_CODE = 4'd7, PARK = 4'd8,
                           STANDBY = 4'd9, FAILED = 4'd10;

    logic clk = 1'b0, rstb = 1'b1;

    // control and words
    logic        enable = 1'b0, standby = 1'b0, fractional = 1'b1, spread_en = 1'b1;
    logic        track_en = 1'b0, recalibrate = 1'b0;
    logic [28:0] ratio       = {5'd16, 24'd0};
    logic [19:0] spread_step = 20'd344;
    logic [12:0] half_period = 13'd3906;
    logic [3:0]  wake_trim   = 4'd5, icp_code = 4'd8, icp;
    logic [7:0]  upper_code  = 8'd180, lower_code = 8'd80, band_step = 8'd20, mid_code = 8'd130;
    logic [7:0]  up_bound = 8'd24, down_bound = 8'd14, carry_up_bound = 8'd44, carry_down_bound = 8'd36;
    logic [7:0]  down_start = 8'd18, preset_cycles = 8'd8;
    logic [3:0]  carry_bit = 4'd7, up_guard = 4'd2, down_guard = 4'd3, pull = 4'd8;
    logic [3:0]  halving_cycles = 4'd2, lead_cycles = 4'd1;

    logic [7:0]  band = 8'd0;
    logic        search_start, search_run, step_up, step_down;
    logic        search_done = 1'b0, search_outside = 1'b0, search_miss = 1'b0;
    logic        lock_run, lock_found = 1'b0, lock_lost = 1'b0;
    logic        comparator_enable, measure, compare, comparator_done = 1'b0, c1_above = 1'b0;
    logic [7:0]  compare_code, idle_code, comparator_result = 8'd0;
    logic        word_toggle, word_fractional, word_run, word_drain, word_arm;
    logic [28:0] word_ratio;
    logic [19:0] word_step;
    logic [12:0] word_half_period;
    logic [3:0]  word_trim;
    logic        word_ack = 1'b0, profile_active, parked;
    logic        bias_en, vset_en, dco_en, divider_rstb, pump_en, preset, buffer_en, dcc_en;
    logic        locked, alarm;
    logic [3:0]  state_code;
    logic        calibration_failed, track_bottom, track_top, lock_lost_seen;
    logic [7:0]  filter_code, learned_step, learned_down;
    logic [15:0] steps_taken;

    sequencer #(
        .BIAS_CYCLES           (BIAS_CYCLES),
        .LOCK_WAIT_CYCLES      (LOCK_WAIT_CYCLES),
        .SEARCH_ATTEMPTS       (SEARCH_ATTEMPTS),
        .TRACK_INTERVAL        (TRACK_INTERVAL),
        .VSET_SETTLE           (VSET_SETTLE),
        .STEP_SETTLE_CYCLES    (STEP_SETTLE_CYCLES),
        .STANDBY_SETTLE_CYCLES (STANDBY_SETTLE_CYCLES),
        .ARM_CYCLES            (ARM_CYCLES)
    ) dut (.*);

    always #2 clk = ~clk;

    `include "tb_checks.svh"

    // ---------------------------------------------------------------- band search stand-in
    // outcome: 0 found, 1 outside, 2 miss
    int         search_outcome = 0, searches = 0, search_left = 0;
    logic [7:0] found_band = 8'd100;
    bit         search_pending = 1'b0;

    always @(posedge clk) begin
        search_done    <= 1'b0;
        search_outside <= 1'b0;
        search_miss    <= 1'b0;
        if (search_start) begin
            search_pending <= 1'b1;
            search_left    <= SEARCH_CYCLES;
            searches       <= searches + 1;
        end else if (search_pending && !search_run)
            search_pending <= 1'b0;
        else if (search_pending) begin
            if (search_left == 0) begin
                search_done    <= 1'b1;
                search_outside <= search_outcome == 1;
                search_miss    <= search_outcome == 2;
                search_pending <= 1'b0;
                band           <= found_band;
            end else
                search_left <= search_left - 1;
        end
        if (step_up)
            band <= band + 1'b1;
        if (step_down)
            band <= band - 1'b1;
    end

    // ---------------------------------------------------------------- lock stand-in
    bit want_lock = 1'b0;

    always @(posedge clk)
        lock_found <= lock_run && want_lock;

    task automatic lose_lock();
        @(negedge clk);
        lock_lost = 1'b1;
        want_lock = 1'b0;
        @(negedge clk);
        lock_lost = 1'b0;
    endtask

    // ---------------------------------------------------------------- comparator stand-in
    // C1 in vset codes. A measure returns it rounded, a compare says whether
    // it lies above the code.
    real c1 = 130.0;
    int  measures = 0, compares = 0, comparator_left = 0, cycle = 0;
    bit  comparator_busy = 1'b0, measuring = 1'b0;
    logic [7:0] compared_code;
    int  measure_start[$], measure_end[$];

    always @(posedge clk)
        cycle++;

    always @(posedge clk) begin
        comparator_done <= 1'b0;
        if (!comparator_enable)
            comparator_busy <= 1'b0;
        else if (!comparator_busy && measure) begin
            comparator_busy <= 1'b1;
            measuring       <= 1'b1;
            comparator_left <= MEASURE_CYCLES;
            measures        <= measures + 1;
            measure_start.push_back(cycle);
        end else if (!comparator_busy && compare) begin
            comparator_busy <= 1'b1;
            measuring       <= 1'b0;
            compared_code   <= compare_code;
            comparator_left <= 3;
            compares        <= compares + 1;
        end else if (comparator_busy) begin
            if (comparator_left == 0) begin
                comparator_busy <= 1'b0;
                comparator_done <= 1'b1;
                if (measuring) begin
                    comparator_result <= 8'($rtoi(c1 + 0.5));
                    measure_end.push_back(cycle);
                end else
                    c1_above <= c1 > compared_code;
            end else
                comparator_left <= comparator_left - 1;
        end
    end

    // ---------------------------------------------------------------- fb domain stand-in
    // The word is taken three cycles after its toggle while the divider runs.
    // The profile stays active for DRAIN_CYCLES after a drain.
    logic [2:0] toggle_delay = '0;
    bit         taken_run = 1'b0, taken_arm = 1'b0;
    int         drain_left = 0, words = 0;

    always @(posedge clk) begin
        toggle_delay <= {toggle_delay[1:0], word_toggle};
        if (divider_rstb && toggle_delay[2] != word_ack) begin
            word_ack  <= toggle_delay[2];
            taken_run <= word_run;
            taken_arm <= word_arm;
            words     <= words + 1;
            if (taken_run && !word_run)
                drain_left <= word_drain ? DRAIN_CYCLES : 0;
        end else if (drain_left > 0)
            drain_left <= drain_left - 1;
    end

    assign profile_active = taken_run || drain_left > 0;

    // ---------------------------------------------------------------- rules on every cycle
    logic last_buffer = 1'b0, last_preset = 1'b1, last_dco = 1'b0, last_divider = 1'b0;
    logic last_parked = 1'b1;
    logic [7:0] last_band = 8'd0;
    bit   gate_held = 1'b0;

    always @(posedge clk) begin
        #0.1;
        if (rstb) begin
            // $isunknown of a concatenation is always 1 in Icarus 13
            if ((^{bias_en, vset_en, dco_en, divider_rstb, pump_en, preset, buffer_en,
                   dcc_en, locked, alarm, state_code}) === 1'bx)
                fail($sformatf("unknown output at %0t", $time));
            if (dcc_en !== buffer_en)
                fail($sformatf("dcc_en %b with buffer_en %b at %0t", dcc_en, buffer_en, $time));
            if (last_dco && !dco_en && last_buffer)
                fail($sformatf("ring stopped with the gate open at %0t", $time));
            if (!last_preset && preset && last_buffer && state_code == SEARCH)
                fail($sformatf("preset rose as the gate closed at %0t", $time));
            if (locked && !buffer_en)
                fail($sformatf("locked with the gate closed at %0t", $time));
            if (parked && (divider_rstb || last_divider))
                fail($sformatf("parked within a cycle of the divider running at %0t", $time));
            if (!parked && !divider_rstb && !last_divider && state_code != OFF)
                fail($sformatf("divider stopped and not parked at %0t", $time));
            if (divider_rstb && !last_divider && !last_parked)
                fail($sformatf("divider released without a parked cycle at %0t", $time));
            if (alarm !== (calibration_failed || track_top || track_bottom))
                fail($sformatf("alarm %b against its flags at %0t", alarm, $time));
            if (pump_en && preset && state_code != TRACK)
                fail($sformatf("pump on into the preset at %0t", $time));

            // a step up moves the filter first, a step down moves both at once
            if (state_code == TRACK && band > last_band && !(last_preset && preset))
                fail($sformatf("band stepped up before the preset at %0t", $time));
            if (state_code == TRACK && band < last_band && !preset)
                fail($sformatf("band stepped down without the preset at %0t", $time));

            // from a search start until lock the gate stays closed
            if (search_start)
                gate_held = 1'b1;
            if (locked)
                gate_held = 1'b0;
            if (gate_held && buffer_en)
                fail($sformatf("gate open between a search and lock at %0t", $time));
        end
        last_buffer  = buffer_en;
        last_preset  = preset;
        last_dco     = dco_en;
        last_divider = divider_rstb;
        last_parked  = parked;
        last_band    = band;
    end

    // ---------------------------------------------------------------- helpers
    task automatic wait_state(input string name, input logic [3:0] want, input int limit);
        int k;
        for (k = 0; k < limit && state_code !== want; k++)
            @(posedge clk);
        #0.2;
        if (state_code !== want)
            fail($sformatf("%s: state %0d, expected %0d after %0d cycles", name, state_code, want, limit));
        cases++;
    endtask

    task automatic expect_outputs(input string name, input logic [9:0] want);
        // bias vset dco divider pump preset buffer dcc locked alarm
        logic [9:0] got;
        got = {bias_en, vset_en, dco_en, divider_rstb, pump_en, preset, buffer_en, dcc_en, locked, alarm};
        if (got !== want)
            fail($sformatf("%s: outputs %b, expected %b", name, got, want));
    endtask

    // From the step's first edge: the band moves lead edges after the preset
    // rises (0 for a step down, on the same edge), the preset holds
    // preset_cycles after the band, and idle_code takes the levels given.
    task automatic expect_step(input string name, input int lead, input logic [7:0] new_band,
                               input logic [7:0] first, input logic [7:0] second, input logic [7:0] third);
        int k, waited;
        logic [7:0] old_band, levels[3];

        levels   = '{first, second, third};
        old_band = band;
        for (waited = 0; waited < VSET_SETTLE + 4 && !preset; waited++) begin
            @(posedge clk);
            #0.1;
            if (band !== old_band && !preset)
                fail($sformatf("%s: band moved before the preset", name));
        end
        if (idle_code !== levels[0])
            fail($sformatf("%s: neutral point %0d, expected %0d", name, idle_code, levels[0]));
        for (k = 0; k < lead && band === old_band; k++) begin
            @(posedge clk);
            #0.1;
        end
        if (band !== new_band || k != lead)
            fail($sformatf("%s: band %0d after %0d edges, expected %0d after %0d", name, band, k, new_band, lead));
        @(posedge clk);
        @(posedge clk);
        #0.1;
        for (k = 1; k < 3; k++) begin
            repeat (int'(halving_cycles)) @(posedge clk);
            #0.1;
            if (idle_code !== levels[k])
                fail($sformatf("%s: level %0d is %0d, expected %0d", name, k, idle_code, levels[k]));
        end
        wait (!preset);
        cases++;
    endtask

    // From the preset's release the pump runs at the first code for half the
    // settle and the second for the other half, then at its own code.
    task automatic expect_recovery(input string name, input logic [3:0] first, input logic [3:0] second);
        #0.1;
        if (icp !== first)
            fail($sformatf("%s: pump code %0d as the preset lets go, expected %0d", name, icp, first));
        repeat (STEP_SETTLE_CYCLES / 2 - 1) @(posedge clk);
        #0.1;
        if (icp !== first)
            fail($sformatf("%s: pump code %0d at the end of the first half", name, icp));
        @(posedge clk);
        #0.1;
        if (icp !== second)
            fail($sformatf("%s: pump code %0d in the second half, expected %0d", name, icp, second));
        repeat (STEP_SETTLE_CYCLES / 2) @(posedge clk);
        #0.1;
        if (icp !== icp_code)
            fail($sformatf("%s: pump code %0d after the settle, expected %0d", name, icp, icp_code));
        cases++;
    endtask

    // the third measurement starts as long after the second as the second after the first
    task automatic expect_spacing(input string name);
        int n;
        n = measure_start.size();
        if (n < 3 || measure_end.size() < 3)
            fail($sformatf("%s: %0d measurements logged", name, n));
        else if (measure_start[n-1] - measure_end[n-2] != measure_start[n-2] - measure_end[n-3])
            fail($sformatf("%s: spacings %0d and %0d", name, measure_start[n-2] - measure_end[n-3],
                           measure_start[n-1] - measure_end[n-2]));
        cases++;
    endtask

    task automatic pulse_recalibrate();
        @(negedge clk);
        recalibrate = 1'b1;
        @(negedge clk);
        recalibrate = 1'b0;
    endtask

    task automatic start_up();
        want_lock      = 1'b0;
        search_outcome = 0;
        @(negedge clk);
        enable = 1'b1;
        wait_state("bias", BIAS, 3);
        expect_outputs("bias", 10'b11_0001_0000);
        if (idle_code !== mid_code)
            fail("vset not at the mid code for the search");
        wait_state("search", SEARCH, BIAS_CYCLES + 2);
        expect_outputs("search", 10'b11_1101_0000);
        if (word_run || word_drain)
            fail("spread on during the search");
        wait_state("lock wait", LOCK_WAIT, SEARCH_CYCLES + 4);
        expect_outputs("lock wait", 10'b11_1110_0000);
        want_lock = 1'b1;
        wait_state("locked", LOCKED, 4);
        expect_outputs("locked", 10'b11_1110_1110);
        if (icp !== icp_code)
            fail($sformatf("pump code %0d in lock, expected %0d", icp, icp_code));
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        int prior, taken;

        #1 rstb = 1'b0;
        #5 rstb = 1'b1;
        repeat (2) @(posedge clk);
        #0.1;
        expect_outputs("reset", 10'b00_0001_0000);
        if (state_code !== OFF)
            fail("not off after reset");

        // ------------------------------------------------------------ power-up and lock
        start_up();
        repeat (10) @(posedge clk);
        #0.1;
        if (!word_run || !word_drain || word_arm || word_ratio !== ratio || word_trim !== wake_trim)
            fail("spread word not sent in lock");

        // ------------------------------------------------------------ loss of lock
        prior = searches;
        lose_lock();
        #0.2;
        if (searches != prior + 1 || state_code !== SEARCH || buffer_en || !lock_lost_seen)
            fail("loss of lock does not restart the search");
        wait_state("relock wait", LOCK_WAIT, SEARCH_CYCLES + 4);
        want_lock = 1'b1;
        wait_state("relocked", LOCKED, 4);
        if (!lock_lost_seen)
            fail("lost-lock flag not kept");

        // ------------------------------------------------------------ tracking, step up
        // one check above the upper code, then a measurement above it too
        track_en = 1'b1;
        c1       = 190.0;
        band     = 8'd100;
        prior    = measures;
        taken    = compares;
        wait_state("step up", TRACK, 3 * TRACK_INTERVAL + MEASURE_CYCLES);
        if (compares != taken + 2 || measures != prior + 1)
            fail($sformatf("%0d compares and %0d measurements before a step", compares - taken, measures - prior));

        // 190 less min(24, 20 + 2) less a pull of ceil(22 x 8 / 64) = 3, which halves
        // every two cycles from the band's edge
        expect_step("step up", 1, 8'd101, 8'd165, 8'd167, 8'd168);
        expect_recovery("step up", 4'd2, 4'd4);
        c1 = 171.0;
        @(posedge comparator_done);
        c1 = 175.0;
        wait_state("back in lock", LOCKED, 4);
        wait (measures == prior + 3);
        @(posedge comparator_done);
        @(posedge clk);
        #0.2;
        // the drift of 4 codes between the second and third measurement is taken
        // out: 190 + 175 - 2 x 171 = 23, half way from 20
        if (learned_step !== 8'd22 || learned_down !== 8'd18 || steps_taken !== 16'd1)
            fail($sformatf("after a step of 23: learned %0d up, %0d down, steps %0d", learned_step, learned_down,
                           steps_taken));
        expect_spacing("step up");

        // one check beyond the window, one inside: no step
        c1 = 130.0;
        repeat (2 * TRACK_INTERVAL) @(posedge clk);
        c1    = 190.0;
        prior = compares;
        wait (compares == prior + 2);
        c1 = 130.0;
        repeat (3 * TRACK_INTERVAL) @(posedge clk);
        if (steps_taken !== 16'd1 || state_code !== LOCKED)
            fail("stepped on a single check");

        // ------------------------------------------------------------ step down
        // 60 plus max(14, 18 - 3): band and preset on one edge, no pull
        c1    = 60.0;
        prior = measures;
        wait_state("step down", TRACK, 3 * TRACK_INTERVAL + MEASURE_CYCLES);
        icp_code = 4'd2;
        expect_step("step down", 0, 8'd100, 8'd75, 8'd75, 8'd75);
        expect_recovery("step down with a low pump code", 4'd1, 4'd1);
        icp_code = 4'd8;
        c1 = 90.0;
        @(posedge comparator_done);
        c1 = 88.0;
        wait (measures == prior + 3);
        @(posedge comparator_done);
        @(posedge clk);
        #0.2;
        // 2 x 90 - 60 - 88 = 32, held to the up bound 24, half way from 18
        if (learned_step !== 8'd22 || learned_down !== 8'd21 || steps_taken !== 16'd2)
            fail($sformatf("after a step down: learned %0d up, %0d down", learned_step, learned_down));
        expect_spacing("step down");
        c1 = 130.0;

        // ------------------------------------------------------------ carries
        // 127 to 128 moves by the carry's own bound and teaches nothing; the lead
        // of two cycles keeps the preset two edges ahead of the band
        lead_cycles = 4'd2;
        band        = 8'd127;
        c1          = 190.0;
        prior       = measures;
        wait_state("carry up", TRACK, 3 * TRACK_INTERVAL + MEASURE_CYCLES);
        expect_step("carry up", 2, 8'd128, 8'd140, 8'd143, 8'd145);
        c1 = 150.0;
        wait (measures == prior + 3);
        @(posedge comparator_done);
        @(posedge clk);
        #0.2;
        if (learned_step !== 8'd22 || learned_down !== 8'd21)
            fail($sformatf("a carry changed the learned steps to %0d and %0d", learned_step, learned_down));
        lead_cycles = 4'd1;

        c1    = 60.0;
        prior = measures;
        wait_state("carry down", TRACK, 3 * TRACK_INTERVAL + MEASURE_CYCLES);
        expect_step("carry down", 0, 8'd127, 8'd96, 8'd96, 8'd96);
        c1 = 130.0;
        wait (measures == prior + 3);
        wait_state("after the carries", LOCKED, 4 * TRACK_INTERVAL);

        // the top band stops tracking and raises the alarm
        band = 8'd255;
        c1   = 200.0;
        repeat (3 * TRACK_INTERVAL + 2 * MEASURE_CYCLES) @(posedge clk);
        #0.1;
        if (!track_top || !alarm || band !== 8'd255 || state_code !== LOCKED || track_bottom)
            fail("top band: no flag, or a step");
        c1       = 130.0;
        track_en = 1'b0;

        // ------------------------------------------------------------ standby and wake
        prior = compares;
        @(negedge clk);
        standby = 1'b1;
        wait_state("spread stop", SPREAD_STOP, 3);
        repeat (4) @(posedge clk);
        if (!profile_active || word_run || !word_drain)
            fail("spread not draining");
        c1 = 97.0;
        wait_state("filter code", FILTER_CODE, DRAIN_CYCLES + STANDBY_SETTLE_CYCLES + 12);
        if (profile_active)
            fail("filter code taken while the profile was active");
        if (!locked || !buffer_en || !pump_en)
            fail("standby entry stopped the loop before the filter code");
        wait_state("park", PARK, MEASURE_CYCLES + VSET_SETTLE + 6);
        expect_outputs("park", 10'b11_1101_0001);
        if (filter_code !== 8'd97 || idle_code !== 8'd97)
            fail($sformatf("filter code %0d, vset %0d", filter_code, idle_code));
        wait_state("standby", STANDBY, ARM_CYCLES + 12);
        expect_outputs("standby", 10'b11_0001_0001);
        if (!taken_arm)
            fail("wake word not taken before the divider stopped");

        repeat (50) @(posedge clk);
        @(negedge clk);
        standby = 1'b0;
        @(posedge clk);
        #0.1;
        expect_outputs("wake", 10'b11_1110_1101);
        if (state_code !== LOCK_WAIT)
            fail("wake does not wait for lock");
        want_lock = 1'b1;
        wait_state("locked after wake", LOCKED, 4);
        repeat (8) @(posedge clk);
        if (taken_arm || !taken_run)
            fail("wake word or spread word not sent after wake");

        // standby dropped as the divider stops: parked first, then wake
        @(negedge clk);
        standby = 1'b1;
        wait_state("park again", PARK, DRAIN_CYCLES + STANDBY_SETTLE_CYCLES + MEASURE_CYCLES + 30);
        wait (divider_rstb == 1'b0);
        @(negedge clk);
        standby = 1'b0;
        want_lock = 1'b1;
        wait_state("locked after a short standby", LOCKED, 10);

        // ------------------------------------------------------------ failures
        // miss on every attempt
        search_outcome = 2;
        prior         = searches;
        pulse_recalibrate();
        if (track_top || alarm)
            fail("recalibrate leaves the tracking flag");
        wait_state("failed after misses", FAILED, SEARCH_ATTEMPTS * (SEARCH_CYCLES + 4));
        if (searches != prior + SEARCH_ATTEMPTS)
            fail($sformatf("%0d searches before failing, expected %0d", searches - prior, SEARCH_ATTEMPTS));
        repeat (2) @(posedge clk);
        #0.1;
        expect_outputs("failed", 10'b11_0001_0001);
        if (!calibration_failed)
            fail("calibration failed not set");

        // outside the bands fails at once
        search_outcome = 1;
        prior         = searches;
        pulse_recalibrate();
        #0.1;
        if (calibration_failed)
            fail("recalibrate leaves calibration failed");
        wait_state("failed outside", FAILED, SEARCH_CYCLES + 4);
        if (searches != prior + 1)
            fail("outside retried");

        // a lock wait that never locks retries, then fails
        search_outcome = 0;
        want_lock      = 1'b0;
        prior         = searches;
        pulse_recalibrate();
        wait_state("failed lock wait", FAILED, SEARCH_ATTEMPTS * (SEARCH_CYCLES + LOCK_WAIT_CYCLES + 6));
        if (searches != prior + SEARCH_ATTEMPTS)
            fail($sformatf("%0d lock-wait attempts", searches - prior));

        // ------------------------------------------------------------ power down from lock
        @(negedge clk);
        enable = 1'b0;
        @(negedge clk);
        enable = 1'b1;
        start_up();
        @(negedge clk);
        enable = 1'b0;
        @(posedge clk);
        #0.1;
        if (buffer_en || !dco_en)
            fail("power-down: gate and ring not in order");
        @(posedge clk);
        #0.1;
        expect_outputs("off", 10'b00_0001_0000);
        if (lock_lost_seen || steps_taken !== 16'd0 || calibration_failed)
            fail("power-down keeps the status flags");

        verdict("sequencer_tb");
    end

endmodule
