// ----------------------------------------------------------------------------
// sequencer.sv   start-up, calibration, lock, tracking and standby
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES           = 128,
    parameter int LOCK_WAIT_CYCLES      = 16384,
    parameter int SEARCH_ATTEMPTS       = 4,
    parameter int TRACK_INTERVAL        = 512,
    parameter int VSET_SETTLE           = 4,
    parameter int STEP_SETTLE_CYCLES    = 256,
    parameter int STANDBY_SETTLE_CYCLES = 512,
    parameter int ARM_CYCLES            = 4
) (
    input  logic        clk,
    input  logic        rstb,

    // control and words
    input  logic        enable,
    input  logic        standby,
    input  logic        fractional,
    input  logic        spread_en,
    input  logic        track_en,
    input  logic        recalibrate,
    input  logic [28:0] ratio,
    input  logic [19:0] spread_step,
    input  logic [12:0] half_period,
    input  logic [3:0]  wake_trim,
    input  logic [3:0]  icp_code,
    input  logic [7:0]  upper_code,
    input  logic [7:0]  lower_code,
    input  logic [7:0]  band_step,
    input  logic [7:0]  mid_code,
    input  logic [7:0]  up_bound,
    input  logic [7:0]  down_bound,
    input  logic [7:0]  carry_up_bound,
    input  logic [7:0]  carry_down_bound,
    input  logic [7:0]  down_start,
    input  logic [3:0]  carry_bit,
    input  logic [3:0]  up_guard,
    input  logic [3:0]  down_guard,
    input  logic [3:0]  pull,
    input  logic [7:0]  preset_cycles,
    input  logic [3:0]  halving_cycles,
    input  logic [3:0]  lead_cycles,

    // band search
    input  logic [7:0]  band,
    output logic        search_start,
    output logic        search_run,
    output logic        step_up,
    output logic        step_down,
    input  logic        search_done,
    input  logic        search_outside,
    input  logic        search_miss,

    // lock detector
    output logic        lock_run,
    input  logic        lock_found,
    input  logic        lock_lost,

    // comparator
    output logic        comparator_enable,
    output logic        measure,
    output logic        compare,
    output logic [7:0]  compare_code,
    output logic [7:0]  idle_code,
    input  logic        comparator_done,
    input  logic [7:0]  comparator_result,
    input  logic        c1_above,

    // word to the fb domain
    output logic        word_toggle,
    output logic [28:0] word_ratio,
    output logic        word_fractional,
    output logic [19:0] word_step,
    output logic [12:0] word_half_period,
    output logic [3:0]  word_trim,
    output logic        word_run,
    output logic        word_drain,
    output logic        word_arm,
    input  logic        word_ack,
    input  logic        profile_active,
    output logic        parked,

    // analog controls
    output logic        bias_en,
    output logic        vset_en,
    output logic        dco_en,
    output logic        divider_rstb,
    output logic        pump_en,
    output logic [3:0]  icp,
    output logic        preset,
    output logic        buffer_en,
    output logic        dcc_en,
    output logic        locked,
    output logic        alarm,

    // status
    output logic [3:0]  state_code,
    output logic        calibration_failed,
    output logic        track_bottom,
    output logic        track_top,
    output logic        lock_lost_seen,
    output logic [7:0]  filter_code,
    output logic [7:0]  learned_step,
    output logic [15:0] steps_taken,
    output logic [7:0]  learned_down
);

    // ---------------------------------------------------------------- states
    typedef enum logic [3:0] {
        OFF         = 4'd0,
        BIAS        = 4'd1,
        SEARCH      = 4'd2,
        LOCK_WAIT   = 4'd3,
        LOCKED      = 4'd4,
        TRACK       = 4'd5,
        SPREAD_STOP = 4'd6,
        FILTER_CODE = 4'd7,
        PARK        = 4'd8,
        STANDBY     = 4'd9,
        FAILED      = 4'd10
    } state_t;

    typedef enum logic [4:0] {
        CHECK_WAIT,
        CHECK_UPPER,
        CHECK_LOWER,
        CHECK_MEASURE,
        STEP_TARGET,
        STEP_LEAD,
        STEP_PRESET,
        STEP_SETTLE,
        STEP_AFTER,
        DRAIN,
        QUIET,
        CODE_MEASURE,
        CODE_RESTORE,
        ARM,
        ARM_HOLD
    } phase_t;

    localparam int TIMER_WIDTH = 16;

    function automatic logic [TIMER_WIDTH-1:0] cycles(input int count);
        return TIMER_WIDTH'(count - 1);
    endfunction

    state_t                 state, state_next;
    phase_t                 phase, phase_next;
    logic [TIMER_WIDTH-1:0] timer, timer_next;
    logic [2:0]             attempts;
    logic                   retry, retries_left;
    logic                   woke, woke_next;
    logic [1:0]             up_checks, down_checks, up_next, down_next;
    logic                   above_upper, direction_up, going_up, top_hit, bottom_hit, drift_pending;
    logic                   take_before, take_after, take_drift;

    assign retries_left = 32'(attempts) < SEARCH_ATTEMPTS;

    // A step up presets the filter lead_cycles before the band bits change,
    // and a step holds the preset for preset_cycles after them, each at
    // least one. The second measurement starts step_spacing cycles after the
    // first ends.
    int lead_length, preset_length, step_spacing;

    assign lead_length   = lead_cycles == 4'd0 ? 1 : int'(lead_cycles);
    assign preset_length = preset_cycles == 8'd0 ? 1 : int'(preset_cycles);
    assign step_spacing  = VSET_SETTLE + 2 + preset_length + STEP_SETTLE_CYCLES + (direction_up ? lead_length : 0);
    assign state_code   = state;

    // ---------------------------------------------------------------- word handshake
    // A word goes to the fb domain only while the divider runs. A word sent
    // into a stopped divider would be taken a few fb edges after wake and
    // could arm the wake hold a second time.
    localparam int WORD_BITS = 70;

    logic [WORD_BITS-1:0] word_wanted, word_sent;
    logic                 word_busy, word_current, word_open, want_run, want_drain, want_arm;

    assign want_run   = (state == LOCKED || state == TRACK) && spread_en;
    assign want_drain = state == LOCKED || state == TRACK || state == SPREAD_STOP || state == FILTER_CODE;
    assign want_arm   = state == PARK || state == STANDBY;

    assign word_wanted  = {ratio, fractional, spread_step, half_period, wake_trim,
                           want_run, want_drain, want_arm};
    assign word_sent    = {word_ratio, word_fractional, word_step, word_half_period, word_trim,
                           word_run, word_drain, word_arm};
    assign word_open    = state != OFF && state != BIAS && state != STANDBY && state != FAILED;
    assign word_busy    = word_toggle != word_ack;
    assign word_current = !word_busy && word_wanted == word_sent;

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            word_toggle <= 1'b0;
            word_ratio  <= {5'd16, 24'd0};
            {word_fractional, word_step, word_half_period, word_trim,
             word_run, word_drain, word_arm} <= '0;
        end else if (!word_busy && !word_current && word_open) begin
            word_toggle <= !word_toggle;
            {word_ratio, word_fractional, word_step, word_half_period, word_trim,
             word_run, word_drain, word_arm} <= word_wanted;
        end
    end

    // ---------------------------------------------------------------- transitions
    always_comb begin
        state_next   = state;
        phase_next   = phase;
        timer_next   = timer != '0 ? timer - 1'b1 : '0;
        retry        = 1'b0;
        measure      = 1'b0;
        compare      = 1'b0;
        compare_code = upper_code;
        step_up      = 1'b0;
        step_down    = 1'b0;
        up_next      = up_checks;
        down_next    = down_checks;
        going_up     = 1'b0;
        top_hit      = 1'b0;
        bottom_hit   = 1'b0;

        case (state)
            OFF: begin
                state_next = BIAS;
                timer_next = cycles(BIAS_CYCLES);
            end

            BIAS:
                if (timer == '0)
                    state_next = SEARCH;

            SEARCH:
                if (search_done) begin
                    if (search_outside)
                        state_next = FAILED;
                    else if (search_miss) begin
                        retry = 1'b1;
                        if (!retries_left)
                            state_next = FAILED;
                    end else begin
                        state_next = LOCK_WAIT;
                        timer_next = cycles(LOCK_WAIT_CYCLES);
                    end
                end

            LOCK_WAIT:
                if (lock_found) begin
                    state_next = LOCKED;
                    phase_next = CHECK_WAIT;
                    timer_next = cycles(TRACK_INTERVAL);
                end else if (timer == '0) begin
                    retry = !woke;
                    if (woke || retries_left)
                        state_next = SEARCH;
                    else
                        state_next = FAILED;
                end

            // Checks of C1 against the window, two in a row beyond it step
            // the band. A check that follows one beyond the window measures
            // C1 in full, which is the step's first measurement, and so does
            // the first check after a step, which is its third.
            LOCKED:
                if (standby) begin
                    state_next = SPREAD_STOP;
                    phase_next = DRAIN;
                end else begin
                    case (phase)
                        CHECK_UPPER:
                            if (comparator_done) begin
                                compare      = 1'b1;
                                compare_code = lower_code;
                                phase_next   = CHECK_LOWER;
                            end

                        CHECK_LOWER:
                            if (comparator_done) begin
                                phase_next = CHECK_WAIT;
                                up_next    = above_upper ? up_checks + 1'b1 : 2'd0;
                                down_next  = !c1_above   ? down_checks + 1'b1 : 2'd0;
                            end

                        CHECK_MEASURE:
                            if (comparator_done) begin
                                phase_next = CHECK_WAIT;
                                up_next    = comparator_result > upper_code ? up_checks + 1'b1 : 2'd0;
                                down_next  = comparator_result < lower_code ? down_checks + 1'b1 : 2'd0;
                                if (up_next == 2'd2) begin
                                    up_next = 2'd0;
                                    if (band == 8'hFF)
                                        top_hit = 1'b1;
                                    else begin
                                        going_up   = 1'b1;
                                        state_next = TRACK;
                                        phase_next = STEP_TARGET;
                                        timer_next = cycles(VSET_SETTLE + 2);
                                    end
                                end else if (down_next == 2'd2) begin
                                    down_next = 2'd0;
                                    if (band == 8'h00)
                                        bottom_hit = 1'b1;
                                    else begin
                                        state_next = TRACK;
                                        phase_next = STEP_TARGET;
                                        timer_next = cycles(VSET_SETTLE + 2);
                                    end
                                end
                            end

                        default:
                            if (timer == '0) begin
                                timer_next = cycles(TRACK_INTERVAL);
                                phase_next = CHECK_WAIT;
                                if (track_en && (drift_pending || up_checks != 2'd0 || down_checks != 2'd0)) begin
                                    measure    = 1'b1;
                                    phase_next = CHECK_MEASURE;
                                end else if (track_en) begin
                                    compare    = 1'b1;
                                    phase_next = CHECK_UPPER;
                                end else begin
                                    up_next   = 2'd0;
                                    down_next = 2'd0;
                                end
                            end
                    endcase
                end

            // band step, frequency falling only: vset to the neutral point,
            // the filter moved and the band stepped in the order that lowers
            // the output, then C1 after the step
            TRACK:
                case (phase)
                    // vset follows idle_code an edge later, and idle_code
                    // the neutral point an edge after the measurement
                    STEP_TARGET:
                        if (timer == '0) begin
                            if (direction_up) begin
                                phase_next = STEP_LEAD;
                                timer_next = cycles(lead_length);
                            end else begin
                                step_down  = 1'b1;
                                phase_next = STEP_PRESET;
                                timer_next = cycles(preset_length);
                            end
                        end

                    // vctrl reaches the neutral point through the switches and
                    // the V-to-I's pole before the faster band arrives
                    STEP_LEAD:
                        if (timer == '0) begin
                            step_up    = 1'b1;
                            phase_next = STEP_PRESET;
                            timer_next = cycles(preset_length);
                        end

                    STEP_PRESET:
                        if (timer == '0) begin
                            phase_next = STEP_SETTLE;
                            timer_next = cycles(STEP_SETTLE_CYCLES);
                        end

                    STEP_SETTLE:
                        if (timer == '0) begin
                            measure    = 1'b1;
                            phase_next = STEP_AFTER;
                        end

                    // the third measurement lies as far after the second as
                    // the second after the first
                    default:
                        if (comparator_done) begin
                            state_next = LOCKED;
                            phase_next = CHECK_WAIT;
                            timer_next = cycles(step_spacing);
                        end
                endcase

            // standby entry: spread back to zero, filter code, park
            SPREAD_STOP:
                if (!standby) begin
                    state_next = LOCKED;
                    phase_next = CHECK_WAIT;
                    timer_next = cycles(TRACK_INTERVAL);
                end else if (phase == DRAIN) begin
                    if (word_current && !profile_active) begin
                        phase_next = QUIET;
                        timer_next = cycles(STANDBY_SETTLE_CYCLES);
                    end
                end else if (timer == '0) begin
                    state_next = FILTER_CODE;
                    phase_next = CODE_MEASURE;
                    measure    = 1'b1;
                end

            FILTER_CODE:
                if (!standby) begin
                    state_next = LOCKED;
                    phase_next = CHECK_WAIT;
                    timer_next = cycles(TRACK_INTERVAL);
                end else if (phase == CODE_MEASURE) begin
                    if (comparator_done) begin
                        phase_next = CODE_RESTORE;
                        timer_next = cycles(VSET_SETTLE + 1);
                    end
                end else if (timer == '0) begin
                    state_next = PARK;
                    phase_next = ARM;
                end

            PARK:
                if (phase == ARM) begin
                    if (word_current) begin
                        phase_next = ARM_HOLD;
                        timer_next = cycles(ARM_CYCLES);
                    end
                end else if (timer == '0)
                    state_next = STANDBY;

            // parked first, so the wake hold is always cleared
            STANDBY:
                if (!standby && parked) begin
                    state_next = LOCK_WAIT;
                    timer_next = cycles(LOCK_WAIT_CYCLES);
                end

            default: ;
        endcase

        // recalibration and loss of lock
        if (recalibrate && state != OFF && state != BIAS && state != PARK && state != STANDBY) begin
            state_next = SEARCH;
            retry      = 1'b0;
        end
        if (lock_lost && lock_run && state != LOCK_WAIT) begin
            state_next = SEARCH;
            retry      = 1'b0;
        end
        if (!enable)
            state_next = OFF;
    end

    assign search_start = state_next == SEARCH && (state != SEARCH || search_done || recalibrate);
    assign search_run   = state == SEARCH;
    assign lock_run     = state == LOCK_WAIT || state == LOCKED || state == TRACK ||
                          state == SPREAD_STOP || state == FILTER_CODE;

    assign comparator_enable = state_next == LOCKED || state_next == TRACK || state_next == FILTER_CODE;

    assign woke_next = state_next == LOCK_WAIT && (woke || state == STANDBY);

    // ---------------------------------------------------------------- state
    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            state         <= OFF;
            phase         <= CHECK_WAIT;
            timer         <= '0;
            attempts      <= '0;
            woke          <= 1'b0;
            up_checks     <= '0;
            down_checks   <= '0;
            above_upper   <= 1'b0;
            direction_up  <= 1'b0;
            drift_pending <= 1'b0;
        end else begin
            state       <= state_next;
            phase       <= phase_next;
            timer       <= timer_next;
            woke        <= woke_next;
            up_checks   <= state_next == LOCKED ? up_next   : 2'd0;
            down_checks <= state_next == LOCKED ? down_next : 2'd0;

            if (search_start)
                attempts <= retry ? attempts + 1'b1 : 3'd1;

            if (state == LOCKED && phase == CHECK_UPPER && comparator_done)
                above_upper <= c1_above;
            if (state_next == TRACK && state != TRACK)
                direction_up <= going_up;

            // the third measurement is owed from a step's end until it is
            // taken, tracking stops or the loop leaves lock
            if (take_after)
                drift_pending <= 1'b1;
            else if (take_drift || state_next != LOCKED || (phase == CHECK_WAIT && timer == '0 && !track_en))
                drift_pending <= 1'b0;
        end
    end

    // ---------------------------------------------------------------- vset and learned step
    // The pull on a step up halves every halving_cycles from the band's
    // edge. vset follows two edges after decay, so each level lasts two
    // cycles longer than C1 takes to halve its distance.
    logic [7:0] neutral;
    logic       step_restart, moving;
    logic [2:0] decay;
    logic [3:0] decay_timer, halving_last;

    assign step_restart = state_next == BIAS || search_start;
    assign take_before  = state == LOCKED && state_next == TRACK;
    assign take_after   = state == TRACK && phase == STEP_AFTER && comparator_done;
    assign take_drift   = state == LOCKED && phase == CHECK_MEASURE && comparator_done && drift_pending;
    assign moving       = state == TRACK && (phase == STEP_TARGET || phase == STEP_LEAD || phase == STEP_PRESET);
    assign halving_last = halving_cycles == 4'd0 ? 4'd0 : halving_cycles - 1'b1;

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            decay       <= '0;
            decay_timer <= '0;
        end else if (take_before) begin
            decay       <= '0;
            decay_timer <= halving_last;
        end else if (state == TRACK && phase == STEP_PRESET) begin
            if (decay_timer != 4'd0)
                decay_timer <= decay_timer - 1'b1;
            else begin
                decay_timer <= halving_last;
                if (decay != 3'd7)
                    decay <= decay + 1'b1;
            end
        end
    end

    step_size step_size (
        .clk              (clk),
        .rstb             (rstb),
        .up_start         (band_step),
        .down_start       (down_start),
        .up_bound         (up_bound),
        .down_bound       (down_bound),
        .carry_up_bound   (carry_up_bound),
        .carry_down_bound (carry_down_bound),
        .carry_bit        (carry_bit),
        .up_guard         (up_guard),
        .down_guard       (down_guard),
        .pull             (pull),
        .restart          (step_restart),
        .up               (state == TRACK ? direction_up : going_up),
        .band             (band),
        .c1               (comparator_result),
        .take_before      (take_before),
        .take_after       (take_after),
        .take_drift       (take_drift),
        .decay            (decay),
        .neutral          (neutral),
        .learned_up       (learned_step),
        .learned_down     (learned_down)
    );

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            idle_code   <= 8'd128;
            filter_code <= '0;
        end else begin
            if (state_next == OFF || state_next == BIAS || state_next == SEARCH || state_next == FAILED)
                idle_code <= mid_code;
            else if (moving)
                idle_code <= neutral;
            else if (state == FILTER_CODE && phase == CODE_MEASURE && comparator_done) begin
                idle_code   <= comparator_result;
                filter_code <= comparator_result;
            end
        end
    end

    // ---------------------------------------------------------------- pump current
    // After the preset lets go the loop takes back the phase that the step
    // cost at a quarter of its pump current for half the settle, then at
    // half. A weaker loop repays the lag with a smaller rise. The current
    // comes back in halves because under a fast drift the weaker loop holds
    // a larger phase error, which each increase releases as a rise.
    localparam int SOFT_CYCLES = STEP_SETTLE_CYCLES / 2;

    logic [1:0] weaken;
    logic [3:0] reduced;

    assign weaken  = state_next != TRACK || phase_next != STEP_SETTLE ? 2'd0 :
                     timer_next >= TIMER_WIDTH'(SOFT_CYCLES)             ? 2'd2 : 2'd1;
    assign reduced = icp_code >> weaken;

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb)
            icp <= '0;
        else
            icp <= reduced == 4'd0 ? 4'd1 : reduced;
    end

    // ---------------------------------------------------------------- flags
    logic failed_next, top_next, bottom_next, clear_flags;

    assign clear_flags = state_next == OFF || (recalibrate && state_next == SEARCH);
    assign failed_next = !clear_flags && (calibration_failed || state_next == FAILED);
    assign top_next    = !clear_flags && (track_top || top_hit);
    assign bottom_next = !clear_flags && (track_bottom || bottom_hit);

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            calibration_failed <= 1'b0;
            track_top          <= 1'b0;
            track_bottom       <= 1'b0;
            lock_lost_seen     <= 1'b0;
            steps_taken        <= '0;
            alarm              <= 1'b0;
        end else begin
            calibration_failed <= failed_next;
            track_top          <= top_next;
            track_bottom       <= bottom_next;
            alarm              <= failed_next || top_next || bottom_next;

            if (state_next == OFF) begin
                lock_lost_seen <= 1'b0;
                steps_taken    <= '0;
            end else begin
                if (lock_lost && lock_run)
                    lock_lost_seen <= 1'b1;
                if ((step_up || step_down) && steps_taken != '1)
                    steps_taken <= steps_taken + 1'b1;
            end
        end
    end

    // ---------------------------------------------------------------- analog controls
    // The ring and the divider stop only on an edge after the buffer's gate
    // has closed, which gives the gate a whole reference cycle (the gate needs
    // two oscillator cycles). The search raises preset one cycle after the
    // gate closes for the same reason.
    //
    // parked clears the wake hold in the fb domain. It rises one cycle after
    // the divider has stopped, because in lock the last fb edge falls near
    // the reference edge that lowers divider_rstb, and falls on the edge that
    // releases the divider, before fb can rise again.
    logic running, closed, in_lock, gate_open, divider_next;

    assign running   = state_next == SEARCH || state_next == LOCK_WAIT || state_next == LOCKED ||
                       state_next == TRACK || state_next == SPREAD_STOP ||
                       state_next == FILTER_CODE || state_next == PARK;
    assign closed    = state_next == LOCK_WAIT || in_lock;
    assign in_lock   = state_next == LOCKED || state_next == TRACK ||
                       state_next == SPREAD_STOP || state_next == FILTER_CODE;
    assign gate_open    = in_lock || woke_next;
    assign divider_next = running || buffer_en;

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            bias_en      <= 1'b0;
            vset_en      <= 1'b0;
            dco_en       <= 1'b0;
            divider_rstb <= 1'b0;
            parked       <= 1'b1;
            pump_en      <= 1'b0;
            preset       <= 1'b1;
            buffer_en    <= 1'b0;
            dcc_en       <= 1'b0;
            locked       <= 1'b0;
        end else begin
            bias_en      <= state_next != OFF;
            vset_en      <= state_next != OFF;
            dco_en       <= divider_next;
            divider_rstb <= divider_next;
            parked       <= !divider_rstb && !divider_next;
            pump_en      <= closed;
            buffer_en    <= gate_open;
            dcc_en       <= gate_open;
            locked       <= in_lock;
            case (state_next)
                SEARCH:    preset <= preset || !buffer_en;
                LOCK_WAIT,
                LOCKED,
                SPREAD_STOP,
                FILTER_CODE: preset <= 1'b0;
                TRACK:     preset <= phase_next == STEP_LEAD || phase_next == STEP_PRESET;
                default:   preset <= 1'b1;
            endcase
        end
    end

endmodule
